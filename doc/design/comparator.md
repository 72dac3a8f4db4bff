# Comparator and threshold ladder

## 1 Design

The comparator is a StrongARM latch with four inputs. The X side holds the gates INP and REFN, the Y side INN and REFP, so OUTP goes high when INP - INN > REFP - REFN. Every pair is centred on 0.9 V, and in the square-law limit the current difference is 2 Vov ((INP - INN) - (REFP - REFN)), so the trip point does not move with the common mode or with the overdrive voltage. The comparator resets while CLK is low (A, B, X and Y pulled to VDD) and evaluates while CLK is high.

A and B are buffered by two equal inverters (IA, IB) before an SR latch of NOR gates, so OUTP and OUTN hold the decision through the reset phase until the next strobe. The inverters give A and B the same load whatever the latch state (section 6).

The ladder is eight res_high_po segments from VREFN to VREFP with taps T2 to T6 at 0.750, 0.825, 0.900, 0.975 and 1.050 V. A PMOS switch at the top and an NMOS switch at the bottom open the string when PD is high, so neither reference draws current in power-down. The two switches have the same Ron at tt, which keeps T4 at the centre, and the two end segments are 125 ohm shorter than the others to take up that Ron. Each tap is decoupled with cap_mim_m3_1 against kickback. T3 and T5 feed the eight stage comparators and get 4 pF each, T2, T4 and T6 feed one flash comparator each and get 0.8 pF.

## 2 Ports

The ports of both cells are listed below in symbol order.

| Cell | Port | Direction | Description |
|---|---|---|---|
| comparator | VDD, VSS | supply | 1.8 V and ground |
| comparator | INP, INN | input | Signal pair |
| comparator | REFP, REFN | input | Threshold pair from the ladder |
| comparator | CLK | input | Strobe, evaluates while high |
| comparator | OUTP, OUTN | output | Held decision, OUTP = 1 when INP - INN > REFP - REFN |
| ladder | VDD, VSS | supply | 1.8 V and ground |
| ladder | VREFP, VREFN | inout | References, 1.2 V and 0.6 V |
| ladder | PD | input | Power-down, active high, opens the string |
| ladder | T2 to T6 | output | Taps, Tk = VREFN + k (VREFP - VREFN) / 8 |

## 3 Devices

The comparator sizes and their reasons are given below. Every FET keeps the kit's junction-area formulas.

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| M0 | nfet_01v8 | 6/0.15 | Tail switch, sets the integration current |
| M1 to M4 | nfet_01v8_lvt | 6/0.35 | Input and threshold pairs, 2.1 um2 each. At 5.5 mV um one device has 3.8 mV of Vth spread, and four devices give 7.6 mV referred to the input. |
| M5, M6 | nfet_01v8 | 3/0.15 | Cross-coupled NMOS, wide enough to keep their share of the offset small |
| M7, M8 | pfet_01v8 | 2/0.15 | Cross-coupled PMOS |
| M9 to M12 | pfet_01v8 | 1/0.15 | Reset of A, B, X and Y within the low half of CLK |
| IA, IB | inverters | 0.5 and 1 | Equal load on A and B |
| NP, NN | NOR2 | 0.84 and 2 | SR latch |
| Cw_outp, Cw_outn | capacitor | 5 fF | Wire load estimate |

The ladder sizes are given below.

| Device | Type | Size (um) | Reason |
|---|---|---|---|
| R2 to R7 | res_high_po | 1/9.5 | About 5 kohm, 15 uA from the references, so each 50 ohm reference source drops only 0.75 mV |
| R1, R8 | res_high_po | 1/9.1 | 125 ohm shorter, takes up the switch Ron |
| MTOP | pfet_01v8 | 60/0.15, well on VREFP | About 125 ohm at 1.2 V. With the well on VDD the body effect doubled its Ron. |
| MBOT | nfet_01v8_lvt | 11.2/0.15 | About 125 ohm at 0.6 V, equal to MTOP at tt |
| IPD | inverter | 0.42 and 0.84 | PD complement for MBOT |
| CT3, CT5 | cap_mim_m3_1 | 45 x 45 | 4.1 pF. Eight comparators kick each of these taps. |
| CT2, CT4, CT6 | cap_mim_m3_1 | 20 x 20 | 0.8 pF, one comparator each |

## 4 Results

The comparator figures come from `signoff sim signoff/snepa.toml trip --corner CORNER`, which runs benches/trip.sp. The bench feeds the ladder from VREFP and VREFN through 50 ohm and wires eleven comparators to it as in the converter: four at (T5, T3), four at (T3, T5) and the flash at (T6, T2), (T4, T4) and (T2, T6). Five of them see a differential ramp of 40 mV in 1.6 us around their ideal threshold through 50 ohm per side, which is 0.42 mV per strobe, and the trip point is the source differential at the first strobe that sets OUTP. CLK comes from a 50 ohm source with 100 ps edges. One stage comparator sees the taps themselves plus or minus 10 mV, with the sign flipped between strobes, and gives the decision time from CLK to OUTP at half VDD, the slower of the two output directions. kick_mv is the peak-to-peak of T5 - T3 over one period.

| Corner | trip_error_mv | +Vref/4 (mV) | -Vref/4 (mV) | +Vref/2 (mV) | 0 (mV) | -Vref/2 (mV) | decision_ns | kick_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 2.60 | 152.60 | -152.41 | 298.43 | 0.10 | -297.82 | 0.364 | 3.1 |

The table holds the present ladder of 5 kohm segments at tt. The stage thresholds now sit 2.6 mV outside 150 mV, and the flash thresholds lie within 2.2 mV of 300 mV. With the first ladder of 1 kohm segments the errors were 6.76 mV (tt), 7.19 mV (ss) and 7.59 mV (ff), mostly on the flash thresholds, where about 3.7 mV was the drop of the 75 uA string current across the two 50 ohm reference sources and about 2 mV the comparator's own departure from square law with 150 mV on each threshold gate. ss and ff have not been rerun with the present ladder.

The offset was measured on a single comparator with the kit's mismatch switched on (MC_MM_SWITCH = 1), seeds 1 to 30, the thresholds tied together at 0.9 V and a differential ramp of 1 mV per strobe, run in a scratch copy of the trip deck at tt. The spread is 9.0 mV (1 sigma) with a mean of 2.7 mV, against the limit of 15 mV. The hand estimate for the four input devices alone is 7.6 mV.

The first ladder (1 kohm segments, 25 ohm switches) was checked at the operating point with ideal 1.2 V and 0.6 V references. At tt the taps were 0.7499, 0.8250, 0.9000, 0.9750 and 1.0500 V with 75.3 uA through the string, and with PD high each reference drew below 1 pA. The present ladder scales every resistance by five and has not had this operating-point check.

## 5 Timing

The comparator decides 0.30 to 0.53 ns after CLK at 10 mV overdrive, and the SR latch then holds OUTP and OUTN until the next strobe. The DEC must capture the decisions away from the strobe edge. The comparator draws about 5 uA at 60 MHz.

## 6 Design notes

The attempts and the failures met are listed below.

| Attempt | Seen | Cause and fix |
|---|---|---|
| SR latch of NAND gates driven straight from A and B | The (T4, T4) comparator tripped at +12 mV on a rising ramp | A NAND input loads its node differently with its output high or low, so A and B carried unequal capacitance that depended on the last decision, which gave hysteresis. A and B now drive equal inverters, and the latch is made of NOR gates behind them. |
| 0.8 pF on every tap | Stage thresholds at +-135 mV, flash thresholds close to the taps | The idle stage comparators see 150 mV of overdrive and decide about 0.2 ns before a comparator near its threshold. Their drain swing then kicks T3 and T5 apart by about 10 mV (8 gates of 1.2 fF overlap times 1.8 V on 0.8 pF) while the slow comparator is still resolving. CT3 and CT5 are now 4 pF, which brings the error to about 1 mV. |
| MTOP 120 um with its well on VDD, MBOT 24 um | Ron 80 and 58 ohm, T4 off-centre by 0.7 mV, tap span 2.6 % short | The 0.6 V of body bias raised the PMOS threshold. The well now sits on VREFP, MTOP is 300 um, MBOT 56 um, and the end segments are shortened by the switch Ron. |
| Input devices 4/0.3 um, latch NMOS 2/0.15 um | Offset 11.9 mV (1 sigma, 33 seeds) | Too little margin on 15 mV. The input devices went to 6/0.35 um and the latch NMOS to 3 um, which gave 9.0 mV for 0.36 instead of 0.25 ns of decision time at tt. |
| Segments of 1 kohm, 75 uA through the string | Stage-1 residue 7.5 mV off at full scale in the residue bench (0.94 % with the memory error of the stage core, 0.59 % without it) | The string current dropped 3.7 mV across each 50 ohm reference source, so the DAC worked with 0.5925 V. Every resistance of the string and both switches went up five times, so it draws 15 uA and the residue bench gives 0.092 % and 0.117 % at tt. |
| Overdrive for the decision time from fixed sources at 140 and 160 mV | The output never toggled | The stage taps span 147 mV in the bench, so the overdrive was 7 and 13 mV and the smaller side lost to the kickback. The bench now derives its overdrive from the taps themselves. |

## 7 Open items

- The trip bench has no mismatch. The offset figure comes from a scratch run and should become a sampled run of a bench.
- Kickback into the stage input (the residue of the previous stage) has not been measured with the real mdac output impedance.

# Comparator and threshold ladder

## 1 Design

The comparator is a StrongARM latch with four degenerated input devices. MI1 (gate INP) and MI3 (gate REFN) discharge node X, MI2 (gate REFP) and MI4 (gate INN) discharge node Y, so OUTP goes high when INP - INN > REFP - REFN. Each input device has its own source resistor (RS1 to RS4, res_high_po) and its own tail switch (MT1 to MT4) on CLK. The comparator resets while CLK is low (A, B, X and Y pulled to VDD) and evaluates while CLK is high.

The degeneration makes the trip point largely independent of the signal common mode. Node X collects f(INP) + f(REFN) and node Y collects f(INN) + f(REFP), where f is the current of one degenerated device against its gate voltage. With f linear, X - Y follows (INP - INN) - (REFP - REFN) whatever the common mode of either pair. In the former design the four devices shared one source node and one tail. They then competed for the tail current, and the share of each pair depended on its own overdrive, so a threshold of 300 mV taken at the tap CM of 0.9 V was scaled by the ratio of the two overdrives whenever the signal CM moved (section 6).

The residual common-mode error comes from the curvature of f near the lowest gate voltage, 0.675 V on an outer flash comparator at 0.825 V CM, where the device is close to its threshold at ss and -40 C. The input devices are 0.3 um long because a shorter channel loses more current on that weak device through DIBL while X and Y fall during the evaluation (section 6.2).

CNP and CNN (8.8 fF each, cap_mim_m3_1) connect INP and INN to CLK. At the strobe the input devices form their channels and their sources fall, which draws charge from the driving node. The rising CLK edge pushes about the same charge back through CNP and CNN. A stage output that drives three such comparators drops by 19 to 38 mV instead of about 75 mV at the strobe, and the trip point seen through that source moves by less than 5 mV at every corner.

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
| MI1 to MI4 | nfet_01v8_lvt | 8/0.3 | Input and threshold devices, 2.4 um2 each. The low Vt keeps the lowest gate (0.675 V on a flash comparator at 0.825 V CM) conducting at ss. The 0.3 um length cuts the DIBL of that device,. |
| RS1 to RS4 | res_high_po | 1/4 | About 2 kohm of source degeneration per device. A longer resistor gives a straighter f but a slower decision (0.51 ns at 1/6 with 1.5 um switches). |
| MT1 to MT4 | nfet_01v8 | 2/0.15 | Tail switches, wide enough that their Ron and its mismatch stay small against RS |
| CNP, CNN | cap_mim_m3_1 | 1.95 x 1.95 | 8.8 fF, the strobe charge of one input device |
| M5, M6 | nfet_01v8 | 3/0.15 | Cross-coupled NMOS, wide enough to keep their share of the offset small |
| M7, M8 | pfet_01v8 | 2/0.15 | Cross-coupled PMOS |
| M9 to M12 | pfet_01v8 | 0.5/0.15 | Reset of A, B, X and Y within the low half of CLK, narrow to keep the load on those nodes small |
| IA, IB | inverters | nfet_01v8 0.5, pfet_01v8_hvt 1.4 | Equal load on A and B. Their outputs are low in power-down, so the pull-up is hvt: a 1 um pfet_01v8 there leaked 52 nA at ff, 85 C. 1.4 um keeps most of the drive of the former 1 um device. |
| NP, NN | NOR2 | nfet_01v8 0.84, pfet_01v8_hvt 2.8 | SR latch. One PMOS stack is off in either state, and a 2 um pfet_01v8 there leaked 95 nA at ff, 85 C. |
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

### 4.1 Testbench

The figures come from `signoff sim signoff/snepa.toml trip --corner CORNER`, which runs benches/trip.sp. CLK comes from a 50 ohm source with 100 ps edges. Every signal ramp rises by 1.4 mV per strobe over 140 mV about its ideal threshold, and the trip point is the ramp value at the first strobe that sets OUTP. The bench holds three sets of comparators, each on its own ladder fed from VREFP and VREFN through 50 ohm.

- Centred set: eleven comparators wired as in the converter, four at (T5, T3), four at (T3, T5) and the flash at (T6, T2), (T4, T4) and (T2, T6). Five of them see ramps at 0.9 V CM through 50 ohm per side (trip_error_mv). One stage comparator sees the taps themselves plus or minus 10 mV, with the sign flipped between strobes, and gives the decision time from CLK to OUTP at half VDD, the slower of the two output directions. kick_mv is the peak-to-peak of T5 - T3 over one period.
- Common-mode set: the five thresholds (+-150 mV, +-300 mV and 0) with the signal CM at 0.825 V and at 0.975 V, through 50 ohm per side. trip_slope_mv_per_100mv is the largest change of trip point per 100 mV of CM.
- Source set: the three flash comparators on one source pair and a stage pair on another, each side driven through 600 ohm with 50 fF to ground, with the ramps about +300 mV and +150 mV. While the top flash comparator resolves, the other two decide with 230 to 370 mV of overdrive and kick the same node, as on R4. source_cm_dip_mv is the drop of the flash source CM within 1 ns of a strobe.

The 600 ohm and 50 fF stand for the stage-4 output (mdac_small) at the strobe. 600 ohm is about 1/gm of its output devices (163 uA per side). With three comparators of the former design this source gives a CM dip of 72 mV (scratch run at tt), against the 75 mV that the converter showed on R4, and 100 fF gave 93 mV. The stage comparators sit on an output that also drives the next stage's sampling capacitors, so the same source is on the safe side for them.

trip_cm_error_mv is the largest trip-point error of all three sets. trip_stage_worst_mv and trip_flash_worst_mv give the largest error of each kind, which in a mismatch sample includes the offset.

### 4.2 Figures

The figures at the three corners are given below, from `signoff sim signoff/snepa.toml trip --corner CORNER --samples 0 -j 1` with the present cells (runs v_trip_tt, trip_b1_ss and v_trip_ff, the tt run with its two mismatch samples as well).

| Figure | tt | ss | ff |
|---|---|---|---|
| trip_error_mv (centred set) | 3.13 | 3.16 | 2.48 |
| trip_cm_error_mv | 12.9 | 18.6 | 13.7 |
| trip_slope_mv_per_100mv | 14.9 | 19.6 | 15.9 |
| trip_source_error_mv | 1.73 | 2.43 | 4.52 |
| source_cm_dip_mv | 28.8 | 19.9 | 39.3 |
| decision_ns | 0.490 | 0.724 | 0.390 |
| kick_mv | 6.58 | 5.31 | 8.01 |
| comparator_ua | 7.75 | 6.90 | 8.54 |

The hvt PMOS of the inverters and the SR latch (section 3) slowed the decision from 0.468, 0.631 and 0.367 ns (runs cmp_tt, cmp_ss and cmp_ff, the same cells with pfet_01v8 there) and cut the comparator's power-down current from 0.2 uA to under 1 nA at ff, 85 C (doc/design/converter.md section 5). With those devices the trip points lie one or two 1.4 mV ramp steps from where they were. In one of the two mismatch samples at tt the decision comparator did not change state within the measurement window, so that sample reads decision_ns = 1000; an offset above its 10 mV overdrive would do this, but that instance's offset was not measured. The other sample read 0.538 ns. The decision rows read the nominal run.

The trip points of each threshold against CM are given below in mV of error at tt.

| Threshold | 0.825 V | 0.9 V | 0.975 V |
|---|---|---|---|
| +150 mV (sh) | 8.7 | 0.3 | 0.3 |
| -150 mV (sl) | -6.7 | 0.3 | 0.3 |
| +300 mV (f2) | 12.9 | -1.1 | -9.5 |
| 0 (f1) | 0.3 | 0.3 | 0.3 |
| -300 mV (f0) | -12.3 | 3.1 | 10.1 |

The error is largest for the outer flash thresholds at low CM, where the lower gate of a flash comparator comes down to 0.675 V and its device loses overdrive. The ramps rise by 1.4 mV per strobe, so every trip figure is known to that step. The stage outputs hold their CM within about 15 mV, which moves a flash threshold by about 4 mV at ss.

The former input devices (8/0.2 um, one finger, with 1 um reset devices and 6.1 fF kickback caps) gave trip_cm_error_mv of 18.5, 25.6 and 12.3 mV, decision_ns of 0.467, 0.627 and 0.355 ns and comparator_ua of 7.08, 6.26 and 8.12 uA at tt, ss and ff (runs build/signoff/comp_trip_tt0, comp_trip_ss0 and comp_trip_ff0). The kick on the stage taps rose from 4.4 to 6.6 mV at tt with the larger gates and stays well inside the centred-set error. The comparator draws 8 % more at tt than before, about 6 uA for the eleven comparators.

### 4.3 Mismatch

The trip bench was run at tt with the kit's mismatch switched on, seeds 1 to 8, each as one sample the way `signoff sim signoff/snepa.toml trip --corner tt --samples N` draws it (the tt_mm model section, which sets MC_MM_SWITCH = 1, and `.option seed` = sample number). Every comparator instance draws its own mismatch, so each sample gives 7 stage and 10 flash trip points. The offset of a comparator is its trip-point error less the error of the same instance without mismatch. The results are given below.

| Kind | Draws | Mean (mV) | Sigma (mV) | Largest offset (mV) | Largest error of a sample (mV) |
|---|---|---|---|---|---|
| Stage (+-150 mV) | 56 | -0.3 | 14.4 | 32.2 | 41.7 |
| Flash (+-300 mV, 0) | 80 | 2.4 | 14.2 | 32.2 | 43.7 |

A sample takes 2.0 to 2.8 CPU-min. The sigma lies just under the 15 mV of the comparator budget. The flash figures include the gain mismatch of the degenerated devices, which scales with the 300 mV threshold. A scratch run of 20 instances at a zero threshold gave 11.2 mV with RS at 1/6 um, and 15.2 mV with 6/0.15 um inputs.

The former design measured 9.0 mV (1 sigma) on one comparator with seeds 1 to 30 in a scratch run.

### 4.4 Converter

The whole converter was run once with this comparator at tt, `signoff sim signoff/snepa.toml ramp --corner tt` (28.8 CPU-min), with the stage cores, clock generator and boost cell as they stood in the tree at the time. It gave an INL of 0.476 LSB and no missing code on either path, against 1.33 LSB with the former comparator. The deck also prints r4_cm_dip_mv, the largest drop of (R4P + R4N)/2 from its value where STROBE rises through 10 % of VDD to its lowest point within the next 1 ns. It read 130 mV. That window also holds the phase change of stage 4, whose early phase falls about 40 ps after STROBE and whose other phase rises within the next nanosecond, so the figure is not the comparator kickback alone. The source set of the trip bench gives 26.6 mV for the kickback alone.

## 5 Timing

The comparator decides 0.39 to 0.72 ns after CLK at 10 mV overdrive (ff to ss), and the SR latch then holds OUTP and OUTN until the next strobe. The DEC must capture the decisions away from the strobe edge.

## 6 Design notes

### 6.1 Cause of the common-mode error

The former comparator (four 6/0.35 um inputs on one source node, one 6 um tail) was measured in a scratch deck at tt with the signoff corner header. With 50 ohm sources the +300 mV threshold moved by +118 mV at 0.825 V CM and by more than -80 mV at 0.975 V, and the +150 mV threshold by +50 and -40 mV. Through the 600 ohm and 50 fF source the top flash comparator had not tripped 150 mV above its threshold at 0.9 V CM, and a stage comparator tripped 51 mV late. Both follow from the shared source: the signal CM changes the signal pair's share of the tail current and so its gain against the threshold pair. The kickback makes it worse, because it lowers the signal CM during the evaluation while the taps, decoupled by 0.8 to 4 pF, stay put.

### 6.2 Common-mode error at ss, 1.98 V

With 8/0.2 um inputs the row trip_common_mode read 32.5 mV at ss with VDD at 1.98 V and -40 C (run build/signoff/comp_trip_shc), on the +300 mV comparator at 0.825 V CM, and -22.1 mV on the same threshold at 0.975 V CM. At ss and 1.62 V the same two points read 25.6 and -15.0 mV. The error was taken apart with scratch copies of the sign-off deck under /tmp/comp, each with its own run.sp and cells.spice and the corner header of `signoff sim`. A copy at ss (/tmp/comp/b_ss_ref) reproduced the sign-off figures exactly. Four parts were measured.

The first part is the curvature of one degenerated branch (input device, RS and a tail switch held on), swept in a DC deck at the same corner (/tmp/comp/dc_shc.sp). Its currents are given below for the drain at VDD and 1.1 V below it.

| Gate (V) | 0.675 | 0.75 | 0.9 | 1.05 | 1.125 |
|---|---|---|---|---|---|
| Drain at 1.98 V (uA) | 16.9 | 33.7 | 75.1 | 121.1 | 144.9 |
| Drain at 0.88 V (uA) | 12.2 | 27.6 | 67.4 | 112.3 | 135.7 |

The slope rises from 224 uA/V at the lowest gates to 317 uA/V at the highest, because the device at 0.675 V is only just above its threshold at -40 C and RS cannot straighten it there. Solving f(INP) + f(REFN) = f(REFP) + f(INN) with these currents predicts +26.1 and -13.5 mV at the two CMs. The prediction is the same at 1.62 V (+27.2 and -13.5 mV), so the curvature sets the size of the error but not its growth with VDD. With low resistors it rises to +29.0 mV, which is the ss_rc_low crossing.

The second part is DIBL while X and Y fall. X and Y drop from VDD to about 0.6 V before A and B regenerate, about 250 ps after the strobe at this corner. The weak branch then loses 28 % of its current and the strong one 6 %, and the prediction with the drain 1.1 V below VDD becomes +32.5 mV.

The third part is the strobe transient. During reset each source charges to about its gate voltage less Vt (0.48, 0.54, 0.28 and 0.19 V on MI1 to MI4 of the +300 mV comparator at 0.825 V CM). After the strobe the strong devices settle within 50 ps while the weak ones lag (4 and 16 uA at +50 ps against 10 and 25 uA settled), so Y runs 24 mV ahead of X before the settled currents take over (/tmp/comp/w_shc_tr100). This lag grows with the CLK swing. With CLK held at 1.62 V and VDD at 1.98 V the two points read 28.3 and -15.1 mV (/tmp/comp/b_shc_clk162), close to the ss figures. With a 200 ps CLK edge in a scratch copy, Y stayed within 3.4 mV of X and the points read 22.7 and -13.7 mV (/tmp/comp/b_shc_tr200). With a 50 ps edge they read 29.7 and -19.3 mV, so the figure does not follow the edge rate monotonically.

The fourth part is the kick on the CM-set taps, which offsets some of the error. With ideal sources in place of that ladder the two points read 39.5 and -17.9 mV at 1.98 V and 29.8 and -10.8 mV at 1.62 V (/tmp/comp/b_shc_idealU, b_ss_idealU). U2 and U6 each carry four comparators in the CM set, against one on T2 and T6 in the converter, so the flash comparators of the converter get less of this help than the bench shows.

The mend lengthens the input devices to 0.3 um at the same 8 um width, which cuts the DIBL of the weak branch. The DC prediction with the drain 0.8 V below VDD falls from 30.5 to 27.0 mV. The gate area rises from 1.6 to 2.4 um2, so CNP and CNN were enlarged from 6.1 to 8.8 fF to return the larger channel charge. M9 to M12 were narrowed to 0.5 um, which lowered the current at tt by 2 % in a scratch pair (/tmp/comp/b_tt_rg6r5 against b_tt_rg6).

The inputs were first drawn with two fingers, to halve the drain area on X and Y. That version read 26.9 mV at ss, 1.98 V, -40 C (run build/signoff/comp_trip_shc1), but 33.9 mV at ff, 1.62 V, 85 C, on the +300 mV comparator at 0.975 V CM, where the single-finger 8/0.2 um inputs had read 10.1 mV. Scratch copies of that crossing run changed one part back at a time: 1 um reset devices gave 18.5 mV, 6.1 fF kickback caps 29.1 mV and one finger 8.7 mV. The single finger was kept, with the narrow reset devices and the 8.8 fF caps. It gives 25.5 mV at ss, 1.98 V, -40 C (run build/signoff/cmp_shc) and a decision of 0.468 ns at tt.

### 6.3 Attempts

The attempts and the failures met are listed below. The scratch runs used single comparators with 50 ohm sources at 0.825, 0.9 and 0.975 V CM, ideal taps through 50 ohm and 0.8 pF, and the corner header and start-up file of `signoff sim`. The errors given are those of the +300 mV threshold at 0.825 and 0.975 V CM unless stated.

| Attempt | Seen | Cause and fix |
|---|---|---|
| SR latch of NAND gates driven straight from A and B | The (T4, T4) comparator tripped at +12 mV on a rising ramp | A NAND input loads its node differently with its output high or low, so A and B carried unequal capacitance that depended on the last decision, which gave hysteresis. A and B now drive equal inverters, and the latch is made of NOR gates behind them. |
| 0.8 pF on every tap | Stage thresholds at +-135 mV, flash thresholds close to the taps | The idle stage comparators see 150 mV of overdrive and decide about 0.2 ns before a comparator near its threshold. Their drain swing then kicks T3 and T5 apart by about 10 mV (8 gates of 1.2 fF overlap times 1.8 V on 0.8 pF) while the slow comparator is still resolving. CT3 and CT5 are now 4 pF, which brings the error to about 1 mV. |
| MTOP 120 um with its well on VDD, MBOT 24 um | Ron 80 and 58 ohm, T4 off-centre by 0.7 mV, tap span 2.6 % short | The 0.6 V of body bias raised the PMOS threshold. The well now sits on VREFP, MTOP is 300 um, MBOT 56 um, and the end segments are shortened by the switch Ron. |
| Input devices 4/0.3 um, latch NMOS 2/0.15 um | Offset 11.9 mV (1 sigma, 33 seeds) | Too little margin on 15 mV. The input devices went to 6/0.35 um and the latch NMOS to 3 um, which gave 9.0 mV for 0.36 instead of 0.25 ns of decision time at tt. |
| Segments of 1 kohm, 75 uA through the string | Stage-1 residue 7.5 mV off at full scale in the residue bench (0.94 % with the memory error of the stage core, 0.59 % without it) | The string current dropped 3.7 mV across each 50 ohm reference source, so the DAC worked with 0.5925 V. Every resistance of the string and both switches went up five times, so it draws 15 uA and the residue bench gives 0.092 % and 0.117 % at tt. |
| Overdrive for the decision time from fixed sources at 140 and 160 mV | The output never toggled | The stage taps span 147 mV in the bench, so the overdrive was 7 and 13 mV and the smaller side lost to the kickback. The bench now derives its overdrive from the taps themselves. |
| Trip bench with every signal pair at 0.9 V CM | Trip points within 2.6 mV while the converter lost codes 0 and 63 | The bench could not see a CM error. It now sweeps the CM and drives one flash and one stage pair from a stage-like source (section 4.1). |
| Signal pair and threshold pair on separate tails (3 um each) | +80 (end of ramp) and -48 mV, stage +26 and -18 mV | Each pair no longer steals current from the other, but its current and gain still follow its own CM through the triode tail |
| Pairs regrouped as (INP, REFP) and (INN, REFN), ideal switched 100 uA tails (experiment only) | Within 3.2 mV at both CMs and both thresholds | Each group sees only the CM difference, and equal group currents cancel it. Real tails do not keep the two groups' currents equal. |
| Regrouped pairs on current-source tails with gates on REFP and REFN (1/0.5 um, then 4/0.5 and 8/1 um) | +39 and -21 mV, then +47 and -30 mV, decision 0.67 ns | The lower group sits near 0.75 V and its tail leaves the saturation region, so the group currents differ |
| Every input device on its own tail switch, 12/0.15 um inputs, 3 um tails, weak link between a group's sources | +21 and +2 mV at tt, more than +60 mV at ss | Per-device degeneration straightened f. At ss the lower gates lose overdrive. |
| Same with 6/0.15 um inputs and 0.6/0.15 um tails | +36 mV at ss, offset 23 mV (1 sigma, 20 instances) | The weak tails act as current sources, and their Vth mismatch goes straight into the current of each side |
| Same with 3.6/0.9 um tails | Offset 10.3 mV, but +94 mV at ss | The long tails are deep in triode, so the degeneration no longer holds at ss |
| One weak tail per regrouped pair (0.84 and 0.42 um) | More than +60 mV at ss | The shared group source brings back the competition between the two devices of a group |
| Input bodies tied to their sources (would need an isolated p-well) | +43 mV instead of +61 mV at ss | Removes the body effect on the lower devices. Not kept, the resistor degeneration gained more. |
| res_high_po degeneration 1/6 um, 6/0.15 um inputs, 1 um switches | +32 and -13 mV at ss, +8 mV at tt, offset 15.2 mV | The resistor degenerates linearly at every corner and matches better than a short tail. Too much offset. |
| Same with 8/0.2 um inputs, 1.5 um switches | Offset 11.2 mV, decision 0.509 ns at tt | Larger inputs brought the offset under 15 mV, but the decision was too slow |
| Same with RS 1/4 um and 2 um switches (kept) | Decision 0.447 ns, +16 and -5 mV at tt (scratch) | Less degeneration, faster decision |
| Kickback with 0, 2.5 and 5 fF from each input to CLK (6/0.15 um inputs, 600 ohm and 50 fF source) | CM dip of 72 mV. With 2.5 fF, 36 mV after a 58 mV rise while CLK rises, with 5 fF a 106 mV rise | The charge drawn at the strobe and the charge pushed by CLK nearly cancel, but the CLK edge leads the channel formation by about 50 ps. The trip error through the source went from +27 mV (none) to +12 (3 fF) and +8 mV (4.5 fF). With the 8/0.2 um inputs the caps are 6 fF. |
| Input devices 8/0.3 um in two fingers, 8.8 fF caps, 0.5 um reset devices | 26.9 mV at ss, 1.98 V, -40 C, but 33.9 mV at ff, 1.62 V, 85 C (0.975 V CM) | The two-finger device loses the high-CM balance at the fast low-supply crossing. Not kept. |
| Same with 1 um reset devices, then 6.1 fF caps, then one finger (scratch, ff, 1.62 V, 85 C) | 18.5, 29.1 and 8.7 mV | The single finger was kept (section 6.2). |

## 7 Open items

- The outer flash thresholds at 0.825 V CM are 18.6 mV off at ss and 25.5 mV at ss with 1.98 V (doc/crossings.md). The lower gate of those comparators sits at 0.675 V, where the nfet_01v8_lvt loses its overdrive at -40 C.
- The source set stands for the stage-4 output with 600 ohm and 50 fF. It reproduces the R4 dip of the former design but is not the opamp itself. The charge that CNP and CNN return depends on the STROBE edge, which comes from the clockgen taper in the converter and from a 100 ps edge in the bench. The converter ramp meets the INL row at tt, but its r4_cm_dip_mv of 130 mV mixes the kickback with the stage-4 phase change, so the kickback in the converter has not been separated.
- The decision time at tt (0.490 ns) leaves 2 % of margin on 0.5 ns, after the hvt PMOS of section 3 took 22 ps. A shorter RS buys speed at the cost of common-mode error (section 6.2). The crossings of doc/crossings.md were run with the former pfet_01v8 devices and have not been rerun.
- The offset sigma (14.4 mV stage, 14.2 mV flash, eight samples at tt) leaves little margin on 15 mV. RS at 2/8 um keeps the resistance and halves its mismatch. It has not been tried. The offset is known at tt only.
- The CLK input now loads STROBE with about 30 fF per comparator (8 um of tail switches, 4 um of reset PMOS, 12 fF of CNP and CNN) against about 15 fF before, so eleven comparators and the wire come to about 0.37 pF. The clockgen STROBE driver was sized for 0.3 pF and has not been rerun with this load.

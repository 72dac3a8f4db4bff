# Switch gate boost

## 1 Design

The boost cell makes the regulated rail VB and the boosted copies of the clock phases that drive the NMOS gates of the mid-rail transmission gates. It has four parts: a cross-coupled voltage doubler that makes an unregulated rail VPUMP near twice VDD, a regulator that passes current from VPUMP to VB against VREFP, a ready circuit that holds VB at VDD until the bias has settled, and one level shifter with output drivers per phase.

The doubler follows Nakagome et al., "An experimental 1.5-V 64-Mb DRAM" (IEEE JSSC, 1991). Two 28.8 pF flying capacitors are driven in antiphase from P1 and its complement, so the pump runs at 30 MHz and stops with the clocks in PD. The bottom plate of side A follows P1 and the bottom plate of side B is NOR(P1, PD), so the two plates cross at the P1 edges and both sit at VSS in PD. Native thick-oxide NMOS devices (nfet_05v0_nvt) recharge each flying node to VDD while the other one is boosted, and thick-oxide PMOS devices pass the boosted node to VPUMP. A native diode holds VPUMP near VDD in PD.

The regulator is a current-mode LDO. A thin-oxide NMOS pair compares VREFP with the divider tap FB (VB times 5/9), and its two drain currents are copied into the VPUMP domain so that the net current into the diode MPD is twice the difference of the pair currents. The pass device MPASS is 30 units of MPD. VB is the dominant pole (45 pF) and the pass gate GP is a diode node, so it stays fast. The residual error of this finite-gain loop at full load (15 mV at FB at ss) is absorbed in the divider ratio. The error amplifier takes its tail current (twice IB5) and the pair loads from the bias cell, and VREFP only sees the gate of M1.

The ready circuit charges a 0.4 pF MIM with half of IB5. Until it trips, the tail is held off, the divider is open and a 100 um thick PMOS ties VB to VDD, so every boosted output swings only to VDD. The ready delay scales with the bias current and ends after the bias has settled at every corner. At PD entry the capacitor is cleared and VB returns to VDD with a time constant of about 8 ns.

Each phase has a cross-coupled thick-oxide level shifter on VB, a predriver and an output inverter, all nfet_g5v0d10v5 and pfet_g5v0d10v5 with L = 0.5 um. P1 and P2 also drive a boosted complement for the summing-node equalizer. The rail-level complement for the PMOS gates (P1BR and the others) is taken from the same level-shifter node through a thick level-down inverter and two thin inverters, three stages against the two of the boosted path, so it tracks the boosted edge. The early-phase channels are the late-phase channels scaled by 0.35, except the first two stages of the level-down, which keep the late-phase sizes. P1E to P1EH and P2E to P2EH are identical paths. No thin-oxide device connects to VB or VPUMP.

The reliability rules of the bootstrapped switch (Abo and Gray, "A 1.5-V, 10-bit, 14.3-MS/s CMOS pipeline analog-to-digital converter", IEEE JSSC, 1999) are kept in this form: every thin-oxide device keeps each gate-to-terminal voltage within VDD, and the boosted level is bounded by regulation against VREFP, not by the supply.

## 2 Ports

The ports are listed below in symbol order.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V and ground |
| VREFP | input | 1.2 V reference, gate input only |
| PD | input | Power-down, active high, gate input only |
| IBIAS | input | Bias current sunk by IB5 of the bias cell |
| P1, P1B, P2, P2B, P1E, P1EB, P2E, P2EB | input | Rail-level phases and complements from clockgen |
| VB | output | Regulated boosted rail, 2.1 to 2.3 V once running, VDD in PD and until ready |
| P1H, P2H, P1EH, P2EH | output | Boosted phases (0 to VB) for NMOS switch gates |
| P1BH, P2BH | output | Boosted complements of P1 and P2 for the equalizer NMOS gates |
| P1BR, P2BR, P1EBR, P2EBR | output | Rail-level complements for the PMOS switch gates, timed from the boosted path |

## 3 Devices

The main devices are listed below by group. Every FET keeps the kit's junction-area formulas and cells/boost.sch carries the reason for each size beside the device.

| Group | Devices | Type | W/L (um) | Reason |
|---|---|---|---|---|
| Bias copies | MB1, MB2, MB3, MT | pfet_01v8_lvt, nfet_01v8 | 8/1, 4/1, tail 8/1 | pfet_01v8 needs 1.4 V of source-gate voltage at 12 uA at ss cold, which put the pair in triode |
| Error amplifier | M1, M2 | nfet_01v8 | 4/0.5 | Pair at the 1.2 V common mode of VREFP |
| Pair loads and copies | MD1, MD2, MC1, MC2 | pfet_01v8_lvt | 8/0.5 | Diode loads keep the pair nodes fast |
| Amplifier header | MHDR | pfet_01v8_hvt | 8/0.15 | The lvt copies leak 0.1 uA each at ff 85 C into the pass mirror |
| VPUMP mirrors | MNA, MNB, MKA, MKB, MPE, MPE2 | nfet_g5v0d10v5, pfet_g5v0d10v5 | 2/0.5, 4/0.5, 2/0.5 | Gain of two into GP |
| Pass mirror | MPD, MPASS | pfet_g5v0d10v5 | 2/0.5, 60/0.5 | Ratio 30, up to 1.4 mA at ss |
| Divider | RT0 to RT3, RB0 to RB4 | res_high_po | 1/50 each | Nine equal units |
| Divider switch | MDT | pfet_g5v0d10v5 | 10/0.5 | Opens the divider in PD |
| Ready | MB4, CR, MRR, MR1, MR2, MNS | pfet_01v8_lvt, MIM | 4/1, 14 x 14 um | Half of IB5 into 0.4 pF, about 20 ns after the bias at ff |
| Ready level shifter | MLRp1, MLRp2, MLRn1, MLRn2 | thick | 1/0.5, 2/0.5 | Drives MPRE and MDT from VB |
| VB hold | MPRE | pfet_g5v0d10v5 | 100/0.5 | Holds VB at VDD, returns it there after PD entry |
| VB decoupling | CVB | cap_mim_m3_1 | 150 x 150 | 45 pF, droop of one phase within 60 mV at ss |
| Pump input stages | MQA1, MQB1 (NOR with PD) | thin, hvt PMOS | 1/0.5, NOR two 2 um PMOS in series and two 0.5 um NMOS | Small, so the P1 and P1B edges do not kick QA and QB past the rails |
| Pump taper | MQA2, MQB2 | thin | 2/1 | Slow bottom-plate edges keep DA2 and DB2 inside the rails |
| Pump drivers | MQA3, MQB3 | thin, output PMOS hvt | 48/24 | Drive the flying capacitors, output low in PD |
| Flying capacitors | CFA, CFB | cap_mim_m3_1 | 120 x 120 | 28.8 pF each |
| Pump switches | MFA, MFB | nfet_05v0_nvt | 40/0.9 | Native, recharge to VDD at ss cold |
| Pump switches | MOA, MOB | pfet_g5v0d10v5 | 160/0.5 | VPUMP starts below VDD, so a thin-oxide device here would see more than VDD |
| Pump reservoir | CP | cap_mim_m3_1 | 50 x 50 | 5 pF |
| Level shifters | MLxp1, MLxp2, MLxn1, MLxn2 | thick | 1/0.5, 4/0.5 | Pull-downs win against the cross-coupled pair at ss |
| P1H, P2H drivers | MAx, MHx | thick | 20/10, 60/32 | 0.6 pF, fall 0.34 ns at ss |
| P1EH, P2EH drivers | MA1E, MH1E and the same for 2E | thick | 0.35 of the above | 0.2 pF, same fanout |
| P1BH, P2BH drivers | MABx, MHBx | thick | 1/1, 8/4 | 0.1 pF, weak predriver pull-up limits the kick above VB |
| Rail complements | MRx, MSx, MTx | thick, thin (hvt PMOS in the middle stage) | 4/2, 8/4, 40/16 (early phase 4/2, 8/4, 14/5.6) | 1 pF on P1BR and P2BR, 0.4 pF on P1EBR and P2EBR |

The MIM capacitors total about 107 pF (0.054 mm2), most of it in CVB and the flying capacitors.

## 4 Results

The figures below come from `signoff sim signoff/snepa.toml boost --corner CORNER --out build/signoff/boost2_CORNER` (tt and ss) and the same command with `--samples 0 -j 1` (ff), which runs benches/boost.sp on the schematic with the bias, clockgen, boost and one stage_logic. The bench starts from zero with PD high, releases PD at 50 ns, enters PD at 400 ns and releases it again at 480 ns. The boosted nets carry their loads as cap_mim_m3_1 (0.6, 0.2 and 0.1 pF), the rail complements 1 pF and 0.4 pF, and the stage_logic enables drive real DAC switch gates. stage_logic is wired as in stage 1 of the converter (path A samples in P1, its window is G2), and the decisions cycle through UP, MID and DN on each path. VB is read at the end of every phase once settled.

| Figure | tt | ss | ff | Meaning |
|---|---|---|---|---|
| vb_min_v, vb_max_v | 2.206, 2.208 | 2.169, 2.171 | 2.250, 2.252 | VB at the end of each phase once settled |
| vb_droop_min_v | 2.139 | 2.111 | 2.175 | Lowest VB once settled |
| vb_peak_v | 2.208 | 2.171 | 2.252 | Highest VB over the record |
| vb_start_us | 0.052 | 0.117 | 0.031 | PD release to VB inside 2.1 to 2.3 V |
| vb_start_bias_us | 0.031 | 0.090 | 0.012 | Bias settled to VB inside 2.1 to 2.3 V |
| pm_regulator_deg | 71.4 | 74.2 | 74.6 | Regulator phase margin, worse of full and divider-only load |
| stress_max_v | 1.932 | 1.896 | 2.079 | Largest gate-to-terminal voltage of a thin-oxide device or probe |
| stress_boost_v | 1.932 | 1.896 | 2.012 | The same over the boosted nets and their probes |
| stress_rail_v | 1.916 | 1.748 | 2.079 | The same over rail-level pairs inside boost and stage_logic |
| stress_switch_v | 1.811 | 1.629 | 1.989 | Switch PMOS gates on P1BR to P2EBR and the DAC complements over their channels |
| skew_boost_ps | 5.0 | 4.1 | 4.8 | P1EH against P2EH falling delay from their CLK edges |
| nonoverlap_boost_ns | 1.61 | 1.70 | 1.40 | Phase off (NMOS gate at 10 % of VB and PMOS gate at 90 % of VDD) to the other phase on |
| early_late_boost_ns | 0.317 | 0.463 | 0.250 | Early boosted phase falling before its late one |
| edge_boost_ns | 0.330 | 0.340 | 0.308 | Slowest 90 to 10 % fall of P1H, P2H, P1EH, P2EH |
| enable_delay_ns | 2.34 | 3.46 | 1.86 | CLK edge to the DAC enable that stays on, at half swing (stage_logic) |
| enable_glitch_ns | 0.95 | 1.15 | 0.84 | Longest time another enable of the same path is above 0.4 V first (stage_logic) |
| dac_gap_ns | 0.116 | 0.054 | 0.069 | Input switch of a path off (P1H at 0.4 V, P1BR at VDD - 0.4 V) to its DAC switch on |
| boost_power_mw | 1.95 | 1.48 | 2.57 | Cell power from VDD, loads included |
| pd_current_ua | 0.00035 | 0.00014 | 0.025 | Cell supply current at the PD operating point |

The on-resistance rows take the lowest settled VB of the same run on the NMOS gate and 0 V on the PMOS gate, with 10 mV across the switch, over the passed levels of each kind. Each kind takes the smaller of its mdac and mdac_small sizes.

| Switch | nfet/pfet W (um) | Levels (V) | tt | ss | ff |
|---|---|---|---|---|---|
| Input | 3/6 | 0.6 to 1.2 | 494 | 785 | 387 |
| Top plate to VCM and summing node | 2/4 | 0.85 to 0.95 | 592 | 630 | 511 |
| Cf to output | 3/6 | 0.55 to 1.25 | 532 | 938 | 401 |
| DAC VREFP | 3/6 | 1.2 | 494 | 785 | 387 |
| DAC mid | 1.5/3 | 0.9 | 764 | 787 | 670 |
| DAC VREFN | 3/6 | 0.6 | 283 | 257 | 289 |
| CMFB | 3/6 | 0.55 to 1.25 | 532 | 938 | 401 |
| Equalizer | 2/2 | 0.85 to 0.95 | 605 | 630 | 547 |

The bench takes 140 s (tt), 159 s (ss) and 107 s (ff) of analysis time per corner (`rusage` at the end of the deck), with three mismatch samples running beside the tt and ss runs on a shared machine. Runs of the same deck with nothing beside them took 105 to 137 s.

## 5 Verification method

The regulator loop cannot be opened inside the cell, so a second boost instance in the bench holds VPUMP at the transient mean through a bench source, has still phases and a resistor for the mean switching load (15 kohm, then none). With the pair responding only to VREFP - FB, the closed-loop response H = FB/VREFP equals T/(1 + T), so the loop gain is T = H/(1 - H). The margin is read where abs(T) = 1. The loop crosses over at 14 to 18 MHz with the full load and at 4 to 7 MHz with the divider alone, and the full load gives the lower margin at every corner.

The stress figure is the largest over time of three groups. The first is probe switches (nfet_01v8_lvt) on every boosted net and DAC enable. The second is probe PMOS devices (pfet_01v8) with their gates on P1BR, P2BR, P1EBR and P2EBR, and the DAC complements over their references. The third is the gate-to-source and gate-to-drain voltages of every thin-oxide device in boost and stage_logic, listed from the netlists. The probe channel sits at 0 V in PD and after each release until the bias has settled (28 ns at ss, 20 ns at tt and ff), then at the over-range level of 0.33 V. It decays 40 ns after PD entry, after VB has returned to VDD.

The enable delay is taken after each of eight CLK edges on the path whose enable is on 8 ns later, from the last instant that enable was below half of VB. Any other enable of the same path that rises above 0.4 V in that window counts as a glitch (enable_glitch_ns). The DAC gap is measured on the same path: the later of its input NMOS gate falling through 0.4 V and its input PMOS gate rising through VDD - 0.4 V, against the earlier of the first enable rising through 0.4 V and the first complement falling through VDD - 0.4 V, glitches included.

The bench forces a time point every 25 ps from 0.6 to 2.8 ns after each CLK rising edge, where the boosted early phases, both strobes and the windows cross (source vfine, a PWL that repeats every period). Elsewhere the maximum step stays at 150 ps. The CPU time at tt rose from 127 s to 189 s. The figures read on these points are given below for the former clockgen with one STROBE (scratch copies /tmp/strobe/old_tt and old_ff of the sign-off decks) and for the present clockgen with STROBE1 and STROBE2 (runs build/signoff/strobe_boost_tt, strobe_boost_ss and strobe_boost_ff). The 150 ps step alone read 5.0, 4.1 and 4.8 ps of skew, 2.342, 3.465 and 1.861 ns of enable delay and 2.079 V of stress at ff with the former clockgen (runs strobe_before_CORNER).

| Figure | Former, tt | Former, ff | Present, tt | Present, ss | Present, ff |
|---|---|---|---|---|---|
| skew_boost_ps | 5.8 | 5.0 | 6.4 | 1.3 | 4.3 |
| enable_delay_ns | 2.316 | 1.855 | 2.320 | 3.452 | 1.857 |
| dac_gap_ns | 0.1121 | 0.0623 | 0.1090 | 0.0506 | 0.0623 |
| stress_max_v | 1.935 | 2.081 | 1.935 | 1.899 | 2.081 |

The time points raise the ff stress reading by 2 mV and lower dac_gap_ns at ff by 7 ps, with the same cells, because the 150 ps step stepped over the stress peak and the crossings of the gap. The 150 ps step did not over-read the skew in this bench, and the present cells read 6.2 ps at tt with the 150 ps step alone (/tmp/strobe/sk_nofine.sp). On the same time points the present cells read 0.6 ps more nominal skew, 4 ps more enable delay and 3 ps less DAC gap at tt than the former cells (0.7 ps less skew, 2 ps more delay and the same gap at ff). With mismatch at tt (`--samples 3 -j 2`, run build/signoff/strobe_boost_mm) the skew reads 17.7, 9.0 and 3.8 ps for seeds 1 to 3, against 23.2, 9.0 and 8.3 ps with the former cells at the 150 ps step. The 4 ps of enable delay at tt is the supply current of the strobe tapers in the 0.2 ohm of the bench supply: with ISA1 to ISB3 on a separate ideal supply the enable read 2.317 ns (/tmp/strobe/iso_tt). The skew and gap changes stayed the same there and with the strobe loads removed (/tmp/strobe/noload_tt), and their cause was not traced. Both strobes now switch within 0.6 ns of the boosted early fall, where the former STROBE switched 0.6 to 0.9 ns before it. The strobe figures are explained in doc/design/clockgen.md section 4.3.

## 6 Design notes

Each attempt below was run with scratch copies of benches/boost.sp under the corner header of a sign-off run, unless a sign-off command is named.

| Attempt | Figure | Cause found and fix |
|---|---|---|
| Thick-oxide pump switches (nfet_g5v0d10v5 40 um) | VPUMP 1.66 V after 300 ns at ss | Thick NMOS with body effect at Vgs = 1.62 V barely conducts. Native nfet_05v0_nvt switches and a native VPUMP hold diode. |
| Thick PMOS output switches 20 um | VPUMP rose 0.25 V per 50 ns | Source-gate voltage of 1.62 V against a threshold of 1.1 V at ss. Thin PMOS first, then 160 um thick once the stress figure showed 2.10 V on them at start-up, when VPUMP is still below VDD. |
| pfet_01v8 bias copies and pair loads | VB 2.02 V at ss, FB 127 mV low | IBIAS node at 0.245 V, pair drains at 0.25 V, pair in triode. pfet_01v8_lvt at W/L 8/1 and 8/0.5. |
| Divider 5/6 with a 2 um top switch | VB 2.28 V at ff, 2.19 V at tt | Ratio 3 % off the unit count. Divider 4/5 with a 10 um switch. |
| Error amplifier live before ready | VB peak 2.33 V at ff, stress 2.27 V | The pass device fought the VB hold device through its on-resistance. The tail is now held off until ready. |
| lvt copies on VDD | PD current 0.80 uA at ff | Their off-state leakage was mirrored into the pass path. hvt header MHDR on the amplifier loads. PD current 0.026 uA. |
| 60 pF on VB, ratio 60 | Phase margin 61 deg at ff, start 0.109 us after the bias at ss | 45 pF, gain of two in the VPUMP mirror and ratio 30 moved the gate pole up: 74 deg, 0.093 us. |
| Rail complement sensed from the boosted output | Non-overlap -0.24 ns at ff | A single thick inverter on VDD lagged by 0.5 ns. Three-stage level-down from the level-shifter node. |
| VB measured against a probe channel dropped at PD entry | stress_boost_v 2.10 V at ss | VB takes about 15 ns to fall back to VDD. The bench channel now decays 40 ns after PD entry. |
| Pump bottom plates on P1 and P2 (non-overlapping), taper 8/4 | DA2 at -0.106 V and DB2 at -0.117 V at ff, pairs of 2.08 V on MQA3 and MQB3 | When DB2 falls, FLYB drops 1.7 V in 0.2 ns and couples through the gates of MOA and MFA into FLYA, which pulls DA2 below VSS through CFA against the on-resistance of MQA3n. Taper 3/1.5 gave DB2 -0.075 V, taper 2/1 gave -0.059 V. |
| Bottom plates in antiphase (B side from P1) | Boost current at tt 1.114 to 1.036 mA, DB2 2.034 V at start | In the non-overlap both plates were low and MOA and MOB returned charge from VPUMP into both low flying nodes (VPUMP fell 0.2 V per gap at tt). The B side high in PD kicked DB2 above VDD at start and would leak through MQB3n. NOR(P1, PD) keeps it low in PD. |
| NOR with the P1 device next to QB, then next to VDD | QB 0.123 V above VDD, then 0.032 V, at ff | The series PMOS gated by P1 coupled its edge straight into QB. With the PD device next to QB the P1 edge lands on the inner node. |
| Antiphase drive with the 8/4 taper | DA2 at -0.146 V at ff | Antiphase alone does not slow the plate edges. Taper 2/1 with input stages 1/0.5: DA2 -0.010 V, DB2 -0.038 V, QA 0.044 V above VDD. |
| Thick middle stage in the level-down (MS 8/6 thick) | stress 2.072 V on R21E, input PMOS off 0.15 ns later at ss, DAC gap -0.10 ns | The thick stage moved the kick from R11 to R21 and slowed the rail complement. Reverted. |
| 16 fF MIM on each R1 node | R11E 0.091 V below VSS, P1BR 0.46 ns later at ss, DAC gap -0.42 ns | The kick falls only with the node's speed, and the late P1BR overlapped the DAC enable of the same path. Reverted. |
| Early-phase level-down MS at full size | R11E 0.127 to 0.099 V below VSS at ff | The early channel's MS was scaled to 0.35, so its R1 node was lighter than the late channel's. Kept. |
| Early-phase predriver at full size | stress 2.047 V at ff, but P1EH rises 0.64 ns later and P1EBR falls 0.9 ns later at ss | The heavier X1E node slows the rising edge through the weak cross-coupled PMOS, which shortens the top-plate tracking window. Reverted. |
| P1BH predriver pull-up 2 um, then 1 um | P1BH 2.020 V, then 2.008 V, over a 0 V channel in the release hold at ff | The output rises 44 mV above VB (VB = VDD = 1.976 V) when YB1 rises 2 V in about 0.3 ns and couples through MHB1. Kept at 1 um. |
| Bench with GA on G1 and GB on G2 | enable_delay_ns 1.99 (tt), 2.94 (ss) | G1 is the window of the path that amplifies in P1, but path A of the bench amplifies in P2. The decision was latched half a period early and the enable followed SB alone. Stage 1 of the converter connects GA to G2, so the bench now does too, and its enable waits for the window: 2.39 ns (tt) and 3.59 ns (ss) with the same cells. |
| Decision pattern of two and four samples | CH high with CL low one sample in four | No comparator pair gives that state, which turns on the UP and DN enables together. An eight-sample pattern gives each path UP, MID and DN in turn. |

The stress changes above were measured with `signoff sim signoff/snepa.toml boost --corner ff --samples 0 -j 1 --out build/signoff/boost2_ff` for the final cell: stress_max_v went from 2.106 V to 2.079 V at ff, and boost_power_mw from 2.12 to 1.95 mW at tt and from 2.77 to 2.57 mW at ff. The power figures include the VB current of stage_logic under the new decision pattern.

### 6.1 Sampling skew under mismatch

The row sampled_skew was reproduced with `signoff sim signoff/snepa.toml boost --corner tt --samples 3 -j 2 --out build/signoff/clock_boost_mm`, which gave 5.0 ps without mismatch and 23.2, 9.0 and 8.3 ps for seeds 1 to 3. The delay of every stage from CLK to P1EH and P2EH was then measured at half swing (half of VB on the boosted nodes) over five cycles, in scratch decks built from the run folders of that run (/tmp/clockskew/mkdeck.py, decks /tmp/clockskew/nom/stage.sp and /tmp/clockskew/s1/stage.sp). The drawn threshold shifts of seed 1 were read from the instance listing of an operating point of the same deck (/tmp/clockskew/s1op/op.sp) less that of the nominal deck.

The table below gives, for the third cycle, the change of P1 minus P2 from the nominal run to seed 1 for each stage, named by the node that it drives.

| Stage (node driven) | Devices on the sampling edge | Seed 1 against nominal (ps) |
|---|---|---|
| CKB, K, KB | shared by both paths | below 0.2 |
| E1N | NE1p0, pfet_01v8 2/0.15 | -0.9 |
| E1 | IE1n, nfet_01v8 1/0.15 | -5.3 |
| E1A | IEA1p 2/0.15, input edge from IE1n | -5.7 |
| E1P | IEB1n 1/0.15 | +0.9 |
| P1EB_1 | IP1EB1p 0.84/0.15 | +0.7 |
| P1EB_2 | IP1EB2n 1/0.15 | -6.1 |
| P1EB | IP1EB3p 10/0.15 | -3.0 |
| X1E | ML1En2 4/0.5 against ML1Ep2 1/0.5 | -0.2 |
| Y1E | MA1Ep 7/0.5 | -2.5 |
| P1EH | MH1En 11.2/0.5 | -1.2 |

The clockgen stages after the early NAND gates carry about 20 of the 23 ps, and the boost cell about 4 ps, most of it in the predriver MA1Ep. The cause is the threshold mismatch of the narrow thin NMOS devices. In this kit the nfet_01v8 mismatch term is multiplied by the same width and length factors as the corner shift of delvto, so its sigma is 20 mV at 1/0.15 um and 55 mV at 0.42/0.15 um, against 8.3 mV at 3/0.15 um. The pfet_01v8 and the thick devices carry 5.9, 8.2 and 12 mV um without that factor. Seed 1 drew +52.5 mV on IE2n, +31.0 mV on IP2EB2n and -25.5 mV on IP1EB2n, which match the three largest stage changes. The measured sensitivity of these 35 to 65 ps stages is 0.07 to 0.12 ps/mV, and 0.35 ps/mV for the 245 ps stage at Y1E.

Without mismatch the same stages give 2.6 ps at a maximum step of 20 ps (/tmp/clockskew/nom20/stage.sp) and 4.2 to 5.0 ps at the 150 ps of the bench, so about 2 ps of the nominal figure is interpolation. Of the real 2.6 ps, about 1.8 ps lies in the shared CKB and K stages, whose loads differ with the divider state.

The rail-level complements were measured in the same decks. P1EBR against P2EBR reads 4.3 ps without mismatch, -16.2 ps with seed 1 (P1EH against P2EH -19.2 ps) and +16 ps with seed 2 (P1EH +8 ps). The PMOS half of the switch is therefore as sensitive as the NMOS half, because it shares every clockgen stage and adds the level-down, and its skew was not the smaller one in either seed. Seed 3 was not traced.

The stage trace gives the change of each stage but not the device behind it, so the sensitivity of the P1EH delay to each device was then measured alone. A scratch deck (/tmp/clockskew/sens/mk.py, decks /tmp/clockskew/sens/base_a/sens.sp and base_b/sens.sp) runs the nominal tt deck with PD released at 10 ns and a maximum step of 20 ps, raises the delvto of one device by 10 mV with `alter`, and averages the delay from CLK to P1EH over three cycles. The seed draws of every device were read from operating-point listings at seeds 1 to 3 (/tmp/clockskew/s1op to s3op). A resize keeps the instance order, so each device keeps its normalized draw, and /tmp/clockskew/des/predict.py gives the change of a seed as the sum of sensitivity times sigma times draw over both paths. For the present cells it predicts -23.2, +4.2 and +2.3 ps for seeds 1 to 3, against -23.4 ps from the stage trace of seed 1.

The table below lists the devices whose sensitivity was not zero, for path 1. The skew sigma is that of P1 minus P2, so it is the path figure times 1.41.

| Device | W/L (um) | Sensitivity (ps/mV) | Threshold sigma (mV) | Path sigma (ps) | Seeds 1, 2, 3 (ps) |
|---|---|---|---|---|---|
| MA1Ep | 7/0.5 | -0.36 | 6.4 | 2.31 | -2.9, -0.3, +4.5 |
| IP1EB2n | 1/0.15 | +0.11 | 20.4 | 2.25 | -6.2, -0.5, -3.5 |
| ML1En2 | 4/0.5 | +0.31 | 5.8 | 1.82 | -0.8, +0.7, -2.8 |
| IE1n | 1/0.15 | +0.074 | 20.4 | 1.51 | -5.4, -2.1, -1.8 |
| IP1EB1p | 0.84/0.15 | -0.086 | 16.5 | 1.42 | -2.2, +2.2, +1.4 |
| IEB1n | 1/0.15 | +0.064 | 20.4 | 1.31 | -0.1, +2.8, +3.4 |
| MH1En | 11.2/0.5 | +0.25 | 3.5 | 0.86 | +0.2, -0.3, +0.5 |
| IP1EB3p | 10/0.15 | -0.16 | 4.8 | 0.77 | -1.4, +0.5, +0.6 |
| ML1Ep2 | 1/0.5 | +0.04 | 17 | 0.68 | -0.3, -0.2, -0.2 |
| NE1p0 | 2/0.15 | -0.063 | 10.7 | 0.67 | -1.4, +0.4, -0.6 |
| IEA1p | 2/0.15 | -0.050 | 10.7 | 0.53 | -1.8, +1.2, -0.2 |

Only the device that drives the output edge of a stage counts. The device that turns off (IEA1n, IEB1p, IP1EB1n, the NAND stack, MA1En) and the P1E branch showed no change at 10 mV. The skew sigma of the present cells is therefore about 6.7 ps, and seed 1 is a 3.5 sigma draw. NE1p0 and IE1n set the E1N and E1 edges, which also time the late phase, and they give -6.8 ps of the seed 1 change. Their share of the skew sigma is 2.3 ps, and it stays as long as the NAND gate and IE1 keep their size and load.

Three changes were tried first. Each was run with `signoff sim signoff/snepa.toml boost --corner tt --samples 3 -j 2 --out build/signoff/NAME`, and the table gives the figure without mismatch, then seeds 1 to 3.

| Attempt | NAME | skew_boost_ps | Other figures at tt | Result |
|---|---|---|---|---|
| Early-phase chain of clockgen widened three times at L = 0.15 um (IE1, IEA, IEB, IP1E1, IP1EB1, IP1EB2 to n 3 um, NE1p0 to 6 um), IK 6/3 | clock_boost_a1 | 3.4; 9.9, 4.6, 6.3 | enable_delay_ns 2.368, early phase 77 ps earlier, early_late_boost_ns 0.389 | Row met, reverted: the wider NAND load slowed the phase start, so dac_enable_delay got worse, and the sampling instant moved ahead of STROBE and shortened the tracking window |
| The above, with the NAND stacks at 6 um, IE p at 6 hvt, IK p at 10, NKn1 at 2 um, the early-only stages at L = 0.2 um and MA1Ep at 14/1 | clock_boost_a2 | 1.9; 11.2, 3.7, 5.1 | enable_delay_ns 2.327, early_late_boost_ns 0.126 | Reverted: the sampling edge came 240 ps late (Y1E stage 368 ps), and the longer stages carried the same mismatch |
| As the second, with the early-only stages at L = 0.25 um and MA1Ep at 14/0.5 | clock_boost_a3 | 1.9; 12.6, 7.2, 4.8 | enable_delay_ns 2.310, early_late_boost_ns 0.306 | Reverted after the corners. At ss (clock_boost_ss, `--samples 0 -j 1`) enable_delay_ns read 3.474 against 3.46 before, dac_gap_ns -0.025 and skew_boost_ps 8.6 against 4.1, and at ff (clock_boost_ff) dac_gap_ns 0.025 against 0.069. The stage decks of the second attempt show K and KB 56 and 21 ps slower at tt under the larger IK and NAND loads, which delays the late phase. The cause of the slower enable at ss was not traced. |

A second round kept KB, the NAND gates, IE1 and the input size of IEA (the load of the early branch on E1) as they are, and widened only the devices found above. The designs were first judged in the sensitivity deck (/tmp/clockskew/des/design.py NAME, then predict.py NAME, with 30 mV steps from design B1 on), which gives the delay from CLK to P1EH at tt (1286.5 ps for the present cells) and the predicted seed changes. The nominal offset of about +2 ps and the interpolation of the bench come on top.

| Design | Changes (both paths) | CLK to P1EH (ps) | Skew sigma (ps) | Seeds 1, 2, 3 (ps) |
|---|---|---|---|---|
| A | IEA 2.4/0.6 (p/n), IEB n 3 p 5, IP1E1 p 3, IP1EB1 3/1, IP1EB2 4/4, IP1EB3 20/4, ML1En2 12, MA1Ep 14, MA1En 5 | 972 | 3.7 | -13.3, -0.1, -0.4 |
| B1 | IEB n 2, IP1EB1 2/0.6, IP1EB2 n 3, IP1EB3 p 14, ML1En2 8, MA1Ep 10 | 1046 | 4.0 | -14.6, +1.3, +0.8 |
| B2 | IEB n 3 p 4, IP1EB1 3/1, IP1EB2 4/4, IP1EB3 20/4, ML1En2 8, MA1Ep 10 | 1025 | 3.8 | -14.1, +1.7, +0.2 |
| C1 | B2 in clockgen, ML1En2 8/0.8, MA1Ep 10/0.5 | 1113 | not run | not run |
| C2 | B2 in clockgen, ML1En2 6/0.5, MA1Ep 10/0.7 | 1169 | not run | not run |

In every design IE1n alone gives -5.3 to -7.3 ps of seed 1, and NE1p0 and IEA1p another -2 to -4.7 ps, so no resize behind E1 brings seed 1 under 10 ps. Doubling ML1En2 also brings the sampling edge 200 ps or more forward, because the X1E fall is slowed by the fight against ML1Ep2, so the boost devices were widened at a longer L.

The design nearest to C2 was then run in the cells: the clockgen devices of B2 with ML1En2 at 6/0.5 um and MA1Ep at 10/0.8 um (`signoff sim signoff/snepa.toml boost --corner tt --samples 3 -j 2 --out build/signoff/clock_boost_a4`). It gave 6.7 ps without mismatch and 14.6, 7.0 and 7.8 ps for seeds 1 to 3. At tt enable_delay_ns read 2.340 (2.342 before) and early_late_boost_ns 0.384 (0.317), but dac_gap_ns fell from 0.1158 to 0.1124, stress_max_v rose from 1.932 to 1.940 V and vb_droop_min_v fell from 2.1394 to 2.1385 V. It was reverted, because it missed the row and made three figures worse at tt. The same cells were then run at ss and ff (`signoff sim signoff/snepa.toml boost --corner ss --samples 0 -j 1 --out build/signoff/clk_boost_ss`, and ff): dac_enable_delay read 3.467 ns at ss (3.465 before) and stress_max_v 2.100 V at ff (2.079 before).

The best figure stays 9.9 ps (first attempt), which cost the DAC enable delay and the tracking window. The cells are as before these attempts, so the row stays missed at 23.2 ps. Meeting it needs the E1 stage itself to be wider (IE1n at 3 um gives 8.3 mV), which loads E1N. A scale of IE1 by about 1.5 slows the NAND stage and speeds the IE1 stage by similar amounts, so the late phase may keep its timing, but that was not run.

## 7 Open items

- Stress at ff (row boost_stress, 2.079 V against 1.98 V). The largest pair is now the level-down node R11E (and R12E), kicked 0.099 V below VSS by the 20 V/ns fall of the level-shifter node X1E through the gate-drain capacitance of MR1E, at the P1E falling edge. The late-phase R11 and R12 reach 0.067 V below VSS (2.047 V). Slowing the kick needs a slower R1 node, and every such attempt delayed the input PMOS turn-off past the DAC enable or shortened the tracking window.
- Under the kicks above, every thin-oxide logic node of both cells overshoots its rail by 20 to 47 mV at ff as its driver's input switches (the stage_logic latch nodes LHB_N at 2.025 V, QA at 2.023 V, the NAND and inverter outputs). The clockgen outputs P1, P2, P1B and P2B, which drive thin gates here, overshoot VDD by 31 to 32 mV. The switch PMOS gates on P1BR to P2EBR sit at VDD over a 0 V channel in the release hold, which is exactly 1.98 V at ff, and their edges add up to 10 mV (stress_switch_v 1.989 V). P1BH reaches 2.012 V for the same reason. With VDD at 1.98 V and a 0 V channel, the 1.98 V rule leaves no margin for the edge overshoot of any CMOS driver, so the row is met at ff only if the rule or the ff supply carries such a margin, or if every gate driven from the rail is thick-oxide.
- Power: 1.95 mW at tt. A scratch run at tt (device currents averaged over 100 ns once settled) gave, for the first version of the cell: pump drivers 0.48 mA and pump recharge 0.33 mA for 0.22 mA delivered into VB, rail complements 0.16 mA, error amplifier 0.09 mA and bias copies about 0.04 mA. The antiphase pump drive gave most of the 0.11 mA saved at tt (scratch runs at ff: 1.344 mA before, 1.247 mA with antiphase drive and the smaller taper). The rail complements and the boosted loads (0.12 mA from VB, twice that from VDD) are the loads themselves. The error amplifier current sets the gate pole of the loop and the start, which has only 10 ns of margin at ss, so it was left alone.
- Mismatch (row sampled_skew, 23.2 ps against 10 ps at seed 1). Section 6.1 gives the sensitivity of the sampling edge to each device. Widening the early-only devices behind E1 halves the skew sigma but leaves about 14 ps at seed 1, most of it from IE1n and IE2n, which also time the late phase. The same run gives VB from 2.177 to 2.211 V at the end of a phase (sigma 20 mV), and at ss one seed left VB at 2.138 V, below its window. Which devices set that regulator offset was not traced.
- The ready delay comes from IB5 charging a capacitor, so it spreads with the bias current: VB is inside its window 0.012 us after the bias has settled at ff and 0.090 us at ss.
- The boosted P1H and P2H rise about 2.4 ns after P1 and P2 at ss (1.8 ns at ff) because the level-shifter node rises through the 1 um cross-coupled PMOS, so the boosted non-overlap is 1.70 ns at ss against 0.3 ns needed.
- The rail phases P1 to P2EB drive only the pump input stages and the level shifters here (0.1 pF each in the bench). Any other rail-level user adds to that load.

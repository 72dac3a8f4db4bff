# Converter level and benches

## 1 Design

The converter is built from the eight leaf cells by three SPICE levels. spice/stage.spice holds stage and stage_small (a stage core, its two comparators at +-Vref/4 and its stage_logic), spice/flash.spice the three flash comparators, and spice/snepa_analog.spice the bias, the clock generator, the boost cell, the ladder, four stages and the flash. The boost cell takes the rail-level phases of the clock generator and drives the stage cores with boosted NMOS gate phases (P1H, P2H, P1EH, P2EH, P1BH, P2BH) and retimed rail-level complements (P1BR, P2BR, P1EBR, P2EBR). Each stage_logic keeps the rail-level P1 and P2 for its gating and drives its DAC switches from VB. Stages 1 and 3 sample in P1 and stages 2 and 4 in P2, so each stage samples the residue of the path that its predecessor is amplifying. spice/snepa.spice adds the error correction through d_cosim. The whole converter has 1,434 MOSFETs.

Phase, strobe and residue nets between the blocks carry estimated wire loads, listed below.

| Net | Load | Reason |
|---|---|---|
| Boosted phases, retimed complements, P1, P2 and VB | 40 fF each | About 400 um of metal 2 past four stages |
| G1, G2 | 30 fF | Windows of four stage_logic cells |
| STROBE | 40 fF | Eleven comparators |
| Residues R1P to R4N | 5 fF | Short runs between neighbouring stages |
| Taps T3, T5 | 20 fF | Eight comparators |

## 2 Benches

Every converter bench feeds the input, references and CLK through 50 ohm, PD through 1 kohm and VDD through 0.2 ohm, and reads the code at each CLK rising edge, mid-way between code updates. A code belongs to the input sampled six edges earlier. The measurement code is tcl/adc_measure.tcl, run by tcl/post.tcl after each deck. The ramp bench is a command bench, tcl/ramp_segments.tcl, which runs benches/ramp.sp as segments and then calls tcl/post.tcl.

| Bench | Stimulus | Figures |
|---|---|---|
| convert | Eight mid-bin levels (codes 3, 60, 20, 43, 12, 51, 28, 35), two samples each | code_error_lsb, power_mw |
| ramp | 136 steps of half an LSB from 1.75 LSB below to 1.75 LSB above full scale and 12 steps of 1/8 LSB across each of T1 and T63, each held for two samples, run as five segments (section 6) | inl_lsb, missing_codes, per path, t1_mv, t63_mv, offset_lsb, gain_error_lsb, end_transition_lsb, r4_cm_dip_mv |
| residue | Bias, clockgen, boost, stage 1 with stage 2 as load. Full-scale alternation, d = 1 residues after full-scale ones on both paths, then a 29 MHz sine whose samples sit within 30 degrees of its zero crossings. Each residue is read on the voltage that the same path of stage 2 holds once its top-plate switch is off, and judged against the charge held on Cs and Cf of stage 1 at the fall of the path's early phase and the stage's own decision (doc/design/mdac.md section 14.6). | settling_a_pct, settling_b_pct, output_settling_a_pct, output_settling_b_pct, held2_drift_mv, lag_a_ps, lag_b_ps, lag_mismatch_ps, decision_errors |
| wake | Code 43 at mid-bin, two power-down releases in one record, the first with CLK low and the floating nodes where leakage holds them after a long power-down (section 7), the second with CLK high and the nodes at VDD | wakeup_us, pd_code, wrong_codes (codes neither 0 nor within 1 LSB) |
| powerdown | PD high, CLK running | supply_ua, reference_ua |

The convert, ramp and residue decks start VB at 2.2 V and the pump reservoir at 3.0 V with .ic, as after a wake-up, so their first samples are taken with running switches. The wake bench starts from zero and shows the start of the boosted rail. The decks keep ngspice's trtol at 7 with `set xtrtol=7`. The XSPICE bridges otherwise cut it to 1, which doubled the run time of the convert bench (7.3 to 3.3 minutes) with the same codes and a power figure within 0.05 %. The decks also use KLU and a 0.5 ns maximum step, except the residue bench, whose figure moved by about 1 mV at 0.5 ns and which keeps 50 ps.

## 3 Design failures

The failures met at the converter level are listed below with their cause and fix.

| Seen | Cause | Fix |
|---|---|---|
| The wake bench gave no second figure, with "mismatched XSPICE/co-simulator input counts: 13/0" | A second run after `reset` cannot restart the Icarus co-simulation, and a second DEC instance in the same process is refused | One record with two releases. The floating nets start at VSS, and bench-only switches pull them to VDD during the second power-down. |
| Stage-1 residue 0.94 % of full scale at tt | Charge left on the shared summing nodes, and 75 uA of ladder current through the 50 ohm reference sources | Summing-node equalizer in the stage core (doc/design/mdac.md, section 8), ladder resistance raised five times (doc/design/comparator.md, section 6) |
| Convert bench measured no power | A measure used v(vdd_src), which the deck did not save | The supply node is saved |
| Every row at ss failed, the stage opamps seemed to ring with -25 degrees of margin | The transmission gates were open at mid-rail at 1.62 V, -40 C (46 kohm at 0.9 V), so the loop gain where abs(A) = 2 was 0.1 | NMOS gates boosted to VB (doc/design/boost.md, doc/design/mdac.md section 10) |
| Residue bench judged against the cap voltage just after the late phase fell: 1.74 % at tt with rail drive, 0.66 % with the gates at 2.2 V (scratch runs with a stand-in for the boost cell) | The input switches inject charge into the floating bottom plates as they open, which moves the voltage across Cs and Cf by up to 11 mV without changing the charge on the top plates that the residue is built from | The held value is read where the early phase falls through half its swing, while the input switches are still on (0.34 % and 0.16 % for paths A and B with rail drive at tt, from the same waveforms) |
| Wake bench at ss: code 35 for code 43 on the first code after each release, then 42 and 43 | The release counter passed the code after eight DEC clocks, while VB reaches its window only about 0.12 us after the release at ss, so those samples were taken with rail-level gates | Release counter of twelve DEC clocks (doc/design/dec.md) |
| Converter decks refused with "IC on non-existent node" | VB is a port of the boost cell, so it is a net of snepa_analog, not of xboost | .ic on xdut.xanalog.vb |
| Ramp at tt produced no code 0 or 63 with the ramp ending 0.25 LSB inside full scale, so no endpoint fit was possible | The end transitions lie more than 0.75 LSB outside their ideal places at tt | The ramp runs 1.75 LSB past each end, so T1 and T63 are observed. The transitions themselves stay open (section 4). |

## 4 Results

The converter figures below come from the whole `signoff run signoff/snepa.toml` that `.ci/run` made in a clean clone of commit 3fcd0ac, on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| code_error_lsb (convert) | 0 | 0 | 0 |
| inl_lsb, worse path (ramp) | 0.429 | 0.429 | 0.413 |
| missing_codes (ramp) | 0 | 0 | 0 |
| settling_a_pct, settling_b_pct (residue) | 0.195, 0.367 | 0.213, 0.379 | 0.181, 0.368 |
| wakeup_us, both starting states (wake) | 0.221 | 0.221 | 0.221 |
| wrong_codes after the releases (wake) | 0 | 0 | 0 |
| power_mw (convert) | 7.67 | | |
| supply_ua in PD (powerdown) | | | 1.52 |

The first converter read 3.75 LSB of INL, 20 missing codes and a code error of 10 LSB at ss, and 1.33 LSB of INL at tt. The ss figures came from the switches (doc/design/mdac.md, section 10), the tt INL from the flash comparators' trip point moving with the stage-4 common mode (doc/design/comparator.md). Under the fixed-seed mismatch set at tt the converter reads a code error of 0 and 1 LSB (seeds 1 and 2).

The wake-up time is set by the release counter of the DEC, twelve DEC clocks after the synchronized release, so it is the same at every corner.

## 5 Power-down current

### 5.1 Failure

The stretch row pd_current (at most 2 uA at ff, 85 C) read 5.93 uA in the whole run of commit e708d23, and 4.15 uA at commit 09788cd (`signoff sim signoff/snepa.toml powerdown --corner ff`, run pd_base) after the stage-core resizing of doc/design/mdac.md section 11.

### 5.2 Cause, measured

A scratch copy of the powerdown deck of run pd_base put a 0 V source in the supply of every leaf instance and averaged each over the bench's window (100 to 200 ns). The split is given below in uA, with the total of the same copy.

| Part | 09788cd (pd_base) | With the fix (pd_a3) |
|---|---|---|
| Eleven comparators | 2.52 | 0.39 |
| Four stage cores (mdac, mdac, mdac_small, mdac_small) | 1.29 (0.41, 0.39, 0.25, 0.24) | 0.85 (0.28, 0.26, 0.16, 0.15) |
| Four stage_logic | 0.20 | 0.07 |
| bias, clockgen, boost, ladder | 0.15 | 0.15 |
| Total of the copy | 4.15 | 1.46 |

The device currents came from operating points of one comparator and one mdac at ff, 1.98 V, 85 C with the node voltages of the power-down state:

- Comparator: with CLK low, A and B sit at VDD and SETP and SETN at VSS. The 1 um pfet_01v8 pull-ups of the two inverters (52 nA each) and the off 2 um pfet_01v8 of the SR latch's PMOS stack (95 nA) drew 0.2 uA per comparator. The tail switches drew 39 pA each.
- mdac: IBIAS sits at VDD, so every pfet_01v8_lvt mirror is at Vgs = 0. The fold sources M4 and M5 (105.6/1 um) leaked 103 nA each into the input pair, and MB2 leaked 21 nA into the NMOS bias diode, which set nbias to 0.335 V and turned the 8-times tail M3 on to 175 nA. The output loads M16 and M17 leaked 6 nA per unit into the output devices, whose gates s1n and s1p sat at 0.29 V.

An off pfet_01v8 at L = 0.15 um leaks 37 nA/um at ff, 85 C with 1.8 V across it in the same kind of operating point, against 0.05 nA/um for pfet_01v8_hvt at L = 0.15 um and 0.11 nA/um for pfet_01v8 at L = 0.2 um. At ss, -40 C the hvt device gives 73 % and the 0.2 um device 75 % of the on-current of pfet_01v8 at 0.15 um.

### 5.3 Fix

- Comparator: the inverter pull-ups and the SR-latch PMOS are pfet_01v8_hvt, 1.4 and 2.8 um (doc/design/comparator.md section 3).
- mdac and mdac_small: a PD port and four 0.42/0.15 um nfet_01v8 clamps that hold nbias, ncas, s1n and s1p at VSS in power-down, so the tail, the NMOS cascodes, the sinks and the output devices are off (doc/design/mdac.md section 17).

### 5.4 Attempts

| Attempt | Change | pd_current at ff, 85 C | Run |
|---|---|---|---|
| 1 | IBIAS of one mdac tied to VDD | 0.92 uA left in that mdac | scratch operating point on the cells of commit 9ec096f |
| 2 | nbias of one mdac forced to 0 V by a source | 2.5 uA in that mdac | scratch operating point on the cells of commit 9ec096f |
| 3 | hvt PMOS in the comparator's inverters and SR latch, PD clamps in the stage cores | 1.52 uA, met | pd_a3 |

Attempts 1 and 2 were operating points of the core alone and changed nothing in the cells. A comparator with the same hvt devices at 1 and 2 um decided in 0.513 ns at tt and 0.767 ns at ss (runs trip_hvt_tt, trip_hvt_ss), above the 0.5 ns decision_typical row, and 2 and 4 um gave 0.493 and 0.706 ns (trip_b2_tt, trip_b2_ss). 1.4 and 2.8 um give 0.490 and 0.724 ns (trip_b1_tt, trip_b1_ss), against 0.468 and 0.631 ns before. hvt devices only in the leaking half of the SR latch gave 0.494 and 0.734 ns (trip_d_tt, trip_d_ss), so most of the delay sits in the hvt inverters, and the wider 2 and 4 um devices did not recover it at tt. The inverters alone were not run, and the cause within them (threshold or drive) was not separated.

### 5.5 What is left

- Each stage core still draws 0.15 to 0.28 uA: with s1n and s1p at VSS, the PMOS cascodes M6 and M7 (lvt, 40/0.35 um) pass the fold sources' 95 nA per side with 1.78 V across them. Clamping the cascode gate to VDD made no difference, because pcas already sits at VDD in power-down.
- Seven of the 1.26 um pfet_01v8 transmission gates through which the decision latches of stage_logic take CH and CL are off in power-down with VDD on one side, and each passes 63 nA (device currents at the end of the scratch copy of pd_a3, stages 1, 2 and 4). Four comparators feed 64 or 127 nA of it through their output, and the rest comes from the latch node of stage 1's stage_logic into a low CL, about 0.44 uA in all. A comparator alone at the same node voltages draws under 1 nA. These gates have not been changed.
- The row leaves out the DEC, whose leakage comes from the flow's power report with the model issue.

## 6 Ramp in segments

The ramp bench runs benches/ramp.sp as five segments side by side, each its own ngspice run with one thread in its own folder below the corner's run folder. tcl/ramp_segments.tcl writes each segment deck from benches/ramp.sp at run time, so every edit of that deck reaches every segment. It sets the deck's origin, increment, first, last and lead parameters, puts $SIGNOFF_HEADER and $SIGNOFF_NETLIST ahead of the deck and inlines the SPICE levels with $ROOT replaced, as signoff does for a plain deck. ngspice would otherwise pass $ROOT unchanged to the DEC's d_cosim. The bench lists all eight leaf cells in `cell`, because $SIGNOFF_NETLIST holds only the cells named there. The driver fails when a segment exits with an error, prints an error line, or leaves no ramp.txt or r4_cm_dip_mv. It then runs tcl/post.tcl on the joined record. The segments are listed below.

| Segment | Steps | Step size | Input range (V) |
|---|---|---|---|
| coarse_1 | 0 to 45 | 1/2 LSB | -0.6328 to -0.2109 |
| coarse_2 | 46 to 91 | 1/2 LSB | -0.2016 to 0.2203 |
| coarse_3 | 92 to 135 | 1/2 LSB | 0.2297 to 0.6328 |
| fine_low | 0 to 11 | 1/8 LSB | -0.5941 to -0.5684 |
| fine_high | 0 to 11 | 1/8 LSB | 0.5684 to 0.5941 |

Every segment first runs three warm-up steps below its first step, so its record starts at the tenth CLK edge after the .ic start of VB and the pump, four edges later than the whole deck's record did. The last two warm-up steps of coarse_2 and coarse_3 repeat steps of the segment before. The post compares their codes path by path and prints overlap_samples and overlap_code_errors. At every corner run all 8 overlap samples gave the same codes. A sample's path is the parity of its CLK edge, which every segment shares because each starts from the same clock.

The fine steps place the ideal T1 and T63 mid-way between two steps, and no transition falls where fine and coarse steps meet. A first trial with fine windows ending on the ideal T2 and T62 read 0.185 LSB of INL on an ideal-looking transfer, because T2 and T62 then fell in the unequal gap between the last fine and the first coarse step (run build/signoff/bench_ramp_tt_first). The post gives T1 and T63 per path and for both paths together, the offset as the mean of their errors and the gain error as the error of T63 - T1, in LSB against -0.58125 and +0.58125 V. The row end_transitions holds both within 0.5 LSB on either path.

The ramp with the stage-2 to stage-4 and flash comparators on STROBE2 is listed below (runs build/signoff/bench_ramp_tt, _ss and _ff). At tt and ff every transition lies within the resolution of its steps of its ideal place, so the figures are zero to within rounding. At ss T1 and T63 each lie one fine step outside their ideal places, a gain error of +0.25 LSB.

| Figure | tt | ss | ff |
|---|---|---|---|
| T1, T63 (mV) | -581.25, +581.25 | -583.59, +583.59 | -581.25, +581.25 |
| offset_lsb | 0.000 | 0.000 | 0.000 |
| gain_error_lsb | 0.000 | 0.250 | 0.000 |
| end_transition_lsb | 0.000 | 0.125 | 0.000 |
| inl_lsb | 0.000 | 0.121 | 0.000 |
| missing_codes | 0 | 0 | 0 |
| overlap_code_errors (of 8) | 0 | 0 | 0 |
| r4_cm_dip_mv | 160.3 | 131.6 | 187.7 |

The segments took 41.2, 46.8 and 50.9 CPU-min at tt, ss and ff over 6.65 simulated us, and the longest segment 11.2, 13.1 and 13.9 minutes, against 27.0 CPU-min and about 27 minutes for the whole deck at tt in doc/simulation_time.md. The machine was shared with other simulations during these runs, so these CPU figures may read high. The wall time of the ramp falls by half, while its CPU time rises by at least the 40 % of added simulated time, which leaves the 200 CPU-min budget of a whole run without margin. tcl/simulation_time.tcl adds up the segments of a bench and gives its wall time as that of the longest.

## 7 Wake starting state

The first release of the wake bench starts the stage nets that PD leaves floating where leakage holds them after a long power-down. The values were measured once at ff, 85 C and 1.98 V, the leakiest corner, in a scratch copy of the wake deck with PD high throughout, CLK held low, the bench-only switches open and every such net starting at 0 V (/tmp/bench/wakepd_1s, 1 s of power-down). At 5 ms the top plates still lay 0.26 to 0.40 V above their final values and at 100 ms 8 to 43 mV (runs /tmp/bench/wakepd_long and /tmp/bench/wakepd_100m), and they settled by 0.4 s. No net moved by more than 1 mV from 0.4 to 1 s, so the values at 1 s are used. The deck sets them as fractions of VDD, so that they follow the supply at the other corners. They are listed below.

| Net | Stage 1 | Stage 2 | Stages 3 and 4 |
|---|---|---|---|
| Residue outputs, CMFB nodes cmc and cmfb | VDD | VDD | VDD |
| Summing nodes sump, sumn | 0.986 V (0.498 VDD) | 0.986 V (0.498 VDD) | 0.947 V (0.478 VDD) |
| Top plates | 1.246 V (0.629 VDD) | 1.246 V (0.629 VDD) | 1.128 V (0.570 VDD) |
| Cs bottom plates | 1.260 V (0.637 VDD) | 1.818 V (0.918 VDD) | 1.811 V (0.914 VDD) |
| Cf bottom plates, P and N side | 1.851 and 1.826 V (0.935 and 0.922 VDD) | VDD | VDD |
| CMFB sense nodes cmo | 1.855 V (0.937 VDD) | 1.855 V | 1.855 V |
| s1p, s1n | VSS | VSS | VSS |

The second release still starts from every such net at VDD, pulled there by the bench-only switches. At tt the bench reads a wake-up time of 0.221 us from the first release and 0.212 us from the second, and no wrong code, as it did from VSS (run build/signoff/bench_wake_tt).

## 8 Open items

- The stage-1 residue carries the stage's static offset under mismatch, -3 to -17 mV over three seeds at tt, which the redundancy absorbs but which the sampled settling rows count (signoff/pending).
- The d = 1 residues of the 29 MHz sine segment carried about 2.5 mV more error than the held d = 1 levels on the former reading at the stage-1 output. With stages 2 to 4 and the flash on STROBE2 the worst residue of either path reads 0.18 to 0.20 % at tt and ss and 0.40 % (path B) at ff on the residue held by stage 2 (doc/design/mdac.md section 14.6). The remaining path B error at ff has not been traced.
- The comparators of stages 2 to 4 and the flash decide on STROBE2, after the boosted fall, and their decisions reach stage_logic 0.35 to 0.51 ns after the window has opened (doc/design/clockgen.md section 4.3). Their DAC enables start that much later, and the previous decision's enable stays on meanwhile. The convert and ramp benches judge the codes with this timing; no row times it. The flash kick on R4 shows as r4_cm_dip_mv in the ramp bench (160, 132 and 188 mV at tt, ss and ff in runs build/signoff/bench_ramp_tt, _ss and _ff), printed without a row.
- The DEC's power is not in power_mw, because d_cosim draws nothing.

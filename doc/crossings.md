# Range crossings

## 1 Runs

The three sign-off corners pair slow devices with low supply and cold, and fast devices with high supply and heat. The specification's ranges also allow the crossings below, which were run once, outside CI, with each block's shortest bench. `make crossings` runs them through `tcl/crossings.tcl`, which writes a configuration with two extra corners (build/crossings/crossings.toml, for the passive crossings, because res and cap are fixed by a corner) and calls, for every bench and crossing:

```
signoff sim build/crossings/crossings.toml BENCH --corner CORNER [--at ...] --samples 0 --out build/crossings/BENCH.CROSSING
```

| Crossing | Corner | Setting |
|---|---|---|
| ss_hot | ss | --at temp=85 (1.62 V) |
| ff_low_hot | ff | --at vdd=1.62 (85 C) |
| ff_cold | ff | --at temp=-40 (1.98 V) |
| ss_high_cold | ss | --at vdd=1.98 (-40 C) |
| ss_rc_low | ss_rc_low | ss transistors, 1.62 V, -40 C, res and cap low |
| ff_rc_high | ff_rc_high | ff transistors, 1.98 V, 85 C, res and cap high |

The benches are startup (bias), clocks (clockgen), trip (comparator and ladder), stability (stage cores), boost (boost cell and stage_logic) and residue (stage 1 with its clocks, boost and load). The runs were made on the schematic of the tree in which this file was written, on 8 cores with two to three runs at a time. The script writes its full tables, with every printed figure and the exact command of each run, to build/crossings/results_*.md.

## 2 Results

The table gives the main figures of each run and the rows missed there. A row that binds tt alone (decision_typical, 0.5 ns) is printed by `signoff sim` at every corner it runs, and is not a miss at ss.

| Bench | Crossing | Figures | Rows missed |
|---|---|---|---|
| startup | ss_hot | start_us 0.025 | |
| startup | ff_low_hot | start_us 0.018 | |
| startup | ff_cold | start_us 0.013 | |
| startup | ss_high_cold | start_us 0.015 | |
| startup | ss_rc_low | start_us 0.022 | |
| startup | ff_rc_high | start_us 0.019 | |
| clocks | ss_hot | nonoverlap 0.896 ns, skew 1.5 ps, every flag 1 | |
| clocks | ff_low_hot | nonoverlap 0.734 ns, skew 1.5 ps, every flag 1 | |
| clocks | ff_cold | nonoverlap 0.391 ns, skew 1.12 ps, every flag 1 | |
| clocks | ss_high_cold | nonoverlap 0.474 ns, skew 1.12 ps, every flag 1 | |
| clocks | ss_rc_low | nonoverlap 0.995 ns, skew 1.0 ps, every flag 1 | |
| clocks | ff_rc_high | nonoverlap 0.427 ns, skew 1.25 ps, every flag 1 | |
| trip | ss_hot | trip_error 1.76 mV, trip_cm_error 7.35 mV, decision 0.694 ns | (decision_typical, tt only) |
| trip | ff_low_hot | trip_error 1.73 mV, trip_cm_error 8.74 mV, decision 0.492 ns | |
| trip | ff_cold | trip_error 3.12 mV, trip_cm_error 19.9 mV, decision 0.379 ns | |
| trip | ss_high_cold | trip_error 3.14 mV, trip_cm_error 25.5 mV, decision 0.555 ns | (decision_typical, tt only) |
| trip | ss_rc_low | trip_error 5.95 mV, trip_cm_error 15.8 mV, decision 0.701 ns | (decision_typical, tt only) |
| trip | ff_rc_high | trip_error 1.72 mV, trip_cm_error 12.3 mV, decision 0.418 ns | |
| stability | ss_hot | PM A 74.4, small 69.7, CM 106.9, servo 77.5 deg, DC gain 51.7 dB | |
| stability | ff_low_hot | PM A 66.4, small 64.5, CM 117.2, servo 76.4 deg, DC gain 57.6 dB | |
| stability | ff_cold | PM A 71.5, small 65.1, CM 106.9, servo 74.4 deg, DC gain 69.6 dB | |
| stability | ss_high_cold | PM A 74.8, small 71.1, CM 104.8, servo 76.3 deg, DC gain 72.7 dB | |
| stability | ss_rc_low | PM A 68.3, small 64.0, CM 105.8, servo 77.1 deg, DC gain 59.7 dB | |
| stability | ff_rc_high | PM A 78.6, small 71.6, CM 107.5, servo 75.4 deg, DC gain 65.9 dB | |
| boost | ss_hot | VB 2.186 to 2.191 V, stress 1.906 V, start 0.071 us, enable 3.37 ns, PM 75.2 deg | dac_enable_delay |
| boost | ff_low_hot | VB 2.225 to 2.227 V, stress 1.947 V, start 0.043 us, enable 2.59 ns, PM 76.5 deg | dac_enable_delay |
| boost | ff_cold | VB 2.213 V, stress 2.097 V, start 0.017 us, enable 1.70 ns, PM 67.4 deg | boost_stress |
| boost | ss_high_cold | VB 2.195 V, stress 2.105 V, start 0.015 us, enable 2.11 ns, PM 67.3 deg | boost_stress, dac_enable_delay |
| boost | ss_rc_low | VB 2.191 to 2.193 V, stress 1.927 V, start 0.060 us, enable 3.47 ns, PM 72.7 deg | dac_enable_delay |
| boost | ff_rc_high | VB 2.220 to 2.221 V, stress 2.072 V, start 0.027 us, enable 1.86 ns, PM 72.5 deg | boost_stress |
| residue | ss_hot | settling A 0.214 %, B 0.373 % | |
| residue | ff_low_hot | settling A 0.258 %, B 0.449 % | |
| residue | ff_cold | settling A 0.197 %, B 0.339 % | |
| residue | ss_high_cold | settling A 0.168 %, B 0.323 % | |
| residue | ss_rc_low | settling A 0.239 %, B 0.462 % | |
| residue | ff_rc_high | settling A 0.156 %, B 0.299 % | |

## 3 Misses and their causes

The misses below are open and stand in signoff/pending.

- boost_stress at ff_cold, ss_high_cold and ff_rc_high: the same rail overshoot of thin-oxide logic nodes with VDD at 1.98 V that sets the row at ff (doc/design/boost.md).
- dac_enable_delay wherever it is missed at ss or ff: the decision window of the stage opens late (doc/design/stage_logic.md).

## 4 Reruns after the stage-core and comparator changes

The stage cores were resized for offset and for the PMOS cascodes, which sat in the linear region at ff_low_hot (doc/design/mdac.md sections 11, 12 and 13), and the comparator inputs were lengthened (doc/design/comparator.md section 6.2). The residue and trip rows of section 2 and the stability row at ff_low_hot come from the reruns. The residue crossings were run with `tclsh tcl/crossings.tcl 2 residue` on the new stage cores and the previous comparator, whose change does not enter the residue judged against the stage's own decision. The trip crossings were run with `tclsh tcl/crossings.tcl 3 trip` on the final comparator, and the stability row with `signoff sim signoff/snepa.toml stability --corner ff --at vdd=1.62 --samples 0 -j 1` on the final stage cores. The other stability crossings and the startup, clocks and boost crossings were not rerun, because their cells did not change or, for stability, only the ff_low_hot case had missed a budget. Before the changes the residue missed at ff_low_hot (0.77 % on both paths, 45.1 dB of loaded gain), ss_hot (0.52 %) and ss_rc_low (0.504 %), and trip_common_mode at ss_high_cold (32.5 mV). The first comparator mend, with two-finger inputs, moved that miss to ff_low_hot (33.9 mV), so it was not kept.

## 5 Rerun after the power-down change

The comparator's inverters and SR latch took pfet_01v8_hvt PMOS and the stage cores took power-down clamps (doc/design/converter.md section 5). The trip rows of section 2 come from `tclsh tcl/crossings.tcl 3 trip` on those cells, and every row is met; before the change the same crossings read trip_cm_error 5.95 to 25.5 mV and decision 0.361 to 0.650 ns. The clamps are off in operation, and the stability, residue, startup, clocks and boost crossings were not rerun.

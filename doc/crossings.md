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
| trip | ss_hot | trip_error 1.75 mV, trip_cm_error 11.5 mV, decision 0.602 ns | (decision_typical, tt only) |
| trip | ff_low_hot | trip_error 1.73 mV, trip_cm_error 10.1 mV, decision 0.428 ns | |
| trip | ff_cold | trip_error 3.12 mV, trip_cm_error 17.1 mV, decision 0.352 ns | |
| trip | ss_high_cold | trip_error 3.13 mV, trip_cm_error 32.5 mV, decision 0.523 ns | trip_common_mode |
| trip | ss_rc_low | trip_error 4.66 mV, trip_cm_error 27.0 mV, decision 0.663 ns | (decision_typical, tt only) |
| trip | ff_rc_high | trip_error 3.88 mV, trip_cm_error 16.5 mV, decision 0.380 ns | |
| stability | ss_hot | PM A 74.4, small 69.7, CM 106.9, servo 77.5 deg, DC gain 51.7 dB | |
| stability | ff_low_hot | PM A 72.1, small 66.2, CM 112.1, servo 76.6 deg, DC gain 45.1 dB | |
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
| residue | ss_hot | settling A 0.356 %, B 0.516 %, lag mismatch 2.3 ps | settling_b |
| residue | ff_low_hot | settling A 0.766 %, B 0.766 %, lag mismatch 1.5 ps | settling_a, settling_b |
| residue | ff_cold | settling A 0.191 %, B 0.343 %, lag mismatch 1.2 ps | |
| residue | ss_high_cold | settling A 0.169 %, B 0.327 %, lag mismatch 1.4 ps | |
| residue | ss_rc_low | settling A 0.504 %, B 0.281 %, lag mismatch 1.5 ps | settling_a |
| residue | ff_rc_high | settling A 0.166 %, B 0.309 %, lag mismatch 1.6 ps | |

## 3 Misses and their causes

The misses below are open and stand in signoff/pending.

- Residue at ff_low_hot (0.77 % on both paths) and at ss_hot (0.52 % on path B). The stability bench at the same crossings reads a loaded DC gain of 45.1 dB and 51.7 dB, against 62.9 dB at tt. With a feedback factor of 0.33, A beta is about 60 at ff_low_hot, which by itself would leave 1.7 % of gain error on a 0.58 V residue (0.8 % of full scale), close to the 0.77 % measured. This points at the opamp's static error at heat and low supply, but no run has separated the static error from settling there, and which device leaves saturation has not been traced.
- Residue at ss_rc_low, path A 0.504 %. The worst sample is in the sine segment. Not traced.
- trip_common_mode at ss_high_cold: 32.5 mV on the top flash threshold with the signal CM at 0.825 V.
- boost_stress at ff_cold, ss_high_cold and ff_rc_high: the same rail overshoot of thin-oxide logic nodes with VDD at 1.98 V that sets the row at ff (doc/design/boost.md).
- dac_enable_delay wherever it is missed at ss or ff: the decision window of the stage opens late (doc/design/stage_logic.md).

# Snepa

Snepa is a 6-bit, 60 MS/s double-sampled pipeline ADC hard macro on SKY130. It digitizes the equalizer output of an optical-link receiver for link adaptation and eye monitoring, powers down between adaptation bursts, and converts again within a microsecond of waking. Four double-sampled 1.5-bit stages and a 2-bit flash feed an overlap-add error correction that gives the 6-bit code. Each opamp serves two capacitor sets, one sampling while the other amplifies, so it settles once per 16.7 ns at 60 MS/s. The NMOS gates of every transmission gate of the signal path, the DAC and the CMFB are driven from a regulated rail VB of 2.2 V, so the switches conduct at mid-rail down to 1.62 V and -40 C.

```
VINP/VINN -> [stage 1] -> [stage 2] -> [stage 3] -> [stage 4] -> [flash 2b]
               |  d1        |  d2        |  d3        |  d4        |  f
               +------------+------------+------------+------------+--> [DEC] -> D[5:0]
CLK 60 MHz -> [clockgen] -> [boost] -> boosted P1, P2, P1E, P2E, retimed complements
PD -> [bias] -> opamp and boost bias;  PD also gates [clockgen], stops [boost], opens [ladder]
VREFP/VREFN/VCM -> DAC switches, threshold ladder, CM switches;  VREFP -> VB regulation
```

## 1 Results

The table below gives every row of the specification with its figure at each corner. It is written by `tclsh tcl/results_table.tcl signoff/snepa.limits.toml build/signoff/snepa/spec/values.csv` from the whole `signoff run signoff/snepa.toml` that `.ci/run` made in a clean clone of commit e6fcfbb on 8 cores, whose cells, benches and measurement code are those of this tree. The stage-1 core is drawn and signed off alone by `signoff/stage1.toml` (DRC, LVS, extraction, phase margin 63.3, 61.3 and 60.4 degrees at tt, ss and ff on the extracted core, 29,321 um2, SIGNOFF PASS in the same `.ci/run`). The converter benches still simulate its schematic, because the extracted core leaves the path B residue 53 to 80 mV low (doc/design/mdac.md section 18.9, signoff/pending), so the rows that name the extracted stage-1 core (inl, missing_codes, settling_a, settling_b, phase_margin_a, phase_margin_b) are schematic figures here; the From column gives the netlist of each figure. With the extracted core in stages 1 and 2, the path B codes of the converter are off by more than 1 LSB at tt, ss and ff, so the function row fails on the drawn core, and after a wake-up the two paths settle more than 1 LSB apart. Each figure is the worst of its corner, and a row that names fewer corners shows only those.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| function_typical | at most 1 LSB | 0 |  |  | schematic | met |
| function | at most 1 LSB | 0 | 0 | 0 | schematic | met |
| inl | at most 1 LSB | 2.027e-05 | 0.1205 | 1.778e-06 | schematic | met |
| missing_codes | at most 0 codes | 0 | 0 | 0 | schematic | met |
| settling_a | at most 0.5 % FS | 0.181 | 0.1992 | 0.2023 | schematic | met |
| settling_b | at most 0.5 % FS | 0.1854 | 0.1915 | 0.4006 | schematic | met |
| phase_margin_a | at least 55 deg | 76.88 | 72.25 | 75.71 | schematic | met |
| phase_margin_b | at least 55 deg | 76.89 | 72.25 | 75.7 | schematic | met |
| phase_margin_small | at least 55 deg | 65.57 | 62.63 | 63.66 | schematic | met |
| cm_phase_margin | at least 55 deg | 110.9 | 109.5 | 111.9 | schematic | met |
| power | at most 17 mW | 7.695 |  |  | schematic | met |
| wakeup | at most 1 us | 0.221 | 0.221 | 0.221 | schematic | met |
| startup | at most 1 us | 0.01964 | 0.02434 | 0.0168 | schematic | met |
| pd_current (stretch) | at most 2 uA |  |  | 1.647 | schematic | met |
| sndr | at least 33 dB |  |  |  | model | not built |
| image_spur (5 seeds) | at most -45 dBc |  |  |  | model | not built |
| sndr_80 (stretch) | at least 33 dB |  |  |  | model | not built |
| model_residue | at most 3 mV |  |  |  | model | not built |
| logic_bench | at most 0 failures |  |  |  | logic | not built |
| logic_reset | at most 0 outputs |  |  |  | logic | not built |
| setup_slack_slow | at least 0 ns |  |  |  | logic | not built |
| setup_slack_fast | at least 0 ns |  |  |  | logic | not built |
| hold_slack_slow | at least 0 ns |  |  |  | logic | not built |
| hold_slack_fast | at least 0 ns |  |  |  | logic | not built |
| route_violations | at most 0 violations |  |  |  | logic | not built |

Every transistor row of the specification is met at tt, ss and ff on the schematic, and so is the stretch row pd_current (1.65 uA at ff, 85 C). The run ended SIGNOFF OPEN: everything that failed stands in `signoff/pending`. Total power counts VDD, VREFP, VREFN and VCM. The DEC runs through d_cosim and draws nothing in ngspice, so its power and leakage are not in the figures yet. The model, logic and flow rows have no bench yet and stand in `signoff/pending`.

The project's own rows (boost rail and switch resistance, stress, clock order and skew, strobe timing against the boosted edges, end transitions, comparator trip points over common mode, stability operating point and feedback ratio, cmref servo margin, residue decisions and path lag, wake-up codes, power-down codes and reference current, and the fixed-seed mismatch set) are all met at every corner in the same run, except the five below, which stand in `signoff/pending` with their measured causes. The table is the same script's output on signoff/snepa.toml with the met rows left out.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| boost_stress | at most 1.98 V | 1.935 | 1.899 | 2.081 | schematic | missed at ff |
| dac_enable_delay | at most 2.1 ns | 2.32 | 3.452 | 1.857 | schematic | missed at tt, ss |
| sampled_skew (3 seeds) | at most 10 ps | 17.7 |  |  | schematic | missed at tt |
| sampled_settling_a (3 seeds) | at most 0.5 % FS | 0.8694 |  |  | schematic | missed at tt |
| sampled_settling_b (3 seeds) | at most 0.5 % FS | 0.7722 |  |  | schematic | missed at tt |

The blocks were also run once at the crossings of the supply, temperature and passive ranges outside CI (doc/crossings.md). There boost_stress and dac_enable_delay are missed at the crossings as at the corners, and every other row is met. Simulation times are in doc/simulation_time.md.

## 2 Commands

The main job converts eight mid-bin levels with the whole converter at transistor level at the typical corner and prints each code and the power:

```
make convert
```

The tests (the measurement code's own tests and the DEC's release test, then the whole sign-off on `signoff/stage1.toml` and on `signoff/snepa.toml`) are run by:

```
make test
```

`.ci/run` installs what it can, checks for the rest, prints `signoff/pending` and runs `make test` from a clean build. `make all` also draws the stage-1 core with Magic (`make layout`, build/layout/mdac.gds). `make plots` redraws doc/plots/mdac_layout.png from that GDS with KLayout's Python ($PYTHON_EXE). The block benches at the crossings of the supply, temperature and passive ranges run outside CI with `make crossings`, which writes its table into build/crossings (doc/crossings.md).

## 3 Tools

The project needs the machine's `signoff` command, which judges every row of the specification. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. It also needs xschem, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen and KLayout (for the drawn core's DRC, LVS and extraction), Tcl 8.6 with tcltest, GNU make and the sky130A PDK under `$PDK_ROOT`. The layout picture needs a Python with the klayout module.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Leaf xschem schematics and symbols: mdac, mdac_small, comparator, ladder, stage_logic, clockgen, boost, bias |
| spice/ | Levels above the leaves: stage, flash, snepa_analog, snepa (with the DEC through d_cosim) |
| layout/ | Magic script of the stage-1 core (mdac), and the generator of its picture |
| rtl/ | Error correction in SystemVerilog, and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench of `signoff/snepa.toml` (the ramp's segments are written from benches/ramp.sp) and the loop bench of `signoff/stage1.toml` |
| tcl/ | Measurement code (code stream, code error, INL, missing codes, end transitions, wake-up time, residue error and lag), the ramp segment driver, the crossings runner, the simulation-time and results tables |
| signoff/ | Sign-off configurations of the converter and of the drawn stage-1 core, the locked limits copy, the pending list |
| tests/ | Tests of the measurement code (`cases/` holds their inputs), the DEC release test, planted faults (`faults/`) |
| doc/ | Design notes of each block and of the converter level, design review table, crossings, simulation times, plots (`plots/`) |

# Snepa

Snepa is a 6-bit, 60 MS/s double-sampled pipeline ADC hard macro on SKY130. It digitizes the equalizer output of an optical-link receiver for link adaptation and eye monitoring, powers down between adaptation bursts, and converts again within a microsecond of waking. Four double-sampled 1.5-bit stages and a 2-bit flash feed an overlap-add error correction that gives the 6-bit code. Each opamp serves two capacitor sets, one sampling while the other amplifies, so it settles once per 16.7 ns at 60 MS/s.

```
VINP/VINN -> [stage 1] -> [stage 2] -> [stage 3] -> [stage 4] -> [flash 2b]
               |  d1        |  d2        |  d3        |  d4        |  f
               +------------+------------+------------+------------+--> [DEC] -> D[5:0]
CLK 60 MHz -> [clockgen] -> P1, P2, P1E, P2E and complements, strobes, DEC clock
PD -> [bias] -> opamp bias;  PD also gates [clockgen] and opens [ladder]
VREFP/VREFN/VCM -> DAC switches, threshold ladder, common-mode switches
```

## 1 Results

The table below gives every row of the specification with its figure at each corner. All transistor figures come from the schematic netlists (no layout is drawn yet), from one whole `signoff run signoff/snepa.toml` of this tree, run by `.ci/run` in a clean clone. The project's own rows (comparator trip points, clock non-overlap and skew, stability operating point, codes in power-down, reference current in power-down) are met at every corner in the same run. A row that misses at a corner stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| function_typical | at most 1 LSB | 0 |  |  | transistors | met |
| function | at most 1 LSB | 0 | 10 | 0 | transistors | pending (ss) |
| inl | within 1 LSB | 1.33 | 3.75 | 0.92 | transistors | pending (tt, ss) |
| missing_codes | 0 | 0 | 20 | 0 | transistors | pending (ss) |
| settling_a | at most 0.5 % FS | 0.077 | 30.7 | 0.231 | transistors | pending (ss) |
| settling_b | at most 0.5 % FS | 0.132 | 31.0 | 0.239 | transistors | pending (ss) |
| phase_margin_a | at least 55 deg | 75.3 | -25.1 | 69.8 | transistors | pending (ss) |
| phase_margin_b | at least 55 deg | 75.3 | -25.1 | 69.8 | transistors | pending (ss) |
| phase_margin_small | at least 55 deg | 70.9 | -43.6 | 64.3 | transistors | pending (ss) |
| cm_phase_margin | at least 55 deg | 102.9 | 55.9 | 105.7 | transistors | met |
| power | at most 17 mW | 6.49 |  |  | transistors | met |
| wakeup | at most 1 us | 0.138 | 1.05 (never settled) | 0.138 | transistors | pending (ss) |
| startup | at most 1 us | 0.018 | 0.024 | 0.016 | transistors | met |
| pd_current (stretch) | at most 2 uA |  |  | 29.9 | transistors | missed, gates nothing |
| sndr, image_spur, sndr_80, model_residue |  |  |  |  | model | not built |

The model rows (sndr, image_spur, sndr_80, model_residue), the logic rows (logic_bench, logic_reset) and the flow rows (slack and routing of the DEC) have no bench yet and stand in `signoff/pending`. Total power counts VDD, VREFP, VREFN and VCM. The DEC runs through d_cosim and draws nothing in ngspice, so its power is not in the figure yet.

At ss (1.62 V, -40 C) the stage opamps ring: the differential loop shows about -25 degrees of phase margin, so the residue does not settle and the converter misses codes. The opamp is resized at ss in the corner work, and until then every row that ss breaks stands in `signoff/pending`. At tt the INL of 1.33 LSB comes from the end transitions and from the transitions that the outer flash comparators set (doc/design/converter.md, section 4). The power-down current at ff and 85 C is 29.9 uA against the stretch row's 2 uA, while tt gives 0.11 uA. Simulation times are in doc/simulation_time.md.

## 2 Commands

The main job converts eight mid-bin levels with the whole converter at transistor level at the typical corner and prints each code and the power:

```
make convert
```

The tests (the measurement code's own tests, then the whole sign-off on `signoff/snepa.toml`) are run by:

```
make test
```

`.ci/run` installs what it can, checks for the rest, prints `signoff/pending` and runs `make test` from a clean build.

## 3 Tools

The project needs the machine's `signoff` command, which judges every row of the specification. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. It also needs xschem, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Tcl 8.6 with tcltest, GNU make and the sky130A PDK under `$PDK_ROOT`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Leaf xschem schematics and symbols: mdac, mdac_small, comparator, ladder, stage_logic, clockgen, bias |
| spice/ | Levels above the leaves: stage, flash, snepa_analog, snepa (with the DEC through d_cosim) |
| rtl/ | Error correction in SystemVerilog, and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench of `signoff/snepa.toml` |
| tcl/ | Measurement code: code stream, code error, INL, missing codes, wake-up time, residue error |
| signoff/ | Sign-off configuration, the locked limits copy, the pending list |
| tests/ | Tests of the measurement code (`cases/` holds their inputs), planted faults (`faults/`) |
| doc/ | Design notes of each block and of the converter level, design review table, simulation times |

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

RESULTS_TABLE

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
| doc/ | Datasheet, design notes of each block, design review table, simulation times |

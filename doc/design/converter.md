# Converter level and benches

## 1 Design

The converter is built from the seven leaf cells by three SPICE levels. spice/stage.spice holds stage and stage_small (a stage core, its two comparators at +-Vref/4 and its stage_logic), spice/flash.spice the three flash comparators, and spice/snepa_analog.spice the bias, the clock generator, the ladder, four stages and the flash. Stages 1 and 3 sample in P1 and stages 2 and 4 in P2, so each stage samples the residue of the path that its predecessor is amplifying. spice/snepa.spice adds the error correction through d_cosim. The whole converter has 1,434 MOSFETs.

Phase, strobe and residue nets between the blocks carry estimated wire loads, listed below.

| Net | Load | Reason |
|---|---|---|
| P1, P2, P1E, P2E and complements | 40 fF each | About 400 um of metal 2 past four stages |
| G1, G2 | 30 fF | Windows of four stage_logic cells |
| STROBE | 40 fF | Eleven comparators |
| Residues R1P to R4N | 5 fF | Short runs between neighbouring stages |
| Taps T3, T5 | 20 fF | Eight comparators |

## 2 Benches

Every converter bench feeds the input, references and CLK through 50 ohm, PD through 1 kohm and VDD through 0.2 ohm, and reads the code at each CLK rising edge, mid-way between code updates. A code belongs to the input sampled six edges earlier. The measurement code is tcl/adc_measure.tcl, run by tcl/post.tcl after each deck.

| Bench | Stimulus | Figures |
|---|---|---|
| convert | Eight mid-bin levels (codes 3, 60, 20, 43, 12, 51, 28, 35), two samples each | code_error_lsb, power_mw |
| ramp | 136 steps of half an LSB from 1.75 LSB below to 1.75 LSB above full scale, each held for two samples | inl_lsb, missing_codes, per path |
| residue | Stage 1 with stage 2 as load, +-0.59 V alternating every sample, the pattern shifted once | settling_a_pct, settling_b_pct |
| wake | Code 43 at mid-bin, two power-down releases in one record | wakeup_us, pd_code |
| powerdown | PD high, CLK running | supply_ua, reference_ua |

The decks keep ngspice's trtol at 7 with `set xtrtol=7`. The XSPICE bridges otherwise cut it to 1, which doubled the run time of the convert bench (7.3 to 3.3 minutes) with the same codes and a power figure within 0.05 %. The decks also use KLU and a 0.5 ns maximum step, except the residue bench, whose figure moved by about 1 mV at 0.5 ns and which keeps 50 ps.

## 3 Design failures

The failures met at the converter level are listed below with their cause and fix.

| Seen | Cause | Fix |
|---|---|---|
| The wake bench gave no second figure, with "mismatched XSPICE/co-simulator input counts: 13/0" | A second run after `reset` cannot restart the Icarus co-simulation, and a second DEC instance in the same process is refused | One record with two releases. The floating nets start at VSS, and bench-only switches pull them to VDD during the second power-down. |
| Stage-1 residue 0.94 % of full scale at tt | Charge left on the shared summing nodes, and 75 uA of ladder current through the 50 ohm reference sources | Summing-node equalizer in the stage core (doc/design/mdac.md, section 8), ladder resistance raised five times (doc/design/comparator.md, section 6) |
| Convert bench measured no power | A measure used v(vdd_src), which the deck did not save | The supply node is saved |
| Ramp at tt produced no code 0 or 63 with the ramp ending 0.25 LSB inside full scale, so no endpoint fit was possible | The end transitions lie more than 0.75 LSB outside their ideal places at tt | The ramp runs 1.75 LSB past each end, so T1 and T63 are observed. The transitions themselves stay open (section 4). |

## 4 Open items

- At ss (1.62 V, -40 C) the stage opamps ring, with about -25 degrees of differential phase margin, so function, settling, ramp and wake fail there.
- At tt the INL is 1.33 LSB. The end transitions T1 and T63 lie 1 LSB outside their ideal places, and the transitions that the outer flash comparators set (odd codes) lie 0.25 to 0.75 LSB off, alternating in sign, while the transitions that the stage comparators and the middle flash comparator set are within 0.25 LSB. The half-LSB steps resolve a transition only to 0.5 LSB. The stage-4 residue holds within about 25 mV while the flash decides, so kickback does not explain it. The flash trip point scales with the ratio of the signal and threshold overdrives, so a stage-4 output common mode away from 0.9 V moves the outer flash thresholds. This has not been measured yet.
- The DEC's power is not in power_mw, because d_cosim draws nothing.

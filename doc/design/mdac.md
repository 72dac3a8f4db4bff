# mdac and mdac_small: stage cores

## 1 Design

Each cell holds, flat in one schematic, a fully differential two-stage opamp, the path A and path B capacitor sets with their transmission-gate switches, the DAC switches and one switched-capacitor CMFB set per path. mdac serves stages 1 and 2 and mdac_small stages 3 and 4. The small cell has half the capacitance and half the opamp current, and the same ports.

The opamp has an NMOS input pair (nfet_01v8_lvt) folded into PMOS cascodes, a common-source NMOS second stage with a PMOS load, and Miller compensation with a res_high_po nulling resistor in series with a cap_mim_m3_1 capacitor. An NMOS pair is used because the input common mode is 0.9 V: a PMOS pair would need about 1.6 V at its tail, which does not fit under 1.62 V. The low-Vt input devices leave about 0.2 V on the tail at ss.

The common mode is held by two loops:

- First stage: each folded-cascode sink is split into two devices whose gates are on s1p and s1n. The sinks therefore sense the first-stage output CM and hold it near one NMOS Vgs, which is also the bias of the output devices.
- Output: the SC CMFB caps of the amplifying path sit between the outputs and the gate node of the PMOS loads (cmfb). While a path samples, its CMFB caps are charged between VCM and cmref.

The SC CMFB is a level shift, so the output CM equals VCM plus the difference between the load gate voltage that the output branch needs and cmref. cmref therefore comes from a servoed replica of one output unit per side. Two NMOS units with gates on s1p and s1n and two PMOS load units with gates on cmref share the drain node repd, and a small OTA (MC1 to MC5) drives cmref until repd equals VCM. The replica then sees exactly the gate, drain and supply voltages of the output branch at VCM, at every corner. The output devices M14 to M17 are built from the same unit instances as the replica, because a W = 14 um device with nf = 4 and a single narrow device of the same density differ by up to 17 % in current in this model set. CRC (0.5 pF) from cmref to repd is the Miller capacitor of the servo and puts the servo crossover, by hand estimate, near 10 MHz, far below the CM loop. It also holds cmref against the charge of the CMFB caps at each refresh.

pfet_01v8_lvt is used for every PMOS in the opamp. At tt a pfet_01v8 of 10/0.3 um conducts only 2.7 uA at Vsg = 0.9 V, so it cannot serve as a load or a current source at 1.62 V. The switches use nfet_01v8_lvt and pfet_01v8 as required.

Sampling is bottom-plate. While path A samples (SA high), the Cs and Cf bottom plates of each side are on INP or INN, the top plates are on VCM through a switch on SAE, and the path's CMFB caps are refreshed. While path A amplifies (SB high), its top plates are on the summing node of their side (sump for the P side, sumn for the N side), Cf is on the output of its own side, and Cs is on VREFP, VCM or VREFN as chosen by UPA, MIDA and DNA. Path B is the mirror image with SA and SB exchanged.

The opamp is never reset, but its summing nodes are equalized. While neither path amplifies (SA and SB both low, the non-overlap of about 0.8 ns at tt), two transmission-gate pairs in series short sump to sumn (MEQ1 to MEQ8). The summing nodes carry about 50 fF of their own (input pair gates, switch junctions, wire), and without the equalizer they kept a differential charge from the previous residue into the next amplification (section 8). The two series pairs are wired in opposite order, so the turn-off injection of each phase edge reaches both summing nodes equally.

## 2 Ports

The ports are listed below in symbol order, which is also the .subckt order.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| INP, INN | input | Stage input, sampled by the path that is in its sampling phase |
| OUTP, OUTN | output | Residue 2 Vin - (d - 1) Vref |
| VREFP, VREFN, VCM | input | DAC levels and CM reference |
| IBIAS | input | The bias cell sinks 20 uA (tt) from this pin. Zero current turns the opamp off. |
| SA, SAB, SB, SBB | input | Late phases with complements. SA: path A samples, path B amplifies. SA and SB swing from 0 to VB, SAB and SBB from 0 to VDD. |
| SAE, SAEB, SBE, SBEB | input | Early phases for the top-plate switches, SAE and SBE boosted, SAEB and SBEB rail-level |
| UPA ... DNBB | input | DAC switch enables of path A and B with complements, already gated with the amplifying phase. The true enables swing to VB, the complements to VDD. |
| SABH, SBBH | input | Boosted complements of SA and SB for the NMOS gates of the summing-node equalizer |
| PD | input | Power-down, active high. Holds nbias, ncas, s1p and s1n at VSS (section 17). |

Every NMOS gate of a transmission gate is driven to VB (2.1 to 2.3 V) by the boost cell or by the boosted drivers of stage_logic, and every PMOS gate stays on the rails (section 10).

## 3 Device sizes

The opamp devices of mdac are listed below. mdac_small has half the width of every device from M1 to M17, a smaller Cc and a longer nulling resistor. The bias devices MB1 to MB11, the servo MC1 to MC5 and CRC are the same in both cells, and mdac_small has four output units per device instead of eight. Every length and width is in um.

| Device | Type | W / L | Current at tt | Reason |
|---|---|---|---|---|
| MB1 | pfet_01v8_lvt | 12 / 1 | 20 uA | IBIAS diode, the reference of every PMOS source, same L as M4 |
| MB2, MB4 | pfet_01v8_lvt | 12 / 1 | 20 uA | Mirrors feeding the NMOS bias and the NMOS cascode bias |
| MB3 | nfet_01v8 | 4 / 0.5 | 20 uA | NMOS bias diode |
| MB5 | nfet_01v8 | 0.42 / 1 | 20 uA | NMOS cascode bias, low density diode gives Vth plus about 2 Vov |
| MB6 | nfet_01v8 | 4 / 0.5 | 20 uA | Pull-down for the PMOS cascode bias |
| MB7 | pfet_01v8_lvt | 1.5 / 0.5 | 20 uA | PMOS cascode bias, splits the room between M4 and M6 (section 12) |
| MB8, MB10 | nfet_01v8 | 1.75 / 0.3 | 40 uA each | One output unit per side, gates on s1p and s1n |
| MB9, MB11 | pfet_01v8_lvt | 3 / 0.35 | 40 uA each | Two load units, gates on cmref |
| MC1, MC2 | nfet_01v8_lvt | 2 / 1 | 2.5 uA | Servo OTA pair, compares repd with VCM |
| MC3, MC4 | pfet_01v8_lvt | 1 / 1 | 2.5 uA | Servo OTA mirror, output on cmref |
| MC5 | nfet_01v8 | 1 / 0.5 | 5 uA | Servo OTA tail from nbias |
| M1, M2 | nfet_01v8_lvt | 16 / 0.45 | 79 uA | Input pair, gm/Id about 15 at ss so that GBW and slew rate both fit, area for offset (section 11) |
| M3 | nfet_01v8 | 32 / 0.5 | 162 uA | Tail, 8 x IBIAS, wide so that it stays saturated on 0.2 V |
| M4, M5 | pfet_01v8_lvt | 105.6 / 1 | 168 uA | Folding current sources, 8.8 x IBIAS, so each cascode keeps 0.6 of the tail current. Long for matching, wide for a low saturation voltage |
| M6, M7 | pfet_01v8_lvt | 40 / 0.35 | 90 uA | PMOS cascodes, wide so that they stay saturated at 1.62 V and 85 C |
| M8, M9 | nfet_01v8 | 6 / 0.3 | 81 uA | NMOS cascodes |
| M10 to M13 | nfet_01v8 | 4.9 / 0.9 | 45 uA | Split sinks that hold the first-stage CM. Long for matching, W set so that s1p and s1n stay near 0.85 V at tt |
| M14, M15 | nfet_01v8 | 8 x 1.75 / 0.3 | 326 uA | Output devices, eight replica units each (four in mdac_small) |
| M16, M17 | pfet_01v8_lvt | 8 x 3 / 0.35 | 326 uA | Output loads, gate on the CMFB node, eight replica units each (four in mdac_small) |
| RZP, RZN | res_high_po | 1 / 4 (1 / 8 in mdac_small) | | Nulling resistor, puts a left-half-plane zero near crossover. 1 / 4 holds the margin of the drawn core (section 18.6). mdac_small needs about twice the resistance of mdac (section 13). |
| CCP, CCN | cap_mim_m3_1 | 13 / 13 | | Miller capacitor, about 340 fF, sized for the extracted wiring (section 18.6). 150 fF in mdac_small (8.66 / 8.66) |
| CRC | cap_mim_m3_1 | 16 / 16 | | Servo Miller capacitor, 0.5 pF |
| MOFF1 to MOFF4 | nfet_01v8 | 0.42 / 0.15 | off | Power-down clamps of nbias, ncas, s1n and s1p (section 17), the same in both cells |

The capacitors and switches of one side of one path are listed below. Both sides of both paths are identical.

| Device | Size | Reason |
|---|---|---|
| Cs, Cf | two cap_mim_m3_1 units of 5 x 5 um each (one unit in mdac_small) | 100 fF (50 fF), the plan's values |
| CMFB cap | one 5 x 5 um unit | Keeps the output load low. The cmfb node has about 80 fF of gate capacitance. |
| Input TGs (IS, IF) | nfet_01v8_lvt 6, pfet_01v8 12, L = 0.15 (3 and 6 in mdac_small) | Ron 130 to 530 ohm over 0.6 to 1.2 V at ss with the gate at 2.1 V, a spread of 40 ps against 100 fF (section 10) |
| Top plate to VCM (TV), top plate to summing node (TS) | 4 and 8 (2 and 4 in mdac_small) | Low Ron at 0.9 V, small summing-node capacitance |
| Cf to output (FB) | 4 and 8 (3 and 6 in mdac_small) | Passes the output up to 1.25 V, 1.01 kohm there at ss |
| DAC to VREFP or VREFN (DU, DD) | 4 and 8 (3 and 6 in mdac_small) | Either side passes 1.2 V in one of the two switches, 0.87 kohm there at ss |
| DAC mid (DM) | 3 and 6 (1.5 and 3 in mdac_small) | Passes VCM only |
| CMFB switches (CO, CR, CA, CC) | 3 and 6 | CA passes the output and CR, CC pass cmref and cmfb near 1.1 V, so 1 and 2 would give 4.9 kohm at ss. 3 and 6 give 1.45 kohm at 1.25 V. |
| Summing-node equalizer (MEQ1 to MEQ8) | 2 and 2 | Settles the summing-node difference within 0.1 ns of the non-overlap. The PMOS halves balance the NMOS junction leakage, which otherwise moves the summing nodes by 18 mV against the stability bench's 10 Gohm paths. |

The schematic carries no wire load. The extracted netlist of the drawn core (section 18) takes the place of the earlier estimates of 10 fF on each output and 3 fF on each summing node.

## 4 Operating point at tt

The opamp draws 1.03 mA from VDD at tt, including the 20 uA taken through IBIAS and about 85 uA in the replica and its servo. The node voltages below are from the stability bench's operating point with path A amplifying.

| Node | Voltage |
|---|---|
| sump, sumn | 0.900 V |
| OUTP, OUTN | 0.901 V |
| tail | 0.196 V |
| foldp, foldn | 1.194 V |
| s1p, s1n | 0.854 V |
| cmfb | 1.146 V |
| cmref | 1.146 V |
| repd | 0.901 V |
| pcas | 0.490 V |
| ncas | 1.239 V |

## 5 Measured figures

The figures below are from the schematic, from the whole `signoff run signoff/snepa.toml` that `.ci/run` made in a clean clone of commit 3fcd0ac. The NMOS switch gates sit at 2.1 V in the stability bench and at the boost cell's VB in the residue bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| Phase margin, path A and path B, beta one half with the stage-2 load (deg) | 67.1 | 63.0 | 66.0 |
| Phase margin, mdac_small (deg) | 65.6 | 62.6 | 63.6 |
| CM loop phase margin (deg) | 109.3 | 107.5 | 110.4 |
| cmref servo phase margin, mdac and mdac_small (deg) | 75.5, 75.6 | 75.5, 75.7 | 76.0, 76.0 |
| abs(beta) where abs(A) = 2 against 1 MHz, path A | 1.12 | 1.08 | 1.16 |
| Operating point CM error (mV) | 0.27 | 6.6 | 11.3 |
| Stage-1 residue error, path A and B (% of 1.2 V) | 0.195, 0.367 | 0.213, 0.379 | 0.181, 0.368 |
| Lag of the held charge behind the source, path A and B (ps) | 194.5, 192.2 | 210.7, 208.2 | 165.9, 162.8 |

The lag is measured from the source before its 50 ohm, at the fall of the boosted early phase, so it holds the source resistance, the input switch and the timing of the top-plate switch against that edge. Only the difference between the paths reaches the image.

The residue set holds full-scale alternation, d = 1 residues after full-scale ones on both paths, and a 29 MHz sine segment, each judged against the charge held on Cs and Cf and the stage's own decision. The worst residues are the d = 1 samples of the sine segment (converter.md, section 5).

## 6 Stability bench

benches/stability.sp holds ten copies of the DUT, each with its own supply, references through 50 ohm, its own bias cell feeding IBIAS, and a stage-2 load. The load is a second mdac (mdac_small for the small cell) sampling the DUT output on path A, with two comparators on the same nodes at the stage thresholds and their clock held low. The phase pins are held at DC. The NMOS gate pins sit at 2.1 V, the lower end of the boosted rail, and the PMOS gate pins on the rails.

Each differential loop is measured with two copies. In the first, an AC current is injected at the Cs bottom plates (for the CM loop, at the cmfb node), and A = v(out) / v(summing node) is read from the closed loop. In the second, the outputs are driven by a bench source through 1 F, so the operating point is not changed, and beta = v(summing node) / v(out) is read through the real switched network. The phase margin is 180 + phase(-A beta) at abs(A) = 2. For the CM loop it is taken at abs(L) = 1. The bench also prints abs(beta) where abs(A) = 2 against its own value at 1 MHz (beta_ratio_a, beta_ratio_b, beta_ratio_small). A network whose switches have opened shows there as a ratio far below one, so its figure cannot pass as a margin.

The cmref servo compares repd with VCM, so an AC source on the copy's own VCM is a series injection at the OTA input, and its loop gain is T = v(repd) / (v(vcm) - v(repd)). Two copies give the servo margin of mdac and of mdac_small. A first attempt with the two-copy method at cmref read 45 degrees at 92 MHz, which the servo's own step response (monotonic, about 15 ns) contradicted. CRC joins cmref and repd, so the loop has no unilateral point there and that method does not hold.

Every switched node gets a bench-only DC path. Resistors of 10 Gohm are placed across each Cs and Cf. A plain resistor from cmfb to a fixed voltage would open the CM loop at DC, so each CMFB cap instead gets its refreshed voltage, VCM minus the cell's own cmref, from a controlled source in series with 100 Mohm. 10 Gohm was too high there, because about 3 pA of junction leakage on cmfb at 85 C moved the output CM by 34 mV. The first bench took the refreshed voltage from a table chosen by the supply, and fed IBIAS from an ideal 20 uA, while the bias cell gives 12.3 uA at ss and 30.6 uA at ff.

The bench stops without a phase margin when the summing nodes or the output CM are more than 20 mV from 0.90 V, or the differential output exceeds 20 mV.

## 7 Design attempts and failures

| Attempt | Result | Cause and fix |
|---|---|---|
| First sizing with pfet_01v8 loads and sources | cmref at 0.65 V, loads nearly off | pfet_01v8 has a threshold near 1 V at these sizes. Every opamp PMOS was changed to pfet_01v8_lvt. |
| SC CMFB acting on the first-stage current sources | Positive CM feedback | The path from the sources through two inverting stages is non-inverting, and the SC network is non-inverting. The CMFB now drives the output loads, and the first stage holds its own CM with split sinks. |
| cmref from a plain PMOS diode at 1/15 of the load | Output CM 67 mV high at tt | The output stage current depended on sink and output device drain voltages. cmref is now made by a replica of the output branch. |
| Replica at 1/15 | No model for 0.415 um nfet_01v8 | Ratio changed to 1/12. |
| Folding node at 1.45 V | Folding sources in triode, 143 uA instead of 176 uA | MB7 was made 0.42 / 0.5, which lowers pcas to 0.49 V. |
| Stability bench with all eight copies | Operating point takes about 80 s with gmin stepping | Accepted for now. The whole bench runs in about 100 s. |
| Residue with alternating full-scale input | 0.93 % at tt, the residue remembers about 1 % of the previous residue | Differential charge left on the summing nodes between paths. An equalizer now shorts sump to sumn in the non-overlap (section 8). |
| Equalizer of NMOS devices only | Stability bench refused at tt, CM error 21.3 mV | Junction leakage of the added NMOS moved the summing nodes to 0.886 V against the bench's 10 Gohm paths. PMOS halves were added, and the summing nodes are back at 0.904 V. |
| Stability bench at ss and ff | Operating point check fails, CM error 107 mV (ss) and 104 mV (ff), no phase margin printed | The cmref replica matched the output branch only at tt. It is now servoed (section 9). |
| Servoed replica of narrow single devices at 1/8 | Output CM 43 mV low at tt | The model gives a W = 14 um, nf = 4 device a different current density from one W = 0.875 um device. The output devices are now built from the replica's own unit instances. |
| Scratch transient with pulse phases | Output CM 0.924 V, full-scale residue 5.4 to 7.3 mV small | The stage-2 mdac of the scratch deck had its MID enables tied high, so its input switches tied the DUT outputs to VCM through its DAC switches and drew about 0.2 mA. With enables gated by its own amplifying phase the error is 1.5 mV. |
| Scratch runs without the sign-off start-up file | Bench CM error 0.5 mV in scratch, 35 mV in sign-off | The sign-off tool runs ngspice with ngbehavior=hsa. Scratch runs now use the same .spiceinit, and the refresh voltages were taken again. |
| One refresh voltage for both cells in the bench | mdac_small CM error 18.3 mV at tt | mdac_small's cmref sits 20 mV below that of mdac. It has its own bench values. |

## 8 Residue memory error

### 8.1 Failure

The residue bench gave 0.93 % on both paths at tt against the 0.5 % limit. The input alternates between +0.59 V and -0.59 V, so each amplification swings the output by 1.16 V. The output settled within 10 ns and the summing-node difference ended at 0.4 mV, yet the final residue of +-0.58 V was 11 to 12 mV too large in magnitude. At edge 12, where the input repeats its previous value, the error was -0.3 mV.

### 8.2 Cause

When the amplifying path's top-plate switches (TS) open on the late phase, the Cf switches (FB) of the same path and the stage-2 input switches open on the same edge. The output jumps by tens of millivolts with a sign and size set by the residue, because the turn-off injection of those transmission gates depends on the voltage they pass, and the jump reaches the summing nodes through Cf until TS is fully off. For the 0.8 ns of non-overlap the summing nodes then float about 18 mV apart, with the sign of the previous residue. When the other path's TS closes, the summing-node capacitance (about 50 fF per side) gives up that charge to its top plates, and the next residue moves by about 1 % of the previous output step, away from the previous residue.

A second, static part comes from outside mdac. The ladder draws 74 uA from VREFP to VREFN, which drops 3.7 mV across each 50 ohm reference source, so the DAC works with 0.5925 V instead of 0.6 V. For d = 0 and d = 2 this makes the residue 7.5 mV too large in magnitude on every cycle.

### 8.3 Fix

The summing nodes are shorted to each other while neither path amplifies (MEQ1 to MEQ8, section 1). Their common mode still floats, which only moves the CM of the next amplification. The change does not touch the phases, the opamp or the switch sizes, and the phase margins moved by about 1 degree.

### 8.4 Attempts

The attempts below were made at tt. Scratch runs used `ngspice -b` on copies of the decks under /tmp. The copies of the residue deck ran with a maximum step of 50 ps, except the ladder run, which kept the bench's own step. Errors are the final residue minus 2 Vin - (d - 1) Vref, for +0.58 V and -0.58 V residues in steady alternation, and at edge 12.

| Attempt | Steady error (mV) | Edge 12 (mV) | Command |
|---|---|---|---|
| Residue bench as it was | +11.1, -11.1 (0.93 %) | -0.5 | `signoff sim signoff/snepa.toml residue --corner tt` |
| Residue deck with internal nodes saved | +12.1, -10.9 | -0.3 | scratch copy of the residue deck |
| mdac alone, pulse phases, ideal bias, alternating and repeated input | -6.4, +6.5 alternating, -4.9 repeated | | scratch deck |
| Residue deck, references without source resistance | +3.4, -4.5 | +6.9 | scratch copy of the residue deck |
| Residue deck, ideal 20 uA into IBIAS | +12.2, -11.0 | -0.1 | scratch copy of the residue deck |
| TS switches on the early phases (SAE, SBE) | +6.6, -6.0 | -5.4 | scratch copy of the residue deck |
| Summing-node equalizer of NMOS devices | +5.6, -5.9 | -5.8 | scratch copy of the residue deck |
| Same, in the residue bench | 0.418 %, 0.407 % | | `signoff sim signoff/snepa.toml residue --corner tt` |
| Equalizer of transmission gates (kept) | +7.4, -7.3 | -7.6 | scratch copy of the residue deck |
| Same, references without source resistance | -0.37, +0.21 | +0.17 | scratch copy of the residue deck |
| Same, in the residue bench | 0.587 %, 0.618 % | | `signoff sim signoff/snepa.toml residue --corner tt` |
| Same, ladder segments ten times longer (7.4 uA) | +1.1, -0.9 (0.073 %, 0.100 %) | -1.2 | scratch copy of the residue deck and cells |

The ideal-reference run separates the two parts. Its steady and edge-12 errors fit a memory of 0.97 % of the previous output step, and the reference drop adds 7.5 mV to every full-scale residue. The bias cell and the clock phases were ruled out by the ideal-bias run and by the floating summing-node voltages, which were set on the TS opening edge and stayed constant through the non-overlap.

Switching TS on the early phases also removed most of the memory (0.6 mV left) but was not kept, because it opens the loop on the same edge on which stage 2 samples the residue. The NMOS-only equalizer gave a better bench figure only because its own -1.8 mV error cancelled part of the reference drop.

## 9 Common mode over corners

### 9.1 Failure

The stability bench refused ss and ff with an operating point CM error of about 105 mV. A transient with pulse phases put the output CM at 0.924 V at tt, and the full-scale residue came out 5.4 to 5.9 mV too small.

### 9.2 Cause

The SC CMFB is a level shift. The output CM equals VCM plus the difference between the load gate voltage that the output branch needs and cmref, with no gain to reduce it. The old replica was a diode-connected PMOS over two NMOS whose widths were trimmed (0.89 and 1.15 times the nominal ratio) to match the output branch at tt only, since its drain voltages differ from those of the output branch. At ss the mismatch was 68 mV of gate voltage.

The full-scale residue error at tt was not an opamp limit. The stage-2 mdac of the scratch deck had MIDA and MIDB tied high, so while it sampled, its input switches and its MID DAC switches connected the DUT outputs to VCM. The DUT then drove about 0.2 mA of DC load, the second stage ran at a gain of about 2.4 and the loop gain fell to about 260. With enables gated by the load's own amplifying phase the same old cell gives 1.5 mV at tt.

### 9.3 Fix

cmref is now set by a servo (section 1). A small OTA holds the replica drain repd at VCM, so the replica sees the gate, drain and supply voltages of the output branch at every corner, and the output devices are built from the replica's unit instances. The stability bench takes its refreshed CMFB voltages from the transient at each corner, separately for mdac and mdac_small, and its CMFB cap paths use 100 Mohm instead of 10 Gohm.

The scratch transient runs stage-1 mdac alone with pulse phases (100 ps edges, 0.8 ns non-overlap from mid-edge to mid-edge, early phases 0.2 ns before the late ones, DAC enables 0.2 ns after the amplifying phase), an ideal 20 uA bias, references of exactly 1.2 V and 0.6 V through 50 ohm, and a second cell of the same kind as the load with its DAC enables gated by its own amplifying phase. The input alternates between +0.59 V and -0.59 V, path A amplifies with UP and path B with DN, so every amplification swings the output by 1.16 V. The residue is read 0.1 ns before the late phase falls, after the seventh period, against 2 Vin - (d - 1)(VREFP - VREFN).

The figures per corner are listed below. Phase margins are from the sign-off stability bench, the other figures from the scratch transient.

| Figure | tt | ss | ff |
|---|---|---|---|
| Phase margin A, B (deg) | 75.3, 75.3 | -25.1, -25.1 | 69.8, 69.8 |
| Phase margin mdac_small (deg) | 70.9 | -43.6 | 64.3 |
| CM loop phase margin (deg) | 102.9 | 55.9 | 105.7 |
| Frequency of abs(A) = 2 (MHz) | 232 | 250 | 259 |
| Loaded DC gain (dB) | 63.6 | 58.8 | 66.4 |
| Bench operating point CM error (mV) | 0.53 | 14.4 | 12.0 |
| Transient output CM, mdac (V) | 0.899 | 0.911 | 0.898 |
| Transient output CM, mdac_small (V) | 0.899 | 0.916 | 0.899 |
| Full-scale residue error, mdac (mV) | -1.55, +1.55 | +13.1, -13.0 | -0.99, +0.99 |
| Full-scale residue error, mdac_small (mV) | -1.62, +1.62 | +60.8, -60.6 | -1.02, +1.02 |

The residue at ss is not settled. The step slews at about 0.36 V/ns differential for 2.5 ns, overshoots by about 0.28 V and rings at about 110 MHz, still moving by 10 mV per nanosecond at the end of the phase. This agrees with the negative phase margins of the bench at ss and is a property of the differential loop, not of the CM scheme, since the output CM is within 16 mV at every corner.

### 9.4 Attempts

The attempts below were scratch runs under /tmp with ngspice -b, except where a sign-off command is given. Errors are for the +0.58 V and -0.58 V residues.

| Attempt | tt | ss | ff | Command |
|---|---|---|---|---|
| Old cell, old scratch load (MID enables high) | CM 0.922 V, -7.33 / +7.33 mV | CM 0.854 V, -4.87 / +4.88 mV | | scratch transient |
| Old cell, load enables gated | CM 0.893 V, -1.50 / +1.50 mV | CM 0.809 V, -2.17 / +2.18 mV, still drifting | | scratch transient |
| Servo, replica of narrow single devices, old scratch load | CM 0.905 V, -7.60 / +7.60 mV | CM 0.874 V, -3.55 / +3.56 mV | | scratch transient |
| Same, load enables gated | CM 0.857 V, -1.56 / +1.56 mV | | | scratch transient |
| Servo, output built from replica units | CM 0.899 V, -1.32 / +1.32 mV | CM 0.904 V, +5.98 / -5.94 mV | CM 0.898 V, -0.91 / +0.91 mV | scratch transient without the sign-off start-up file |
| Same, with ngbehavior=hsa (kept) | CM 0.899 V, -1.55 / +1.55 mV | CM 0.911 V, +13.1 / -13.0 mV | CM 0.898 V, -0.99 / +0.99 mV | scratch transient |
| Stability bench, refreshed voltages from the transient, 10 Gohm CMFB paths | CM error 19.6 mV | CM error 77 mV (P and N caps not averaged) | CM error 33 mV | scratch copy of the stability deck |
| Same, 100 Mohm CMFB paths, mean of P and N caps | 18.3 mV (mdac_small) | 14.4 mV | 12.0 mV | `signoff sim signoff/snepa.toml stability --corner tt` (and ss, ff) |
| Same, own values for mdac_small (kept) | 0.53 mV | 14.4 mV | 12.0 mV | same |

## 10 Switch drive

At ss (1.62 V, -40 C) a transmission gate of nfet_01v8_lvt and pfet_01v8 with its NMOS gate at VDD does not conduct between about 0.8 and 1.15 V, so every switch that passes a mid-rail level was open for its whole phase, the loop gain where abs(A) = 2 fell to 0.1 and the stage did not settle. The NMOS gates are now driven to VB. The on-resistance of each size used here was taken from an operating point with 1 mV across the gate, NMOS gate at 2.1 V, PMOS gate at 0 V, PMOS body at VDD (scratch sweep with the sign-off corner headers). The table gives ohms at each passed level.

| Size n / p (um) | Corner | 0.60 V | 0.90 V | 1.05 V | 1.20 V | 1.25 V |
|---|---|---|---|---|---|---|
| 6 / 12 | ss | 130 | 197 | 296 | 533 | 637 |
| 4 / 8 | ss | 200 | 306 | 471 | 866 | 1012 |
| 3 / 6 | ss | 272 | 423 | 660 | 1261 | 1450 |
| 2 / 2 | ss | 417 | 657 | 1054 | 2617 | 3666 |
| 1 / 2 | ss | 898 | 1473 | 2420 | 4555 | 4874 |
| 6 / 12 | tt | 149 | 210 | 255 | 325 | 361 |
| 6 / 12 | ff | 160 | 198 | 217 | 251 | 267 |
| 4 / 8, gate at VDD | ss | 483 | 41963 | 13855 | 2001 | 1443 |

The input switch sees 0.6 to 1.2 V per side. With 6 / 12 um its Ron C against 100 fF runs from 13 ps to 53 ps at ss, 15 to 33 ps at tt and 16 to 25 ps at ff, so the spread is at most 40 ps. The tracking distortion near 29 MHz, about omega dtau / 4, is then below -55 dBc. The first cell's comment claimed a spread under 30 ps, while its 4 / 10 um switch with the gate at VDD spread from 314 ohm to 1.23 kohm at tt, 92 ps. The equalizer is two 2 / 2 um gates in series, about 1.3 kohm at 0.9 V at ss. The boost bench measures the worst on-resistance of each switch kind at each corner with the simulated VB (doc/design/boost.md).

With the NMOS gates at 2.1 V the same opamp gives 74.0 degrees on paths A and B and 71.2 degrees for mdac_small at ss in the stability bench (`signoff sim signoff/snepa.toml stability --corner ss`), against -25.1 and -43.6 degrees with rail drive. The earlier reading at ss was no margin at any crossover, because the loop gain where abs(A) = 2 was 0.1. The open item that blamed the tail device was wrong: the tail is saturated at ss (0.15 V against a saturation voltage of 0.10 V).

## 11 Offset under mismatch

### 11.1 Failure

The rows sampled_settling_a and sampled_settling_b read 1.59, 0.43 and 1.51 % (path A) and 1.88, 0.76 and 1.69 % (path B) for seeds 1 to 3 at tt (`signoff sim signoff/snepa.toml residue --corner tt --samples 3 -j 2 --out build/signoff/mdac_res_mm`). In each seed every residue of both paths was off by about the same amount, so the error was a static offset of the opamp.

### 11.2 Cause

The offset was measured with a DC copy of the seed's own residue deck (/tmp/mdac_dbg/dc), in which stage 1 is held in unity-gain feedback (OUTP on sump, OUTN on sumn) and an ideal source sets cmfb. Only sources were added, so every transistor draws the same vth0 shift as in the bench. The output of that deck is the input-referred offset, and each device group was then given a zero shift (`alter` of delvto) to read its share. The table below gives the shares in mV at the summing nodes. The residue error is about 2.1 times the offset.

| Seed | Offset | Input pair M1, M2 | Fold sources M4, M5 | PMOS cascodes M6, M7 | NMOS cascodes M8, M9 | Sinks M10 to M13 | Rest of the cell |
|---|---|---|---|---|---|---|---|
| 1 | -6.52 | +1.73 | +0.08 | -0.71 | +0.20 | -7.85 | 0.03 |
| 2 | -1.43 | -4.62 | +0.25 | -0.21 | 0.00 | +3.12 | 0.03 |
| 3 | -6.12 | +1.89 | -4.58 | -0.18 | -0.01 | -3.25 | -0.02 |

The output stage, the CMFB, the servo and the switches together give less than 0.05 mV. The split sinks were the largest part. Each had 0.84 um2 of gate (3.7 mV sigma of vth0) and together they had 0.82 times the transconductance of the input device on their side. The fold sources (13.2 um2, about the gm of the input device) and the pair itself (2.4 um2) followed. With those sizes the offset has a sigma of about 7 mV, or 15 mV at the residue.

### 11.3 Fix

Every device that sets the offset was given more area. The sinks are now 4.9 / 0.9 um, so their gate voltage, which is also the gate voltage of the output devices, stays near 0.85 V at tt. The fold sources are 105.6 / 1 um with MB1, MB2 and MB4 at 12 / 1 um, so the mirror ratio of 8.8 is kept at equal length. The input pair is 16 / 0.45 um. The larger fold sources add capacitance to the folding nodes, and the phase margin of mdac_small fell below 55 degrees, so Cc was raised from 250 fF to 300 fF (150 fF in mdac_small), which puts the crossover back near its earlier 232 MHz at tt.

### 11.4 Attempts

The attempts below were scratch runs under /tmp/mdac_dbg with `ngspice -b` unless a sign-off command is given. Offsets are from the DC copy of the residue deck for seeds 1, 2 and 3, in mV at the summing nodes.

| Attempt | Offset, seeds 1 / 2 / 3 (mV) | Other result | Command or deck |
|---|---|---|---|
| Cell as it was | -6.52 / -1.43 / -6.12 | Residue 1.59 / 0.43 / 1.51 % (A), 1.88 / 0.76 / 1.69 % (B) | `signoff sim signoff/snepa.toml residue --corner tt --samples 3 -j 2 --out build/signoff/mdac_res_mm` |
| Sinks 8.4 / 0.9 | -1.15 / -3.65 / -3.82 | s1p at 0.790 V, output current falls | /tmp/mdac_dbg/sz/sink3 |
| Fold sources 52.8 / 1 with MB1 at 3 / 0.5 | -4.64 / -2.30 / -2.80 | Mirror ratio lost, fold current 128 uA | /tmp/mdac_dbg/sz/fold2 |
| Input pair 16 / 0.6 | -7.22 / 0.85 / -7.02 | | /tmp/mdac_dbg/sz/pair2 |
| Attempt 1: sizes of section 3 with Cc 250 fF | -1.40 / -1.91 / -1.86 | Phase margin 60.5 (A) and 54.5 (small) at tt, 57.1 and 52.5 at ss, 58.9 and 52.5 at ff | /tmp/mdac_dbg/sz/a5, `signoff sim signoff/snepa.toml stability --corner tt --samples 0 -j 1 --out build/signoff/mdac_a1_stab_tt` (and ss, ff) |
| Fold sources 52.8 / 0.5 with MB1 at 6 / 0.5 | | Phase margin 56.5 at tt | /tmp/mdac_dbg/pm/v_fold2 |
| Fold sources 74 / 0.7 with MB1 at 8.4 / 0.7 | | Phase margin 59.9 at tt | /tmp/mdac_dbg/pm/v_fold3 |
| Attempt 2: attempt 1 with Cc 300 fF | -1.40 / -1.91 / -1.86 | Phase margin 67.4 at tt, crossover 232 MHz | /tmp/mdac_dbg/pm/cc300 |
| Attempt 2 in the residue bench (kept) | | Residue 0.52 / 0.59 / 0.60 % (A), 0.72 / 0.90 / 0.80 % (B), nominal 0.195 % and 0.366 % | `signoff sim signoff/snepa.toml residue --corner tt --samples 3 -j 2 --out build/signoff/mdac_a2_res_mm` |

### 11.5 Remaining error

The rows are still missed. The DC copy of the residue deck gives offsets of -1.40, -1.91 and -1.86 mV for seeds 1 to 3 with the kept sizes, and the shares listed below (mV, /tmp/mdac_dbg/sz/a5).

| Seed | Input pair | Fold sources | PMOS cascodes | Sinks |
|---|---|---|---|---|
| 1 | +1.01 | +0.03 | -0.57 | -1.97 |
| 2 | -2.68 | +0.11 | -0.15 | +0.80 |
| 3 | +1.10 | -2.01 | -0.13 | -0.81 |

No single group dominates any more. The nominal path B error of 0.366 % leaves only about 1.6 mV of residue, or 0.8 mV of offset, within the 0.5 % limit, which would need about four times the present area on the pair, the fold sources and the sinks. That area adds capacitance on the summing nodes, the folding nodes and s1p and s1n, so a further step would need more Cc and a slower stage, or an offset cancellation that this opamp, which is never reset, does not have.

## 12 Gain at the low-supply fast crossing

### 12.1 Failure

At ff, 1.62 V and 85 C the loaded DC gain was 45.1 dB and both residue rows read 0.766 % (`--corner ff --at vdd=1.62`, runs build/signoff/mdac_stab_fflh and build/signoff/mdac_res_fflh).

### 12.2 Cause

The operating point of the stability bench at that crossing (scratch copy /tmp/mdac_dbg/stab_fflh) put the PMOS cascodes M6 and M7 in the linear region. They had 0.17 V across them against a saturation voltage near 0.47 V, and their output conductance (0.59 mS) exceeded their transconductance (0.39 mS), so the first stage lost its cascode. The room between VDD and the first-stage outputs is 1.62 V minus about 0.87 V. MB7 placed the folding node 0.56 V below VDD, while M4 needed only 0.43 V, and the narrow M6 itself needed a large overdrive at the fast corner's 1.4 times larger bias current.

### 12.3 Fix

M6 and M7 were widened to 40 / 0.35 um, which lowers both their saturation voltage and their gate voltage, and the wider fold sources of section 11 lower the saturation voltage of M4 to 0.31 V at that crossing. MB7 was widened to 1.5 / 0.5 um, which raises pcas so that the folding node sits about 0.43 V below VDD there and M6 gets about 0.30 V. The operating points of the three scratch corners after the change are listed below (attempt 1 sizes, which are also the kept sizes, from /tmp/mdac_dbg/sz/a5_stab_*).

| Corner | M4 Vds / Vdsat (V) | M6 Vds / Vdsat (V) | M6 gm / gds | s1p (V) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.37 / 0.23 | 0.58 / 0.15 | 12.3 | 0.851 |
| ss, 1.62 V, -40 C | 0.27 / 0.16 | 0.51 / 0.10 | 13.0 | 0.842 |
| ff, 1.62 V, 85 C | 0.43 / 0.31 | 0.30 / 0.25 | 4.7 | 0.886 |

### 12.4 Attempts

The attempts below used the ff, 1.62 V, 85 C operating point of the stability bench in scratch copies, and the sign-off bench where a command is given.

| Attempt | M6 Vds (V) | M6 gm / gds | Loaded DC gain (dB) | Command or deck |
|---|---|---|---|---|
| Cell as it was | 0.17 | 0.66 | 45.1 | `signoff sim signoff/snepa.toml stability --corner ff --at vdd=1.62 --samples 0 -j 1 --out build/signoff/mdac_stab_fflh` |
| M6 30 / 0.35, fold sources 79.2 / 1, sinks 5 / 0.9 | 0.10 | 0.37 | | /tmp/mdac_dbg/sz/a1_stab |
| Same with MB7 at 0.65 / 0.5, sinks 4.6 / 0.5 | 0.19 | 1.3 | | /tmp/mdac_dbg/sz/a2_stab_fflh |
| Fold sources 105.6 / 1, MB7 at 1.0 / 0.5, sinks 4.2 / 0.5 | 0.26 | 2.7 | | /tmp/mdac_dbg/sz/a3_stab_fflh |
| M6 40 / 0.35, MB7 at 1.2 / 0.5 | 0.28 | 4.0 | | /tmp/mdac_dbg/sz/a4a_stab_fflh |
| Attempt 1 sizes, MB7 at 1.5 / 0.5, sinks 4.9 / 0.9 (kept, with Cc 300 fF) | 0.30 | 4.7 | 57.6, residue 0.258 % (A) and 0.449 % (B) | `signoff sim signoff/snepa.toml stability --corner ff --at vdd=1.62 --samples 0 -j 1 --out build/signoff/mdac_a1_stab_fflh` |

### 12.5 Figures after the change

The kept cell (attempt 2 of section 11) was run in the sign-off benches listed below. Each run folder is under build/signoff.

| Figure | tt | ss | ff | ff, 1.62 V, 85 C |
|---|---|---|---|---|
| Phase margin A and B (deg) | 67.4 | 63.3 | 66.3 | 66.4 |
| Phase margin mdac_small (deg) | 61.2 | 58.4 | 59.7 | 60.3 |
| Frequency of abs(A) = 2 (MHz) | 232 | 157 | 317 | 274 |
| Loaded DC gain (dB) | 70.2 | 70.3 | 67.8 | 57.6 |
| CM loop and servo phase margin (deg) | 109.3, 75.5 | 107.6, 75.5 | 110.4, 76.0 | 117.2, 76.4 |
| Stage-1 residue error A, B (% FS) | 0.195, 0.366 | 0.380, 0.211 | 0.180, 0.371 | 0.258, 0.449 |
| Run folders | mdac_a2_stab_tt, mdac_a2_res_mm | mdac_a2_stab_ss, mdac_a2_res_ss | mdac_a2_stab_ff, mdac_a2_res_ff | mdac_a2_stab_fflh, mdac_a2_res_fflh |

mdac_small was below the 60 degree plan budget at ss and ff (58.4 and 59.7 degrees) and above the 55 degree limit, which section 13 mends. Path B at the low-supply fast crossing (0.449 %) is within the limit but above the 0.3 % budget (section 14).

## 13 Phase margin of mdac_small

### 13.1 Failure

After the resizing of section 11 the phase margin of mdac_small was 61.2, 58.4 and 59.7 degrees at tt, ss and ff (runs mdac_a2_stab_tt, mdac_a2_stab_ss and mdac_a2_stab_ff), below the plan's 60 degree budget, while mdac kept 63.3 degrees or more.

### 13.2 Cause

A scratch copy of the stability deck at ss (/tmp/mdac_w2/ana_ss) printed the phase of the loaded gain A and of beta at the crossover. Beta contributes the same in both cells (-1.7 and -1.4 degrees). The loaded gain of mdac_small lags 5.2 degrees more than that of mdac (phase of A 59.8 against 65.0 degrees from the inverting 180), at a crossover 7 % lower (146 against 157 MHz). mdac_small is half of mdac in every opamp device and every sampling capacitor, so the difference comes from the parts that were not halved. Each was changed alone in the scratch copy, and the phase margin of mdac_small moved as listed below.

| Change in the scratch copy at ss | Phase margin of mdac_small (deg) |
|---|---|
| None | 58.5 |
| Both comparators on the output removed | 59.9 |
| CMFB caps halved to 25 fF (3.54 x 3.54 um) | 59.8 |
| Output wire estimate halved to 5 fF | 58.7 |
| Nulling resistor 1 / 4.5 instead of 1 / 6 | 54.7 |
| Nulling resistor 1 / 8 instead of 1 / 6 | 63.2 |

The comparators, the 50 fF CMFB caps and the 10 fF wire estimate are the same in both cells, so they load the half-size output stage of mdac_small twice as hard. Together they account for about 3 degrees. The nulling resistor was not scaled either. res_high_po carries a fixed head resistance, so the 1 / 6 um device of mdac_small is 1.72 times the 1 / 3 um device of mdac, not twice. The values taken from an operating point with the sign-off corner headers are listed below.

| Device | tt (ohm) | ss (ohm) | ff (ohm) |
|---|---|---|---|
| res_high_po 1 / 3 | 1354 | 1488 | 1204 |
| res_high_po 1 / 6 | 2329 | 2554 | 2072 |
| res_high_po 1 / 8 | 2978 | 3264 | 2651 |

At ss the four output units of mdac_small give 0.74 mS (1 / gm = 1344 ohm) and the eight units of mdac 1.42 mS (705 ohm). The left-half-plane zero 1 / (2 pi Cc (Rz - 1 / gm)) therefore sat at 877 MHz in mdac_small against 678 MHz in mdac, which costs mdac_small about 2.7 degrees at its crossover.

### 13.3 Fix

RZP and RZN of mdac_small are now 1 / 8 um. That is about 10 % above twice the mdac value and puts the zero near 553 MHz at ss, which also covers the unscaled output load. The resistor body adds no current and no area of note. Cc and the opamp were left as they were, so the crossover of mdac_small rises only from 147 to 152 MHz at ss.

### 13.4 Attempts

The scratch runs used copies of the stability deck of runs mdac_a2_stab_tt, mdac_a2_stab_ss and mdac_a2_stab_ff under /tmp/mdac_w2 with their own corner headers, made by /tmp/mdac_w2/var.sh. The figures are the phase margin of mdac_small in degrees.

| Attempt | tt | ss | ff | Command or deck |
|---|---|---|---|---|
| Cell as it was | 61.2 | 58.5 | 59.7 | /tmp/mdac_w2/ana_tt, ana_ss, ana_ff |
| Comparators removed (measurement only) | | 59.9 | | /tmp/mdac_w2/v_ss_nocmp |
| CMFB caps 25 fF (measurement only) | | 59.8 | | /tmp/mdac_w2/v_ss_cmfb25 |
| Output wire 5 fF (measurement only) | | 58.7 | | /tmp/mdac_w2/v_ss_cw5 |
| Nulling resistor 1 / 4.5 | | 54.7 | | /tmp/mdac_w2/v_ss_rz45 |
| Nulling resistor 1 / 9 | 68.1 | 65.3 | 65.9 | /tmp/mdac_w2/v_tt_rz9, v_ss_rz9, v_ff_rz9 |
| Nulling resistor 1 / 8 | 66.0 | 63.2 | 64.2 | /tmp/mdac_w2/v_tt_rz8, v_ss_rz8, v_ff_rz8 |
| Nulling resistor 1 / 8 in the cell (kept) | 66.0 | 63.1 | 64.2 | `signoff sim signoff/snepa.toml stability --corner tt --samples 0 -j 1 --out build/signoff/mdac_a3_stab_tt` (and ss, ff) |

1 / 8 was kept rather than 1 / 9 because it stays closer to the scaled value while it clears the budget by 3 degrees at every corner. At ff, 1.62 V and 85 C mdac_small gives 64.5 degrees (`signoff sim signoff/snepa.toml stability --corner ff --at vdd=1.62 --samples 0 -j 1 --out build/signoff/mdac_a3_stab_fflh`).

## 14 Path B residue error

### 14.1 Observation

At tt and ff the worst residue error of path B (0.366 % and 0.371 %) was about twice that of path A (0.195 % and 0.180 %), while the full-scale and d = 1 levels of the bench gave the same error on both paths. The per-residue errors were taken from residue.txt of the bench runs by a copy of the bench's own reading (/tmp/mdac_w2/perres.tcl, same edges, same held instant, same ideal). The sine segment at tt is listed below with the last d = 1 level samples for comparison.

| Sample | Path | d | Held (mV) | Error (mV) | Input slope at the sample |
|---|---|---|---|---|---|
| 12 | A | 1 | -120.0 | +0.18 | level |
| 15 | B | 1 | -120.0 | +0.31 | level |
| 18 | A | 0 | -341.2 | -0.26 | falling |
| 19 | B | 2 | 290.2 | +0.27 | rising |
| 20 | A | 0 | -236.4 | -0.29 | falling |
| 21 | B | 2 | 179.5 | +0.36 | rising |
| 22 | A | 1 | -121.6 | +2.34 | falling |
| 23 | B | 1 | 61.5 | -2.30 | rising |
| 24 | A | 1 | -1.1 | +2.17 | falling |
| 25 | B | 1 | -59.8 | -2.01 | rising |
| 26 | A | 1 | 119.4 | +1.83 | falling |
| 27 | B | 0 | -177.9 | -4.39 | rising |

Path B's figure comes from sample 27 alone. The 29 MHz sine is 1 MHz below half the sampling rate, so over the ten sine samples path A always samples on a falling input and path B always on a rising one.

### 14.2 Cause

Two errors of about 2.2 mV each add on sample 27, and both are set outside the stage core.

The first depends on the input slope. On a moving input every sample reads about 2.2 mV against the held voltage, with the sign opposite to the slope, while the same residues on level inputs read 0.2 to 0.3 mV. The held voltage of sample 23 was traced through its early phase. It follows the input until the boosted early phase falls to about 1.7 V (385.40 ns) and then nearly stops. The bench reads it 70 ps later, where the early phase crosses VDD / 2, and in that time it has risen by another 1.1 mV, because the floating top plates still follow the bottom plates through their parasitic capacitance (0.46 mV of held voltage for 9.1 mV of input after the switch is off, 5 %) and through the tail of the switch turn-off. The residue of that sample (120.6 mV) corresponds to a held voltage of 60.3 to 60.4 mV, which the trace passed at 385.39 to 385.40 ns. The bench therefore takes its ideal about 1.1 mV of held voltage, or about 10 ps of input, after the charge is fixed. This is common to both paths (the lag of the two paths differs by 2 ps).

The second depends on the decision. With the references of the bench through 50 ohm and the ladder current drawn through them, the DAC step is short. In a scratch copy with the reference resistors set to 1 mohm, the full-scale d = 2 error moved from +1.37 mV to -0.73 mV and the d = 0 error of sample 27 from -4.39 mV to -2.24 mV, so the step is about 2.1 mV short. For d = 0 on a rising input and for d = 2 on a falling input the two errors add. Path A's d = 0 samples (18 and 20) fall on a falling input, where they cancel.

A scratch copy with the sine advanced by one sample period (tzero at 368.033 ns) hands the same input values to the other path. Path A then gives 0.367 % (its sample 26, d = 0 on a rising input, -4.40 mV) and path B 0.353 %, so the error follows the input, not the path. With ideal references both paths read 0.19 % (sample 22 on A, 23 on B). Path B's own switches, the equalizer order and the charge injection do not set the nominal difference. The sign-off run at ss shows the same from the other side. There the phases start with path B sampling, so path A takes sample 27 (d = 0 on a rising input, -4.56 mV) and reads 0.380 %, while path B reads 0.211 % (run mdac_a3_res_ss).

### 14.3 Under mismatch

The residue error under mismatch is a shift of every residue of a seed by about the same amount (-4.5 to -6.5 mV at tt in run mdac_a2_res_mm), added to the errors above. A copy of seed 2's residue deck cut at 120 ns (/tmp/mdac_w2/res/mm) was run with the mismatch shift (delvto) of device groups of the stage-1 mdac set to zero. The shifts against the nominal errors are listed below.

| Devices without mismatch | Shift, path A (mV) | Shift, path B (mV) |
|---|---|---|
| None | -5.55 | -6.41 |
| Opamp core M1 to M13 | +0.07 | -0.80 |
| Every opamp, bias and servo device | +0.11 | -0.91 |
| Every device of mdac | 0.00 | 0.00 |

The opamp core sets the common shift. It is about three times the input-referred offset of section 11.5 (-1.91 mV for seed 2), because the summing nodes carry enough parasitic capacitance to hold beta near 0.31 (beta_1mhz_a in the stability bench). The switches of path B add -0.8 mV of their own in this seed. Path B misses by more than path A because its sample 27 already holds -4.4 mV of the bench errors in the same direction as the shift.

### 14.4 Attempts

No change was made to the cells for the path B error, because its cause lies in the bench. The measurements below were scratch runs at tt with `ngspice -b` in the folders given, on copies of run mdac_a2_res_mm (nominal tt or seed 2).

| Attempt | Path A | Path B | Deck |
|---|---|---|---|
| Bench copy as it was | 0.195 % | 0.366 % | build/signoff/mdac_a2_res_mm/spec/residue/tt |
| Sine negated | 0.195 % | 0.366 % (sample 27, d = 2, +4.39 mV) | /tmp/mdac_w2/res/r1_neg |
| References through 1 mohm instead of 50 ohm | 0.194 % | 0.191 % | /tmp/mdac_w2/res/r3_idealref |
| Sine advanced by one sample | 0.367 % | 0.353 % | /tmp/mdac_w2/res/r4_shift |
| Seed 2, cut at 120 ns, groups without mismatch | table of section 14.3 | | /tmp/mdac_w2/res/mm/g_all, g_core, g_opamp, g_mdac |
| Stability deck, 50 fF added on each summing node, series sources on sump | beta 0.3046 and 0.2664 at 1 MHz, table of section 14.5 | | /tmp/mdac_w2/cp_b0, cp_b50, cp_y |

### 14.5 Summing-node capacitance

The offset gain of about three was traced in a scratch copy of the stability deck at tt (/tmp/mdac_w2/cp_b0, cp_b50, cp_y). 50 fF added on each summing node moved beta at 1 MHz from 0.3046 to 0.2664, which gives Cf = 106 fF and 349 fF in total on each summing node, so about 136 fF of it is parasitic. Zero-volt sources in series with each element on sump gave the share of each at 1 MHz, listed below.

| Element on sump | Capacitance at 1 MHz (fF) |
|---|---|
| Gate of M1 | 84.4 |
| Equalizer MEQ1, MEQ3, MEQ5, MEQ7 | 12.6 |
| Top-plate switch of the idle path | 6.2 |

The gate of M1 shows 84 fF, although its own cgg is 35 fF. The folding node swings 11.6 times the summing node at 1 MHz (-10.5 + 4.8j), because the PMOS cascodes have a gm / gds of only about 12 at tt and the first-stage output is a high-impedance node, so the gate-drain overlap of the 16 um pair is multiplied about twelvefold. A cascode with more intrinsic gain, or a smaller pair, would raise beta and lower both the offset at the residue and the settling time. Neither was tried in this round.

### 14.6 Residue held by stage 2

The residue bench judges each stage-1 residue on the voltage that the same path of stage 2 holds across its Cs and Cf (held2a, held2b), since stage 2's path A samples stage 1's path A residue. The ideal is unchanged: stage 1's own held charge and decision. The reading is taken where both devices of stage 2's top-plate switch are off, that is where its boosted early phase has fallen through VDD / 2 and its complement has risen through VDD / 2. The former reading at the stage-1 output, CLK - 0.1 ns, is printed as output_settling_a_pct and output_settling_b_pct without a row.

The held voltage is steady only until stage 2's late phase starts to fall. Once the bottom-plate switches open, the floating bottom plates take the switches' channel charge, and the voltage across the capacitors moves by 5 to 10 mV before amplification while the top-plate charge, which sets stage 2's residue, does not. The reading is therefore taken before the late phase falls, and the post prints the largest movement from the reading to the late phase's fall through 90 % of its high level as held2_drift_mv. The bench's .tran runs to 471 ns, so that stage 2 holds the last residue inside the record. The movement across that window was measured on every sample of the runs below.

| Corner | Top-plate switch off (ns after CLK) | Late phase at 90 % (ns after CLK) | held2_drift_mv |
|---|---|---|---|
| tt | 1.08 | 1.30 | 0.49 |
| ss | 1.64 | 1.78 | 0.21 |
| ff | 0.93 | 1.08 | 0.96 |

Read this way, every residue lies about 1.7 % below the stage-1 output at tt and ff (569.4 mV held for 579.4 mV at full scale). The stage-2 comparators strobe on the shared STROBE about 0.5 ns after CLK at tt (0.75 ns at ss), while stage 2 still tracks. Their kick pulls R1 by about 15 mV, and R1 has recovered only part of it when stage 2's top plate opens. In a scratch copy of the tt run with stage 2's strobe input tied to VSS (/tmp/bench/nokick), the figures fell from 0.724 % and 0.722 % to 0.198 % and 0.367 %, equal to the output readings, so the kick accounts for the whole difference. The fix belongs to the strobe timing of stages 2 to 4 and the flash, which must fire after their own stage's boosted early phase has fallen. No cell was changed for it.

The figures are listed below for three states: the former reading, the new reading on the same netlists, and the new reading once stages 2 to 4 and the flash strobe on STROBE2 (doc/design/clockgen.md). The runs are build/signoff/bench_residue_before_tt, _ss, _ff and _mc, then build/signoff/bench_residue_tt, _ss, _ff and _mc, then build/signoff/bench_residue_strobe2_tt, _ss, _ff and _mc.

| Run | settling_a, former | settling_a, held by stage 2 | settling_a, STROBE2 | settling_b, former | settling_b, held by stage 2 | settling_b, STROBE2 |
|---|---|---|---|---|---|---|
| tt | 0.195 % | 0.724 % | 0.181 % | 0.367 % | 0.722 % | 0.186 % |
| ss | 0.213 % | 0.751 % | 0.193 % | 0.379 % | 0.777 % | 0.197 % |
| ff | 0.181 % | 0.758 % | 0.202 % | 0.368 % | 0.760 % | 0.400 % |
| tt seed 1 | 0.524 % | 0.982 % | 0.228 % | 0.722 % | 1.048 % | 0.175 % |
| tt seed 2 | 0.590 % | 1.194 % | 0.869 % | 0.888 % | 1.276 % | 0.773 % |
| tt seed 3 | 0.596 % | 1.133 % | 0.658 % | 0.801 % | 1.145 % | 0.535 % |

With STROBE2 the reading held by stage 2 and the former reading agree within 0.02 % at every corner and seed, and held2_drift_mv is 0.12 to 0.54 mV. Seeds 2 and 3 still miss the sampled settling rows. Their per-residue errors are a common shift of +5.6 to +10.4 mV (seed 2) and -2.4 to -7.9 mV (seed 3) on every residue, against -2.2 to +2.2 mV without mismatch, which is the offset of section 14.3 (read with tcl/post.tcl's own instants by /tmp/bench/perres.tcl).

decision_errors and lag_mismatch_ps are unchanged, because both are still taken from stage 1's held charge at its own early-phase fall.

## 15 Figures after the change

The cell with the 1 / 8 nulling resistor in mdac_small was run in the sign-off benches listed below. mdac is unchanged since section 12, and the residue bench holds only mdac, so its figures repeat those of section 12.5. Each run folder is under build/signoff.

| Figure | tt | ss | ff | ff, 1.62 V, 85 C |
|---|---|---|---|---|
| Phase margin A and B (deg) | 67.4, 67.4 | 63.3, 63.3 | 66.3, 66.3 | 66.4, 66.4 |
| Phase margin mdac_small (deg) | 66.0 | 63.1 | 64.2 | 64.5 |
| Frequency of abs(A) = 2, mdac and mdac_small (MHz) | 232, 226 | 157, 152 | 317, 310 | 274, 268 |
| Loaded DC gain, mdac (dB) | 70.2 | 70.3 | 67.8 | 57.6 |
| CM loop phase margin (deg) | 109.3 | 107.6 | 110.4 | 117.2 |
| Servo phase margin, mdac and mdac_small (deg) | 75.5, 75.6 | 75.5, 75.7 | 76.0, 76.0 | 76.4, 76.5 |
| Stage-1 residue error A, B (% FS) | 0.195, 0.366 | 0.380, 0.211 | 0.180, 0.371 | 0.258, 0.449 |
| Lag mismatch (ps) | 2.05 | 1.41 | 2.15 | 1.49 |
| Run folders | mdac_a3_stab_tt, mdac_a3_res_mm | mdac_a3_stab_ss, mdac_a3_res_ss | mdac_a3_stab_ff, mdac_a3_res_ff | mdac_a3_stab_fflh, build/crossings/residue.ff_low_hot |

Under mismatch at tt (run mdac_a3_res_mm) the rows read 0.52, 0.59 and 0.60 % on path A and 0.72, 0.90 and 0.80 % on path B for seeds 1 to 3, so sampled_settling_a and sampled_settling_b are still missed. The lag mismatch stays at or below 1.7 ps.

The passive and range crossings of the residue bench (`tclsh tcl/crossings.tcl 2 residue`, table build/crossings/results_residue.md) are listed below. No row is missed at any of them.

| Crossing | Residue error A, B (% FS) | Lag mismatch (ps) |
|---|---|---|
| ss, 85 C | 0.214, 0.373 | 2.10 |
| ff, 1.62 V | 0.258, 0.449 | 1.49 |
| ff, -40 C | 0.197, 0.339 | 1.24 |
| ss, 1.98 V | 0.168, 0.323 | 1.54 |
| ss_rc_low (1.62 V, -40 C, res and cap low) | 0.239, 0.462 | 0.43 |
| ff_rc_high (1.98 V, 85 C, res and cap high) | 0.156, 0.299 | 1.57 |

Every residue figure is within the 0.5 % limit. The worse path is above the 0.3 % budget at every corner except ff_rc_high, because of the two bench errors of section 14.2, which together reach 0.37 % on one sample. Without them both paths read about 0.19 % at tt.

## 16 Open items

- The rows sampled_settling_a and sampled_settling_b are still missed (0.60 % and 0.89 % for the worst seed in the whole run of 3fcd0ac). The opamp core sets a shift of -4.5 to -6.5 mV at the residue in each seed, about three times its input-referred offset, on top of about 4.4 mV of bench error on the worst sample (section 14).
- The bench reads the held voltage where the boosted early phase crosses VDD / 2, after the top-plate switch has stopped conducting, so each sample on a moving input is judged against an ideal about 10 ps late (section 14.2). This is in tcl/post.tcl and has not been changed.
- The references of the residue bench are 50 ohm sources carrying the ladder current, which leaves the DAC step about 2.1 mV short at tt.
- The PMOS cascodes multiply the gate-drain capacitance of the input pair about twelvefold, which puts 84 fF of the 136 fF parasitic on each summing node and holds beta near 0.31 (section 14.5).
- The loaded DC gain at ff, 1.62 V, 85 C is 57.6 dB, below the 64 dB budget, although the residue there is within its limit.
- The node voltages of section 4 are from the sizes before sections 11 and 12. With the new sizes the output units carry 29.2 uA instead of 30.9 uA each at tt in the stability bench, so the opamp current falls by about 27 uA (about 3 %), as read from the device currents. The supply current was not measured again.
- Each core still draws 0.15 to 0.28 uA in power-down through the PMOS cascodes (section 17).
- The residue bench steps at up to 50 ps. Its figures differ from runs at smaller steps by a fraction of a millivolt, which has not been measured again.

## 17 Power-down

In power-down the bias cell leaves IBIAS at VDD, so every pfet_01v8_lvt mirror of the core sits at Vgs = 0 and leaks. Before this change that leakage set nbias to 0.335 V through MB3 and turned the tail on to 175 nA, and each mdac drew 0.39 to 0.41 uA at ff, 85 C (doc/design/converter.md section 5). The PD port now drives four 0.42/0.15 um nfet_01v8 clamps, MOFF1 to MOFF4, that hold nbias, ncas, s1n and s1p at VSS. The tail, the NMOS cascodes, the split sinks, the servo tail and the output devices are then off, and the outputs float up to VDD. Each mdac draws 0.26 to 0.28 uA and each mdac_small 0.15 to 0.16 uA (per-instance supply sources in a scratch copy of run pd_a3). What is left passes the PMOS cascodes M6 and M7, which carry the fold sources' 95 nA per side with 1.78 V across them, and MB2 and MB4, which leak 23 nA each into the clamps.

The clamps are off in operation. Their drain junctions add under 1 fF to each clamped node. The stability bench at tt read 67.1 degrees on both paths and 65.6 degrees for mdac_small, against 67.4 and 66.0 before (run v_stab_tt), and the residue bench at tt read 0.195 % and 0.367 % for paths A and B without mismatch, as before (run v_res_tt). The wake bench starts every core from its clamped state.


## 18 Layout

### 18.1 Floorplan

The core is drawn by layout/mdac.tcl, a Magic batch script run by `make layout`, which writes build/layout/mdac.gds. Every device is placed by the PDK's Magic generators with the schematic's sizes, and every wire is drawn by the script. The drawn cell is 95.7 um wide and 306.5 um tall (29,321 um2), and doc/plots/mdac_layout.png (`make plots`) shows it.

The cell is built of rows of devices stacked from the bottom, with a routing channel below each row. Every pin is brought by a vertical M2 stub (M4 for a MIM top plate) to one M3 track of its net in the adjacent channel, and the tracks of one net are joined by a vertical M4 trunk. The rows are listed below from the bottom.

| Row | Contents |
|---|---|
| bigcap | CCP, CRC, CCN |
| fold | M4 and M5 as four halves (M4a M5a M5b M4b), MB1, MB2, MB4, MB7, MB9, MB11, MC3, MC4 |
| cascode | M6, M7 and the sixteen load units M16 and M17 |
| output | The sixteen output units M14 and M15, flipped, each above its own load unit |
| input | M1 and M2 as four halves with a dummy at each end, M3 as two halves, M8 to M13, MB3, MB5, MB6, MB8, MB10, MC1, MC2, MC5, MOFF1 to MOFF4, RZP, RZN |
| nloop, ploop | TV, TS, FB, CA, CC, CR and CO switches of both paths and the equalizer MEQ1 to MEQ8 |
| nplate, pplate | IS, IF, DU, DM and DD switches of both paths |
| cmfbcap | CMAP, CMBP, CMBN, CMAN between two dummies |
| array | The 6 x 6 common-centroid array of section 18.2 |

The PMOS of each transmission gate sits in a flipped row directly above its NMOS, gates on top, so both share their source and drain tracks. The switch rows are split into a pair for the top-plate and output side (loop) and a pair for the bottom-plate side (plate), which keeps the channel that every gate spans short. The output units are flipped over their load units for the same reason. Multi-finger devices join their drains with an M1 bar and their sources with an M2 bar, so each terminal has one stub.

The substrate is tapped by a p-tap strip along every N row, all on VSS. Each P row sits in an n-well with an n-tap strip on VDD, and the two adjacent P rows of the opamp share one well.

### 18.2 Common-centroid array

The Cs and Cf units of both paths are placed as listed below, seen from above, first line at the top. A, B give the path, S, F the Cs or Cf unit and P, N the side, and D is a dummy. The two units of each capacitor are point-symmetric about the centre of the array, so every Cs, Cf and both paths share one centroid and a linear gradient in either direction leaves each path's Cs/Cf ratio and the two paths' gains unchanged.

| | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| 1 | D | D | D | D | D | D |
| 2 | D | ASP | AFP | BSP | BFP | D |
| 3 | D | ASN | AFN | BSN | BFN | D |
| 4 | D | BFN | BSN | AFN | ASN | D |
| 5 | D | BFP | BSP | AFP | ASP | D |
| 6 | D | D | D | D | D | D |

The ring of 20 dummies gives every active unit the same neighbours and the same etch. Each dummy has its top and bottom plate on VSS. The CMFB units sit in their own row between two dummies, path A outside and path B inside, mirrored about the axis. An 8 um corridor between columns 3 and 4 carries the trunks of the top plates. Every unit has its top plate (M4) towards the channel above it and its bottom plate (M3) towards the channel below, and the top plates reach the top-plate switches, which are the switches next to the axis in the loop rows.

### 18.3 Symmetry

Every row is mirrored about the cell's axis, P side on the left and N side on the right. The input pair is drawn as M1a M2a M2b M1b between two dummies, the fold sources as M4a M5a M5b M4b with their pins at the ends where M4 and M5 meet, and the sinks, cascodes, replica units and output units as mirrored pairs. Paths A and B of each switch kind sit side by side, so both see the same tracks. The top-plate and feedback switches and the equalizer sit next to the axis, which keeps the summing-node tracks to 5 to 9 um.

The summing nodes and top plates are kept away from the high-swing nets of the opamp (s1p, s1n, foldn, foldp, OUTP, OUTN, zp, zn and the Cf and CMFB bottom plates). Each of those nets gets an empty track on either side, the two groups take opposite ends of every channel, and their trunks stay at least 3.2 um apart.

### 18.4 Extracted capacitance

The wiring capacitance of the extracted netlist (build/extracted/mdac.spice, Magic, parasitics "c") is listed below for the main nets, as the sum of the capacitance to ground and to every other net.

| Net | Wiring capacitance (fF) |
|---|---|
| sump, sumn | 34.8, 35.6 |
| OUTP, OUTN | 66.2, 68.7 |
| top_ap, top_an, top_bp, top_bn | 50.0, 54.9, 49.5, 46.1 |
| cf_ap, cf_an, cf_bp, cf_bn | 53.8, 53.8, 49.9, 52.2 |
| s1p, s1n | 63.2, 62.9 |
| foldn, foldp | 49.2, 48.5 |

s1p and s1n include about 15 fF each to zp and zn, which lies in parallel with CCP and CCN. The whole cell holds 2.09 pF of wiring capacitance.

### 18.5 Stage-1 loop bench

signoff/stage1.toml signs off the drawn core alone (DRC, LVS, extraction and its own rows). Its bench, benches/stage1_loop.sp, is the differential part of the stability bench with only mdac and the bias cell in it: the DUT with path A or B amplifying at a feedback factor of one half, a second mdac sampling its outputs, the bias cell feeding IBIAS and no stage-2 comparators. The bench includes the bias cell's schematic netlist itself, so the configuration holds the drawn core alone and the bias cell is part of the bench there, neither drawn nor checked. The row is phase_margin_a (at least 55 degrees), and the area row holds the drawn area against 35,100 um2, the area plus about 20 %.

The first version of the bench fed IBIAS from an ideal 20 uA sink at every corner. The bias cell gives 12.3 uA at ss and 30.6 uA at ff, so those corner figures were not the converter's. With the bias cell the extracted core read 54.9, 52.9 and 52.5 degrees at tt, ss and ff, against 54.5, 60.1 and 49.3 with the ideal sink (attempt b1 in section 18.7).

### 18.6 Phase margin

The figures of the stage-1 loop bench with the compensation of section 3 (RZP, RZN 1 / 4 and CCP, CCN 13 / 13) are listed below. The extracted figures are from runs layout2_c1_tt, layout2_c1_ss and layout2_c1_ff under build/signoff, and the schematic figures from scratch copies of those decks with the schematic netlists of runs layout2_stab_X (/tmp/layout2/sch_tt, sch_ss, sch_ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| Phase margin A, B, schematic (deg) | 77.2, 77.2 | 70.0, 70.0 | 76.5, 76.5 |
| Phase margin A, B, extracted (deg) | 63.3, 63.6 | 61.3, 61.5 | 60.4, 60.7 |
| Frequency of abs(A) = 2, schematic, extracted (MHz) | 248, 207 | 166, 135 | 339, 286 |
| beta at 1 MHz, path A, schematic, extracted | 0.304, 0.255 | 0.333, 0.282 | 0.278, 0.231 |

The extracted wiring still costs 9 to 16 degrees, as before the change. It was split by scratch copies of the tt deck with the ideal bias and the earlier compensation (/tmp/layout/exp), in which the wiring capacitors of one group of nets were removed. With all of them removed the extracted core read 68.2 degrees, as the schematic did, so the devices are drawn as simulated. The shares on the layout of attempt a9 are listed below.

| Wiring removed | Phase margin A at tt (deg) |
|---|---|
| None | 53.7 |
| cf and cmo bottom plates (output side through the FB and CA switches) | 58.9 |
| cs, VCM, cmc, cmfb, cmref, repd | 56.0 |
| All | 68.2 |

On the layout of attempt a6 (52.9 degrees) the shares were 2.2 degrees for s1p and s1n, 2.9 for foldn and foldp, 2.4 for OUTP and OUTN, 1.5 for the summing nodes and top plates and 1.5 for the bias nets. The loss is spread over the output load, the first-stage output and the folding nodes, all of which lengthen with the height of the cell, and no single group recovers the margin.

The layout changes a0 to a15 recovered under 10 degrees, so the Miller network was retuned for the drawn wiring instead. Scratch copies of the extracted decks of attempt b1 (/tmp/layout2/v_X_rL_cW, made by /tmp/layout2/var.sh) had the length of RZP and RZN and the side of CCP and CCN changed, one value at a time. The figures are the extracted phase margin of path A with the bias cell.

| RZP, RZN | CCP, CCN | tt (deg) | ss (deg) | ff (deg) | abs(A) = 2 at ff (MHz) |
|---|---|---|---|---|---|
| 1 / 3 | 12.25 / 12.25 | 54.9 | 52.9 | 52.5 | 281 |
| 1 / 4 | 12.25 / 12.25 | | | 54.7 | 304 |
| 1 / 5 | 12.25 / 12.25 | 59.4 | 59.7 | 54.7 | 336 |
| 1 / 7 | 12.25 / 12.25 | | | 46.2 | 419 |
| 1 / 10 | 12.25 / 12.25 | | | 28.0 | 509 |
| 1 / 3 | 13 / 13 | 59.6 | | 57.4 | 264 |
| 1 / 4 | 13 / 13 | 63.1 | 61.3 | 60.1 | 287 |
| 1 / 5 | 13 / 13 | | | 60.1 | 322 |
| 1 / 4 | 14 / 14 | | | 66.8 | 265 |
| 1 / 5 | 14 / 14 | | | 66.7 | 304 |
| 1 / 7 | 14 / 14 | | | 52.9 | 415 |

A longer resistor moves the zero towards the second pole and gains margin at tt and ss, but at ff it raises the frequency of abs(A) = 2 as fast as it adds phase, and beyond 1 / 5 the crossing runs into the higher poles of the output and fold nodes. At ff the margin therefore follows Cc. 1 / 4 with 13 / 13 was kept because it clears 58 degrees at every corner with about 12 % more Cc. The crossing at tt is unchanged (207 MHz) and at ss it falls by 3 % (139 to 135 MHz). 14 / 14 would give more margin for 27 % more Cc and a lower bandwidth at ss.

The converter's rows hold on the schematic with the new compensation. The stability bench reads 76.9, 72.3 and 75.7 degrees on path A at tt, ss and ff, against 67.1, 63.0 and 66.0 in section 5, and the crossing of path A is 229, 150 and 319 MHz (runs layout2_stab_tt, layout2_stab_ss, layout2_stab_ff). mdac_small and the servo move by under 0.1 degrees, and the CM loop reads 110.9, 109.5 and 111.9 degrees, about 1.5 degrees more. The residue bench at ss reads 0.199 % and 0.192 % for settling_a_pct and settling_b_pct (run layout2_res_ss).

### 18.7 Design attempts

The attempts below were judged with `signoff sim signoff/stage1.toml stage1_loop --corner X --samples 0 -j 1 --out build/signoff/layout_aN_X` after `make layout` and `signoff extract signoff/stage1.toml mdac`. Every attempt matched in LVS.

| Attempt | Phase margin A, tt (ff) (deg) | Change, cause and result |
|---|---|---|
| a0 | 44.7 | First complete layout, caps on top, one P switch row with its own tracks. beta read 0.087 and 0.157, because s1p coupled 3.6 fF to sumn and 7.2 fF to top_an and the first-stage gain multiplied it. |
| a1 | 43.6 | Top-plate switches at the axis, P switch row flipped onto the NMOS tracks, extra spacing for the summing nodes, trunks of the array nets beside it. beta 0.236. |
| a2 | 45.8 | Extra spacing extended to the opamp's inner nets. |
| a3 | 50.6 | Compensation caps moved below the fold row, so s1 and zp no longer run the height of the switches. |
| a4 | 51.2 | Switch rows split into a loop pair and a plate pair. |
| a5 | 51.9 | One stub per terminal on multi-finger devices (M1 and M2 bars). |
| a6 | 52.9 | Trunks may stand beside a capacitor row's stubs, replica and servo devices moved inwards. |
| a7 | 53.7 (48.5) | Output units flipped over their loads. ss 59.2. |
| a8 | 53.9 (48.7) | Fold-source pins where M4 and M5 meet, summing nodes and high-swing nets at opposite ends of each channel. s1 to summing-node coupling fell to 0. |
| a9 | 53.7 (48.5) | 8 um trunk corridor in the array, FB and CA next to TV and TS. beta 0.263. |
| a10 | 53.4 (48.2) | Cf units in the middle rows of the array. Reverted, taller cell. |
| a11 | 52.9 (47.6) | 16 um corridor. Reverted. |
| a12 | 53.5 (48.3) | Capacitor rows between the loop and plate switch pairs. Reverted. |
| a13 | 54.5 (49.3) | Cf and CMFB bottom plates spaced like the high-swing nets, cf_ap falls from 73.7 to 53.8 fF (kept). |
| a14 | | Trunk spacing of two slots for the high-swing nets. The script found no free trunk slot and stopped. Reverted. |
| a15 | 54.1 (48.9) | Empty tracks around the spaced nets also in the shared switch channels. The channel grew by 17 um and every gate's stubs with it, sump rose from 34.7 to 42.6 fF. Reverted. |

The attempts below follow the bench change of section 18.5, with the bias cell on IBIAS, and were judged with runs build/signoff/layout2_bN_X and layout2_cN_X.

| Attempt | Phase margin A, tt, ss, ff (deg) | Change, cause and result |
|---|---|---|
| b1 | 54.9, 52.9, 52.5 | Layout of a13, bias cell instead of the ideal 20 uA sink. ss loses 7.2 degrees with 12.3 uA and ff gains 3.2 with 30.6 uA. The row is missed at every corner. |
| c1 | 63.3, 61.3, 60.4 | RZP and RZN 1 / 4, CCP and CCN 13 / 13 in cells/mdac.sch and layout/mdac.tcl, chosen from the scratch sweep of section 18.6 (kept). LVS matches, and the cell grows by 1 um in height for the longer resistor and the larger caps. |
| c2 | 63.4, not run, 60.5 | CMFB cap row moved from above the plate switch rows to directly above the loop switch rows, next to its CO, CR, CC and CA switches. cmo falls from 26 to 22 fF and cmc by 4 to 8 fF, but sumn rises from 35.6 to 36.8 fF and the summing nodes differ by 1.5 fF. Reverted, because 0.1 to 0.2 degrees does not pay for the summing-node imbalance. |

With the bias cell listed in signoff/stage1.toml without a layout, the run layout2_stage1 passed DRC, LVS, extraction and the planted fault, but reported the row as met on the schematic and did not sign off. The bench now includes the bias cell's schematic itself, and `signoff run signoff/stage1.toml` ends SIGNOFF PASS with 63.3, 61.3 and 60.4 degrees at tt, ss and ff (run build/signoff/stage1 of the tree that became commit c5391fa) and 29,321 um2 on the area row.

### 18.8 DRC and LVS

The failures below were met while the layout was drawn. Both Magic's full rules and the KLayout deck read zero on the kept layout.

| Check | Failure | Cause and fix |
|---|---|---|
| DRC (KLayout capm.2b_a, Magic capm.11) | M3 within 1.2 um of a MIM bottom plate and 1.34 um of capm | Tracks and neighbouring plates were 0.5 to 1.0 um away. The plates are now 1.3 um apart and the channels keep 1.3 to 1.4 um from every capacitor row. |
| DRC (licon.9 + psdm.5a) | Poly contact 0.215 um from the p-tap strip | The gate contacts now sit 0.75 um above the tap strip. |
| DRC (diff/tap.10) | n-well flush with the end of the n-tap strip | The row well extends 0.5 um past the strip. |
| DRC (nwell.2a, hvi.5) | 0.005 um slivers of device wells below the row well of a flipped P row | The generator rounds the diffusion offset of a flipped pfet to 0.18 um. The row well now starts 0.5 um below the diffusion. |

LVS matched at the first extraction and after every change. The planted fault tests/faults/centroid_unit.patch wires one Cs unit of path A as a path B unit, and lvs fails on it in the sign-off run.

### 18.9 Extracted core in the converter

The whole sign-off run of the tree of commit c5391fa set the layout key of mdac in signoff/snepa.toml, so stages 1 and 2 simulated the extracted core. The residue bench read the following on the residue held by stage 2.

| Figure | tt | ss | ff |
|---|---|---|---|
| settling_a_pct, extracted | 1.047 | 0.718 | 1.192 |
| settling_b_pct, extracted | 6.709 | 6.581 | 7.718 |

Every path B residue is 53 to 80 mV below its ideal at tt, whatever its decision (for example -0.638 V against -0.579 V at d = 0 and 0.499 V against 0.579 V at d = 2), while path A stays within 12 mV. The stage output at CLK - 0.1 ns carries the same offset, so the charge stage 2 holds is not the cause. The couplings between the paths in build/extracted/mdac.spice differ between the two sides: top_ap couples 6.6 fF to top_bp and 4.3 fF to top_bn, where top_an couples 1.5 fF to top_bn, and cs_ap to cs_bp is 18.1 fF against 15.7 fF for cs_an to cs_bn. top_an also carries 25.9 fF to VSS against 10.5 fF on top_ap. Most of the path B offset comes from the phase wiring. SA couples 1.78 fF to sump against 0.22 fF to sumn and 0.82 fF to top_bp against 0.16 fF to top_bn, and SAB couples 0.28 fF to top_bp against 1.34 fF to top_bn. SA rises by VB and SAB falls by VDD as path B starts to amplify, while top_bp and top_bn are joined to the summing nodes, so the difference of about 7 fC lands on Cf as an offset of the path B residue. A scratch copy of the tt residue run with these eight capacitors removed from the extracted netlist (/tmp/strobe_conv/sym_res) read settling_b_pct 1.618 and settling_a_pct 1.008, against 6.709 and 1.047. The rest, up to 19 mV on a full-scale residue of either path, has not been separated. The SA and SAB tracks must run symmetrically about sump and sumn and the path B top plates in layout/mdac.tcl.

ngspice took 987 to 1,069 s on each residue run of that whole run, against about 120 s on the schematic, with about 20 simulations sharing the eight cores. Each run of the whole converter holds about 1.3 GB, so the ramp bench runs three segments at a time. Until the path B offset is removed, signoff/snepa.toml simulates the schematic of mdac, and the drawn core is judged by signoff/stage1.toml alone.

### 18.10 Rows on the drawn core

The rows that name mdac are listed below with the schematic figure from the whole clean-clone run of commit 5135784 and the extracted figure where one was made. The extracted phase margins are those of the stage-1 loop bench of signoff/stage1.toml (run build/signoff/stage1 of the tree of c5391fa, path B from runs layout2_c1_X), which holds the same loop as the stability bench. The extracted settling figures are from the whole run of the tree of c5391fa (section 18.9). With the extracted core in stages 1 and 2, the path B codes of the converter are off by more than 1 LSB at tt, ss and ff, so the function row fails on the drawn core, and after a wake-up the two paths settle more than 1 LSB apart.

| Row | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| phase_margin_a (deg) | 76.9 | 63.3 | 72.3 | 61.3 | 75.7 | 60.4 |
| phase_margin_b (deg) | 76.9 | 63.6 | 72.3 | 61.5 | 75.7 | 60.7 |
| settling_a (% FS) | 0.181 | 1.047 | 0.199 | 0.718 | 0.202 | 1.192 |
| settling_b (% FS) | 0.185 | 6.709 | 0.192 | 6.581 | 0.401 | 7.718 |
| inl (LSB) | 0.000 | not run | 0.121 | not run | 0.000 | not run |
| missing_codes | 0 | not run | 0 | not run | 0 | not run |

The stability bench on the extracted core read 62.5 and 62.8 degrees for paths A and B at tt (run build/signoff/int_stab_tt).

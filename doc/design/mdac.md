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

Every NMOS gate of a transmission gate is driven to VB (2.1 to 2.3 V) by the boost cell or by the boosted drivers of stage_logic, and every PMOS gate stays on the rails (section 10).

## 3 Device sizes

The opamp devices of mdac are listed below. mdac_small has half the width of every device from M1 to M17 and half of Cc. The bias devices MB1 to MB11, the servo MC1 to MC5 and CRC are the same in both cells, and mdac_small has four output units per device instead of eight. Every length and width is in um.

| Device | Type | W / L | Current at tt | Reason |
|---|---|---|---|---|
| MB1 | pfet_01v8_lvt | 3 / 0.5 | 20 uA | IBIAS diode, the reference of every PMOS source |
| MB2, MB4 | pfet_01v8_lvt | 3 / 0.5 | 20 uA | Mirrors feeding the NMOS bias and the NMOS cascode bias |
| MB3 | nfet_01v8 | 4 / 0.5 | 20 uA | NMOS bias diode |
| MB5 | nfet_01v8 | 0.42 / 1 | 20 uA | NMOS cascode bias, low density diode gives Vth plus about 2 Vov |
| MB6 | nfet_01v8 | 4 / 0.5 | 20 uA | Pull-down for the PMOS cascode bias |
| MB7 | pfet_01v8_lvt | 0.42 / 0.5 | 20 uA | PMOS cascode bias, puts the folding node 0.6 V below VDD |
| MB8, MB10 | nfet_01v8 | 1.75 / 0.3 | 40 uA each | One output unit per side, gates on s1p and s1n |
| MB9, MB11 | pfet_01v8_lvt | 3 / 0.35 | 40 uA each | Two load units, gates on cmref |
| MC1, MC2 | nfet_01v8_lvt | 2 / 1 | 2.5 uA | Servo OTA pair, compares repd with VCM |
| MC3, MC4 | pfet_01v8_lvt | 1 / 1 | 2.5 uA | Servo OTA mirror, output on cmref |
| MC5 | nfet_01v8 | 1 / 0.5 | 5 uA | Servo OTA tail from nbias |
| M1, M2 | nfet_01v8_lvt | 8 / 0.3 | 81 uA | Input pair, gm/Id about 15 at ss so that GBW and slew rate both fit |
| M3 | nfet_01v8 | 32 / 0.5 | 162 uA | Tail, 8 x IBIAS, wide so that it stays saturated on 0.2 V |
| M4, M5 | pfet_01v8_lvt | 26.4 / 0.5 | 162 uA | Folding current sources, 8.8 x IBIAS, so each cascode keeps 0.6 of the tail current |
| M6, M7 | pfet_01v8_lvt | 15 / 0.35 | 81 uA | PMOS cascodes |
| M8, M9 | nfet_01v8 | 6 / 0.3 | 81 uA | NMOS cascodes |
| M10 to M13 | nfet_01v8 | 2.8 / 0.3 | 40 uA | Split sinks that hold the first-stage CM |
| M14, M15 | nfet_01v8 | 8 x 1.75 / 0.3 | 326 uA | Output devices, eight replica units each (four in mdac_small) |
| M16, M17 | pfet_01v8_lvt | 8 x 3 / 0.35 | 326 uA | Output loads, gate on the CMFB node, eight replica units each (four in mdac_small) |
| RZP, RZN | res_high_po | 1 / 3 | | Nulling resistor, moves the right-half-plane zero past crossover |
| CCP, CCN | cap_mim_m3_1 | 11.2 / 11.2 | | Miller capacitor, 250 fF |
| CRC | cap_mim_m3_1 | 16 / 16 | | Servo Miller capacitor, 0.5 pF |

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

Wire loads are estimated as 10 fF on each output and 3 fF on each summing node (Cw_outp, Cw_outn, Cw_sump, Cw_sumn).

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

The figures below are from the schematic, from the whole `signoff run signoff/snepa.toml` that `.ci/run` made in a clean clone of commit e708d23. The NMOS switch gates sit at 2.1 V in the stability bench and at the boost cell's VB in the residue bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| Phase margin, path A and path B, beta one half with the stage-2 load (deg) | 73.0 | 73.5 | 71.7 |
| Phase margin, mdac_small (deg) | 67.2 | 70.4 | 64.6 |
| CM loop phase margin (deg) | 106.5 | 106.9 | 104.6 |
| cmref servo phase margin, mdac and mdac_small (deg) | 76.1, 76.2 | 76.8, 77.3 | 76.6, 76.5 |
| abs(beta) where abs(A) = 2 against 1 MHz, path A | 1.08 | 1.06 | 1.09 |
| Operating point CM error (mV) | 0.25 | 6.6 | 11.3 |
| Stage-1 residue error, path A and B (% of 1.2 V) | 0.215, 0.385 | 0.389, 0.219 | 0.229, 0.420 |
| Lag of the held charge behind the source, path A and B (ps) | 191.5, 189.4 | 206.1, 207.3 | 162.1, 159.9 |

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

## 11 Open items

- The loaded DC gain is 62.9 dB at tt and 56.8 dB at ff with the bias cell's current (30.6 uA at ff), below the 64 dB budget, so A beta is about 240 at ff. By that A beta the static part of the residue error at ff would be about 2.5 mV, an estimate that no run has separated from the rest of the residue error.
- The residue bench steps at up to 50 ps. Its figures differ from runs at smaller steps by a fraction of a millivolt, which has not been measured again.

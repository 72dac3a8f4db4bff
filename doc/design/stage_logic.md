# Stage logic

## 1 Design

stage_logic holds each path's decisions for its amplifying phase and drives the DAC switches of that path. A transmission-gate latch per path and decision is transparent while the path's window (GA or GB) is high. The held values are decoded and gated with the amplifying phase: UPA = SB and H, MIDA = SB and L and not H, DNA = SB and not L, where H and L are the held CH and CL. Path B is the same with GB and SA. A NAND gate and an inverter make each enable at rail level.

The NMOS gates of the DAC switches are driven from VB, so each rail-level enable feeds a cross-coupled thick-oxide level shifter on VB and a thick-oxide output inverter. The complement for the PMOS half (UPAB and the others) is taken from the boosted enable by a thick-oxide inverter on VDD, so the PMOS half follows the NMOS half by one gate delay and never leads it. Every device that connects to VB or to a boosted enable is nfet_g5v0d10v5 or pfet_g5v0d10v5 with L = 0.5 um.

The window of a path opens on the rising edge of its amplifying phase (G2 follows P2 for path A), so the enable of a path waits for SB, for the window and for the new decision to pass the latch. Until the latch has taken the new decision, the decode still holds the previous one, and its enable turns on for about 1 ns and off again. The DAC switch of a path must not close before the input switch of the same path has opened, because both connect to the bottom plate of Cs.

In PD, SA, SB, GA and GB are low, so the window complements and the NAND outputs idle high and the rail-level true enables idle low. The boosted enables idle low and the complements high. The PMOS of each rail-level enable inverter is pfet_01v8_hvt, since its output is low in PD. The latch state is unknown in PD, so the PMOS devices of the latch inverters are hvt too. The cell has no PD input and no header.

## 2 Ports

The ports are listed below in symbol order.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V and ground |
| VB | supply | Boosted rail from the boost cell |
| CH, CL | input | Decisions of the +Vref/4 and -Vref/4 comparators |
| GA, GB | input | Decision windows of path A and B |
| SA, SB | input | Rail-level phases of the stage (path A samples in SA) |
| UPA, MIDA, DNA, UPB, MIDB, DNB | output | Boosted DAC enables (0 to VB), NMOS gates only |
| UPAB, MIDAB, DNAB, UPBB, MIDBB, DNBB | output | Rail-level complements for the PMOS gates |

## 3 Devices

The sizes are listed below by group. Every FET keeps the kit's junction-area formulas and cells/stage_logic.sch carries the reason beside each device.

| Group | Type | W n/p (um) | Reason |
|---|---|---|---|
| Latch transmission gates | nfet_01v8, pfet_01v8 | 1.26/1.26 | Loads each comparator output by about 7 fF |
| Latch inverters | nfet_01v8, pfet_01v8_hvt | 1.68/3.36 | Drive the decode gates after the window opens, state unknown in PD |
| Window inverters | nfet_01v8, pfet_01v8 | 0.42/0.84 | Output high in PD |
| NAND2 (UP, DN), NAND3 (MID) | nfet_01v8, pfet_01v8 | 2/2, 3/2 | Output high in PD |
| Rail-level enable inverters | nfet_01v8, pfet_01v8_hvt | 1/2 | Drive one level-shifter pull-down, output low in PD |
| Level shifters | nfet_g5v0d10v5, pfet_g5v0d10v5 | 6/1 | Pull-downs at VDD win against the cross-coupled pair on VB at ss |
| Boosted enable drivers | thick | 4/8 | Two 5 um nfet_01v8_lvt gates and wire |
| Complement drivers | thick on VDD | 3/8 | Two 10 um pfet_01v8 gates and wire |
| Cw_upa ... Cw_dnbb | capacitor | 10 fF | Wire load estimate on each enable |

## 4 Results

The delay from the CLK rising edge to the enable of the amplifying path at half its swing comes from `signoff sim signoff/snepa.toml boost --corner CORNER --out build/signoff/boost2_CORNER` (benches/boost.sp, figure enable_delay_ns, row dac_enable_delay), with `--samples 0 -j 1` at ff. The bench wires the cell as stage 1 of the converter (GA on G2, GB on G1, SA on P1, SB on P2), drives CH and CL 0.2 ns after each CLK edge through 500 ohm with a pattern that gives each path UP, MID and DN in turn, takes VB from the boost cell, and loads each enable with two real DAC switch gates at its reference. The delay is read on the enable that stays on. The same run prints the glitch of the previous decision's enable and the gap from the input switch of the path being off to its first DAC switch starting to conduct (section 5 of the boost document).

| Corner | enable_delay_ns | enable_glitch_ns | dac_gap_ns |
|---|---|---|---|
| tt | 2.34 | 0.95 | 0.116 |
| ss | 3.46 | 1.15 | 0.054 |
| ff | 1.86 | 0.84 | 0.069 |

The path at ss was timed on node crossings of a scratch run of the same bench, at half VDD for rail-level nodes and half VB for the boosted ones. The table gives the slowest enable (MID of path A, whose decision changes from UP) with the earlier latch sizes and with the final ones, in ns after the CLK edge.

| Event | Previous latch | Final latch |
|---|---|---|
| SB rises (clockgen P2) | 2.38 | 2.38 |
| Window GA rises (clockgen G2) | 2.53 | 2.54 |
| Latch node LLA_N | 2.72 | 2.80 |
| First latch inverter (LAB) | 2.85 | 2.85 |
| Second latch inverter (LA) | 3.02 | 2.94 |
| NAND3 output falls | 3.14 | 3.02 |
| Rail-level enable rises | 3.23 | 3.13 |
| Boosted enable at half VB | 3.59 | 3.46 |

Clockgen takes 2.54 ns of the 3.46 ns at ss, since the window opens after P2 has risen. The cell adds the rest: the latch 0.40 ns (the larger inverters load the latch node, so it moves later, and the inverters after it are faster), the decode 0.19 ns and the level shifter and driver 0.33 ns.

## 5 Design notes

The first two notes below came from an earlier version of the bench (`signoff sim signoff/snepa.toml boost --corner ss`), whose window wiring made the enable wait for SB alone. Making the latch PMOS devices standard-threshold instead of hvt left the ss delay at 2.94 ns, and the hvt devices stayed. That run could not see the latch, which is on the critical path with the wiring of the converter. Level-shifter pull-downs of 16 um with rail-level enable inverters of 2/4 um gave 2.98 ns at ss, slower than 6 um with 1/2 um, because the larger gates load the NAND and its inverter more than they speed the shifter. The smaller sizes were kept.

The attempts below were run with scratch copies of benches/boost.sp under the corner header of a sign-off run. The first two used an earlier version of the bench, whose window wiring made the enable wait for SB alone.

| Attempt | Figure at ss (ff) | Result |
|---|---|---|
| Rail-level enable inverters 2/4 um, output drivers 16/4 um, level-shifter pull-downs 8 um | enable 2.88 ns (1.55 ns), dac_gap 0.004 ns | Faster by 0.06 ns, but the DAC switch then starts to conduct with the input PMOS of the same path barely off. Not kept. |
| Window wiring as in the converter, present cells before the latch change | enable 3.59 ns, glitch 1.39 ns, dac_gap 0.053 ns | Reference for the latch change. The tt run gave 2.39 ns. |
| Latch inverters 1.05/2.1 um, gates 0.84 um | enable 3.46 ns, glitch 1.18 ns, dac_gap 0.056 ns | Only the decision path gets faster. |
| Latch inverters 1.68/3.36 um, gates 1.26 um, enable inverters 2/4 um, drivers 12/4 um | enable 3.40 ns, glitch 1.50 ns, dac_gap 0.010 ns, VB droop 2.110 V | The faster rail and output stages also speed the stale enable that follows SB, which eats the DAC gap and loads VB. Not kept. |
| Latch inverters 1.68/3.36 um, gates 1.26 um | see section 4 | Kept. PD leakage of the cell at ff 85 C, from a transient with the latches set: 2.36 nA from VDD against 2.23 nA before. |

## 6 Open items

- dac_enable_delay is missed at ss (3.46 ns against 2.1 ns) and at tt (2.34 ns), and met at ff (1.86 ns). The window of the path opens 2.53 ns after CLK at ss, so the row cannot be met inside this cell. It needs the window and SB to arrive earlier in clockgen (P1 falls 1.19 ns after CLK and the rail-level non-overlap adds 1.2 ns at ss), and with them a faster turn-off of the input switch in boost, because the DAC switch already starts only 0.05 ns (ss) after the input switch of the same path is off.
- The decode holds the previous decision until the latch has taken the new one, so whenever the decision of a path changes, the DAC enable of its previous decision is on for up to 0.95 ns (tt) and 1.15 ns (ss) at the start of the amplifying phase. The summing-node switch closes later (P2H at 0.4 V 4.8 ns after CLK at ss), so the bottom plate moves while the top plate floats and the held charge is kept, but the references take the kick. A decode gated by a delayed window would remove it at the cost of delay. A decode with NOR gates on the first latch inverter (UP from SB complement and not-H) would remove two stages from the UP path and one from MID.
- The PD leakage of the cell inside the converter is measured only by the powerdown bench. The boost bench supplies stage_logic from the bench VDD.
- The latch nodes LHA_N to LLB_N and the NAND and inverter outputs overshoot VDD by 20 to 47 mV at ff when their inputs switch, which sets part of the stress figure at ff (boost document, section 7).

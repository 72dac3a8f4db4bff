# Clock generator and stage logic

## 1 Design

CLK enters a NAND gate with the enable EN (NCK), so the clock stops at the first gate. Every other signal of the cell is derived from its output CKB and from the buffered CK.

EN is the output of a falling-edge flip-flop (TSM, NSM, ISMF, TSMF as master, TSS, NEN, ISSF, TSSF as slave) whose data input is PDBD, the complement of PD delayed by four long-L inverters. The flip-flop is clocked by CN = NOR(CLK, HOLD), where HOLD = NOR(PDB, EN) is high only once the cell has stopped in power-down. EN therefore rises and falls only just after a CLK falling edge, half a period before the next rising edge, and both the PD release and the PD entry are synchronous to CLK:

- After a release, the first CK edge is a CLK rising edge, so the first STROBE1, STROBE2 and DCLK edges are CLK edges and the first phase is a whole P1.
- After an entry, CK completes its high phase, the running phase ends about 1 ns after the CLK falling edge, far from any other edge, and every output then rests with the complements high.

While the cell is stopped, HOLD keeps CN low, so CLK toggles only the gates of NCK and NCN and draws no supply current. When PD falls with CLK low, CN rises at once, because the clock gate opens before any CLK edge. This edge is harmless because PDBD is still low for about 0.5 ns, so the flip-flop samples a zero and EN rises at the next real CLK falling edge.

A backup clear stops the cell when PD is high and CLK has stopped. PD charges CPDR through RPDR, and CLR = PD and PDR clears the flip-flop asynchronously once PDR has risen, 28 ns (ff, -40 C) to 56 ns (ss) after PD. With CLK running, the synchronous entry has always happened by then (at most one period and the 0.5 ns of PDBD after PD), so the clear changes nothing. MPDRn empties CPDR as soon as PD falls, so a short PD low pulse cannot leave the clear armed.

At each rising edge of CK a NOR gate (NK) makes a kill pulse K, high until a five-stage long-L inverter chain (IKD1 to IKD5) brings the delayed clock CKD up, about 0.7 ns at tt. A toggle flip-flop of transmission gates (TM, TMF, TS, TSF) divides CK by two. ENB clears its state Q and the start latch RUN, so both are released only by the synchronized EN. Q reaches the phase gates through four inverters (QD and QBD), so it changes inside the kill pulse. The early phases are E1 = KB and QD and RUN, E2 = KB and QBD and RUN, so both falling edges are launched by the same KB edge through identical NAND gates, and the next early phase rises when the kill pulse ends. RUN is set by the first kill pulse, so the first phase after PD release is always P1.

Each late phase is the OR of its early phase and a copy of it delayed by two long-L inverters (IED), so the late phase rises with the early one and falls about 0.2 ns after it. The early path has two plain inverters (IEA, IEB) in place of the OR gate, so both reach their drivers at the same depth. The phase outputs drive the boost cell's inputs, the SA and SB inputs of the four stage_logic cells (P1 and P2 only) and wire, about 0.1 pF each. Every true output has a two-stage driver and every complement a three-stage driver from the same node, and the P1E and P2E drivers are identical.

The decision window of the path that amplifies in P1 is G1 = P1 and CKD and KB. It opens when P1 rises, closes when CKD falls in the middle of the period, and the kill pulse holds it shut across the next CLK edge until the phase has fallen. G2 is the same with P2. The comparators are strobed from two nets, both made from CKB by long-L inverters and a three-stage taper (section 1.2). DCLK is CKB through a small three-stage buffer.

### 1.1 Leakage in power-down

In power-down every true output is low and every complement high. An off pfet_01v8 at L = 0.15 um with VDD across it leaks about 50 nA/um at ff, 85 C, which made the earlier cell draw 20.5 uA. Every pull-up of a gate whose output is low in power-down is therefore a pfet_01v8_hvt (at L = 0.15 um) or a pfet_01v8 of L at least 0.25 um. The same holds for the divider's slave PMOS (TS), the one transmission gate with VDD across it in power-down. The table below gives the drain current of single off devices with 1.98 V across them and the on-current at ss, from operating points at the sign-off corner headers (scratch decks /tmp/clock/leak.sp and /tmp/clock/ion.sp).

| Device | W/L (um) | Off current at ff, 85 C | On current at ss, -40 C, 1.62 V |
|---|---|---|---|
| pfet_01v8 | 1/0.15 | 52 nA | 103 uA |
| pfet_01v8 | 1/0.18 | 2.5 nA | |
| pfet_01v8 | 1/0.25 | 5.1 pA | 52 uA |
| pfet_01v8 | 1/0.5 | 4.1 pA | |
| pfet_01v8_hvt | 0.42/0.15 | 24 pA | |
| pfet_01v8_hvt | 1/0.15 | 74 pA | 66 uA |
| pfet_01v8_hvt | 20/0.15 | 117 pA | |
| nfet_01v8 | 1/0.15 | 47 pA | 354 uA |

The hvt device keeps 64 % of the drive of pfet_01v8 at ss, so the pull-ups that it replaces were widened by about 1.5 times. The delay chains keep pfet_01v8 at L = 0.25 to 0.5 um, whose leakage is even lower. Every edge that sets a sampling instant (CLK rising to P1E or P2E falling) runs through pull-ups of nodes that are high in power-down, except K, which is shared by both phases, so the hvt devices add no skew between the paths. A header on a switched rail was not needed.

### 1.2 Strobes

The sampling instant is the fall of the boosted early phase (P1EH or P2EH) at the switches, not the rail-level P1E or P2E, because the boost cell adds 0.56 ns (ff) to 0.84 ns (ss) after the rail-level fall. STROBE1 strobes the two comparators of stage 1, which see the converter input directly, so it rises close to that instant. STROBE2 strobes the comparators of stages 2 to 4 and the flash, whose inputs are the residues that the next stage samples. It must rise after the boosted early phase has fallen, because their kickback would otherwise be sampled with the residue.

CKB passes four inverters at L = 0.25 um, two at L = 0.5 um and two at L = 0.35 um (ISD1 to ISD8). SD8 drives the stage-1 taper (ISA1 to ISA3) for about 0.1 pF, and two more inverters at L = 0.6 um (ISE1, ISE2) with the former 0.4 pF taper (ISB1 to ISB3) for STROBE2. Each strobe falls after the CLK falling edge with about its own rising delay, and the comparators' SR latches hold the decisions through the reset. Both strobes are low in PD.

## 2 Ports

The ports are listed below in symbol order.

| Cell | Port | Direction | Description |
|---|---|---|---|
| clockgen | VDD, VSS | supply | 1.8 V and ground |
| clockgen | CLK, PD | input | 60 MHz clock, power-down (active high) |
| clockgen | P1, P1B, P2, P2B | output | Late phases and complements |
| clockgen | P1E, P1EB, P2E, P2EB | output | Early phases and complements |
| clockgen | G1, G2 | output | Decision windows of the path that amplifies in P1 and in P2 |
| clockgen | STROBE1 | output | Stage-1 comparator clock, rises near the boosted early-phase fall |
| clockgen | STROBE2 | output | Comparator clock of stages 2 to 4 and the flash, rises after the boosted early-phase fall |
| clockgen | DCLK | output | DEC clock, CLK after the synchronized gate |
| stage_logic | VDD, VSS | supply | 1.8 V and ground |
| stage_logic | CH, CL | input | OUTP of the comparators at +Vref/4 and -Vref/4 |
| stage_logic | GA, GB | input | Decision windows of path A and path B |
| stage_logic | SA, SB | input | Late phases, SA: path A samples, SB: path A amplifies |
| stage_logic | UPA ... DNBB | output | DAC enables of both paths with complements |

## 3 Devices

The clockgen devices are listed below by group, with NMOS and PMOS widths. Every length is 0.15 um unless given, every FET keeps the kit's junction-area formulas, and a PMOS marked hvt is a pfet_01v8_hvt. cells/clockgen.sch carries the reason for each size beside the device.

| Group | Devices | W n/p (um) | Reason |
|---|---|---|---|
| PD inverter | IPD | 0.42/0.84 hvt | Minimum |
| PD delay | IPDD1 to IPDD4 | 0.42/0.84, L = 0.5 | About 0.55 ns at tt (the kill chain gives 0.14 ns a stage), longer than the path from PD to the flip-flop clock |
| Clock gate of the flip-flop | NHD, NCN, ICP | 0.42/0.84, 0.42/1 hvt, 0.42/0.84 | CLK at the output end of the NCN stack, so CLK moves no charge from VDD in PD |
| Release flip-flop | TSM, TSMF, TSS, TSSF, NSM, ISMF, NEN, ISSF, IENB | 0.42/0.42, 0.42/0.84, NEN 0.42/1 hvt | Minimum, EN has half a period to settle |
| Backup clear | RPDR, CPDR, MPDRn, NCL, ICL | res_high_po 0.35/150, MIM 14 x 14 um, 0.42 | About 140 kohm and 0.4 pF, slower than two CLK periods at ff |
| Clock gate | NCK, ICK | 2/2, 2/4 hvt | CK and CKB load the divider, the delay chains and the buffers |
| Kill delay | IKD1 to IKD5 | 0.42/0.84, L = 0.5 | Kill pulse about 0.7 ns at tt, non-overlap 0.46 ns at ff |
| Kill pulse | NK, IK | 1/3 hvt, 2/4 | KB drives both early gates and both windows |
| Divider | TM, TMF, TS, TSF, NMA, NSL, IMF, ISF | 0.42/0.42 (TS hvt), 0.42/0.84 | Minimum size, one flip-flop |
| State delay | IQD, IQBD | 0.42/0.84, hvt where low in PD | Four stages, the state changes after KB has fallen |
| Start latch | NRN, NRB | 0.42/0.84 | Set by the first kill pulse |
| Early gates | NE1, NE2, IE1, IE2, IEA, IEB | 2/2, 1/3 hvt, 1/2, 1/3 hvt | Equal gates on both phases, so the skew is set by matching only |
| Late delay | IED11 to IED22 | 0.42/0.84, L = 0.25 | Early-to-late fall near 0.2 ns |
| Late OR | NL1, NL2, IL1, IL2 | 1/2, 1/3 hvt | |
| True phase drivers | IP1x1, IP1x2 (P1, P2, P1E, P2E) | 1/2, 3/14 hvt | 0.1 pF, rise 0.24 ns and fall 0.20 ns at ss |
| Complement drivers | IPxB1 to IPxB3 | 0.42/0.84, 1/3 hvt, 3/10 | 0.1 pF, rise 0.24 ns and fall 0.19 ns at ss |
| Windows | NG1, NG2, IG1, IG2 | 1/1, 2/6 hvt | Four stage_logic cells and wire, 0.1 pF |
| Strobe delay | ISD1 to ISD8 | 0.42/0.84, L = 0.25 (four), 0.5 (two), 0.35 (two) | STROBE1 near the boosted early-phase fall at every corner |
| Stage-1 strobe taper | ISA1 to ISA3 | 0.42/1 hvt, 1.5/3, 5/12 hvt | Two comparators and wire, 0.1 pF (each comparator's CLK input is about 30 fF) |
| Later strobe delay | ISE1, ISE2 | 0.42/0.84, L = 0.6 | STROBE2 at least 0.1 ns after the boosted fall at ff |
| Later strobe taper | ISB1 to ISB3 | 1.5/4 hvt, 5/10, 15/40 hvt | Nine comparators and wire, 0.32 pF |
| DEC clock | IDC1 to IDC3 | 0.42/0.84 hvt, 0.5/1, 1/3 hvt | One DEC input and wire |

The stage_logic devices are listed below.

| Group | W n/p (um) | Reason |
|---|---|---|
| Latch transmission gates | 0.42/0.42 | Loads each comparator output by about 2 fF |
| Latch inverters, window inverters | 0.42/0.84 | Minimum size |
| NAND2 (UP, DN) | 2/2 | Drives the complement enable |
| NAND3 (MID) | 3/2 | Same drive as the NAND2 with three in series |
| Enable inverters | 2/4 | Six TG gates of 1 to 4 um and wire, about 50 fF |
| Cw_upa ... Cw_dnbb | 10 fF | Wire load estimate on each enable |

## 4 Results

The clock figures come from `signoff sim signoff/snepa.toml clocks --corner CORNER`, which runs benches/clocks.sp on the schematic. The bench drives CLK through 50 ohm with 100 ps edges, PD through 1 kohm with 1 ns edges and VDD through 0.2 ohm. Each phase net and complement and each window is loaded with 0.1 pF of cap_mim_m3_1, STROBE1 with 0.1 pF, STROBE2 with 0.32 pF and DCLK with 20 fF. Two copies of the cell run in one record:

- Copy A starts in power-down with CLK running, is released 3.4 ns into a CLK high phase, runs six cycles of each phase and re-enters power-down 0.75 ns after a CLK rising edge, inside the kill pulse.
- Copy B is released 0.3 ns before a CLK falling edge. Its CLK then stops high and PD rises, so only the backup clear can stop it.

Gaps are measured at 10 % of VDD, delays at half VDD. The table is from `signoff sim signoff/snepa.toml clocks --corner CORNER`. The figures are from the present cell (runs build/signoff/strobe_clocks_tt, strobe_clocks_ss and strobe_clocks_ff). With the single STROBE of 0.4 pF, supply_ma read 0.160, 0.154 and 0.168 mA, backup_clear_ns 39.2, 55.5 and 31.5 ns and pd_current_ua 0.0081 at ff, and every other figure was the same within 1 %.

| Figure | tt | ss | ff | Meaning |
|---|---|---|---|---|
| nonoverlap_ns | 0.615 | 0.956 | 0.459 | Smallest gap from a late phase falling to either phase of the other path rising |
| early_late_ns | 0.179 | 0.274 | 0.137 | Smallest delay from an early phase falling to its late phase falling |
| skew_ps | 1.4 | 0.9 | 1.24 | Largest difference between the P1E and P2E falling delays from their CLK edges |
| strobe1_clk_ns, strobe2_clk_ns | 1.126, 1.595 | 1.665, 2.319 | 0.885, 1.289 | CLK rising to STROBE1 and STROBE2 rising. The clocks bench has no boost cell, so these are not judged here (section 4.3). |
| window_ok | 1 | 1 | 1 | G1 and G2 stay below 10 % of VDD from 1 ns before to 0.3 ns after every CLK edge |
| first_phase | 1 | 1 | 1 | P1 rises before P2 after both releases |
| first_strobe_ok | 1 | 1 | 1 | After both releases no output moves before a CLK rising edge, the first STROBE1 and STROBE2 rises follow that edge by their steady delays within 50 ps, and the first P1 is as wide as a steady one within 50 ps |
| pd_quiet | 1 | 1 | 1 | No output moves while PD is high before the releases, every excursion after each entry is full-swing and at least 1 ns wide, and every output rests at its PD level from one period after the entry (copy A) or 100 ns after it (copy B) |
| release_a_to_p1_ns | 14.8 | 15.6 | 14.5 | Copy A, PD falling to P1 rising, both at half VDD |
| release_b_to_p1_ns | 26.9 | 27.7 | 26.6 | Copy B, the same. The CLK fall 0.3 ns after the release samples PDBD still low, so EN waits one period. |
| backup_clear_ns | 40.3 | 57.1 | 32.3 | Copy B, PD rising to STROBE2 falling with CLK stopped high |
| p1e_rise_ns, p1e_fall_ns | 0.141, 0.160 | 0.241, 0.202 | 0.112, 0.132 | P1E edges, 10 to 90 % |
| p1eb_rise_ns, p1eb_fall_ns | 0.149, 0.151 | 0.236, 0.191 | 0.113, 0.125 | P1EB edges, 10 to 90 % |
| supply_ma | 0.171 | 0.164 | 0.181 | Average supply current of copy A running |
| pd_current_ua | 0.00055 | 0.00063 | 0.0084 | Average supply current of copy A in power-down with CLK running, over two periods |

The bench takes 44.8 s (tt), 46.7 s (ss) and 48.9 s (ff) of CPU time, measured with /usr/bin/time around `signoff sim`.

An operating point of one clockgen at ff, 85 C with PD high gives 4.2 nA of supply current with CLK low and with CLK high (scratch deck /tmp/clock/lk_0.sp). The largest single current was 0.46 nA, the off NMOS of the middle stage of the single strobe taper, which is now ISB2. The earlier cell, loaded and driven the same way in the same bench, drew 20.5 uA at ff (0.134 uA at tt) and gave first_strobe_ok = 0 at tt, because copy A's first STROBE rose as PD fell.

The bench was also run once at the crossings below, outside CI, with `signoff sim signoff/snepa.toml clocks --corner C --at temp=T --at vdd=V`. Every flag was 1 at each crossing.

| Crossing | nonoverlap_ns | skew_ps | backup_clear_ns | pd_current_ua |
|---|---|---|---|---|
| ff, -40 C, 1.98 V | 0.391 | 1.12 | 27.8 | 0.00056 |
| ff, 85 C, 1.62 V | 0.734 | 1.8 | 33.4 | 0.0064 |
| ss, 85 C, 1.98 V | 0.552 | 1.05 | 51.8 | 0.0012 |

A release 0.3 ns before a CLK rising edge, the case in which CN rises with PD, was run in a scratch copy of the bench (copy B released at 59.2 ns). first_strobe_ok and first_phase were 1, and P1 rose 19.4 ns (ss) and 18.3 ns (ff) after PD, so the early CN edge sampled PDBD low as intended.

### 4.1 Rows

The rows below judge the figures, in addition to nonoverlap, sampling_skew, decision_window, first_phase and clocks_quiet.

| Row | Figure | Limit |
|---|---|---|
| first_strobe | clocks.first_strobe_ok | at least 1 |
| strobe_stage1 | boost.strobe1_offset_ns | at most 0.5 ns |
| strobe_later_stages | boost.strobe2_delay_ns | at least 0.1 ns |
| clocks_pd_current | clocks.pd_current_ua | at most 0.5 uA |

### 4.2 Timing of a release

The time from PD falling to the first phase depends only on the CLK phase at the release. EN rises at the first CLK falling edge that finds PDBD high, and CK half a period later, so P1 rises 0.5 to 1.5 periods plus about 1.2 ns after PD. A release less than about 0.5 ns before a CLK fall waits one period more (release_b_to_p1_ns). The worst case, about 28 ns at ss, is small against the 0.5 us wake-up budget. The first sample is taken at the second CK edge after the release, when the first P1 ends. doc/design/dec.md gives the DEC's count from the same edges.

### 4.3 Strobe timing

The strobes are timed in benches/boost.sp, which holds clockgen, boost and one stage_logic with the converter's loads (STROBE1 0.1 pF, STROBE2 0.32 pF). After each of ten CLK edges once VB has settled, the bench takes the fall of the boosted early phase through half of VB and the rise of each strobe and window through half of VDD. The table below gives the figures from `signoff sim signoff/snepa.toml boost --corner CORNER --samples 0 -j 1` (runs build/signoff/strobe_boost_tt, strobe_boost_ss and strobe_boost_ff). The times after CLK add those figures to the boosted fall, which was read in scratch copies of the same bench at the same corners (/tmp/strobe/a_*.log and b_*.log).

| Figure | tt | ss | ff | Meaning |
|---|---|---|---|---|
| Boosted early fall | 1.283 | 1.736 | 1.068 | ns after CLK, the sampling instant |
| STROBE1 rise | 1.122 | 1.641 | 0.888 | ns after CLK |
| STROBE2 rise | 1.593 | 2.299 | 1.293 | ns after CLK |
| Window rise | 1.688 | 2.512 | 1.337 | ns after CLK, the window of the path that starts to amplify |
| strobe1_offset_ns | 0.161 | 0.095 | 0.180 | Largest distance of STROBE1 from the boosted fall, STROBE1 leads at every corner |
| strobe2_delay_ns | 0.310 | 0.563 | 0.225 | Smallest delay of STROBE2 after the boosted fall |
| strobe2_window_ns | 0.095 | 0.213 | 0.044 | Window rise less STROBE2 rise |

Under mismatch at tt (seeds 1 to 3, run build/signoff/strobe_boost_mm) strobe1_offset_ns lies within 0.140 to 0.179 ns and strobe2_delay_ns within 0.299 to 0.334 ns. With the former single STROBE the boosted fall came 0.706 ns (tt) and 0.90 ns (ss) after it in the same bench. STROBE1 leads the boosted fall by 0.10 to 0.18 ns, because the held instant lies ahead of the half-VB crossing by the switch turn-off and the input tracking lag. At ss the residue bench reads a tracking lag of 0.21 ns (lag_a_ps), which puts the held instant 0.11 ns before STROBE1 there, about 12 mV at the 29 MHz full-scale slope. The long-L chain slows more at ss, -40 C than the boost path, so STROBE2 is sized at ff, where it has the least margin.

A comparator decides 0.39 to 0.72 ns (ff to ss) after its strobe, so the decisions of stages 2 to 4 and the flash now reach their stage_logic latch after the window has opened, by about 0.40 ns at tt, 0.51 ns at ss and 0.35 ns at ff, and each DAC enable of those stages moves later by as much. The dac_enable_delay row, whose bench drives the decisions 0.2 ns after CLK, does not see this. Stage 1 still decides before its window opens, by 0.08 ns (tt), 0.15 ns (ss) and 0.06 ns (ff).

The kick is gone from the residue that stage 2 holds. In the residue bench at ss, stage 2's held voltage at the fall of its boosted early phase was compared with the stage-1 output 0.1 ns before the CLK edge (/tmp/strobe/held2.py on residue.txt). With the single STROBE, stage 2 held 10.0 to 10.1 mV less than every full-scale residue of 578.7 mV, and 3.9 to 5.4 mV less than the residues of 239 and 300 mV (run build/signoff/bench_residue_before_ss). With STROBE2 it holds within 0.2 mV of every residue, sine samples included (run build/signoff/strobe_residue_ss, settling_a_pct 0.193 and settling_b_pct 0.197 on the held charge).

The rows strobe_stage1 and strobe_later_stages read the convert bench, which has the converter's own switch load on P1EH and P2EH and the real comparators on both strobes. The boost bench loads each early phase with a MIM of 10 by 10 um for four stages, and its boosted fall comes 0.22 ns (tt), 0.29 ns (ss) and 0.15 ns (ff) later than in the converter. The boost bench still prints its strobe figures, without a row. In scratch copies of benches/convert.sp that saved the phase nets (/tmp/strobe_conv/cs_tt, cs_ss and cs_ff), the figures were as follows.

| Figure | tt | ss | ff | Meaning |
|---|---|---|---|---|
| Boosted early fall | 1.062 | 1.45 | 0.918 | ns after CLK |
| STROBE1 against the fall | +0.055 | +0.17 | -0.030 | ns, positive when STROBE1 is later |
| STROBE2 against the fall | +0.53 | +0.83 | +0.38 | ns |

The convert bench at ss with its own measurement gave strobe1_offset_ns = 0.195 and strobe2_delay_ns = 0.829 over 16 edges (run build/signoff/convert_strobe_ss), with no code error.

## 5 Stage logic

stage_logic holds each path's two decisions for its whole amplifying phase. A transmission-gate latch per path and decision is transparent while the path's window (GA or GB) is high. The held values are decoded and gated with the path's amplifying phase: UPA = SB and H, MIDA = SB and L and not H, DNA = SB and not L, where H and L are the held CH and CL. Path B is the same with GB and SA. A NAND gate drives each complement enable and an inverter after it the true enable.

## 6 Design notes

The attempts and the failures met are listed below. Runs named /tmp/clock/... were scratch decks built from the bench with the sign-off corner header and start-up file.

| Attempt | Seen | Cause and fix |
|---|---|---|
| PD held Q low and gated the early NAND gates through PDB | first_phase = 0: P2 rose 0.4 ns after PD fell, before any CLK edge | With Q low, QBD was high, so E2 rose as soon as PDB did. The start latch RUN, cleared by PD and set by the first kill pulse, replaced PDB in the early gates. |
| Late delay inverters at L = 0.5 um | early_late_ns = 0.37 at tt | Halved to L = 0.25 um, 0.18 ns at tt |
| STROBE through three inverters from CKB | STROBE 0.39 ns ahead of the sampling instant at tt, 0.53 ns at ss | At a 29 MHz full-scale input the input moves about 58 mV in 0.53 ns, over the 55 mV share of the comparator error budget. Four inverters at L = 0.3 um were added. |
| PD gated CLK directly in NCK | first_strobe_ok = 0 at tt in the new bench, pd_current_ua = 20.5 at ff | A release with CLK high made an asynchronous CK edge. The off pfet_01v8 pull-ups of the 1 pF drivers leaked. The release flip-flop, the hvt pull-ups and the 0.1 pF drivers replaced them. |
| Phase drivers 2/8 hvt (true) and 2/5 (complement) | At ss, P1E rose in 0.40 ns and P1EB in 0.29 ns | The hvt pull-ups give 66 uA/um at ss. Widened to 3/14 hvt and 3/10, 0.24 ns. |
| Strobe delay at L = 0.3 um with the new drivers | STROBE 71 ps after the sampling instant at ss, 34 ps at ff | The two-stage true drivers bring the early phase fall forward. L = 0.25 um puts STROBE 27 to 43 ps ahead. |
| Backup clear of res_high_po 0.35/50 um and 0.2 pF | backup_clear_ns = 8.2 at tt and 6.4 at ff, so most entries with CLK running were asynchronous | The resistor was 46 kohm, because res_high_po is about 320 ohm per square and not the 2 kohm of res_xhigh_po. It was made 0.35/150 um with 0.4 pF. |
| Bench time step 10 ps over a 452 ns record | 113 s of CPU at tt | The default maximum step equals the time step. 50 ps ran in 25 s but moved skew_ps from 1.2 to 4.1 ps through interpolation, so the bench uses 20 ps (skew_ps within 0.2 ps of the 10 ps run) and takes the power-down current before the release instead of after the entry, which shortens the record to 312 ns. |
| Entry checks with `meas ... when` that could find nothing | `signoff sim` refused every figure ("the measure ton found nothing") | A failed measure invalidates the record, so every `when` is now guarded by a max or min over its window. |
| Entry check starting at the PD half-VDD time | At ss a STROBE crossing inside the time step that held td was not found | The checks start on the PD sources' PWL corners, which are time points. |
| Early chain behind E1 widened (IEB n 3 p 4 hvt, IP1EB1 3/1, IP1EB2 4/4 hvt, IP1EB3 20/4), with ML1En2 6/0.5 and MA1Ep 10/0.8 in boost | sampled_skew 14.6, 7.0 and 7.8 ps, boost dac_gap_ns 0.1124 against 0.1158 at tt (run clock_boost_a4) | IE1n and IE2n, which also time the late phase, carry most of seed 1. Reverted, doc/design/boost.md section 6.1 has the sensitivities. |
| Strobe chain ISD5 to ISD8 all at L = 0.5 um, ISE1 and ISE2 at L = 0.5 um | STROBE1 -0.004, +0.119 and -0.051 ns and STROBE2 +0.366, +0.626 and +0.273 ns from the boosted fall at tt, ss and ff (/tmp/strobe/a_*.log) | The long-L stages slow more at ss, -40 C than the boost path, so STROBE2 came 0.63 ns late at ss and cut into the window. ISD7 and ISD8 were shortened to L = 0.35 um. |
| ISD7 and ISD8 at L = 0.35 um, ISE1 and ISE2 at L = 0.5 um | STROBE1 -0.161 and -0.180 ns, STROBE2 +0.203 and +0.134 ns at tt and ff (/tmp/strobe/b_*.log) | STROBE2 kept only 34 ps above the 0.1 ns row at ff. ISE1 and ISE2 were lengthened to L = 0.6 um (section 4.3). |

## 7 Open items

- The decisions of stages 2 to 4 and the flash reach stage_logic 0.35 to 0.51 ns after their window opens (section 4.3), so their DAC enables start that much later than dac_enable_delay shows. A decision taken after the boosted fall cannot reach the latch before the window opens with a comparator that takes 0.39 to 0.72 ns, so the enable of those stages is set by STROBE2 and the comparator. The residue bench holds stage 1 and stage 2 only, so the settling of stages 2 to 4 under this later enable is not judged yet.
- The bench loads the phase nets with 0.1 pF of MIM. The real load is the boost cell's inputs, four SA/SB inputs and wire, to be checked once the boost cell is final.
- With PD held low from the start of a record and no initial condition, the operating point leaves the release flip-flop in a corner-dependent state (EN high at tt and ff, low at ss, where the cell then starts one period later). The divider's Q settles at 0.98 V at ff, which was already the case before. Benches that hold PD low from the start should set EN, SS, SM, Q and RUN with .ic or release PD inside the record.
- The DAC enables are ready about 1.85 ns after the CLK edge at tt and 2.7 ns at ss, later than the 1 ns and 2.1 ns assumed in the settling budget. These figures were measured with the earlier drivers and 1 pF loads.
- Sampling skew under mismatch (row sampled_skew, boost bench). doc/design/boost.md section 6.1 gives the sensitivity of the sampling edge to each device. The edge depends only on the device that drives each node: NE1p0, IE1n, IEA1p, IEB1n, IP1EB1p, IP1EB2n and IP1EB3p here. Widening the devices behind E1 (IEB n 3, IP1EB1 3/1, IP1EB2 4/4, IP1EB3 20/4 um) together with the boost predriver gave 14.6 ps at seed 1 (run clock_boost_a4) and was reverted. IE1n and IE2n (1 um, 20.4 mV) remain the largest share, and they time the late phase as well, so the row needs a wider IE1 and IE2 with the late timing checked at every corner. Widening the whole chain three times met the row but loaded KB and the NAND gates, which slowed the phase start and the late phase, so it was reverted too.
- In the first phase after PD release the enables of the path that amplifies show its power-up latch state, since that path has no decision yet.

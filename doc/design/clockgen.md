# Clock generator and stage logic

## 1 Design

CLK enters a NAND gate with the complement of PD (NCK), so in power-down the clock stops at the first gate. Every other signal of the cell is derived from its output CKB and from the buffered CK.

At each rising edge of CK a NOR gate (NK) makes a kill pulse K, high until a five-stage long-L inverter chain (IKD1 to IKD5) brings the delayed clock CKD up, about 0.7 ns at tt. A toggle flip-flop of transmission gates (TM, TMF, TS, TSF) divides CK by two. Its state Q is held low while PD is high and reaches the phase gates through four inverters (QD and QBD), so it changes inside the kill pulse. The early phases are E1 = KB and QD and RUN, E2 = KB and QBD and RUN, so both falling edges are launched by the same KB edge through identical NAND gates, and the next early phase rises when the kill pulse ends. RUN is an SR latch that PD clears and the first kill pulse sets. Without it, the early phase selected by the reset state rose as soon as PD fell, before any CLK edge. With it, the first phase after PD release is always P1.

Each late phase is the OR of its early phase and a copy of it delayed by two long-L inverters (IED), so the late phase rises with the early one and falls about 0.2 ns after it. The early path has two plain inverters (IEA, IEB) in place of the OR gate, so both reach their drivers at the same depth. Each of the eight phase outputs has its own taper. The true outputs use four stages (1, 3, 10, 40 um NMOS) and the complements three (2, 10, 40 um), both from the same node.

The decision window of the path that amplifies in P1 is G1 = P1 and CKD and KB. It opens when P1 rises, closes when CKD falls in the middle of the period, and the kill pulse holds it shut across the next CLK edge until the phase has fallen. G2 is the same with P2. STROBE is CK through four long-L inverters and a three-stage taper. The delay brings its rising edge to within about 50 ps of the fall of the early phase, which is the sampling instant. DCLK is CK through a small three-stage buffer.

With PD high, CK, K, RUN and Q are low, so every phase, G1, G2, STROBE and DCLK are low and the complements are high.

stage_logic holds each path's two decisions for its whole amplifying phase. A transmission-gate latch per path and decision is transparent while the path's window (GA or GB) is high. The held values are decoded and gated with the path's amplifying phase: UPA = SB and H, MIDA = SB and L and not H, DNA = SB and not L, where H and L are the held CH and CL. Path B is the same with GB and SA. A NAND gate drives each complement enable and an inverter after it the true enable.

## 2 Ports

The ports are listed below in symbol order.

| Cell | Port | Direction | Description |
|---|---|---|---|
| clockgen | VDD, VSS | supply | 1.8 V and ground |
| clockgen | CLK, PD | input | 60 MHz clock, power-down (active high) |
| clockgen | P1, P1B, P2, P2B | output | Late phases and complements |
| clockgen | P1E, P1EB, P2E, P2EB | output | Early phases and complements |
| clockgen | G1, G2 | output | Decision windows of the path that amplifies in P1 and in P2 |
| clockgen | STROBE | output | Comparator clock, rises at each CLK rising edge |
| clockgen | DCLK | output | DEC clock, CLK after the PD gate |
| stage_logic | VDD, VSS | supply | 1.8 V and ground |
| stage_logic | CH, CL | input | OUTP of the comparators at +Vref/4 and -Vref/4 |
| stage_logic | GA, GB | input | Decision windows of path A and path B |
| stage_logic | SA, SB | input | Late phases, SA: path A samples, SB: path A amplifies |
| stage_logic | UPA ... DNBB | output | DAC enables of both paths with complements |

## 3 Devices

The clockgen devices are listed below by group, with NMOS and PMOS widths. Every length is 0.15 um unless given, and every FET keeps the kit's junction-area formulas.

| Group | Devices | W n/p (um) | Reason |
|---|---|---|---|
| PD gate | NCK, ICK | 2/2, 2/4 | CK and CKB load the divider, the delay chains and the buffers |
| Kill delay | IKD1 to IKD5 | 0.42/0.84, L = 0.5 | Kill pulse about 0.7 ns at tt, non-overlap 0.5 ns at ff |
| Kill pulse | NK, IK | 1/2, 2/4 | KB drives both early NAND gates and both windows |
| Divider | TM, TMF, TS, TSF, NMA, NSL, IMF, ISF | 0.42/0.42, 0.42/0.84 | Minimum size, one flip-flop |
| State delay | IQD, IQBD | 0.42/0.84 | Four stages, the state changes after KB has fallen |
| Start latch | NRN, NRB | 0.42/0.84 | Set by the first kill pulse |
| Early gates | NE1, NE2, IE1, IE2 | 2/2, 1/2 | Equal gates on both phases, so the skew is set by matching only |
| Late delay | IED11 to IED22 | 0.42/0.84, L = 0.25 | Early-to-late fall near 0.2 ns |
| Late OR | NL1, NL2, IL1, IL2 | 1/2 | |
| Phase drivers | P1 to P2EB | 1, 3, 10, 40 and 2, 10, 40 (PMOS twice) | 1 pF per net, edges about 0.3 ns |
| Windows | NG1, NG2, IG1, IG2 | 1/1, 3/6 | Four stage_logic cells and wire, 0.1 pF |
| Strobe | ISD1 to ISD4, IST1 to IST3 | 0.42/0.84 L = 0.3, then 1.5, 5, 15 | Eleven comparators and wire, 0.3 pF |
| DEC clock | IDC1 to IDC3 | 0.42, 0.5, 1 | One DEC input and wire |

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

The clock figures come from `signoff sim signoff/snepa.toml clocks --corner CORNER`, which runs benches/clocks.sp. The bench drives CLK through 50 ohm with 100 ps edges and PD through 1 kohm with 1 ns edges, and releases PD after three CLK periods. Each phase net and complement is loaded with 1 pF, G1 and G2 with 0.1 pF, STROBE with 0.3 pF and DCLK with 20 fF. The 1 pF is an estimate for the switches of four stages plus wire. From the switch sizes of mdac (input TGs 4 and 10 um, top-plate and feedback switches 4 and 8 um) a true phase net carries about 0.4 pF and a complement about 0.7 pF, so the figure is on the safe side. Gaps are measured at 10 % of VDD, delays at half VDD, over six cycles of each phase.

| Figure | tt | ss | ff | Meaning |
|---|---|---|---|---|
| nonoverlap_ns | 0.672 | 1.046 | 0.497 | Smallest gap from a late phase falling to either phase of the other path rising |
| early_late_ns | 0.178 | 0.271 | 0.135 | Smallest delay from an early phase falling to its late phase falling |
| skew_ps | 1.1 | 1.2 | 0.9 | Largest difference between the P1E and P2E falling delays from their CLK edges |
| strobe_sample_ps | 52 | 56 | 49 | Largest distance between STROBE rising and the early phase falling |
| window_ok | 1 | 1 | 1 | G1 and G2 stay below 10 % of VDD from 1 ns before to 0.3 ns after every CLK edge |
| first_phase | 1 | 1 | 1 | P1 rises before P2 after PD release |
| pd_quiet | 1 | 1 | 1 | No output leaves its rail while PD is high and CLK runs |
| supply_ma | 0.640 | 0.568 | 0.738 | Average supply current with PD low |

The delays from the CLK edge are given below, from a scratch run of clockgen and one stage_logic cell wired as an odd stage (SA = P1, SB = P2, GA = G2, GB = G1) with the same loads.

| Edge after CLK rising (ns) | tt | ss | ff |
|---|---|---|---|
| STROBE rises | 0.61 | 0.88 | 0.50 |
| Early phase falls (sampling instant) | 0.67 | 0.91 | 0.55 |
| Window of the new amplifying path opens | 1.52 | 2.23 | 1.19 |
| Late phase of the new amplifying path rises | 1.67 | 2.45 | 1.31 |
| DAC enable (UPA) rises | 1.85 | 2.69 | 1.46 |

The same run checks stage_logic at all three corners. It feeds CH and CL with a sequence of decisions 0.2 ns after each CLK edge and inverts them from mid-period to the next edge. Each path's enables show the decision of its own strobe through the whole amplifying phase, ignore the inverted values, and stay low while the path samples.

## 5 Design notes

The attempts and the failures met are listed below.

| Attempt | Seen | Cause and fix |
|---|---|---|
| PD held Q low and gated the early NAND gates through PDB | first_phase = 0: P2 rose 0.4 ns after PD fell, before any CLK edge | With Q low, QBD was high, so E2 rose as soon as PDB did. The start latch RUN, cleared by PD and set by the first kill pulse, replaced PDB in the early gates. |
| Late delay inverters at L = 0.5 um | early_late_ns = 0.37 at tt | Halved to L = 0.25 um, 0.18 ns at tt |
| STROBE through three inverters from CKB | STROBE 0.39 ns ahead of the sampling instant at tt, 0.53 ns at ss | At a 29 MHz full-scale input the input moves about 58 mV in 0.53 ns, over the 55 mV share of the comparator error budget. Four inverters at L = 0.3 um were added, leaving about 50 ps at every corner. With L = 0.4 um STROBE came 0.2 ns late at ss. |

## 6 Open items

- The phase loads are estimates until the switch sizes of mdac and mdac_small are final and the wiring is known.
- The DAC enables are ready about 1.85 ns after the CLK edge at tt and 2.7 ns at ss, later than the 1 ns and 2.1 ns assumed in the settling budget. Most of it is the kill pulse and the non-overlap, which has 0.2 ns of margin at ff.
- In the first phase after PD release the enables of the path that amplifies show its power-up latch state, since that path has no decision yet.
- The comparator decides 0.9 ns (tt) to 1.4 ns (ss) after the CLK edge at 10 mV, before the window opens. A comparator that is still resolving when the window opens lets the path's previous held decision reach the DAC enables for that time.

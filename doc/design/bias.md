# Bias

## 1 Design

The bias cell is a beta multiplier on res_high_po with a start-up circuit and power-down gating. It sinks 20 uA at tt from the IBIAS pin of each of the four stage opamps (IB1 to IB4) and of the boost cell (IB5). MN1 is diode-connected and MN2 is four units of MN1 (K = 4) with R1 in its source. The PMOS pair MP1 and MP2 closes the loop, and MO1 to MO5 copy the current of MN1 one to one.

The current follows 1/(mu Cox R^2), so it falls at ss cold (higher R, lower supply) and rises at ff hot. The opamps are sized for the ss value.

## 2 Ports

The ports are listed below in symbol order.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| PD | input | Power-down, active high |
| IB1 to IB4 | output | Current sinks to the IBIAS pins of stages 1 to 4 |
| IB5 | output | Current sink to the IBIAS pin of the boost cell |

## 3 Devices

The sizes and their reasons are given below. Every FET keeps the kit's junction-area formulas.

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| MN1, MN2a to MN2d | nfet_01v8 | 4/1 each | K = 4 from identical units. VN sits near 0.78 V, so IBk keeps headroom at ss. |
| MP1, MP2 | pfet_01v8_lvt | 8/1 | The standard pfet_01v8 needs about 1.5 V of source-gate voltage at 20 uA with L = 2, which leaves MN2 no drain headroom at 1.62 V. |
| R1 | res_high_po | 1/13.4 | Sets 20.0 uA at tt |
| MO1 to MO5 | nfet_01v8 | 4/1 | Copies of MN1 |
| MS1 | nfet_01v8 | 1/0.5 | Start-up device, pulls VP low while ST is high |
| MS2 | pfet_01v8 | 0.42/8 | Weak pull-up of ST, gated by PD, about 1.5 uA |
| MS3 | nfet_01v8 | 1/1 | Pulls ST low once VN rises |
| MS4 | nfet_01v8 | 1/0.15 | Holds ST low in power-down |
| MPD1 | pfet_01v8 | 1/0.15 | Pulls VP to VDD in power-down |
| MPD2 | nfet_01v8 | 1/0.15 | Pulls VN to VSS in power-down |
| MI1, MI2 | pfet_01v8, nfet_01v8 | 1/0.15, 0.5/0.15 | PD inverter for MPD1 |

Wire loads are estimates: 10 fF on VN and on VP, 20 fF on each IBk line.

## 4 Start-up and power-down

With PD low and no current, VN is low, so MS2 pulls ST high and MS1 draws current out of VP. The PMOS pair then feeds MN1, VN rises, MS3 pulls ST down to about 40 mV and MS1 turns off. With PD high, MPD1 and MPD2 hold the mirror gates at the rails, MS2 is off and MS4 holds ST low, so no branch of the cell conducts.

## 5 Results

The start-up figures below come from `signoff sim signoff/snepa.toml startup --corner CORNER`, which runs benches/startup.sp. Each start is timed to within 5 % of the current at the end of the 12.5 us record. A slow-ramp time of 0 means the current was already within 5 % when the ramp ended.

| Corner | start_fast_us | start_slow_us | start_pd_us | start_us | IB1 (uA) |
|---|---|---|---|---|---|
| tt | 0.0052 | 0 | 0.018 | 0.018 | 19.99 |
| ss | 0.015 | 0 | 0.024 | 0.024 | 12.29 |
| ff | 0 | 0 | 0.016 | 0.016 | 30.60 |

The current at ss is 0.61 of tt and at ff 1.53 of tt. The supply current with the four opamp loads (diode-connected pfet_01v8, 4/0.5) is listed below. It comes from an operating point with the bias netlist, run by plain `ngspice -b` under the corner's model header.

| Corner | PD | Supply current | Power |
|---|---|---|---|
| tt | low | 121.5 uA | 0.22 mW |
| ff | low | 184.7 uA | 0.37 mW |
| tt | high | 0.4 nA | |
| ff | high | 62 nA | |

The output leakage in power-down is 1.3 pA per output at tt and 13 pA at ff.

## 6 Planted fault

tests/faults/startup_wrong_net.patch ties the gate of MS1 to VN instead of ST. The bias then never starts from PD release, and after a supply ramp it reaches a wrong current (52 uA at tt) from leakage alone. start_us reads the record length, 12.5 us, at tt and ss, and 3.6 us at ff.

## 7 Design notes

IB5 was added for the boost cell, whose error amplifier and ready delay run from it. The startup bench leaves IB5 open. The boost bench (doc/design/boost.md) reads about 12 uA from IB5 at ss into the boost cell's lvt diode, the same as IB1 at ss in the table above. IB1 to IB4 are unchanged. The startup bench at tt reads start_pd_us = 0.0196 with IB5 (0.018 before) and 19.99 uA, from `signoff sim signoff/snepa.toml startup --corner tt`.

The first sizing used pfet_01v8 at 4/2 for the PMOS pair. The operating point put VP at 0.23 V with 20 uA, so MN2 was in triode. The pair was changed to pfet_01v8_lvt at 8/1.

The first run of the startup bench read an output current that alternated between 14.5 and 19.1 uA from one time step to the next while every node voltage was steady. This is trapezoidal ringing in the capacitive branch currents of the kit's models. The bench uses `method=gear`, and the current then reads 20.0 uA.

R1 was first set from the kit's library sections (15.6 squares for 16.8 uA). The sign-off header loads the combined model files, which give about 2 % less current, so R1 was set to 13.4 squares with that header.

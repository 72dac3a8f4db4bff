# Error correction (DEC)

## 1 Design

The DEC adds the stage decisions with overlap, D = 16 d1 + 8 d2 + 4 d3 + 2 d4 + f, where each stage gives d = h + l from its two comparators and the flash gives f as the sum of its three thermometer bits. Every register is clocked on the falling edge of DCLK, mid-way between strobes, because the comparator latches change up to 2 ns after the rising edge. Stage k resolves k - 1 periods after stage 1 and the flash 4 periods after it, so d1 to d4 are delayed by 4, 3, 2 and 1 periods before the sum.

The module is rtl/snepa_dec.sv. In the converter it runs in Icarus through d_cosim, wrapped by rtl/snepa_dec_cosim.sv, which gives the module one input vector and one output vector.

## 2 Ports

The ports of snepa_dec are listed below.

| Port | Direction | Width | Description |
|---|---|---|---|
| clock | input | 1 | DCLK, captured on its falling edge |
| power_down | input | 1 | PD, active high, asynchronous reset |
| d1_high, d1_low ... d4_high, d4_low | input | 1 each | Comparators at +Vref/4 and -Vref/4 of stages 1 to 4 |
| flash | input | 3 | F2, F1, F0 (thresholds +Vref/2, 0, -Vref/2) |
| code | output | 6 | D[5:0], offset binary |

## 3 Registers

The registers are listed below. All are reset asynchronously to zero.

| Register | Bits | Function |
|---|---|---|
| release_sync | 2 | Reset synchronizer, cleared by PD |
| d1, d2, d3, d4, f | 10 | Capture of the decisions |
| d1_delay | 8 | d1 delayed by 4 periods |
| d2_delay | 6 | d2 delayed by 3 periods |
| d3_delay | 4 | d3 delayed by 2 periods |
| d4_delay | 2 | d4 delayed by 1 period |
| code | 6 | Output register |

## 4 Timing and reset

The latency is given below, from the CLK rising edge that strobes stage 1 for a sample.

| Event | Time after the stage-1 strobe |
|---|---|
| d1 captured | 0.5 periods |
| f captured | 4.5 periods |
| code registered | 5.5 periods, plus the clock-to-output delay |
| code held | one period |

PD asserts the reset at once, so D reads 0 in power-down. After PD falls the reset is held for two falling edges of DCLK. Until every register has captured a new sample, a code holds zeros in place of the missing terms and never a sample from before power-down.

## 5 Converter level

spice/snepa.spice contains the subcircuit snepa. It instantiates snepa_analog, bridges its decisions, DCLK and PD to the DEC, and bridges the code back to D0 to D5. The settings below are used.

| Item | Setting | Reason |
|---|---|---|
| adc_bridge threshold | vdd/2 | Single threshold, so no unknown state reaches Icarus |
| adc_bridge delay | 0.15 ns | DEC input buffer, in place of XSPICE's 1 ns default |
| d_cosim delay | 0.3 ns | Clock-to-output time of a register |
| dac_bridge levels | 0 and vdd | |
| dac_bridge edges | 0.1 ns | |
| d_cosim library | /usr/local/lib/ngspice/ivlng.so | Independent of HOME |
| compiled DEC | $ROOT/build/dec/snepa_dec.vvp | Built by `make dec` |

d_cosim fills each vector from its most significant bit. The first node on the instance is therefore inputs[12] and outputs[5], and the wrapper maps the ports in that order.

## 6 Results

A stand-in snepa_analog made of PWL sources drove the snepa subcircuit in plain ngspice at tt. It gave 40 samples of seeded random decisions, with each stage's decision arriving 0.5 ns after its own strobe, and PD was asserted twice. Every code read 1 ns after the registering edge and again 1 ns before the next one matched 16 d1 + 8 d2 + 4 d3 + 2 d4 + f, D read 0 whenever PD was high, and the codes in the reset window held only zeros for the missing terms.

## 7 Design notes

The first converter-level run gave D = 0 throughout. A $monitor in the wrapper showed that d_cosim places the first node of the instance on the most significant bit, so DCLK arrived on a flash input. The wrapper was remapped from the top bit down.

Icarus rejects assignment patterns on unpacked arrays, so the delay lines are packed arrays shifted by concatenation.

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
| release_count | 5 | Release counter, a thermometer count of DEC clocks after the synchronizer |
| code | 6 | Output register, held at 0 until release_count is full |

## 4 Timing and reset

The latency is given below, from the CLK rising edge that strobes stage 1 for a sample.

| Event | Time after the stage-1 strobe |
|---|---|
| d1 captured | 0.5 periods |
| f captured | 4.5 periods |
| code registered | 5.5 periods, plus the clock-to-output delay |
| code held | one period |

PD asserts the reset at once, so D reads 0 in power-down. After PD falls the reset is held for two falling edges of DCLK.

After the release the pipeline still holds charge frozen when PD rose, and the codes registered before the pipeline has refilled mix it with new decisions (1, 4, 8 and 19 were seen for an input of code 51 at tt). The release counter therefore holds the code register at 0 until the first code built only from samples taken after the release. It is a nine-bit thermometer count, cleared by the synchronized reset and filled by one bit on each falling edge of DCLK. While its last bit is 0 the code register loads 0, so the first code passes on the twelfth falling edge of DCLK after the release. A thermometer count was chosen over a binary one because a DEC started without a PD pulse leaves the unknown state after nine clocks in simulation, while a binary count would stay unknown and hold D at 0 for the whole record.

### 4.1 Release timing against the clock generator

The clock generator releases DCLK only at a CLK falling edge (doc/design/clockgen.md, section 4.2), so the DEC's count is locked to that synchronized release whatever the phase of PD. The events after a release are given below, with R1, R2, ... the rising and F1, F2, ... the falling edges of DCLK.

| Edge | Event |
|---|---|
| R1 | First CK edge after the release. Both phases were low, so no sample is taken. P1 rises. |
| F1 | release_sync = 01 |
| R2 | First sample, taken by the path that tracked in P1. Stage 1 decides it. |
| F2 | release_sync = 11, the reset ends after this edge. d1 of the first sample is lost. |
| F3 to F7 | Decisions captured, release_count fills, D = 0. The codes registered here mix frozen decisions, and the one at F7 is the first sample with d1 = 0. |
| F8 | First code passed, the second sample after the release (strobed at R3) |

The first sample taken after the release is at the second CLK edge, but its stage-1 decision falls on F2 while the synchronizer still holds the reset, so the first complete code is that of the second sample. A count of seven DEC clocks would pass the F7 code, which has d1 = 0 and is wrong by 16 or 32 LSB. F1 comes one period after the CLK fall that raises EN, and that fall comes after PD has fallen, so PD is released more than one period before F1 and the synchronizer never sees a release that races its clock. F8 carries the first code built only from new samples. The count was first eight DEC clocks, and the wake bench at ss then read 35 for an input of code 43 on F8 after both releases, then 42 and 43 (`signoff sim signoff/snepa.toml wake --corner ss`). The boosted switch rail reaches its window about 0.12 us after the release at ss, so the samples of the first six periods were taken with rail-level gates. The count is now twelve, so the first code is registered 12 to 13 periods (200 to 217 ns) after PD falls, and one period later when PD falls less than about 0.5 ns before a CLK fall. This sets the wake-up time at every corner, within the 0.5 us budget.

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

### 6.1 Release testbench

tests/dec_release_tb.sv checks the reset and the release counter in Icarus. It makes DCLK as the clock generator does (CLK gated by an enable that follows PD at a CLK falling edge) and models the pipeline: sample k is taken at DEC clock rise k after a release, stage j decides it at rise k + j - 1 and the flash at rise k + 4, 0.5 ns after the strobe. Every sample, including the two that stand for frozen charge, carries seeded random decisions with a non-zero code. The testbench first runs 14 DEC clocks without any PD pulse and checks that the code is then the right one. It then asserts PD, checks that D is 0 and known at once, and releases PD three times, 0.3, 0.45 and 0.8 CLK periods after a CLK rising edge (CLK high, just before a CLK fall, CLK low). After each release, every code read 1 ns after a DCLK falling edge must be 0 on edges 1 to 7 and the code of sample n - 5 from edge 8 on, D must be 0 while PD is high, and D must never be unknown after the first PD pulse. It ends with $fatal on any error, so vvp exits with status 1.

```
iverilog -g2012 -Wall -o build/dec/dec_release_tb.vvp rtl/snepa_dec.sv tests/dec_release_tb.sv
vvp -n build/dec/dec_release_tb.vvp
```

The run printed "PASS: 100 codes checked". Copies of the DEC with a deliberate change were run through the same testbench (outside the repository) to show that it fails each of them.

| Change | Result |
|---|---|
| ReleaseClocks = 7 | FAIL, code 23 on edge 7 after the first release (the F7 code with d1 = 0) |
| DEC without the release counter | FAIL, code 3 on edge 4 |
| Code register without its reset | FAIL, code 27 just after PD rose |
| Binary release counter in place of the thermometer | FAIL, code 0 instead of 51 after a start without a PD pulse |

`make dec` builds the DEC for d_cosim as before, and `yosys -p 'read_slang rtl/snepa_dec.sv; synth -top snepa_dec; stat'` synthesizes it to 43 flip-flops (38 before the counter).

### 6.2 Converter level

The run below was made before the release counter was added and has not been repeated since.

A stand-in snepa_analog made of PWL sources drove the snepa subcircuit in plain ngspice at tt. It gave 40 samples of seeded random decisions, with each stage's decision arriving 0.5 ns after its own strobe, and PD was asserted twice. Every code read 1 ns after the registering edge and again 1 ns before the next one matched 16 d1 + 8 d2 + 4 d3 + 2 d4 + f, D read 0 whenever PD was high, and the codes in the reset window held only zeros for the missing terms.

## 7 Design notes

The first converter-level run gave D = 0 throughout. A $monitor in the wrapper showed that d_cosim places the first node of the instance on the most significant bit, so DCLK arrived on a flash input. The wrapper was remapped from the top bit down.

Icarus rejects assignment patterns on unpacked arrays, so the delay lines are packed arrays shifted by concatenation.

Icarus does not accept automatic variables declared inside an always block ("Overriding the default variable lifetime is not yet supported"), so the testbench uses module-level variables.

The first testbench started with PD high from time zero. No PD edge ever reached the DEC, so it was never reset, the binary count of the first version stayed unknown and D stayed 0 through the first release (33 errors). The testbench now raises PD after 1 ns, and the thermometer count replaced the binary one so that a DEC started without a reset still leaves the unknown state.

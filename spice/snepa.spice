* ------------------------------------------------------------------------------
* snepa.spice  -  Snepa converter with error correction
* ------------------------------------------------------------------------------

.subckt snepa VDD VSS VINP VINN VREFP VREFN VCM CLK PD D0 D1 D2 D3 D4 D5

* Analog top
xanalog VDD VSS VINP VINN VREFP VREFN VCM CLK PD D1H D1L D2H D2L D3H D3L D4H D4L
+ F2 F1 F0 DCLK snepa_analog

* ------------------------------------------------------------------------------
* Decision inputs
* ------------------------------------------------------------------------------
* The delays stand for the DEC's input buffers (0.1 to 0.2 ns), replacing
* XSPICE's 1 ns default, which would shift the capture edge against the data.
.model dec_input adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                            rise_delay=0.15n fall_delay=0.15n)

adec_input [DCLK PD D1H D1L D2H D2L D3H D3L D4H D4L F2 F1 F0]
+          [dclk_d pd_d d1h_d d1l_d d2h_d d2l_d d3h_d d3l_d d4h_d d4l_d f2_d f1_d f0_d]
+          dec_input

* ------------------------------------------------------------------------------
* Error correction
* ------------------------------------------------------------------------------
* Icarus through d_cosim. The first node of each vector is the most
* significant bit of the module's vector. delay is the clock-to-output time.
.model dec_logic d_cosim (simulation="/usr/local/lib/ngspice/ivlng.so"
+                         sim_args=["$ROOT/build/dec/snepa_dec.vvp"]
+                         delay=0.3n)

adec [dclk_d pd_d d1h_d d1l_d d2h_d d2l_d d3h_d d3l_d d4h_d d4l_d f2_d f1_d f0_d]
+    [code5 code4 code3 code2 code1 code0] dec_logic

* ------------------------------------------------------------------------------
* Code outputs
* ------------------------------------------------------------------------------
.model dec_output dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                             t_rise=0.1n t_fall=0.1n)

adec_output [code0 code1 code2 code3 code4 code5] [D0 D1 D2 D3 D4 D5] dec_output

.ends snepa

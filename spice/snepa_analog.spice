* ------------------------------------------------------------------------------
* snepa_analog.spice  -  Analog top: bias, clocks, ladder, stages, flash
* ------------------------------------------------------------------------------

.subckt snepa_analog VDD VSS VINP VINN VREFP VREFN VCM CLK PD
+ D1H D1L D2H D2L D3H D3L D4H D4L F2 F1 F0 DCLK

* ---- Shared blocks -----------------------------------------------------------
xbias   VDD VSS PD IB1 IB2 IB3 IB4 bias
xclocks VDD VSS CLK PD P1 P1B P2 P2B P1E P1EB P2E P2EB G1 G2 STROBE DCLK clockgen
xladder VDD VSS VREFP VREFN PD T2 T3 T4 T5 T6 ladder

* ---- Pipeline ----------------------------------------------------------------
* Stages 1 and 3 sample in P1, stages 2 and 4 in P2, so each stage samples
* the residue of the path that its predecessor is amplifying.
xstage1 VDD VSS VINP VINN R1P R1N VREFP VREFN VCM IB1
+       P1 P1B P2 P2B P1E P1EB P2E P2EB G2 G1 STROBE T5 T3 D1H D1L stage
xstage2 VDD VSS R1P R1N R2P R2N VREFP VREFN VCM IB2
+       P2 P2B P1 P1B P2E P2EB P1E P1EB G1 G2 STROBE T5 T3 D2H D2L stage
xstage3 VDD VSS R2P R2N R3P R3N VREFP VREFN VCM IB3
+       P1 P1B P2 P2B P1E P1EB P2E P2EB G2 G1 STROBE T5 T3 D3H D3L stage_small
xstage4 VDD VSS R3P R3N R4P R4N VREFP VREFN VCM IB4
+       P2 P2B P1 P1B P2E P2EB P1E P1EB G1 G2 STROBE T5 T3 D4H D4L stage_small
xflash  VDD VSS R4P R4N T2 T4 T6 STROBE F2 F1 F0 flash

* ---- Wire loads, estimate ----------------------------------------------------
* Phase and strobe nets run past all four stages, about 400 um of metal 2.
Cw_p1     P1     VSS 40f
Cw_p1b    P1B    VSS 40f
Cw_p2     P2     VSS 40f
Cw_p2b    P2B    VSS 40f
Cw_p1e    P1E    VSS 40f
Cw_p1eb   P1EB   VSS 40f
Cw_p2e    P2E    VSS 40f
Cw_p2eb   P2EB   VSS 40f
Cw_g1     G1     VSS 30f
Cw_g2     G2     VSS 30f
Cw_strobe STROBE VSS 40f
Cw_r1p    R1P    VSS 5f
Cw_r1n    R1N    VSS 5f
Cw_r2p    R2P    VSS 5f
Cw_r2n    R2N    VSS 5f
Cw_r3p    R3P    VSS 5f
Cw_r3n    R3N    VSS 5f
Cw_r4p    R4P    VSS 5f
Cw_r4n    R4N    VSS 5f
Cw_t3     T3     VSS 20f
Cw_t5     T5     VSS 20f
.ends snepa_analog

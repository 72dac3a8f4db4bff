* ------------------------------------------------------------------------------
* snepa_analog.spice  -  Analog top: bias, clocks, boost, ladder, stages, flash
* ------------------------------------------------------------------------------

.subckt snepa_analog VDD VSS VINP VINN VREFP VREFN VCM CLK PD
+ D1H D1L D2H D2L D3H D3L D4H D4L F2 F1 F0 DCLK

* ---- Shared blocks -----------------------------------------------------------
xbias   VDD VSS PD IB1 IB2 IB3 IB4 IB5 bias
xclocks VDD VSS CLK PD P1 P1B P2 P2B P1E P1EB P2E P2EB G1 G2 STROBE1 STROBE2 DCLK clockgen
xboost  VDD VSS VREFP PD IB5 P1 P1B P2 P2B P1E P1EB P2E P2EB
+       VB P1H P1BH P2H P2BH P1EH P2EH P1BR P2BR P1EBR P2EBR boost
xladder VDD VSS VREFP VREFN PD T2 T3 T4 T5 T6 ladder

* ---- Pipeline ----------------------------------------------------------------
* Stages 1 and 3 sample in P1, stages 2 and 4 in P2, so each stage samples
* the residue of the path that its predecessor is amplifying.
xstage1 VDD VSS VB VINP VINN R1P R1N VREFP VREFN VCM IB1
+       P1H P1BR P2H P2BR P1EH P1EBR P2EH P2EBR P1BH P2BH P1 P2
+       G2 G1 STROBE1 T5 T3 D1H D1L PD stage
xstage2 VDD VSS VB R1P R1N R2P R2N VREFP VREFN VCM IB2
+       P2H P2BR P1H P1BR P2EH P2EBR P1EH P1EBR P2BH P1BH P2 P1
+       G1 G2 STROBE2 T5 T3 D2H D2L PD stage
xstage3 VDD VSS VB R2P R2N R3P R3N VREFP VREFN VCM IB3
+       P1H P1BR P2H P2BR P1EH P1EBR P2EH P2EBR P1BH P2BH P1 P2
+       G2 G1 STROBE2 T5 T3 D3H D3L PD stage_small
xstage4 VDD VSS VB R3P R3N R4P R4N VREFP VREFN VCM IB4
+       P2H P2BR P1H P1BR P2EH P2EBR P1EH P1EBR P2BH P1BH P2 P1
+       G1 G2 STROBE2 T5 T3 D4H D4L PD stage_small
xflash  VDD VSS R4P R4N T2 T4 T6 STROBE2 F2 F1 F0 flash

* ---- Wire loads, estimate ----------------------------------------------------
* Phase and strobe nets run past all four stages, about 400 um of metal 2.
Cw_p1h    P1H    VSS 40f
Cw_p1br   P1BR   VSS 40f
Cw_p2h    P2H    VSS 40f
Cw_p2br   P2BR   VSS 40f
Cw_p1eh   P1EH   VSS 40f
Cw_p1ebr  P1EBR  VSS 40f
Cw_p2eh   P2EH   VSS 40f
Cw_p2ebr  P2EBR  VSS 40f
Cw_p1bh   P1BH   VSS 40f
Cw_p2bh   P2BH   VSS 40f
Cw_p1     P1     VSS 40f
Cw_p2     P2     VSS 40f
Cw_vb     VB     VSS 40f
Cw_g1     G1     VSS 30f
Cw_g2     G2     VSS 30f
Cw_strobe1 STROBE1 VSS 20f
Cw_strobe2 STROBE2 VSS 40f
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

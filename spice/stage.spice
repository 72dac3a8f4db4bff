* ------------------------------------------------------------------------------
* stage.spice  -  Pipeline stage, full and scaled
* ------------------------------------------------------------------------------

* SA: path A samples (path B amplifies), SB: the reverse. GA, GB: decision
* windows of path A and B. TH, TL: ladder taps at +Vref/8 and -Vref/8 from VCM,
* so the comparators trip at +-Vref/4 differential. CH, CL: their decisions.

.subckt stage VDD VSS INP INN OUTP OUTN VREFP VREFN VCM IBIAS
+ SA SAB SB SBB SAE SAEB SBE SBEB GA GB STROBE TH TL CH CL
xcore  VDD VSS INP INN OUTP OUTN VREFP VREFN VCM IBIAS
+      SA SAB SB SBB SAE SAEB SBE SBEB
+      UPA UPAB MIDA MIDAB DNA DNAB UPB UPBB MIDB MIDBB DNB DNBB mdac
xhigh  VDD VSS INP INN TH TL STROBE CH CHN comparator
xlow   VDD VSS INP INN TL TH STROBE CL CLN comparator
xlogic VDD VSS CH CL GA GB SA SB
+      UPA UPAB MIDA MIDAB DNA DNAB UPB UPBB MIDB MIDBB DNB DNBB stage_logic
.ends stage

.subckt stage_small VDD VSS INP INN OUTP OUTN VREFP VREFN VCM IBIAS
+ SA SAB SB SBB SAE SAEB SBE SBEB GA GB STROBE TH TL CH CL
xcore  VDD VSS INP INN OUTP OUTN VREFP VREFN VCM IBIAS
+      SA SAB SB SBB SAE SAEB SBE SBEB
+      UPA UPAB MIDA MIDAB DNA DNAB UPB UPBB MIDB MIDBB DNB DNBB mdac_small
xhigh  VDD VSS INP INN TH TL STROBE CH CHN comparator
xlow   VDD VSS INP INN TL TH STROBE CL CLN comparator
xlogic VDD VSS CH CL GA GB SA SB
+      UPA UPAB MIDA MIDAB DNA DNAB UPB UPBB MIDB MIDBB DNB DNBB stage_logic
.ends stage_small

* ------------------------------------------------------------------------------
* stage.spice  -  Pipeline stage, full and scaled
* ------------------------------------------------------------------------------

* SA: path A samples (path B amplifies), SB: the reverse. SA, SB, SAE, SBE and
* the equalizer complements SABH, SBBH swing to VB and drive only NMOS gates.
* SAB, SBB, SAEB, SBEB are rail-level and drive the PMOS gates. SAR, SBR are
* the rail-level phases for the decision logic. GA, GB: decision windows of
* path A and B. TH, TL: ladder taps at +Vref/8 and -Vref/8 from VCM, so the
* comparators trip at +-Vref/4 differential. CH, CL: their decisions. PD: power-down,
* which clamps the core's bias and output-stage gates.

.subckt stage VDD VSS VB INP INN OUTP OUTN VREFP VREFN VCM IBIAS
+ SA SAB SB SBB SAE SAEB SBE SBEB SABH SBBH SAR SBR GA GB STROBE TH TL CH CL PD
xcore  VDD VSS INP INN OUTP OUTN VREFP VREFN VCM IBIAS
+      SA SAB SB SBB SAE SAEB SBE SBEB
+      UPA UPAB MIDA MIDAB DNA DNAB UPB UPBB MIDB MIDBB DNB DNBB SABH SBBH PD mdac
xhigh  VDD VSS INP INN TH TL STROBE CH CHN comparator
xlow   VDD VSS INP INN TL TH STROBE CL CLN comparator
xlogic VDD VSS VB CH CL GA GB SAR SBR
+      UPA UPAB MIDA MIDAB DNA DNAB UPB UPBB MIDB MIDBB DNB DNBB stage_logic
.ends stage

.subckt stage_small VDD VSS VB INP INN OUTP OUTN VREFP VREFN VCM IBIAS
+ SA SAB SB SBB SAE SAEB SBE SBEB SABH SBBH SAR SBR GA GB STROBE TH TL CH CL PD
xcore  VDD VSS INP INN OUTP OUTN VREFP VREFN VCM IBIAS
+      SA SAB SB SBB SAE SAEB SBE SBEB
+      UPA UPAB MIDA MIDAB DNA DNAB UPB UPBB MIDB MIDBB DNB DNBB SABH SBBH PD mdac_small
xhigh  VDD VSS INP INN TH TL STROBE CH CHN comparator
xlow   VDD VSS INP INN TL TH STROBE CL CLN comparator
xlogic VDD VSS VB CH CL GA GB SAR SBR
+      UPA UPAB MIDA MIDAB DNA DNAB UPB UPBB MIDB MIDBB DNB DNBB stage_logic
.ends stage_small

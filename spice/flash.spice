* ------------------------------------------------------------------------------
* flash.spice  -  Two-bit flash after stage 4
* ------------------------------------------------------------------------------

* Thresholds +Vref/2, 0 and -Vref/2 differential, from tap pairs centred on VCM
.subckt flash VDD VSS INP INN T2 T4 T6 STROBE F2 F1 F0
xtop    VDD VSS INP INN T6 T2 STROBE F2 F2N comparator
xmiddle VDD VSS INP INN T4 T4 STROBE F1 F1N comparator
xbottom VDD VSS INP INN T2 T6 STROBE F0 F0N comparator
.ends flash

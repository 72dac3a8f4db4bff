v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  -  four-input StrongARM with SR latch} -400 -520 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1300 0 0 {name=MI1 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1330 0 0 {name=l201 lab=X}
C {lab_pin.sym} 20 -1270 0 0 {name=l202 lab=S1}
C {lab_pin.sym} -20 -1300 0 0 {name=l203 lab=INP}
C {lab_pin.sym} 20 -1300 0 0 {name=l204 lab=VSS}
T {input device, 2.4 um2, L=0.3 for low DIBL, one finger} 60 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -1300 0 0 {name=MI2 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -1330 0 0 {name=l205 lab=Y}
C {lab_pin.sym} 380 -1270 0 0 {name=l206 lab=S2}
C {lab_pin.sym} 340 -1300 0 0 {name=l207 lab=REFP}
C {lab_pin.sym} 380 -1300 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -1300 0 0 {name=MI3 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -1330 0 0 {name=l209 lab=X}
C {lab_pin.sym} 740 -1270 0 0 {name=l210 lab=S3}
C {lab_pin.sym} 700 -1300 0 0 {name=l211 lab=REFN}
C {lab_pin.sym} 740 -1300 0 0 {name=l212 lab=VSS}
T {threshold devices, same size as the signal devices} 780 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -1300 0 0 {name=MI4 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -1330 0 0 {name=l213 lab=Y}
C {lab_pin.sym} 1100 -1270 0 0 {name=l214 lab=S4}
C {lab_pin.sym} 1060 -1300 0 0 {name=l215 lab=INN}
C {lab_pin.sym} 1100 -1300 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 -1300 0 0 {name=RS1 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -1330 0 0 {name=l217 lab=S1}
C {lab_pin.sym} 1440 -1270 0 0 {name=l218 lab=K1}
C {lab_pin.sym} 1420 -1300 0 0 {name=l219 lab=VSS}
T {degeneration, about 2 kohm, linearizes each input current} 1480 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -1300 0 0 {name=RS2 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -1330 0 0 {name=l220 lab=S2}
C {lab_pin.sym} 1800 -1270 0 0 {name=l221 lab=K2}
C {lab_pin.sym} 1780 -1300 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2160 -1300 0 0 {name=RS3 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -1330 0 0 {name=l223 lab=S3}
C {lab_pin.sym} 2160 -1270 0 0 {name=l224 lab=K3}
C {lab_pin.sym} 2140 -1300 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2520 -1300 0 0 {name=RS4 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 -1330 0 0 {name=l226 lab=S4}
C {lab_pin.sym} 2520 -1270 0 0 {name=l227 lab=K4}
C {lab_pin.sym} 2500 -1300 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1040 0 0 {name=MT1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1070 0 0 {name=l229 lab=K1}
C {lab_pin.sym} 20 -1010 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} -20 -1040 0 0 {name=l231 lab=CLK}
C {lab_pin.sym} 20 -1040 0 0 {name=l232 lab=VSS}
T {tail switch, its Ron small against RS} 60 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -1040 0 0 {name=MT2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -1070 0 0 {name=l233 lab=K2}
C {lab_pin.sym} 380 -1010 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 340 -1040 0 0 {name=l235 lab=CLK}
C {lab_pin.sym} 380 -1040 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -1040 0 0 {name=MT3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -1070 0 0 {name=l237 lab=K3}
C {lab_pin.sym} 740 -1010 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 700 -1040 0 0 {name=l239 lab=CLK}
C {lab_pin.sym} 740 -1040 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -1040 0 0 {name=MT4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -1070 0 0 {name=l241 lab=K4}
C {lab_pin.sym} 1100 -1010 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 1060 -1040 0 0 {name=l243 lab=CLK}
C {lab_pin.sym} 1100 -1040 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -1040 0 0 {name=CNP model=cap_mim_m3_1 W=1.95 L=1.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -1070 0 0 {name=l245 lab=INP}
C {lab_pin.sym} 1440 -1010 0 0 {name=l246 lab=CLK}
T {8.8 fF, cancels the input charge drawn at the strobe} 1480 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -1040 0 0 {name=CNN model=cap_mim_m3_1 W=1.95 L=1.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -1070 0 0 {name=l247 lab=INN}
C {lab_pin.sym} 1800 -1010 0 0 {name=l248 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=A}
C {lab_pin.sym} 1820 30 0 0 {name=l22 lab=X}
C {lab_pin.sym} 1780 0 0 0 {name=l23 lab=B}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
T {latch nfets, wider to cut their share of the offset} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l25 lab=B}
C {lab_pin.sym} 2180 30 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 2140 0 0 0 {name=l27 lab=A}
C {lab_pin.sym} 2180 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2540 30 0 0 {name=l30 lab=A}
C {lab_pin.sym} 2500 0 0 0 {name=l31 lab=B}
C {lab_pin.sym} 2540 0 0 0 {name=l32 lab=VDD}
T {latch pfets} 2580 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 290 0 0 {name=l34 lab=B}
C {lab_pin.sym} -20 260 0 0 {name=l35 lab=A}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 380 290 0 0 {name=l38 lab=A}
C {lab_pin.sym} 340 260 0 0 {name=l39 lab=CLK}
C {lab_pin.sym} 380 260 0 0 {name=l40 lab=VDD}
T {reset, narrow to keep A B X Y light} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 740 290 0 0 {name=l42 lab=B}
C {lab_pin.sym} 700 260 0 0 {name=l43 lab=CLK}
C {lab_pin.sym} 740 260 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 260 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1100 290 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1060 260 0 0 {name=l47 lab=CLK}
C {lab_pin.sym} 1100 260 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 260 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1460 290 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 1420 260 0 0 {name=l51 lab=CLK}
C {lab_pin.sym} 1460 260 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 260 0 0 {name=MIAp L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1820 290 0 0 {name=l54 lab=SETP}
C {lab_pin.sym} 1780 260 0 0 {name=l55 lab=A}
C {lab_pin.sym} 1820 260 0 0 {name=l56 lab=VDD}
T {equal gate load on A and B; hvt pull-ups, low in PD (1 um pfet_01v8 leaked 52 nA at ff 85 C)} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 260 0 0 {name=MIAn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 230 0 0 {name=l57 lab=SETP}
C {lab_pin.sym} 2180 290 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2140 260 0 0 {name=l59 lab=A}
C {lab_pin.sym} 2180 260 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2520 260 0 0 {name=MIBp L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2540 230 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2540 290 0 0 {name=l62 lab=SETN}
C {lab_pin.sym} 2500 260 0 0 {name=l63 lab=B}
C {lab_pin.sym} 2540 260 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MIBn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=SETN}
C {lab_pin.sym} 20 550 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} -20 520 0 0 {name=l67 lab=B}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 520 0 0 {name=MNPp0 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 380 550 0 0 {name=l70 lab=NP_s0}
C {lab_pin.sym} 340 520 0 0 {name=l71 lab=SETN}
C {lab_pin.sym} 380 520 0 0 {name=l72 lab=VDD}
T {SR latch, holds the decision while SETP and SETN are low; hvt PMOS, one stack is off in PD} 420 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 520 0 0 {name=MNPp1 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l73 lab=NP_s0}
C {lab_pin.sym} 740 550 0 0 {name=l74 lab=OUTP}
C {lab_pin.sym} 700 520 0 0 {name=l75 lab=OUTN}
C {lab_pin.sym} 740 520 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=MNPn0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 1100 550 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1060 520 0 0 {name=l79 lab=SETN}
C {lab_pin.sym} 1100 520 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=MNPn1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l81 lab=OUTP}
C {lab_pin.sym} 1460 550 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1420 520 0 0 {name=l83 lab=OUTN}
C {lab_pin.sym} 1460 520 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 520 0 0 {name=MNNp0 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1820 550 0 0 {name=l86 lab=NN_s0}
C {lab_pin.sym} 1780 520 0 0 {name=l87 lab=SETP}
C {lab_pin.sym} 1820 520 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2160 520 0 0 {name=MNNp1 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2180 490 0 0 {name=l89 lab=NN_s0}
C {lab_pin.sym} 2180 550 0 0 {name=l90 lab=OUTN}
C {lab_pin.sym} 2140 520 0 0 {name=l91 lab=OUTP}
C {lab_pin.sym} 2180 520 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 520 0 0 {name=MNNn0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 490 0 0 {name=l93 lab=OUTN}
C {lab_pin.sym} 2540 550 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2500 520 0 0 {name=l95 lab=SETP}
C {lab_pin.sym} 2540 520 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNNn1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l97 lab=OUTN}
C {lab_pin.sym} 20 810 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} -20 780 0 0 {name=l99 lab=OUTP}
C {lab_pin.sym} 20 780 0 0 {name=l100 lab=VSS}
C {capa.sym} 360 780 0 0 {name=Cw_outp m=1 value=5f}
C {lab_pin.sym} 360 750 0 0 {name=l101 lab=OUTP}
C {lab_pin.sym} 360 810 0 0 {name=l102 lab=VSS}
T {wire load estimate} 400 760 0 0 0.2 0.2 {}
C {capa.sym} 720 780 0 0 {name=Cw_outn m=1 value=5f}
C {lab_pin.sym} 720 750 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 720 810 0 0 {name=l104 lab=VSS}
T {wire load estimate} 760 760 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=REFP}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=REFN}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=CLK}
C {opin.sym} -400 -120 0 0 {name=p8 lab=OUTP}
C {opin.sym} -400 -80 0 0 {name=p9 lab=OUTN}

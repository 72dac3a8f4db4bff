v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage_logic.sch  -  held decisions and DAC enables} -400 -520 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MWAp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=GAB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=GA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {window complement} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MWAn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=GAB}
C {lab_pin.sym} 380 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=GA}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MLHAIn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=LHA_N}
C {lab_pin.sym} 740 30 0 0 {name=l10 lab=CH}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=GA}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {minimum latch, loads the comparator by about 2 fF} 780 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MLHAIp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=CH}
C {lab_pin.sym} 1100 30 0 0 {name=l14 lab=LHA_N}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=GAB}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MLHAAp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1460 30 0 0 {name=l18 lab=HAB}
C {lab_pin.sym} 1420 0 0 0 {name=l19 lab=LHA_N}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MLHAAn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=HAB}
C {lab_pin.sym} 1820 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l23 lab=LHA_N}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MLHABp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2180 30 0 0 {name=l26 lab=HA}
C {lab_pin.sym} 2140 0 0 0 {name=l27 lab=HAB}
C {lab_pin.sym} 2180 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MLHABn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l29 lab=HA}
C {lab_pin.sym} 2540 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2500 0 0 0 {name=l31 lab=HAB}
C {lab_pin.sym} 2540 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MLHAFn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=LHA_N}
C {lab_pin.sym} 20 290 0 0 {name=l34 lab=HA}
C {lab_pin.sym} -20 260 0 0 {name=l35 lab=GAB}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=MLHAFp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l37 lab=HA}
C {lab_pin.sym} 380 290 0 0 {name=l38 lab=LHA_N}
C {lab_pin.sym} 340 260 0 0 {name=l39 lab=GA}
C {lab_pin.sym} 380 260 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MLLAIn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l41 lab=LLA_N}
C {lab_pin.sym} 740 290 0 0 {name=l42 lab=CL}
C {lab_pin.sym} 700 260 0 0 {name=l43 lab=GA}
C {lab_pin.sym} 740 260 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 260 0 0 {name=MLLAIp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l45 lab=CL}
C {lab_pin.sym} 1100 290 0 0 {name=l46 lab=LLA_N}
C {lab_pin.sym} 1060 260 0 0 {name=l47 lab=GAB}
C {lab_pin.sym} 1100 260 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 260 0 0 {name=MLLAAp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1460 290 0 0 {name=l50 lab=LAB}
C {lab_pin.sym} 1420 260 0 0 {name=l51 lab=LLA_N}
C {lab_pin.sym} 1460 260 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MLLAAn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l53 lab=LAB}
C {lab_pin.sym} 1820 290 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1780 260 0 0 {name=l55 lab=LLA_N}
C {lab_pin.sym} 1820 260 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 260 0 0 {name=MLLABp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 230 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2180 290 0 0 {name=l58 lab=LA}
C {lab_pin.sym} 2140 260 0 0 {name=l59 lab=LAB}
C {lab_pin.sym} 2180 260 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 260 0 0 {name=MLLABn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 230 0 0 {name=l61 lab=LA}
C {lab_pin.sym} 2540 290 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2500 260 0 0 {name=l63 lab=LAB}
C {lab_pin.sym} 2540 260 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MLLAFn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=LLA_N}
C {lab_pin.sym} 20 550 0 0 {name=l66 lab=LA}
C {lab_pin.sym} -20 520 0 0 {name=l67 lab=GAB}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=MLLAFp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l69 lab=LA}
C {lab_pin.sym} 380 550 0 0 {name=l70 lab=LLA_N}
C {lab_pin.sym} 340 520 0 0 {name=l71 lab=GA}
C {lab_pin.sym} 380 520 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=MNUAp0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 740 550 0 0 {name=l74 lab=UPAB}
C {lab_pin.sym} 700 520 0 0 {name=l75 lab=SB}
C {lab_pin.sym} 740 520 0 0 {name=l76 lab=VDD}
T {drives the complement enable, about 50 fF} 780 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 520 0 0 {name=MNUAp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1100 550 0 0 {name=l78 lab=UPAB}
C {lab_pin.sym} 1060 520 0 0 {name=l79 lab=HA}
C {lab_pin.sym} 1100 520 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=MNUAn0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l81 lab=UPAB}
C {lab_pin.sym} 1460 550 0 0 {name=l82 lab=NUA_s0}
C {lab_pin.sym} 1420 520 0 0 {name=l83 lab=SB}
C {lab_pin.sym} 1460 520 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=MNUAn1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l85 lab=NUA_s0}
C {lab_pin.sym} 1820 550 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1780 520 0 0 {name=l87 lab=HA}
C {lab_pin.sym} 1820 520 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 520 0 0 {name=MNMAp0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 490 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2180 550 0 0 {name=l90 lab=MIDAB}
C {lab_pin.sym} 2140 520 0 0 {name=l91 lab=SB}
C {lab_pin.sym} 2180 520 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2520 520 0 0 {name=MNMAp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 490 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2540 550 0 0 {name=l94 lab=MIDAB}
C {lab_pin.sym} 2500 520 0 0 {name=l95 lab=LA}
C {lab_pin.sym} 2540 520 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MNMAp2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 20 810 0 0 {name=l98 lab=MIDAB}
C {lab_pin.sym} -20 780 0 0 {name=l99 lab=HAB}
C {lab_pin.sym} 20 780 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=MNMAn0 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l101 lab=MIDAB}
C {lab_pin.sym} 380 810 0 0 {name=l102 lab=NMA_s0}
C {lab_pin.sym} 340 780 0 0 {name=l103 lab=SB}
C {lab_pin.sym} 380 780 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MNMAn1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l105 lab=NMA_s0}
C {lab_pin.sym} 740 810 0 0 {name=l106 lab=NMA_s1}
C {lab_pin.sym} 700 780 0 0 {name=l107 lab=LA}
C {lab_pin.sym} 740 780 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 780 0 0 {name=MNMAn2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 750 0 0 {name=l109 lab=NMA_s1}
C {lab_pin.sym} 1100 810 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1060 780 0 0 {name=l111 lab=HAB}
C {lab_pin.sym} 1100 780 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 780 0 0 {name=MNDAp0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1460 810 0 0 {name=l114 lab=DNAB}
C {lab_pin.sym} 1420 780 0 0 {name=l115 lab=SB}
C {lab_pin.sym} 1460 780 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=MNDAp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1820 810 0 0 {name=l118 lab=DNAB}
C {lab_pin.sym} 1780 780 0 0 {name=l119 lab=LAB}
C {lab_pin.sym} 1820 780 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 780 0 0 {name=MNDAn0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 750 0 0 {name=l121 lab=DNAB}
C {lab_pin.sym} 2180 810 0 0 {name=l122 lab=NDA_s0}
C {lab_pin.sym} 2140 780 0 0 {name=l123 lab=SB}
C {lab_pin.sym} 2180 780 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 780 0 0 {name=MNDAn1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 750 0 0 {name=l125 lab=NDA_s0}
C {lab_pin.sym} 2540 810 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 2500 780 0 0 {name=l127 lab=LAB}
C {lab_pin.sym} 2540 780 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MIUAp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l130 lab=UPA}
C {lab_pin.sym} -20 1040 0 0 {name=l131 lab=UPAB}
C {lab_pin.sym} 20 1040 0 0 {name=l132 lab=VDD}
T {true enable, six TG gates plus wire} 60 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=MIUAn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1010 0 0 {name=l133 lab=UPA}
C {lab_pin.sym} 380 1070 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 340 1040 0 0 {name=l135 lab=UPAB}
C {lab_pin.sym} 380 1040 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=MIMAp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 740 1070 0 0 {name=l138 lab=MIDA}
C {lab_pin.sym} 700 1040 0 0 {name=l139 lab=MIDAB}
C {lab_pin.sym} 740 1040 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1040 0 0 {name=MIMAn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 0 {name=l141 lab=MIDA}
C {lab_pin.sym} 1100 1070 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1060 1040 0 0 {name=l143 lab=MIDAB}
C {lab_pin.sym} 1100 1040 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1040 0 0 {name=MIDAp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1460 1070 0 0 {name=l146 lab=DNA}
C {lab_pin.sym} 1420 1040 0 0 {name=l147 lab=DNAB}
C {lab_pin.sym} 1460 1040 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MIDAn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l149 lab=DNA}
C {lab_pin.sym} 1820 1070 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1780 1040 0 0 {name=l151 lab=DNAB}
C {lab_pin.sym} 1820 1040 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1040 0 0 {name=MWBp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1010 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 2180 1070 0 0 {name=l154 lab=GBB}
C {lab_pin.sym} 2140 1040 0 0 {name=l155 lab=GB}
C {lab_pin.sym} 2180 1040 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1040 0 0 {name=MWBn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1010 0 0 {name=l157 lab=GBB}
C {lab_pin.sym} 2540 1070 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 2500 1040 0 0 {name=l159 lab=GB}
C {lab_pin.sym} 2540 1040 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MLHBIn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l161 lab=LHB_N}
C {lab_pin.sym} 20 1330 0 0 {name=l162 lab=CH}
C {lab_pin.sym} -20 1300 0 0 {name=l163 lab=GB}
C {lab_pin.sym} 20 1300 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1300 0 0 {name=MLHBIp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1270 0 0 {name=l165 lab=CH}
C {lab_pin.sym} 380 1330 0 0 {name=l166 lab=LHB_N}
C {lab_pin.sym} 340 1300 0 0 {name=l167 lab=GBB}
C {lab_pin.sym} 380 1300 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=MLHBAp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 740 1330 0 0 {name=l170 lab=HBB}
C {lab_pin.sym} 700 1300 0 0 {name=l171 lab=LHB_N}
C {lab_pin.sym} 740 1300 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1300 0 0 {name=MLHBAn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 0 {name=l173 lab=HBB}
C {lab_pin.sym} 1100 1330 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 1060 1300 0 0 {name=l175 lab=LHB_N}
C {lab_pin.sym} 1100 1300 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1300 0 0 {name=MLHBBp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1460 1330 0 0 {name=l178 lab=HB}
C {lab_pin.sym} 1420 1300 0 0 {name=l179 lab=HBB}
C {lab_pin.sym} 1460 1300 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MLHBBn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l181 lab=HB}
C {lab_pin.sym} 1820 1330 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1780 1300 0 0 {name=l183 lab=HBB}
C {lab_pin.sym} 1820 1300 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1300 0 0 {name=MLHBFn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1270 0 0 {name=l185 lab=LHB_N}
C {lab_pin.sym} 2180 1330 0 0 {name=l186 lab=HB}
C {lab_pin.sym} 2140 1300 0 0 {name=l187 lab=GBB}
C {lab_pin.sym} 2180 1300 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1300 0 0 {name=MLHBFp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1270 0 0 {name=l189 lab=HB}
C {lab_pin.sym} 2540 1330 0 0 {name=l190 lab=LHB_N}
C {lab_pin.sym} 2500 1300 0 0 {name=l191 lab=GB}
C {lab_pin.sym} 2540 1300 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MLLBIn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l193 lab=LLB_N}
C {lab_pin.sym} 20 1590 0 0 {name=l194 lab=CL}
C {lab_pin.sym} -20 1560 0 0 {name=l195 lab=GB}
C {lab_pin.sym} 20 1560 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1560 0 0 {name=MLLBIp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1530 0 0 {name=l197 lab=CL}
C {lab_pin.sym} 380 1590 0 0 {name=l198 lab=LLB_N}
C {lab_pin.sym} 340 1560 0 0 {name=l199 lab=GBB}
C {lab_pin.sym} 380 1560 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1560 0 0 {name=MLLBAp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 740 1590 0 0 {name=l202 lab=LBB}
C {lab_pin.sym} 700 1560 0 0 {name=l203 lab=LLB_N}
C {lab_pin.sym} 740 1560 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1560 0 0 {name=MLLBAn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 0 {name=l205 lab=LBB}
C {lab_pin.sym} 1100 1590 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1060 1560 0 0 {name=l207 lab=LLB_N}
C {lab_pin.sym} 1100 1560 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1560 0 0 {name=MLLBBp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1460 1590 0 0 {name=l210 lab=LB}
C {lab_pin.sym} 1420 1560 0 0 {name=l211 lab=LBB}
C {lab_pin.sym} 1460 1560 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=MLLBBn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l213 lab=LB}
C {lab_pin.sym} 1820 1590 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1780 1560 0 0 {name=l215 lab=LBB}
C {lab_pin.sym} 1820 1560 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1560 0 0 {name=MLLBFn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1530 0 0 {name=l217 lab=LLB_N}
C {lab_pin.sym} 2180 1590 0 0 {name=l218 lab=LB}
C {lab_pin.sym} 2140 1560 0 0 {name=l219 lab=GBB}
C {lab_pin.sym} 2180 1560 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1560 0 0 {name=MLLBFp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1530 0 0 {name=l221 lab=LB}
C {lab_pin.sym} 2540 1590 0 0 {name=l222 lab=LLB_N}
C {lab_pin.sym} 2500 1560 0 0 {name=l223 lab=GB}
C {lab_pin.sym} 2540 1560 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MNUBp0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 20 1850 0 0 {name=l226 lab=UPBB}
C {lab_pin.sym} -20 1820 0 0 {name=l227 lab=SA}
C {lab_pin.sym} 20 1820 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1820 0 0 {name=MNUBp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1790 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 380 1850 0 0 {name=l230 lab=UPBB}
C {lab_pin.sym} 340 1820 0 0 {name=l231 lab=HB}
C {lab_pin.sym} 380 1820 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=MNUBn0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1790 0 0 {name=l233 lab=UPBB}
C {lab_pin.sym} 740 1850 0 0 {name=l234 lab=NUB_s0}
C {lab_pin.sym} 700 1820 0 0 {name=l235 lab=SA}
C {lab_pin.sym} 740 1820 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1820 0 0 {name=MNUBn1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 0 {name=l237 lab=NUB_s0}
C {lab_pin.sym} 1100 1850 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 1060 1820 0 0 {name=l239 lab=HB}
C {lab_pin.sym} 1100 1820 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1820 0 0 {name=MNMBp0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1460 1850 0 0 {name=l242 lab=MIDBB}
C {lab_pin.sym} 1420 1820 0 0 {name=l243 lab=SA}
C {lab_pin.sym} 1460 1820 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1820 0 0 {name=MNMBp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1820 1850 0 0 {name=l246 lab=MIDBB}
C {lab_pin.sym} 1780 1820 0 0 {name=l247 lab=LB}
C {lab_pin.sym} 1820 1820 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1820 0 0 {name=MNMBp2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1790 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 2180 1850 0 0 {name=l250 lab=MIDBB}
C {lab_pin.sym} 2140 1820 0 0 {name=l251 lab=HBB}
C {lab_pin.sym} 2180 1820 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1820 0 0 {name=MNMBn0 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1790 0 0 {name=l253 lab=MIDBB}
C {lab_pin.sym} 2540 1850 0 0 {name=l254 lab=NMB_s0}
C {lab_pin.sym} 2500 1820 0 0 {name=l255 lab=SA}
C {lab_pin.sym} 2540 1820 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNMBn1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l257 lab=NMB_s0}
C {lab_pin.sym} 20 2110 0 0 {name=l258 lab=NMB_s1}
C {lab_pin.sym} -20 2080 0 0 {name=l259 lab=LB}
C {lab_pin.sym} 20 2080 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 2080 0 0 {name=MNMBn2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2050 0 0 {name=l261 lab=NMB_s1}
C {lab_pin.sym} 380 2110 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 340 2080 0 0 {name=l263 lab=HBB}
C {lab_pin.sym} 380 2080 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 2080 0 0 {name=MNDBp0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2050 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 740 2110 0 0 {name=l266 lab=DNBB}
C {lab_pin.sym} 700 2080 0 0 {name=l267 lab=SA}
C {lab_pin.sym} 740 2080 0 0 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2080 0 0 {name=MNDBp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 1100 2110 0 0 {name=l270 lab=DNBB}
C {lab_pin.sym} 1060 2080 0 0 {name=l271 lab=LBB}
C {lab_pin.sym} 1100 2080 0 0 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2080 0 0 {name=MNDBn0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 0 {name=l273 lab=DNBB}
C {lab_pin.sym} 1460 2110 0 0 {name=l274 lab=NDB_s0}
C {lab_pin.sym} 1420 2080 0 0 {name=l275 lab=SA}
C {lab_pin.sym} 1460 2080 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2080 0 0 {name=MNDBn1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2050 0 0 {name=l277 lab=NDB_s0}
C {lab_pin.sym} 1820 2110 0 0 {name=l278 lab=VSS}
C {lab_pin.sym} 1780 2080 0 0 {name=l279 lab=LBB}
C {lab_pin.sym} 1820 2080 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2080 0 0 {name=MIUBp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2050 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 2180 2110 0 0 {name=l282 lab=UPB}
C {lab_pin.sym} 2140 2080 0 0 {name=l283 lab=UPBB}
C {lab_pin.sym} 2180 2080 0 0 {name=l284 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2080 0 0 {name=MIUBn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2050 0 0 {name=l285 lab=UPB}
C {lab_pin.sym} 2540 2110 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 2500 2080 0 0 {name=l287 lab=UPBB}
C {lab_pin.sym} 2540 2080 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=MIMBp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 20 2370 0 0 {name=l290 lab=MIDB}
C {lab_pin.sym} -20 2340 0 0 {name=l291 lab=MIDBB}
C {lab_pin.sym} 20 2340 0 0 {name=l292 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 2340 0 0 {name=MIMBn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2310 0 0 {name=l293 lab=MIDB}
C {lab_pin.sym} 380 2370 0 0 {name=l294 lab=VSS}
C {lab_pin.sym} 340 2340 0 0 {name=l295 lab=MIDBB}
C {lab_pin.sym} 380 2340 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 2340 0 0 {name=MIDBp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2310 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 740 2370 0 0 {name=l298 lab=DNB}
C {lab_pin.sym} 700 2340 0 0 {name=l299 lab=DNBB}
C {lab_pin.sym} 740 2340 0 0 {name=l300 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2340 0 0 {name=MIDBn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2310 0 0 {name=l301 lab=DNB}
C {lab_pin.sym} 1100 2370 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 1060 2340 0 0 {name=l303 lab=DNBB}
C {lab_pin.sym} 1100 2340 0 0 {name=l304 lab=VSS}
C {capa.sym} 1440 2340 0 0 {name=Cw_upa m=1 value=10f}
C {lab_pin.sym} 1440 2310 0 0 {name=l305 lab=UPA}
C {lab_pin.sym} 1440 2370 0 0 {name=l306 lab=VSS}
T {wire load estimate} 1480 2320 0 0 0.2 0.2 {}
C {capa.sym} 1800 2340 0 0 {name=Cw_upab m=1 value=10f}
C {lab_pin.sym} 1800 2310 0 0 {name=l307 lab=UPAB}
C {lab_pin.sym} 1800 2370 0 0 {name=l308 lab=VSS}
T {wire load estimate} 1840 2320 0 0 0.2 0.2 {}
C {capa.sym} 2160 2340 0 0 {name=Cw_mida m=1 value=10f}
C {lab_pin.sym} 2160 2310 0 0 {name=l309 lab=MIDA}
C {lab_pin.sym} 2160 2370 0 0 {name=l310 lab=VSS}
T {wire load estimate} 2200 2320 0 0 0.2 0.2 {}
C {capa.sym} 2520 2340 0 0 {name=Cw_midab m=1 value=10f}
C {lab_pin.sym} 2520 2310 0 0 {name=l311 lab=MIDAB}
C {lab_pin.sym} 2520 2370 0 0 {name=l312 lab=VSS}
T {wire load estimate} 2560 2320 0 0 0.2 0.2 {}
C {capa.sym} 0 2600 0 0 {name=Cw_dna m=1 value=10f}
C {lab_pin.sym} 0 2570 0 0 {name=l313 lab=DNA}
C {lab_pin.sym} 0 2630 0 0 {name=l314 lab=VSS}
T {wire load estimate} 40 2580 0 0 0.2 0.2 {}
C {capa.sym} 360 2600 0 0 {name=Cw_dnab m=1 value=10f}
C {lab_pin.sym} 360 2570 0 0 {name=l315 lab=DNAB}
C {lab_pin.sym} 360 2630 0 0 {name=l316 lab=VSS}
T {wire load estimate} 400 2580 0 0 0.2 0.2 {}
C {capa.sym} 720 2600 0 0 {name=Cw_upb m=1 value=10f}
C {lab_pin.sym} 720 2570 0 0 {name=l317 lab=UPB}
C {lab_pin.sym} 720 2630 0 0 {name=l318 lab=VSS}
T {wire load estimate} 760 2580 0 0 0.2 0.2 {}
C {capa.sym} 1080 2600 0 0 {name=Cw_upbb m=1 value=10f}
C {lab_pin.sym} 1080 2570 0 0 {name=l319 lab=UPBB}
C {lab_pin.sym} 1080 2630 0 0 {name=l320 lab=VSS}
T {wire load estimate} 1120 2580 0 0 0.2 0.2 {}
C {capa.sym} 1440 2600 0 0 {name=Cw_midb m=1 value=10f}
C {lab_pin.sym} 1440 2570 0 0 {name=l321 lab=MIDB}
C {lab_pin.sym} 1440 2630 0 0 {name=l322 lab=VSS}
T {wire load estimate} 1480 2580 0 0 0.2 0.2 {}
C {capa.sym} 1800 2600 0 0 {name=Cw_midbb m=1 value=10f}
C {lab_pin.sym} 1800 2570 0 0 {name=l323 lab=MIDBB}
C {lab_pin.sym} 1800 2630 0 0 {name=l324 lab=VSS}
T {wire load estimate} 1840 2580 0 0 0.2 0.2 {}
C {capa.sym} 2160 2600 0 0 {name=Cw_dnb m=1 value=10f}
C {lab_pin.sym} 2160 2570 0 0 {name=l325 lab=DNB}
C {lab_pin.sym} 2160 2630 0 0 {name=l326 lab=VSS}
T {wire load estimate} 2200 2580 0 0 0.2 0.2 {}
C {capa.sym} 2520 2600 0 0 {name=Cw_dnbb m=1 value=10f}
C {lab_pin.sym} 2520 2570 0 0 {name=l327 lab=DNBB}
C {lab_pin.sym} 2520 2630 0 0 {name=l328 lab=VSS}
T {wire load estimate} 2560 2580 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=CH}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=CL}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=GA}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=GB}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=SA}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=SB}
C {opin.sym} -400 -80 0 0 {name=p9 lab=UPA}
C {opin.sym} -400 -40 0 0 {name=p10 lab=UPAB}
C {opin.sym} -400 0 0 0 {name=p11 lab=MIDA}
C {opin.sym} -400 40 0 0 {name=p12 lab=MIDAB}
C {opin.sym} -400 80 0 0 {name=p13 lab=DNA}
C {opin.sym} -400 120 0 0 {name=p14 lab=DNAB}
C {opin.sym} -400 160 0 0 {name=p15 lab=UPB}
C {opin.sym} -400 200 0 0 {name=p16 lab=UPBB}
C {opin.sym} -400 240 0 0 {name=p17 lab=MIDB}
C {opin.sym} -400 280 0 0 {name=p18 lab=MIDBB}
C {opin.sym} -400 320 0 0 {name=p19 lab=DNB}
C {opin.sym} -400 360 0 0 {name=p20 lab=DNBB}

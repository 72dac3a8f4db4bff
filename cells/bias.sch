v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=PD}
C {opin.sym} -400 -180 0 0 {name=p4 lab=IB1}
C {opin.sym} -400 -140 0 0 {name=p5 lab=IB2}
C {opin.sym} -400 -100 0 0 {name=p6 lab=IB3}
C {opin.sym} -400 -60 0 0 {name=p7 lab=IB4}
C {opin.sym} -400 -20 0 0 {name=p8 lab=IB5}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 130 0 0 {name=l1 lab=PDB}
C {lab_pin.sym} -220 100 0 0 {name=l2 lab=PD}
C {lab_pin.sym} -180 70 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -180 100 0 0 {name=l4 lab=VDD}
T {PD inverter} -160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 190 0 0 {name=l5 lab=PDB}
C {lab_pin.sym} -220 220 0 0 {name=l6 lab=PD}
C {lab_pin.sym} -180 250 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -180 220 0 0 {name=l8 lab=VSS}
T {Beta multiplier: K = 4, Ibranch = 20 uA at tt} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l9 lab=VN}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=VP}
C {lab_pin.sym} 20 -330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=VDD}
T {lvt pfet keeps VP headroom at ss 1.62 V} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MP2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l13 lab=VP}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=VP}
C {lab_pin.sym} 320 -330 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l17 lab=VN}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=VN}
C {lab_pin.sym} 20 -70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l20 lab=VSS}
T {W/L = 4/1 holds VN near 0.78 V, so IBk keeps headroom at ss} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN2a L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l21 lab=VP}
C {lab_pin.sym} 280 -100 0 0 {name=l22 lab=VN}
C {lab_pin.sym} 320 -70 0 0 {name=l23 lab=VS}
C {lab_pin.sym} 320 -100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -100 0 0 {name=MN2b L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -130 0 0 {name=l25 lab=VP}
C {lab_pin.sym} 440 -100 0 0 {name=l26 lab=VN}
C {lab_pin.sym} 480 -70 0 0 {name=l27 lab=VS}
C {lab_pin.sym} 480 -100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=MN2c L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -130 0 0 {name=l29 lab=VP}
C {lab_pin.sym} 600 -100 0 0 {name=l30 lab=VN}
C {lab_pin.sym} 640 -70 0 0 {name=l31 lab=VS}
C {lab_pin.sym} 640 -100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=MN2d L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l33 lab=VP}
C {lab_pin.sym} 760 -100 0 0 {name=l34 lab=VN}
C {lab_pin.sym} 800 -70 0 0 {name=l35 lab=VS}
C {lab_pin.sym} 800 -100 0 0 {name=l36 lab=VSS}
T {four units of MN1, K = 4} 300 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 60 0 0 {name=R1 W=1 L=13.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 30 0 0 {name=l37 lab=VS}
C {lab_pin.sym} 300 90 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l39 lab=VSS}
T {13.4 squares set 20 uA at tt} 320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l40 lab=VP}
C {lab_pin.sym} 980 -300 0 0 {name=l41 lab=PDB}
C {lab_pin.sym} 1020 -330 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1020 -300 0 0 {name=l43 lab=VDD}
T {PD: mirror gates to VDD} 1040 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l44 lab=VN}
C {lab_pin.sym} 980 -100 0 0 {name=l45 lab=PD}
C {lab_pin.sym} 1020 -70 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l47 lab=VSS}
T {PD: NMOS gates to VSS} 1040 -120 0 0 0.2 0.2 {}
T {Start-up: ST high while VN is low pulls VP down} 1300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l48 lab=VP}
C {lab_pin.sym} 1280 -300 0 0 {name=l49 lab=ST}
C {lab_pin.sym} 1320 -270 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1320 -300 0 0 {name=l51 lab=VSS}
T {start-up device} 1340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l52 lab=ST}
C {lab_pin.sym} 1280 -100 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 1320 -130 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1320 -100 0 0 {name=l55 lab=VDD}
T {weak pull-up, about 1.5 uA at tt} 1340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l56 lab=ST}
C {lab_pin.sym} 1280 100 0 0 {name=l57 lab=VN}
C {lab_pin.sym} 1320 130 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l59 lab=VSS}
T {releases ST once VN rises} 1340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l60 lab=ST}
C {lab_pin.sym} 1280 300 0 0 {name=l61 lab=PD}
C {lab_pin.sym} 1320 330 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1320 300 0 0 {name=l63 lab=VSS}
T {PD: start-up held off} 1340 280 0 0 0.2 0.2 {}
T {Outputs: 1:1 copies of MN1, sized like it} 0 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MO1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l64 lab=IB1}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=VN}
C {lab_pin.sym} 20 530 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 500 0 0 {name=MO2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 470 0 0 {name=l68 lab=IB2}
C {lab_pin.sym} 140 500 0 0 {name=l69 lab=VN}
C {lab_pin.sym} 180 530 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 500 0 0 {name=MO3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 470 0 0 {name=l72 lab=IB3}
C {lab_pin.sym} 300 500 0 0 {name=l73 lab=VN}
C {lab_pin.sym} 340 530 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 340 500 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=MO4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l76 lab=IB4}
C {lab_pin.sym} 460 500 0 0 {name=l77 lab=VN}
C {lab_pin.sym} 500 530 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 500 500 0 0 {name=l79 lab=VSS}
T {wire load estimate} 800 380 0 0 0.2 0.2 {}
C {capa.sym} 800 500 0 0 {name=Cw_vn m=1 value=10f}
C {lab_pin.sym} 800 470 0 0 {name=l80 lab=VN}
C {lab_pin.sym} 800 530 0 0 {name=l81 lab=VSS}
C {capa.sym} 900 500 0 0 {name=Cw_vp m=1 value=10f}
C {lab_pin.sym} 900 470 0 0 {name=l82 lab=VP}
C {lab_pin.sym} 900 530 0 0 {name=l83 lab=VDD}
C {capa.sym} 1000 500 0 0 {name=Cw_ib1 m=1 value=20f}
C {lab_pin.sym} 1000 470 0 0 {name=l84 lab=IB1}
C {lab_pin.sym} 1000 530 0 0 {name=l85 lab=VSS}
C {capa.sym} 1100 500 0 0 {name=Cw_ib2 m=1 value=20f}
C {lab_pin.sym} 1100 470 0 0 {name=l86 lab=IB2}
C {lab_pin.sym} 1100 530 0 0 {name=l87 lab=VSS}
C {capa.sym} 1200 500 0 0 {name=Cw_ib3 m=1 value=20f}
C {lab_pin.sym} 1200 470 0 0 {name=l88 lab=IB3}
C {lab_pin.sym} 1200 530 0 0 {name=l89 lab=VSS}
C {capa.sym} 1300 500 0 0 {name=Cw_ib4 m=1 value=20f}
C {lab_pin.sym} 1300 470 0 0 {name=l90 lab=IB4}
C {lab_pin.sym} 1300 530 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 500 0 0 {name=MO5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 470 0 0 {name=l92 lab=IB5}
C {lab_pin.sym} 620 500 0 0 {name=l93 lab=VN}
C {lab_pin.sym} 660 530 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 660 500 0 0 {name=l95 lab=VSS}
T {switch gate boost} 680 480 0 0 0.2 0.2 {}
C {capa.sym} 1400 500 0 0 {name=Cw_ib5 m=1 value=20f}
C {lab_pin.sym} 1400 470 0 0 {name=l96 lab=IB5}
C {lab_pin.sym} 1400 530 0 0 {name=l97 lab=VSS}

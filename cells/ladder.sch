v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder.sch  -  threshold ladder with power-down switches} -400 -520 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTOP L=0.15 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=TOP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VREFP}
T {top switch, well on VREFP, Ron near 125 ohm} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=MBOT L=0.15 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=BOT}
C {lab_pin.sym} 380 30 0 0 {name=l6 lab=VREFN}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=PDB}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
T {bottom switch, Ron matched to the top switch} 420 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MIPDp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 740 30 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {PD inverter for the bottom switch} 780 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MIPDn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=PDB}
C {lab_pin.sym} 1100 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=PD}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=R1 W=1 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l17 lab=T1}
C {lab_pin.sym} 1440 30 0 0 {name=l18 lab=BOT}
C {lab_pin.sym} 1420 0 0 0 {name=l19 lab=VSS}
T {end segment 125 ohm short, takes up the switch Ron} 1480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R2 W=1 L=9.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l20 lab=T2}
C {lab_pin.sym} 1800 30 0 0 {name=l21 lab=T1}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VSS}
T {5 kohm segment, 15 uA, 0.75 mV across each 50 ohm reference source} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 0 0 0 {name=R3 W=1 L=9.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -30 0 0 {name=l23 lab=T3}
C {lab_pin.sym} 2160 30 0 0 {name=l24 lab=T2}
C {lab_pin.sym} 2140 0 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2520 0 0 0 {name=R4 W=1 L=9.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l26 lab=T4}
C {lab_pin.sym} 2520 30 0 0 {name=l27 lab=T3}
C {lab_pin.sym} 2500 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R5 W=1 L=9.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l29 lab=T5}
C {lab_pin.sym} 0 290 0 0 {name=l30 lab=T4}
C {lab_pin.sym} -20 260 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 260 0 0 {name=R6 W=1 L=9.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 230 0 0 {name=l32 lab=T6}
C {lab_pin.sym} 360 290 0 0 {name=l33 lab=T5}
C {lab_pin.sym} 340 260 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 260 0 0 {name=R7 W=1 L=9.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 230 0 0 {name=l35 lab=T7}
C {lab_pin.sym} 720 290 0 0 {name=l36 lab=T6}
C {lab_pin.sym} 700 260 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 260 0 0 {name=R8 W=1 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 230 0 0 {name=l38 lab=TOP}
C {lab_pin.sym} 1080 290 0 0 {name=l39 lab=T7}
C {lab_pin.sym} 1060 260 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 260 0 0 {name=CT3 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 230 0 0 {name=l41 lab=T3}
C {lab_pin.sym} 1440 290 0 0 {name=l42 lab=VSS}
T {eight comparators, kickback near 2 mV on 4 pF} 1480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 260 0 0 {name=CT5 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 0 {name=l43 lab=T5}
C {lab_pin.sym} 1800 290 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 260 0 0 {name=CT2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 230 0 0 {name=l45 lab=T2}
C {lab_pin.sym} 2160 290 0 0 {name=l46 lab=VSS}
T {one flash comparator, 0.8 pF} 2200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 260 0 0 {name=CT4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 230 0 0 {name=l47 lab=T4}
C {lab_pin.sym} 2520 290 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CT6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l49 lab=T6}
C {lab_pin.sym} 0 550 0 0 {name=l50 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=PD}
C {opin.sym} -400 -200 0 0 {name=p6 lab=T2}
C {opin.sym} -400 -160 0 0 {name=p7 lab=T3}
C {opin.sym} -400 -120 0 0 {name=p8 lab=T4}
C {opin.sym} -400 -80 0 0 {name=p9 lab=T5}
C {opin.sym} -400 -40 0 0 {name=p10 lab=T6}

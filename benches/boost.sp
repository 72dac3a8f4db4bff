boost: switch gate boost rail, phases, stress and switch resistance
* ------------------------------------------------------------------------------
* boost.sp  -  switch gate boost rail, phases, stress and switch resistance
* ------------------------------------------------------------------------------

.option num_threads=1 method=gear

* ------------------------------------------------------------------------------
* Supplies, references, clock and power-down
* ------------------------------------------------------------------------------

.param period=16.667n trel1=50n tpd=400n trel2=480n

* Bias settling after a release, from the startup bench: 28 ns at ss, under
* 20 ns at tt and ff
.param tbias={vdd < 1.7 ? 28n : 20n}

vsup   VDDS   0      {vdd}
rsup   VDDS   VDD    0.2
vmeter VDD    VDDB   0
vref   VREFS  0      1.2
rref   VREFS  VREFP  50
vclk   CKS    0      PULSE(0 {vdd} 10n 100p 100p {period/2-100p} {period})
rclk   CKS    CLK    50
vpd    PDS    0      PWL(0 {vdd} {trel1} {vdd} {trel1+1n} 0 {tpd} 0 {tpd+1n} {vdd} {trel2} {vdd} {trel2+1n} 0)
rpd    PDS    PD     1k

* ------------------------------------------------------------------------------
* Bias, clock generator, boost and one stage_logic
* ------------------------------------------------------------------------------

xbias  VDD 0 PD IB1 IB2 IB3 IB4 IB5 bias
vmib   IB5 IBIAS 0
xclk   VDD 0 CLK PD P1 P1B P2 P2B P1E P1EB P2E P2EB G1 G2 STROBE1 STROBE2 DCLK
+      clockgen
xboost VDDB 0 VREFP PD IBIAS P1 P1B P2 P2B P1E P1EB P2E P2EB
+      VB P1H P1BH P2H P2BH P1EH P2EH P1BR P2BR P1EBR P2EBR boost
* Path A samples in P1 and amplifies in P2, so its decision window is G2, as
* in stage 1 of the converter
xlogic VDD 0 VB CH CL G2 G1 P1 P2
+      UPA UPAB MIDA MIDAB DNA DNAB UPB UPBB MIDB MIDBB DNB DNBB stage_logic

* Opamp bias loads
XL1 IB1 IB1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 IB2 IB2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 IB3 IB3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 IB4 IB4 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Decisions 0.2 ns after the CLK edges, eight samples repeated: one path takes
* UP, MID, DN, UP and the other MID, DN, UP, DN, so each sees every change
vch    CHS    0      PWL(0 0 10.200n 0 10.300n {vdd} 26.867n {vdd} 26.967n 0 93.535n 0
+ 93.635n {vdd} 126.869n {vdd} 126.969n 0 143.536n 0 143.636n {vdd}
+ 160.203n {vdd} 160.303n 0 226.871n 0 226.971n {vdd} 260.205n {vdd}
+ 260.305n 0 276.872n 0 276.972n {vdd} 293.539n {vdd} 293.639n 0
+ 360.207n 0 360.307n {vdd} 393.541n {vdd} 393.641n 0 410.208n 0
+ 410.308n {vdd} 426.875n {vdd} 426.975n 0 493.543n 0 493.643n {vdd}
+ 526.877n {vdd} 526.977n 0 543.544n 0 543.644n {vdd} 560.211n {vdd}
+ 560.311n 0)
rch    CHS    CH     500
vcl    CLS    0      PWL(0 0 10.200n 0 10.300n {vdd} 60.201n {vdd} 60.301n 0 93.535n 0
+ 93.635n {vdd} 126.869n {vdd} 126.969n 0 143.536n 0 143.636n {vdd}
+ 193.537n {vdd} 193.637n 0 226.871n 0 226.971n {vdd} 260.205n {vdd}
+ 260.305n 0 276.872n 0 276.972n {vdd} 326.873n {vdd} 326.973n 0
+ 360.207n 0 360.307n {vdd} 393.541n {vdd} 393.641n 0 410.208n 0
+ 410.308n {vdd} 460.209n {vdd} 460.309n 0 493.543n 0 493.643n {vdd}
+ 526.877n {vdd} 526.977n 0 543.544n 0 543.644n {vdd})
rcl    CLS    CL     500

* ------------------------------------------------------------------------------
* Loads: switch gates of four stages plus wire, as MIM
* ------------------------------------------------------------------------------

XC1H   P1H    0 sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 MF=1
XC2H   P2H    0 sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 MF=1
XC1EH  P1EH   0 sky130_fd_pr__cap_mim_m3_1 W=10   L=10   MF=1
XC2EH  P2EH   0 sky130_fd_pr__cap_mim_m3_1 W=10   L=10   MF=1
XC1BH  P1BH   0 sky130_fd_pr__cap_mim_m3_1 W=7.1  L=7.1  MF=1
XC2BH  P2BH   0 sky130_fd_pr__cap_mim_m3_1 W=7.1  L=7.1  MF=1
XC1BR  P1BR   0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
XC2BR  P2BR   0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
XC1EBR P1EBR  0 sky130_fd_pr__cap_mim_m3_1 W=14.1 L=14.1 MF=1
XC2EBR P2EBR  0 sky130_fd_pr__cap_mim_m3_1 W=14.1 L=14.1 MF=1

* Rail-level phases keep about 0.1 pF of other loads and wire
XC1    P1     0 sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 MF=1
XC1B   P1B    0 sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 MF=1
XC2    P2     0 sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 MF=1
XC2B   P2B    0 sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 MF=1
XC1E   P1E    0 sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 MF=1
XC1EB  P1EB   0 sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 MF=1
XC2E   P2E    0 sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 MF=1
XC2EB  P2EB   0 sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 MF=1
cg1    G1     0 100f
cg2    G2     0 100f
* Strobes: two comparators of stage 1, and nine of stages 2 to 4 and the flash,
* about 30 fF each plus wire
cst1   STROBE1 0 100f
cst2   STROBE2 0 320f
cdc    DCLK   0 20f

* DAC switches of one stage: two NMOS halves per boosted enable, two PMOS
* halves per complement, each at its own reference
XDUA1 VRP UPA   VRP 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDUA2 VRP UPA   VRP 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDUB1 VRP UPB   VRP 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDUB2 VRP UPB   VRP 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDMA1 VCM MIDA  VCM 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDMA2 VCM MIDA  VCM 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDMB1 VCM MIDB  VCM 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDMB2 VCM MIDB  VCM 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDDA1 VRN DNA   VRN 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDDA2 VRN DNA   VRN 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDDB1 VRN DNB   VRN 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDDB2 VRN DNB   VRN 0   sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPUA1 VRP UPAB  VRP VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPUA2 VRP UPAB  VRP VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPUB1 VRP UPBB  VRP VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPUB2 VRP UPBB  VRP VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPMA1 VCM MIDAB VCM VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPMA2 VCM MIDAB VCM VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPMB1 VCM MIDBB VCM VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPMB2 VCM MIDBB VCM VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPDA1 VRN DNAB  VRN VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPDA2 VRN DNAB  VRN VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPDB1 VRN DNBB  VRN VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPDB2 VRN DNBB  VRN VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrp    VRPS   0   1.2
rrp    VRPS   VRP 50
vcm    VCMS   0   0.9
rcm    VCMS   VCM 50
vrn    VRNS   0   0.6
rrn    VRNS   VRN 50

* ------------------------------------------------------------------------------
* Stress probes: a switch NMOS on every boosted net over a channel that sits at
* 0 V in PD and until the bias has settled after each release,
* and at the over-range 0.33 V after that. It decays 40 ns after PD entry,
* once VB is back at VDD.
* ------------------------------------------------------------------------------

vchan  CHANS  0   PWL(0 0 {trel1+tbias} 0 {trel1+tbias+1n} 0.33 {tpd+40n} 0.33 {tpd+50n} 0 {trel2+tbias} 0 {trel2+tbias+1n} 0.33)
rchan  CHANS  CHAN 5
XS1H   CHAN P1H  CHAN 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2H   CHAN P2H  CHAN 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1EH  CHAN P1EH CHAN 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2EH  CHAN P2EH CHAN 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1BH  CHAN P1BH CHAN 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2BH  CHAN P2BH CHAN 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The PMOS halves of the same switches take the rail-level complements over the
* same channel, so P1BR at VDD over 0 V is exactly at the limit
XS1BR  CHAN P1BR  CHAN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2BR  CHAN P2BR  CHAN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1EBR CHAN P1EBR CHAN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2EBR CHAN P2EBR CHAN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Switch kinds for on-resistance: NMOS gate at VGT (set to VB), PMOS at 0 V,
* 10 mV across each switch. Each kind takes the smaller of its mdac and
* mdac_small sizes.
* ------------------------------------------------------------------------------

vlev   LEV    0   0.9
vgt    VGT    0   0
vzero  GZ     0   0
.subckt tg a b g gz vdd wn=1 wp=1
XN a g  b 0   sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP a gz b vdd sky130_fd_pr__pfet_01v8     W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
vtin   LEV TIN  0.01
xtin   TIN  LEV VGT GZ VDD tg wn=3 wp=6
vttop  LEV TTOP 0.01
xttop  TTOP LEV VGT GZ VDD tg wn=2 wp=4
vtcf   LEV TCF  0.01
xtcf   TCF  LEV VGT GZ VDD tg wn=3 wp=6
vtdp   LEV TDP  0.01
xtdp   TDP  LEV VGT GZ VDD tg wn=3 wp=6
vtdm   LEV TDM  0.01
xtdm   TDM  LEV VGT GZ VDD tg wn=1.5 wp=3
vtdn   LEV TDN  0.01
xtdn   TDN  LEV VGT GZ VDD tg wn=3 wp=6
vtcm   LEV TCM  0.01
xtcm   TCM  LEV VGT GZ VDD tg wn=3 wp=6
vteq   LEV TEQ  0.01
xteq   TEQ  LEV VGT GZ VDD tg wn=2 wp=2

* ------------------------------------------------------------------------------
* Regulator loop copy for AC: pump output held at its transient mean, phases
* still, VB loaded by a resistor for the mean switching current
* ------------------------------------------------------------------------------

vrefac RAS    0   dc 1.2 ac 1
rrefac RAS    VREFPAC 50
vpdac  PDACS  0   0
rpdac  PDACS  PDAC 1k
xbac   VDD 0 PDAC JB1 JB2 JB3 JB4 JB5 bias
xac    VDD 0 VREFPAC PDAC JB5 0 VDD 0 VDD 0 VDD 0 VDD
+      VBAC AH1 AHB1 AH2 AHB2 AHE1 AHE2 AR1 AR2 AR3 AR4 boost
* The pump does not run in an operating point, so a bench source holds the
* copy's internal VPUMP node at the transient mean (set before the AC run)
vpump  xac.vpump 0 3.2
rlac   VBAC   0   15k

* ------------------------------------------------------------------------------
* Time points every 25 ps from 0.6 to 2.8 ns after each CLK rising edge, where
* the boosted early phases, the strobes and the windows cross. The 150 ps
* maximum step alone moves the skew by up to 0.8 ps and steps over the stress
* peak.
* ------------------------------------------------------------------------------

vfine  FINE   0   PWL(0 0 0.6n 0 0.625n 1 0.65n 0 0.675n 1 0.7n 0 0.725n 1 0.75n 0
+ 0.775n 1 0.8n 0 0.825n 1 0.85n 0 0.875n 1 0.9n 0 0.925n 1 0.95n 0 0.975n 1 1n 0
+ 1.025n 1 1.05n 0 1.075n 1 1.1n 0 1.125n 1 1.15n 0 1.175n 1 1.2n 0 1.225n 1 1.25n 0
+ 1.275n 1 1.3n 0 1.325n 1 1.35n 0 1.375n 1 1.4n 0 1.425n 1 1.45n 0 1.475n 1 1.5n 0
+ 1.525n 1 1.55n 0 1.575n 1 1.6n 0 1.625n 1 1.65n 0 1.675n 1 1.7n 0 1.725n 1 1.75n 0
+ 1.775n 1 1.8n 0 1.825n 1 1.85n 0 1.875n 1 1.9n 0 1.925n 1 1.95n 0 1.975n 1 2n 0
+ 2.025n 1 2.05n 0 2.075n 1 2.1n 0 2.125n 1 2.15n 0 2.175n 1 2.2n 0 2.225n 1 2.25n 0
+ 2.275n 1 2.3n 0 2.325n 1 2.35n 0 2.375n 1 2.4n 0 2.425n 1 2.45n 0 2.475n 1 2.5n 0
+ 2.525n 1 2.55n 0 2.575n 1 2.6n 0 2.625n 1 2.65n 0 2.675n 1 2.7n 0 2.725n 1 2.75n 0
+ 2.775n 1 2.8n 0 16.667n 0) r=0 td=10n
rfine  FINE   0   1k

* ------------------------------------------------------------------------------
* Start from zero
* ------------------------------------------------------------------------------

.ic v(VB)=0 v(xboost.vpump)=0 v(xboost.flya)=0 v(xboost.flyb)=0
.ic v(P1)=0 v(P2)=0 v(P1E)=0 v(P2E)=0 v(G1)=0 v(G2)=0 v(STROBE1)=0 v(STROBE2)=0
+ v(DCLK)=0
.ic v(xclk.Q)=0 v(xclk.RUN)=0

.save v(VB) v(xboost.vpump) v(P1H) v(P2H) v(P1EH) v(P2EH) v(P1BH) v(P2BH)
+ v(P1BR) v(P2BR) v(P1EBR) v(P2EBR) v(UPA) v(MIDA) v(DNA) v(UPB) v(MIDB) v(DNB)
+ v(UPAB) v(MIDAB) v(DNAB) v(UPBB) v(MIDBB) v(DNBB) v(CHAN)
+ i(vmeter) i(vmib) i(vsup) v(CLK) v(VREFPAC) v(xac.fb) v(LEV) v(VRP) v(VCM) v(VRN)
+ i(vtin) i(vttop) i(vtcf) i(vtdp) i(vtdm) i(vtdn) i(vtcm) i(vteq)
.save v(CH) v(CL) v(G1) v(G2) v(STROBE1) v(STROBE2) v(IBIAS) v(P1) v(P1B) v(P1BR) v(P1EBR) v(P2) v(P2BR) v(P2EBR) v(PD)
+ v(VDD) v(VREFP) v(xboost.da) v(xboost.da2) v(xboost.db) v(xboost.db2) v(xboost.fb) v(xboost.na)
+ v(xboost.nbb) v(xboost.nbias) v(xboost.qa) v(xboost.qa2) v(xboost.qb) v(xboost.qb2) v(xboost.qbs)
+ v(xboost.r11) v(xboost.r11e) v(xboost.r12) v(xboost.r12e) v(xboost.r21) v(xboost.r21e)
+ v(xboost.r22) v(xboost.r22e) v(xboost.rc) v(xboost.rdy) v(xboost.rdyb) v(xboost.tail)
+ v(xboost.vdda) v(xlogic.dna_r) v(xlogic.dnab_r) v(xlogic.dnb_r) v(xlogic.dnbb_r) v(xlogic.gab)
+ v(xlogic.gbb) v(xlogic.ha) v(xlogic.hab) v(xlogic.hb) v(xlogic.hbb) v(xlogic.la) v(xlogic.lab)
+ v(xlogic.lb) v(xlogic.lbb) v(xlogic.lha_n) v(xlogic.lhb_n) v(xlogic.lla_n) v(xlogic.llb_n)
+ v(xlogic.mida_r) v(xlogic.midab_r) v(xlogic.midb_r) v(xlogic.midbb_r) v(xlogic.nda_s0)
+ v(xlogic.ndb_s0) v(xlogic.nma_s0) v(xlogic.nma_s1) v(xlogic.nmb_s0) v(xlogic.nmb_s1)
+ v(xlogic.nua_s0) v(xlogic.nub_s0) v(xlogic.upa_r) v(xlogic.upab_r) v(xlogic.upb_r)
+ v(xlogic.upbb_r)
.control
set units=degrees
tran 10p 570n 0 150p

* ------------------------------------------------------------------------------
* Timing references
* ------------------------------------------------------------------------------

let half   = v(VDD)[0] / 2
let trel1  = 50.5e-9
let tpd    = 400.5e-9
let trel2  = 480.5e-9
let ok     = 1

* Bias settling after the first release: IB5 within 5 % of its value at PD entry
let ib     = -i(vmib)
meas tran ibfinal find ib at=390n > /dev/null
let outside = (abs(ib - ibfinal) gt 0.05 * abs(ibfinal)) * (time lt 390n)
let tbias  = vecmax(time * outside)

* VB start: last instant outside 2.1 to 2.3 V before PD entry
let vbout  = ((v(VB) lt 2.1) or (v(VB) gt 2.3)) * (time lt 390n)
let tvb    = vecmax(time * vbout)
let vb_start_us      = (tvb - trel1) * 1e6
let vb_start_bias_us = (tvb - tbias) * 1e6
let bias_settle_us   = (tbias - trel1) * 1e6
if tvb > 360n
  echo "error: VB never settled inside 2.1 to 2.3 V"
  let ok = 0
end

* ------------------------------------------------------------------------------
* VB at the end of each phase once settled, droop, ceiling over the record
* ------------------------------------------------------------------------------

let vbmin = 10
let vbmax = 0
let tstart = tvb + 20n
let tcur = tstart
while tcur < 390n
  let tf = -1
  meas tran tf when v(P1)=$&half fall=1 td=$&tcur > /dev/null
  if tf < 0 or tf > 390n
    break
  end
  meas tran vend find v(VB) at=$&tf > /dev/null
  let vbmin = min(vbmin, vend)
  let vbmax = max(vbmax, vend)
  let tf = -1
  meas tran tf when v(P2)=$&half fall=1 td=$&tcur > /dev/null
  if tf < 0 or tf > 390n
    break
  end
  meas tran vend find v(VB) at=$&tf > /dev/null
  let vbmin = min(vbmin, vend)
  let vbmax = max(vbmax, vend)
  let tcur = tf + 1n
end
meas tran vb_droop_v min v(VB) from=$&tstart to=390n > /dev/null
meas tran vb_peak_v max v(VB) from=0 to=570n > /dev/null
meas tran vpump_v avg v(xboost.vpump) from=$&tstart to=390n > /dev/null
echo "vb_min_v = $&vbmin"
echo "vb_max_v = $&vbmax"
echo "vb_droop_min_v = $&vb_droop_v"
echo "vb_peak_v = $&vb_peak_v"
echo "vb_start_us = $&vb_start_us"
echo "vb_start_bias_us = $&vb_start_bias_us"
echo "bias_settle_us = $&bias_settle_us"
echo "vpump_v = $&vpump_v"
set pumpmean = "$&vpump_v"

* ------------------------------------------------------------------------------
* Boosted phases: sampling skew, non-overlap at the switches, order, edges,
* strobe timing
* ------------------------------------------------------------------------------

let tcy    = tstart
let skew   = 0
let gap    = 1
let el     = 1
let edge   = 0
let st1max = -1
let st1min = 1
let st2min = 1
let st2max = -1
let swin   = 1
let k = 1
while k <= 5
  let vbnow = 2.2
  meas tran vbnow find v(VB) at=$&tcy > /dev/null
  let nhalf = vbnow / 2
  let nlow  = vbnow * 0.1
  let nhigh = vbnow * 0.9
  let phigh = v(VDD)[0] * 0.9
  * P1 ends, P2 begins
  let a1 = -1
  let a2 = -1
  let b1 = -1
  let b2 = -1
  meas tran a1 when v(P1H)=$&nlow fall=1 td=$&tcy > /dev/null
  meas tran a2 when v(P1BR)=$&phigh rise=1 td=$&tcy > /dev/null
  meas tran b1 when v(P2H)=$&nlow rise=1 td=$&a1 > /dev/null
  meas tran b2 when v(P2BR)=$&phigh fall=1 td=$&a1 > /dev/null
  let gap = min(gap, min(b1, b2) - max(a1, a2))
  if a1 < 0 or a2 < 0 or b1 < 0 or b2 < 0
    let ok = 0
  end
  * P2 ends, P1 begins
  let c1 = -1
  let c2 = -1
  let d1 = -1
  let d2 = -1
  meas tran c1 when v(P2H)=$&nlow fall=1 td=$&b1 > /dev/null
  meas tran c2 when v(P2BR)=$&phigh rise=1 td=$&b1 > /dev/null
  meas tran d1 when v(P1H)=$&nlow rise=1 td=$&c1 > /dev/null
  meas tran d2 when v(P1BR)=$&phigh fall=1 td=$&c1 > /dev/null
  let gap = min(gap, min(d1, d2) - max(c1, c2))
  if c1 < 0 or c2 < 0 or d1 < 0 or d2 < 0
    let ok = 0
  end
  * Early before late, and sampling instants against their CLK edges
  let e1 = -1
  let l1 = -1
  let e2 = -1
  let l2 = -1
  let k1 = -1
  let k2 = -1
  meas tran e1 when v(P1EH)=$&nhalf fall=1 td=$&tcy > /dev/null
  meas tran l1 when v(P1H)=$&nhalf fall=1 td=$&tcy > /dev/null
  meas tran e2 when v(P2EH)=$&nhalf fall=1 td=$&e1 > /dev/null
  meas tran l2 when v(P2H)=$&nhalf fall=1 td=$&e1 > /dev/null
  let el = min(el, min(l1 - e1, l2 - e2))
  let tw = e1 - 3n
  meas tran k1 when v(CLK)=$&half rise=1 td=$&tw > /dev/null
  let tw = e2 - 3n
  meas tran k2 when v(CLK)=$&half rise=1 td=$&tw > /dev/null
  let skew = max(skew, abs((e1 - k1) - (e2 - k2)))
  * Strobes against the boosted early fall of the same edge, and the window
  * that opens after it
  let s11 = -1
  let s12 = -1
  let s21 = -1
  let s22 = -1
  let wo1 = -1
  let wo2 = -1
  meas tran s11 when v(STROBE1)=$&half rise=1 td=$&k1 > /dev/null
  meas tran s12 when v(STROBE1)=$&half rise=1 td=$&k2 > /dev/null
  meas tran s21 when v(STROBE2)=$&half rise=1 td=$&k1 > /dev/null
  meas tran s22 when v(STROBE2)=$&half rise=1 td=$&k2 > /dev/null
  meas tran wo1 when v(G2)=$&half rise=1 td=$&k1 > /dev/null
  meas tran wo2 when v(G1)=$&half rise=1 td=$&k2 > /dev/null
  let st1max = max(st1max, max(s11 - e1, s12 - e2))
  let st1min = min(st1min, min(s11 - e1, s12 - e2))
  let st2min = min(st2min, min(s21 - e1, s22 - e2))
  let st2max = max(st2max, max(s21 - e1, s22 - e2))
  let swin = min(swin, min(wo1 - s21, wo2 - s22))
  if s11 < 0 or s12 < 0 or s21 < 0 or s22 < 0 or wo1 < 0 or wo2 < 0
    let ok = 0
  end
  if e1 < 0 or e2 < 0 or l1 < 0 or l2 < 0 or k1 < 0 or k2 < 0
    let ok = 0
  end
  * Falling edges of the boosted phases, 90 to 10 %
  foreach net P1H P2H P1EH P2EH
    let f9 = -1
    let f1 = -1
    meas tran f9 when v($net)=$&nhigh fall=1 td=$&tcy > /dev/null
    meas tran f1 when v($net)=$&nlow fall=1 td=$&f9 > /dev/null
    let edge = max(edge, f1 - f9)
  end
  let tcy = tcy + 2 * 16.667n
  let k = k + 1
end
if ok = 1
  let skew_boost_ps = skew * 1e12
  let nonoverlap_boost_ns = gap * 1e9
  let early_late_boost_ns = el * 1e9
  let edge_boost_ns = edge * 1e9
  let strobe1_offset_ns = max(abs(st1max), abs(st1min)) * 1e9
  let strobe1_early_ns = st1min * 1e9
  let strobe1_late_ns = st1max * 1e9
  let strobe2_delay_ns = st2min * 1e9
  let strobe2_late_ns = st2max * 1e9
  let strobe2_window_ns = swin * 1e9
else
  echo "error: a boosted phase or strobe edge is missing"
  let skew_boost_ps = 1000
  let nonoverlap_boost_ns = -1
  let early_late_boost_ns = -1
  let edge_boost_ns = 10
  let strobe1_offset_ns = 10
  let strobe1_early_ns = -10
  let strobe1_late_ns = 10
  let strobe2_delay_ns = -10
  let strobe2_late_ns = 10
  let strobe2_window_ns = -10
end
echo "skew_boost_ps = $&skew_boost_ps"
echo "nonoverlap_boost_ns = $&nonoverlap_boost_ns"
echo "early_late_boost_ns = $&early_late_boost_ns"
echo "edge_boost_ns = $&edge_boost_ns"
echo "strobe1_offset_ns = $&strobe1_offset_ns"
echo "strobe1_early_ns = $&strobe1_early_ns"
echo "strobe1_late_ns = $&strobe1_late_ns"
echo "strobe2_delay_ns = $&strobe2_delay_ns"
echo "strobe2_late_ns = $&strobe2_late_ns"
echo "strobe2_window_ns = $&strobe2_window_ns"

* ------------------------------------------------------------------------------
* DAC enables: CLK edge to the enable of the amplifying path at half its swing
* ------------------------------------------------------------------------------

let enablea = v(UPA) + v(MIDA) + v(DNA)
let enableb = v(UPB) + v(MIDB) + v(DNB)
let complementa = v(UPAB) + v(MIDAB) + v(DNAB)
let complementb = v(UPBB) + v(MIDBB) + v(DNBB)
let pon    = 3 * v(VDD)[0] - 0.4
let poff   = v(VDD)[0] - 0.4
let delay  = 0
let dacgap = 1
let glitch = 0
let k = 1
let tcy = tstart
while k <= 8
  let kc = -1
  meas tran kc when v(CLK)=$&half rise=1 td=$&tcy > /dev/null
  if kc < 0
    let ok = 0
    break
  end
  meas tran vbnow find v(VB) at=$&kc > /dev/null
  let ehalf = vbnow / 2
  let tend = kc + 8n
  let win = (time gt kc) * (time lt tend)
  meas tran suma find enablea at=$&tend > /dev/null
  if suma > ehalf
    set nets = ( UPA MIDA DNA )
    set lateh = P1H
    set later = P1BR
    let first = enablea
    let firstb = complementa
  else
    set nets = ( UPB MIDB DNB )
    set lateh = P2H
    set later = P2BR
    let first = enableb
    let firstb = complementb
  end

  * The enable that stays on sets the delay. An enable of the same path that
  * turns on and off again decoded the previous decision.
  let ke = -1
  foreach net $nets
    meas tran vend find v($net) at=$&tend > /dev/null
    if vend > ehalf
      let ke = vecmax(time * win * (v($net) lt ehalf))
    else
      let high = win * (v($net) gt 0.4)
      if vecmax(high) > 0
        let glitch = max(glitch, vecmax(time * high) - vecmin(time * high + (1 - high)))
      end
    end
  end
  if ke < kc or ke - kc > 8n
    let ok = 0
  end
  let delay = max(delay, ke - kc)

  * The input switch of the same path must be off before its DAC closes
  let n1 = -1
  let n2 = -1
  let n3 = -1
  let n4 = -1
  meas tran n1 when v($lateh)=0.4 fall=1 td=$&kc > /dev/null
  meas tran n2 when v($later)=$&poff rise=1 td=$&kc > /dev/null
  meas tran n3 when first=0.4 rise=1 td=$&kc > /dev/null
  meas tran n4 when firstb=$&pon fall=1 td=$&kc > /dev/null
  if n1 < 0 or n2 < 0 or n3 < 0 or n4 < 0
    let ok = 0
  end
  let dacgap = min(dacgap, min(n3, n4) - max(n1, n2))
  let tcy = kc + 1n
  let k = k + 1
end
let enable_delay_ns = delay * 1e9
let dac_gap_ns = dacgap * 1e9
let enable_glitch_ns = glitch * 1e9
echo "enable_delay_ns = $&enable_delay_ns"
echo "dac_gap_ns = $&dac_gap_ns"
echo "enable_glitch_ns = $&enable_glitch_ns"
set okflag = "$&ok"

* ------------------------------------------------------------------------------
* Power and power-down current of the boost cell
* ------------------------------------------------------------------------------

meas tran iboost avg i(vmeter) from=$&tstart to=390n > /dev/null
let boost_power_mw = iboost * v(VDD)[0] * 1e3
meas tran ipd avg i(vmeter) from=470n to=480n > /dev/null
let pd_settling_ua = ipd * 1e6
echo "boost_power_mw = $&boost_power_mw"
echo "pd_settling_ua = $&pd_settling_ua"

* ------------------------------------------------------------------------------
* Gate oxide stress of thin-oxide devices over the whole record
* ------------------------------------------------------------------------------

* Probe switches first (boosted NMOS gates, then the PMOS gates on the rail
* complements), then every gate-to-source and gate-to-drain pair of the
* thin-oxide devices of boost and stage_logic, listed from their netlists.
* The list must follow the cells. sboost takes pairs with a boosted or VPUMP
* net, srail the rest.

let sboost = vecmax(abs(v(P1H) - v(CHAN)))
let sboost = max(sboost, vecmax(abs(v(P2H) - v(CHAN))))
let sboost = max(sboost, vecmax(abs(v(P1EH) - v(CHAN))))
let sboost = max(sboost, vecmax(abs(v(P2EH) - v(CHAN))))
let sboost = max(sboost, vecmax(abs(v(P1BH) - v(CHAN))))
let sboost = max(sboost, vecmax(abs(v(P2BH) - v(CHAN))))
let sboost = max(sboost, vecmax(abs(v(UPA) - v(VRP))))
let sboost = max(sboost, vecmax(abs(v(UPB) - v(VRP))))
let sboost = max(sboost, vecmax(abs(v(MIDA) - v(VCM))))
let sboost = max(sboost, vecmax(abs(v(MIDB) - v(VCM))))
let sboost = max(sboost, vecmax(abs(v(DNA) - v(VRN))))
let sboost = max(sboost, vecmax(abs(v(DNB) - v(VRN))))
let sswitch = vecmax(abs(v(P1BR) - v(CHAN)))
let sswitch = max(sswitch, vecmax(abs(v(P2BR) - v(CHAN))))
let sswitch = max(sswitch, vecmax(abs(v(P1EBR) - v(CHAN))))
let sswitch = max(sswitch, vecmax(abs(v(P2EBR) - v(CHAN))))
let sswitch = max(sswitch, vecmax(abs(v(UPAB) - v(VRP))))
let sswitch = max(sswitch, vecmax(abs(v(UPBB) - v(VRP))))
let sswitch = max(sswitch, vecmax(abs(v(MIDAB) - v(VCM))))
let sswitch = max(sswitch, vecmax(abs(v(MIDBB) - v(VCM))))
let sswitch = max(sswitch, vecmax(abs(v(DNAB) - v(VRN))))
let sswitch = max(sswitch, vecmax(abs(v(DNBB) - v(VRN))))
let srail = 0
let srail = max(srail, vecmax(abs(v(xboost.da) - v(xboost.na))))
let srail = max(srail, vecmax(abs(v(xboost.da) - v(xboost.vdda))))
let srail = max(srail, vecmax(abs(v(xboost.da) - v(VREFP))))
let srail = max(srail, vecmax(abs(v(xboost.da2) - v(xboost.qa2))))
let srail = max(srail, vecmax(abs(v(xboost.db) - v(xboost.fb))))
let srail = max(srail, vecmax(abs(v(xboost.db) - v(xboost.nbb))))
let srail = max(srail, vecmax(abs(v(xboost.db) - v(xboost.vdda))))
let srail = max(srail, vecmax(abs(v(xboost.db2) - v(xboost.qb2))))
let srail = max(srail, vecmax(abs(v(xboost.fb) - v(xboost.tail))))
let srail = max(srail, vecmax(abs(v(IBIAS) - v(xboost.nbias))))
let srail = max(srail, vecmax(abs(v(IBIAS) - v(xboost.rc))))
let srail = max(srail, vecmax(abs(v(IBIAS) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.nbias) - v(xboost.rdyb))))
let srail = max(srail, vecmax(abs(v(xboost.nbias) - v(xboost.tail))))
let srail = max(srail, vecmax(abs(v(xboost.nbias) - 0)))
let srail = max(srail, vecmax(abs(v(P1) - v(xboost.qb))))
let srail = max(srail, vecmax(abs(v(P1) - v(xboost.qbs))))
let srail = max(srail, vecmax(abs(v(P1) - v(VDD))))
let srail = max(srail, vecmax(abs(v(P1) - 0)))
let srail = max(srail, vecmax(abs(v(P1B) - v(xboost.qa))))
let srail = max(srail, vecmax(abs(v(P1B) - v(VDD))))
let srail = max(srail, vecmax(abs(v(P1B) - 0)))
let srail = max(srail, vecmax(abs(v(P1BR) - v(xboost.r21))))
let srail = max(srail, vecmax(abs(v(P1EBR) - v(xboost.r21e))))
let srail = max(srail, vecmax(abs(v(P2BR) - v(xboost.r22))))
let srail = max(srail, vecmax(abs(v(P2EBR) - v(xboost.r22e))))
let srail = max(srail, vecmax(abs(v(PD) - v(xboost.qb))))
let srail = max(srail, vecmax(abs(v(PD) - v(xboost.qbs))))
let srail = max(srail, vecmax(abs(v(PD) - v(xboost.rc))))
let srail = max(srail, vecmax(abs(v(PD) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.qa) - v(xboost.qa2))))
let srail = max(srail, vecmax(abs(v(xboost.qa) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.qa) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.qa2) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.qa2) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.qb) - v(xboost.qb2))))
let srail = max(srail, vecmax(abs(v(xboost.qb) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.qb) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.qb2) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.qb2) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.r11) - v(xboost.r21))))
let srail = max(srail, vecmax(abs(v(xboost.r11) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.r11) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.r11e) - v(xboost.r21e))))
let srail = max(srail, vecmax(abs(v(xboost.r11e) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.r11e) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.r12) - v(xboost.r22))))
let srail = max(srail, vecmax(abs(v(xboost.r12) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.r12) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.r12e) - v(xboost.r22e))))
let srail = max(srail, vecmax(abs(v(xboost.r12e) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.r12e) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.r21) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.r21) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.r21e) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.r21e) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.r22) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.r22) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.r22e) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.r22e) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.rc) - v(xboost.rdyb))))
let srail = max(srail, vecmax(abs(v(xboost.rc) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.rc) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.rdy) - v(xboost.rdyb))))
let srail = max(srail, vecmax(abs(v(xboost.rdyb) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xboost.rdyb) - v(xboost.vdda))))
let srail = max(srail, vecmax(abs(v(xboost.rdyb) - 0)))
let srail = max(srail, vecmax(abs(v(xboost.tail) - v(VREFP))))
let srail = max(srail, vecmax(abs(v(CH) - v(G2))))
let srail = max(srail, vecmax(abs(v(CH) - v(xlogic.gab))))
let srail = max(srail, vecmax(abs(v(CH) - v(G1))))
let srail = max(srail, vecmax(abs(v(CH) - v(xlogic.gbb))))
let srail = max(srail, vecmax(abs(v(CL) - v(G2))))
let srail = max(srail, vecmax(abs(v(CL) - v(xlogic.gab))))
let srail = max(srail, vecmax(abs(v(CL) - v(G1))))
let srail = max(srail, vecmax(abs(v(CL) - v(xlogic.gbb))))
let srail = max(srail, vecmax(abs(v(xlogic.dnab_r) - v(xlogic.dna_r))))
let srail = max(srail, vecmax(abs(v(xlogic.dnab_r) - v(xlogic.lab))))
let srail = max(srail, vecmax(abs(v(xlogic.dnab_r) - v(P2))))
let srail = max(srail, vecmax(abs(v(xlogic.dnab_r) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.dnab_r) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.dnbb_r) - v(xlogic.dnb_r))))
let srail = max(srail, vecmax(abs(v(xlogic.dnbb_r) - v(xlogic.lbb))))
let srail = max(srail, vecmax(abs(v(xlogic.dnbb_r) - v(P1))))
let srail = max(srail, vecmax(abs(v(xlogic.dnbb_r) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.dnbb_r) - 0)))
let srail = max(srail, vecmax(abs(v(G2) - v(xlogic.gab))))
let srail = max(srail, vecmax(abs(v(G2) - v(xlogic.ha))))
let srail = max(srail, vecmax(abs(v(G2) - v(xlogic.la))))
let srail = max(srail, vecmax(abs(v(G2) - v(xlogic.lha_n))))
let srail = max(srail, vecmax(abs(v(G2) - v(xlogic.lla_n))))
let srail = max(srail, vecmax(abs(v(G2) - v(VDD))))
let srail = max(srail, vecmax(abs(v(G2) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.gab) - v(xlogic.ha))))
let srail = max(srail, vecmax(abs(v(xlogic.gab) - v(xlogic.la))))
let srail = max(srail, vecmax(abs(v(xlogic.gab) - v(xlogic.lha_n))))
let srail = max(srail, vecmax(abs(v(xlogic.gab) - v(xlogic.lla_n))))
let srail = max(srail, vecmax(abs(v(G1) - v(xlogic.gbb))))
let srail = max(srail, vecmax(abs(v(G1) - v(xlogic.hb))))
let srail = max(srail, vecmax(abs(v(G1) - v(xlogic.lb))))
let srail = max(srail, vecmax(abs(v(G1) - v(xlogic.lhb_n))))
let srail = max(srail, vecmax(abs(v(G1) - v(xlogic.llb_n))))
let srail = max(srail, vecmax(abs(v(G1) - v(VDD))))
let srail = max(srail, vecmax(abs(v(G1) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.gbb) - v(xlogic.hb))))
let srail = max(srail, vecmax(abs(v(xlogic.gbb) - v(xlogic.lb))))
let srail = max(srail, vecmax(abs(v(xlogic.gbb) - v(xlogic.lhb_n))))
let srail = max(srail, vecmax(abs(v(xlogic.gbb) - v(xlogic.llb_n))))
let srail = max(srail, vecmax(abs(v(xlogic.ha) - v(xlogic.hab))))
let srail = max(srail, vecmax(abs(v(xlogic.ha) - v(xlogic.nua_s0))))
let srail = max(srail, vecmax(abs(v(xlogic.ha) - v(xlogic.upab_r))))
let srail = max(srail, vecmax(abs(v(xlogic.ha) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.ha) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.hab) - v(xlogic.lha_n))))
let srail = max(srail, vecmax(abs(v(xlogic.hab) - v(xlogic.midab_r))))
let srail = max(srail, vecmax(abs(v(xlogic.hab) - v(xlogic.nma_s1))))
let srail = max(srail, vecmax(abs(v(xlogic.hab) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.hab) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.hb) - v(xlogic.hbb))))
let srail = max(srail, vecmax(abs(v(xlogic.hb) - v(xlogic.nub_s0))))
let srail = max(srail, vecmax(abs(v(xlogic.hb) - v(xlogic.upbb_r))))
let srail = max(srail, vecmax(abs(v(xlogic.hb) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.hb) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.hbb) - v(xlogic.lhb_n))))
let srail = max(srail, vecmax(abs(v(xlogic.hbb) - v(xlogic.midbb_r))))
let srail = max(srail, vecmax(abs(v(xlogic.hbb) - v(xlogic.nmb_s1))))
let srail = max(srail, vecmax(abs(v(xlogic.hbb) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.hbb) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.la) - v(xlogic.lab))))
let srail = max(srail, vecmax(abs(v(xlogic.la) - v(xlogic.midab_r))))
let srail = max(srail, vecmax(abs(v(xlogic.la) - v(xlogic.nma_s0))))
let srail = max(srail, vecmax(abs(v(xlogic.la) - v(xlogic.nma_s1))))
let srail = max(srail, vecmax(abs(v(xlogic.la) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.lab) - v(xlogic.lla_n))))
let srail = max(srail, vecmax(abs(v(xlogic.lab) - v(xlogic.nda_s0))))
let srail = max(srail, vecmax(abs(v(xlogic.lab) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.lab) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.lb) - v(xlogic.lbb))))
let srail = max(srail, vecmax(abs(v(xlogic.lb) - v(xlogic.midbb_r))))
let srail = max(srail, vecmax(abs(v(xlogic.lb) - v(xlogic.nmb_s0))))
let srail = max(srail, vecmax(abs(v(xlogic.lb) - v(xlogic.nmb_s1))))
let srail = max(srail, vecmax(abs(v(xlogic.lb) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.lbb) - v(xlogic.llb_n))))
let srail = max(srail, vecmax(abs(v(xlogic.lbb) - v(xlogic.ndb_s0))))
let srail = max(srail, vecmax(abs(v(xlogic.lbb) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.lbb) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.lha_n) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.lha_n) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.lhb_n) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.lhb_n) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.lla_n) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.lla_n) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.llb_n) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.llb_n) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.midab_r) - v(xlogic.mida_r))))
let srail = max(srail, vecmax(abs(v(xlogic.midab_r) - v(P2))))
let srail = max(srail, vecmax(abs(v(xlogic.midab_r) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.midab_r) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.midbb_r) - v(xlogic.midb_r))))
let srail = max(srail, vecmax(abs(v(xlogic.midbb_r) - v(P1))))
let srail = max(srail, vecmax(abs(v(xlogic.midbb_r) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.midbb_r) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.nda_s0) - v(P2))))
let srail = max(srail, vecmax(abs(v(xlogic.ndb_s0) - v(P1))))
let srail = max(srail, vecmax(abs(v(xlogic.nma_s0) - v(P2))))
let srail = max(srail, vecmax(abs(v(xlogic.nmb_s0) - v(P1))))
let srail = max(srail, vecmax(abs(v(xlogic.nua_s0) - v(P2))))
let srail = max(srail, vecmax(abs(v(xlogic.nub_s0) - v(P1))))
let srail = max(srail, vecmax(abs(v(P1) - v(xlogic.upbb_r))))
let srail = max(srail, vecmax(abs(v(P1) - v(VDD))))
let srail = max(srail, vecmax(abs(v(P2) - v(xlogic.upab_r))))
let srail = max(srail, vecmax(abs(v(P2) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.upab_r) - v(xlogic.upa_r))))
let srail = max(srail, vecmax(abs(v(xlogic.upab_r) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.upab_r) - 0)))
let srail = max(srail, vecmax(abs(v(xlogic.upbb_r) - v(xlogic.upb_r))))
let srail = max(srail, vecmax(abs(v(xlogic.upbb_r) - v(VDD))))
let srail = max(srail, vecmax(abs(v(xlogic.upbb_r) - 0)))
let stress_max_v = max(max(sboost, srail), sswitch)
let stress_boost_v = sboost
let stress_rail_v = srail
let stress_switch_v = sswitch
echo "stress_max_v = $&stress_max_v"
echo "stress_boost_v = $&stress_boost_v"
echo "stress_rail_v = $&stress_rail_v"
echo "stress_switch_v = $&stress_switch_v"

* ------------------------------------------------------------------------------
* Switch on-resistance with the NMOS gates at the lowest settled VB
* ------------------------------------------------------------------------------

alter vgt dc = $&vbmin
dc vlev 0.3 1.3 0.01
let lev = v(LEV)

* The sweep starts from the PD operating point, which gives the settled
* power-down current of the cell
let pd_current_ua = abs(i(vmeter)[0]) * 1e6
echo "pd_current_ua = $&pd_current_ua"
let rin  = 0.01 / abs(i(vtin))
let rtop = 0.01 / abs(i(vttop))
let rcf  = 0.01 / abs(i(vtcf))
let rdp  = 0.01 / abs(i(vtdp))
let rdm  = 0.01 / abs(i(vtdm))
let rdn  = 0.01 / abs(i(vtdn))
let rcm  = 0.01 / abs(i(vtcm))
let req  = 0.01 / abs(i(vteq))
let ron_max_input_ohm     = vecmax(rin  * (lev ge 0.595) * (lev le 1.205))
let ron_max_top_ohm       = vecmax(rtop * (lev ge 0.845) * (lev le 0.955))
let ron_max_cf_ohm        = vecmax(rcf  * (lev ge 0.545) * (lev le 1.255))
let ron_max_dac_vrefp_ohm = vecmax(rdp  * (lev ge 1.195) * (lev le 1.205))
let ron_max_dac_mid_ohm   = vecmax(rdm  * (lev ge 0.895) * (lev le 0.905))
let ron_max_dac_vrefn_ohm = vecmax(rdn  * (lev ge 0.595) * (lev le 0.605))
let ron_max_cmfb_ohm      = vecmax(rcm  * (lev ge 0.545) * (lev le 1.255))
let ron_max_equalizer_ohm = vecmax(req  * (lev ge 0.845) * (lev le 0.955))
echo "ron_max_input_ohm = $&ron_max_input_ohm"
echo "ron_max_top_ohm = $&ron_max_top_ohm"
echo "ron_max_cf_ohm = $&ron_max_cf_ohm"
echo "ron_max_dac_vrefp_ohm = $&ron_max_dac_vrefp_ohm"
echo "ron_max_dac_mid_ohm = $&ron_max_dac_mid_ohm"
echo "ron_max_dac_vrefn_ohm = $&ron_max_dac_vrefn_ohm"
echo "ron_max_cmfb_ohm = $&ron_max_cmfb_ohm"
echo "ron_max_equalizer_ohm = $&ron_max_equalizer_ohm"

* ------------------------------------------------------------------------------
* Regulator loop gain from the closed loop: the error amplifier sees only
* VREFP - FB, so FB / VREFP = T / (1 + T) and T = H / (1 - H)
* ------------------------------------------------------------------------------

alter vpump dc = $pumpmean
alter rlac 15k
ac dec 20 1k 1g
let h     = v(xac.fb) / v(VREFPAC)
let loop  = h / (1 - h)
let gain  = abs(loop)
let phase = cph(loop)
let fc = -1
meas ac fc when gain=1 fall=1 > /dev/null
meas ac pc find phase at=$&fc > /dev/null
let margin = 180 + pc
if fc < 0
  let margin = 0
end
echo "loop at full switching load: crossover $&fc Hz, margin $&margin deg"
set loaded = "$&margin"

alter rlac 1e9
ac dec 20 1k 1g
let h     = v(xac.fb) / v(VREFPAC)
let loop  = h / (1 - h)
let gain  = abs(loop)
let phase = cph(loop)
let fc = -1
meas ac fc when gain=1 fall=1 > /dev/null
meas ac pc find phase at=$&fc > /dev/null
let margin = 180 + pc
if fc < 0
  let margin = 0
end
echo "loop at divider load only: crossover $&fc Hz, margin $&margin deg"
let pm_regulator_deg = min(margin, $loaded)
echo "pm_regulator_deg = $&pm_regulator_deg"

if $okflag = 0
  echo "error: a measurement did not run"
end

* CPU record for the simulation-time table
rusage time
.endc

.end

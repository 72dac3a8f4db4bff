* Snepa wake bench: power-down release to settled codes, floating nodes at VSS then VDD

* ------------------------------------------------------------------------------
* wake.sp  -  Whole converter, DC input, two starting states
* ------------------------------------------------------------------------------

.include $ROOT/spice/stage.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/snepa_analog.spice
.include $ROOT/spice/snepa.spice

* ---- Supply and references ---------------------------------------------------
vsupply vdd_src  0 {vdd}
rsupply vdd_src  vdd 0.2
vrefp   refp_src 0 1.2
rrefp   refp_src refp 50
vrefn   refn_src 0 0.6
rrefn   refn_src refn 50
vcm     cm_src   0 0.9
rcm     cm_src   cm 50

* ---- Clock, and PD released at 30 ns (CLK low) and at 722 ns (CLK high) -----
vclk    clk_src  0 pulse(0 {vdd} 1n 100p 100p 8.2333n 16.6667n)
rclk    clk_src  clk 50
vpd     pd_src   0 pwl(0 {vdd} 29.5n {vdd} 30.5n 0 669.5n 0 670.5n {vdd}
+                      721.5n {vdd} 722.5n 0)
rpd     pd_src   pd 1k

* ---- Input at mid-bin of code 43 ---------------------------------------------
vinp    inp_src  0 1.00781
vinn    inn_src  0 0.79219
rinp    inp_src  inp 50
rinn    inn_src  inn 50

xdut vdd 0 inp inn refp refn cm clk pd d0 d1 d2 d3 d4 d5 snepa

* ------------------------------------------------------------------------------
* Starting states
* ------------------------------------------------------------------------------
* The record starts with the nets that PD leaves floating where leakage holds
* them after a long power-down, as fractions of VDD measured at ff, 85 C
* (doc/design/converter.md section 7). During the second power-down,
* bench-only switches pull them to VDD from 690 to 710 ns and then open,
* because a second run after reset cannot restart the Icarus co-simulation.
* stage 1
.ic v(xdut.xanalog.r1p)={vdd} v(xdut.xanalog.r1n)={vdd} v(xdut.xanalog.xstage1.xcore.sump)={0.498 * vdd}
.ic v(xdut.xanalog.xstage1.xcore.sumn)={0.498 * vdd} v(xdut.xanalog.xstage1.xcore.top_ap)={0.629 * vdd} v(xdut.xanalog.xstage1.xcore.top_an)={0.629 * vdd}
.ic v(xdut.xanalog.xstage1.xcore.top_bp)={0.629 * vdd} v(xdut.xanalog.xstage1.xcore.top_bn)={0.629 * vdd} v(xdut.xanalog.xstage1.xcore.cs_ap)={0.637 * vdd}
.ic v(xdut.xanalog.xstage1.xcore.cs_an)={0.637 * vdd} v(xdut.xanalog.xstage1.xcore.cs_bp)={0.637 * vdd} v(xdut.xanalog.xstage1.xcore.cs_bn)={0.637 * vdd}
.ic v(xdut.xanalog.xstage1.xcore.cf_ap)={0.935 * vdd} v(xdut.xanalog.xstage1.xcore.cf_an)={0.922 * vdd} v(xdut.xanalog.xstage1.xcore.cf_bp)={0.935 * vdd}
.ic v(xdut.xanalog.xstage1.xcore.cf_bn)={0.922 * vdd} v(xdut.xanalog.xstage1.xcore.cmo_ap)={0.937 * vdd} v(xdut.xanalog.xstage1.xcore.cmo_an)={0.937 * vdd}
.ic v(xdut.xanalog.xstage1.xcore.cmo_bp)={0.937 * vdd} v(xdut.xanalog.xstage1.xcore.cmo_bn)={0.937 * vdd} v(xdut.xanalog.xstage1.xcore.cmc_ap)={vdd}
.ic v(xdut.xanalog.xstage1.xcore.cmc_an)={vdd} v(xdut.xanalog.xstage1.xcore.cmc_bp)={vdd} v(xdut.xanalog.xstage1.xcore.cmc_bn)={vdd}
.ic v(xdut.xanalog.xstage1.xcore.cmfb)={vdd} v(xdut.xanalog.xstage1.xcore.s1p)=0 v(xdut.xanalog.xstage1.xcore.s1n)=0
* stage 2
.ic v(xdut.xanalog.r2p)={vdd} v(xdut.xanalog.r2n)={vdd} v(xdut.xanalog.xstage2.xcore.sump)={0.498 * vdd}
.ic v(xdut.xanalog.xstage2.xcore.sumn)={0.498 * vdd} v(xdut.xanalog.xstage2.xcore.top_ap)={0.629 * vdd} v(xdut.xanalog.xstage2.xcore.top_an)={0.629 * vdd}
.ic v(xdut.xanalog.xstage2.xcore.top_bp)={0.629 * vdd} v(xdut.xanalog.xstage2.xcore.top_bn)={0.629 * vdd} v(xdut.xanalog.xstage2.xcore.cs_ap)={0.918 * vdd}
.ic v(xdut.xanalog.xstage2.xcore.cs_an)={0.918 * vdd} v(xdut.xanalog.xstage2.xcore.cs_bp)={0.918 * vdd} v(xdut.xanalog.xstage2.xcore.cs_bn)={0.918 * vdd}
.ic v(xdut.xanalog.xstage2.xcore.cf_ap)={vdd} v(xdut.xanalog.xstage2.xcore.cf_an)={vdd} v(xdut.xanalog.xstage2.xcore.cf_bp)={vdd}
.ic v(xdut.xanalog.xstage2.xcore.cf_bn)={vdd} v(xdut.xanalog.xstage2.xcore.cmo_ap)={0.937 * vdd} v(xdut.xanalog.xstage2.xcore.cmo_an)={0.937 * vdd}
.ic v(xdut.xanalog.xstage2.xcore.cmo_bp)={0.937 * vdd} v(xdut.xanalog.xstage2.xcore.cmo_bn)={0.937 * vdd} v(xdut.xanalog.xstage2.xcore.cmc_ap)={vdd}
.ic v(xdut.xanalog.xstage2.xcore.cmc_an)={vdd} v(xdut.xanalog.xstage2.xcore.cmc_bp)={vdd} v(xdut.xanalog.xstage2.xcore.cmc_bn)={vdd}
.ic v(xdut.xanalog.xstage2.xcore.cmfb)={vdd} v(xdut.xanalog.xstage2.xcore.s1p)=0 v(xdut.xanalog.xstage2.xcore.s1n)=0
* stage 3
.ic v(xdut.xanalog.r3p)={vdd} v(xdut.xanalog.r3n)={vdd} v(xdut.xanalog.xstage3.xcore.sump)={0.478 * vdd}
.ic v(xdut.xanalog.xstage3.xcore.sumn)={0.478 * vdd} v(xdut.xanalog.xstage3.xcore.top_ap)={0.570 * vdd} v(xdut.xanalog.xstage3.xcore.top_an)={0.570 * vdd}
.ic v(xdut.xanalog.xstage3.xcore.top_bp)={0.570 * vdd} v(xdut.xanalog.xstage3.xcore.top_bn)={0.570 * vdd} v(xdut.xanalog.xstage3.xcore.cs_ap)={0.914 * vdd}
.ic v(xdut.xanalog.xstage3.xcore.cs_an)={0.914 * vdd} v(xdut.xanalog.xstage3.xcore.cs_bp)={0.914 * vdd} v(xdut.xanalog.xstage3.xcore.cs_bn)={0.914 * vdd}
.ic v(xdut.xanalog.xstage3.xcore.cf_ap)={vdd} v(xdut.xanalog.xstage3.xcore.cf_an)={vdd} v(xdut.xanalog.xstage3.xcore.cf_bp)={vdd}
.ic v(xdut.xanalog.xstage3.xcore.cf_bn)={vdd} v(xdut.xanalog.xstage3.xcore.cmo_ap)={0.937 * vdd} v(xdut.xanalog.xstage3.xcore.cmo_an)={0.937 * vdd}
.ic v(xdut.xanalog.xstage3.xcore.cmo_bp)={0.937 * vdd} v(xdut.xanalog.xstage3.xcore.cmo_bn)={0.937 * vdd} v(xdut.xanalog.xstage3.xcore.cmc_ap)={vdd}
.ic v(xdut.xanalog.xstage3.xcore.cmc_an)={vdd} v(xdut.xanalog.xstage3.xcore.cmc_bp)={vdd} v(xdut.xanalog.xstage3.xcore.cmc_bn)={vdd}
.ic v(xdut.xanalog.xstage3.xcore.cmfb)={vdd} v(xdut.xanalog.xstage3.xcore.s1p)=0 v(xdut.xanalog.xstage3.xcore.s1n)=0
* stage 4
.ic v(xdut.xanalog.r4p)={vdd} v(xdut.xanalog.r4n)={vdd} v(xdut.xanalog.xstage4.xcore.sump)={0.478 * vdd}
.ic v(xdut.xanalog.xstage4.xcore.sumn)={0.478 * vdd} v(xdut.xanalog.xstage4.xcore.top_ap)={0.570 * vdd} v(xdut.xanalog.xstage4.xcore.top_an)={0.570 * vdd}
.ic v(xdut.xanalog.xstage4.xcore.top_bp)={0.570 * vdd} v(xdut.xanalog.xstage4.xcore.top_bn)={0.570 * vdd} v(xdut.xanalog.xstage4.xcore.cs_ap)={0.914 * vdd}
.ic v(xdut.xanalog.xstage4.xcore.cs_an)={0.914 * vdd} v(xdut.xanalog.xstage4.xcore.cs_bp)={0.914 * vdd} v(xdut.xanalog.xstage4.xcore.cs_bn)={0.914 * vdd}
.ic v(xdut.xanalog.xstage4.xcore.cf_ap)={vdd} v(xdut.xanalog.xstage4.xcore.cf_an)={vdd} v(xdut.xanalog.xstage4.xcore.cf_bp)={vdd}
.ic v(xdut.xanalog.xstage4.xcore.cf_bn)={vdd} v(xdut.xanalog.xstage4.xcore.cmo_ap)={0.937 * vdd} v(xdut.xanalog.xstage4.xcore.cmo_an)={0.937 * vdd}
.ic v(xdut.xanalog.xstage4.xcore.cmo_bp)={0.937 * vdd} v(xdut.xanalog.xstage4.xcore.cmo_bn)={0.937 * vdd} v(xdut.xanalog.xstage4.xcore.cmc_ap)={vdd}
.ic v(xdut.xanalog.xstage4.xcore.cmc_an)={vdd} v(xdut.xanalog.xstage4.xcore.cmc_bp)={vdd} v(xdut.xanalog.xstage4.xcore.cmc_bn)={vdd}
.ic v(xdut.xanalog.xstage4.xcore.cmfb)={vdd} v(xdut.xanalog.xstage4.xcore.s1p)=0 v(xdut.xanalog.xstage4.xcore.s1n)=0

* stage 1
sforce1   xdut.xanalog.r1p                     rail force 0 bench_switch
sforce2   xdut.xanalog.r1n                     rail force 0 bench_switch
sforce3   xdut.xanalog.xstage1.xcore.sump      rail force 0 bench_switch
sforce4   xdut.xanalog.xstage1.xcore.sumn      rail force 0 bench_switch
sforce5   xdut.xanalog.xstage1.xcore.top_ap    rail force 0 bench_switch
sforce6   xdut.xanalog.xstage1.xcore.top_an    rail force 0 bench_switch
sforce7   xdut.xanalog.xstage1.xcore.top_bp    rail force 0 bench_switch
sforce8   xdut.xanalog.xstage1.xcore.top_bn    rail force 0 bench_switch
sforce9   xdut.xanalog.xstage1.xcore.cs_ap     rail force 0 bench_switch
sforce10  xdut.xanalog.xstage1.xcore.cs_an     rail force 0 bench_switch
sforce11  xdut.xanalog.xstage1.xcore.cs_bp     rail force 0 bench_switch
sforce12  xdut.xanalog.xstage1.xcore.cs_bn     rail force 0 bench_switch
sforce13  xdut.xanalog.xstage1.xcore.cf_ap     rail force 0 bench_switch
sforce14  xdut.xanalog.xstage1.xcore.cf_an     rail force 0 bench_switch
sforce15  xdut.xanalog.xstage1.xcore.cf_bp     rail force 0 bench_switch
sforce16  xdut.xanalog.xstage1.xcore.cf_bn     rail force 0 bench_switch
sforce17  xdut.xanalog.xstage1.xcore.cmo_ap    rail force 0 bench_switch
sforce18  xdut.xanalog.xstage1.xcore.cmo_an    rail force 0 bench_switch
sforce19  xdut.xanalog.xstage1.xcore.cmo_bp    rail force 0 bench_switch
sforce20  xdut.xanalog.xstage1.xcore.cmo_bn    rail force 0 bench_switch
sforce21  xdut.xanalog.xstage1.xcore.cmc_ap    rail force 0 bench_switch
sforce22  xdut.xanalog.xstage1.xcore.cmc_an    rail force 0 bench_switch
sforce23  xdut.xanalog.xstage1.xcore.cmc_bp    rail force 0 bench_switch
sforce24  xdut.xanalog.xstage1.xcore.cmc_bn    rail force 0 bench_switch
sforce25  xdut.xanalog.xstage1.xcore.cmfb      rail force 0 bench_switch
sforce26  xdut.xanalog.xstage1.xcore.s1p       rail force 0 bench_switch
sforce27  xdut.xanalog.xstage1.xcore.s1n       rail force 0 bench_switch
* stage 2
sforce28  xdut.xanalog.r2p                     rail force 0 bench_switch
sforce29  xdut.xanalog.r2n                     rail force 0 bench_switch
sforce30  xdut.xanalog.xstage2.xcore.sump      rail force 0 bench_switch
sforce31  xdut.xanalog.xstage2.xcore.sumn      rail force 0 bench_switch
sforce32  xdut.xanalog.xstage2.xcore.top_ap    rail force 0 bench_switch
sforce33  xdut.xanalog.xstage2.xcore.top_an    rail force 0 bench_switch
sforce34  xdut.xanalog.xstage2.xcore.top_bp    rail force 0 bench_switch
sforce35  xdut.xanalog.xstage2.xcore.top_bn    rail force 0 bench_switch
sforce36  xdut.xanalog.xstage2.xcore.cs_ap     rail force 0 bench_switch
sforce37  xdut.xanalog.xstage2.xcore.cs_an     rail force 0 bench_switch
sforce38  xdut.xanalog.xstage2.xcore.cs_bp     rail force 0 bench_switch
sforce39  xdut.xanalog.xstage2.xcore.cs_bn     rail force 0 bench_switch
sforce40  xdut.xanalog.xstage2.xcore.cf_ap     rail force 0 bench_switch
sforce41  xdut.xanalog.xstage2.xcore.cf_an     rail force 0 bench_switch
sforce42  xdut.xanalog.xstage2.xcore.cf_bp     rail force 0 bench_switch
sforce43  xdut.xanalog.xstage2.xcore.cf_bn     rail force 0 bench_switch
sforce44  xdut.xanalog.xstage2.xcore.cmo_ap    rail force 0 bench_switch
sforce45  xdut.xanalog.xstage2.xcore.cmo_an    rail force 0 bench_switch
sforce46  xdut.xanalog.xstage2.xcore.cmo_bp    rail force 0 bench_switch
sforce47  xdut.xanalog.xstage2.xcore.cmo_bn    rail force 0 bench_switch
sforce48  xdut.xanalog.xstage2.xcore.cmc_ap    rail force 0 bench_switch
sforce49  xdut.xanalog.xstage2.xcore.cmc_an    rail force 0 bench_switch
sforce50  xdut.xanalog.xstage2.xcore.cmc_bp    rail force 0 bench_switch
sforce51  xdut.xanalog.xstage2.xcore.cmc_bn    rail force 0 bench_switch
sforce52  xdut.xanalog.xstage2.xcore.cmfb      rail force 0 bench_switch
sforce53  xdut.xanalog.xstage2.xcore.s1p       rail force 0 bench_switch
sforce54  xdut.xanalog.xstage2.xcore.s1n       rail force 0 bench_switch
* stage 3
sforce55  xdut.xanalog.r3p                     rail force 0 bench_switch
sforce56  xdut.xanalog.r3n                     rail force 0 bench_switch
sforce57  xdut.xanalog.xstage3.xcore.sump      rail force 0 bench_switch
sforce58  xdut.xanalog.xstage3.xcore.sumn      rail force 0 bench_switch
sforce59  xdut.xanalog.xstage3.xcore.top_ap    rail force 0 bench_switch
sforce60  xdut.xanalog.xstage3.xcore.top_an    rail force 0 bench_switch
sforce61  xdut.xanalog.xstage3.xcore.top_bp    rail force 0 bench_switch
sforce62  xdut.xanalog.xstage3.xcore.top_bn    rail force 0 bench_switch
sforce63  xdut.xanalog.xstage3.xcore.cs_ap     rail force 0 bench_switch
sforce64  xdut.xanalog.xstage3.xcore.cs_an     rail force 0 bench_switch
sforce65  xdut.xanalog.xstage3.xcore.cs_bp     rail force 0 bench_switch
sforce66  xdut.xanalog.xstage3.xcore.cs_bn     rail force 0 bench_switch
sforce67  xdut.xanalog.xstage3.xcore.cf_ap     rail force 0 bench_switch
sforce68  xdut.xanalog.xstage3.xcore.cf_an     rail force 0 bench_switch
sforce69  xdut.xanalog.xstage3.xcore.cf_bp     rail force 0 bench_switch
sforce70  xdut.xanalog.xstage3.xcore.cf_bn     rail force 0 bench_switch
sforce71  xdut.xanalog.xstage3.xcore.cmo_ap    rail force 0 bench_switch
sforce72  xdut.xanalog.xstage3.xcore.cmo_an    rail force 0 bench_switch
sforce73  xdut.xanalog.xstage3.xcore.cmo_bp    rail force 0 bench_switch
sforce74  xdut.xanalog.xstage3.xcore.cmo_bn    rail force 0 bench_switch
sforce75  xdut.xanalog.xstage3.xcore.cmc_ap    rail force 0 bench_switch
sforce76  xdut.xanalog.xstage3.xcore.cmc_an    rail force 0 bench_switch
sforce77  xdut.xanalog.xstage3.xcore.cmc_bp    rail force 0 bench_switch
sforce78  xdut.xanalog.xstage3.xcore.cmc_bn    rail force 0 bench_switch
sforce79  xdut.xanalog.xstage3.xcore.cmfb      rail force 0 bench_switch
sforce80  xdut.xanalog.xstage3.xcore.s1p       rail force 0 bench_switch
sforce81  xdut.xanalog.xstage3.xcore.s1n       rail force 0 bench_switch
* stage 4
sforce82  xdut.xanalog.r4p                     rail force 0 bench_switch
sforce83  xdut.xanalog.r4n                     rail force 0 bench_switch
sforce84  xdut.xanalog.xstage4.xcore.sump      rail force 0 bench_switch
sforce85  xdut.xanalog.xstage4.xcore.sumn      rail force 0 bench_switch
sforce86  xdut.xanalog.xstage4.xcore.top_ap    rail force 0 bench_switch
sforce87  xdut.xanalog.xstage4.xcore.top_an    rail force 0 bench_switch
sforce88  xdut.xanalog.xstage4.xcore.top_bp    rail force 0 bench_switch
sforce89  xdut.xanalog.xstage4.xcore.top_bn    rail force 0 bench_switch
sforce90  xdut.xanalog.xstage4.xcore.cs_ap     rail force 0 bench_switch
sforce91  xdut.xanalog.xstage4.xcore.cs_an     rail force 0 bench_switch
sforce92  xdut.xanalog.xstage4.xcore.cs_bp     rail force 0 bench_switch
sforce93  xdut.xanalog.xstage4.xcore.cs_bn     rail force 0 bench_switch
sforce94  xdut.xanalog.xstage4.xcore.cf_ap     rail force 0 bench_switch
sforce95  xdut.xanalog.xstage4.xcore.cf_an     rail force 0 bench_switch
sforce96  xdut.xanalog.xstage4.xcore.cf_bp     rail force 0 bench_switch
sforce97  xdut.xanalog.xstage4.xcore.cf_bn     rail force 0 bench_switch
sforce98  xdut.xanalog.xstage4.xcore.cmo_ap    rail force 0 bench_switch
sforce99  xdut.xanalog.xstage4.xcore.cmo_an    rail force 0 bench_switch
sforce100 xdut.xanalog.xstage4.xcore.cmo_bp    rail force 0 bench_switch
sforce101 xdut.xanalog.xstage4.xcore.cmo_bn    rail force 0 bench_switch
sforce102 xdut.xanalog.xstage4.xcore.cmc_ap    rail force 0 bench_switch
sforce103 xdut.xanalog.xstage4.xcore.cmc_an    rail force 0 bench_switch
sforce104 xdut.xanalog.xstage4.xcore.cmc_bp    rail force 0 bench_switch
sforce105 xdut.xanalog.xstage4.xcore.cmc_bn    rail force 0 bench_switch
sforce106 xdut.xanalog.xstage4.xcore.cmfb      rail force 0 bench_switch
sforce107 xdut.xanalog.xstage4.xcore.s1p       rail force 0 bench_switch
sforce108 xdut.xanalog.xstage4.xcore.s1n       rail force 0 bench_switch

vrail   rail     0 {vdd}
vforce  force    0 pwl(0 0 690n 0 690.5n {vdd} 709.5n {vdd} 710n 0)
.model bench_switch sw(vt={vdd / 2} vh=0.1 ron=100 roff=1e15)

.tran 0.5n 1372n uic
.save v(clk) v(inp) v(inn) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)

.control
set num_threads=1
set xtrtol=7
run
let vin = v(inp) - v(inn)
let clk = v(clk)
let pd = v(pd)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.txt clk vin pd d0 d1 d2 d3 d4 d5

* CPU record for the simulation-time table
rusage time
.endc

.end

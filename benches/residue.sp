* Snepa residue bench: stage-1 residue as stage 2 holds it, both paths

* ------------------------------------------------------------------------------
* residue.sp  -  Clock generator, boost, stage 1 and its stage-2 load
* ------------------------------------------------------------------------------

.include $ROOT/spice/stage.spice

* ---- Supply and references ---------------------------------------------------
vsupply vdd_src  0 {vdd}
rsupply vdd_src  vdd 0.2
vrefp   refp_src 0 1.2
rrefp   refp_src refp 50
vrefn   refn_src 0 0.6
rrefn   refn_src refn 50
vcm     cm_src   0 0.9
rcm     cm_src   cm 50

* ---- Clock and power-down ----------------------------------------------------
vclk    clk_src  0 pulse(0 {vdd} 1n 100p 100p 8.2333n 16.6667n)
rclk    clk_src  clk 50
vpd     pd_src   0 0
rpd     pd_src   pd 1k

* ---- Input ---------------------------------------------------------------------
* Held levels, one per sample, change mid-period: four warm-up samples,
* full-scale alternation, then d = 1 residues after full-scale ones on both
* paths. From 292.4 ns a 29 MHz sine of 0.58 V whose zero crossing falls on
* the sampling edge at 384.3 ns, so the ten sine samples sit within 30
* degrees of a zero crossing, where tracking delay shows most.
.param tsine = 292.4n
.param tzero = 384.7n
.param fsine = 29e6
binput vd_src 0 v = time < tsine ? pwl(time,
+ 0.000n, 0.590, 9.067n, 0.590, 9.567n, -0.590, 25.733n, -0.590,
+ 26.233n, 0.590, 42.400n, 0.590, 42.900n, -0.590, 59.067n, -0.590,
+ 59.567n, 0.590, 75.733n, 0.590, 76.233n, -0.590, 92.400n, -0.590,
+ 92.900n, 0.590, 109.067n, 0.590, 109.567n, -0.590, 125.734n, -0.590,
+ 126.234n, 0.590, 142.400n, 0.590, 142.900n, -0.590, 159.067n, -0.590,
+ 159.567n, 0.120, 175.734n, 0.120, 176.234n, -0.590, 192.400n, -0.590,
+ 192.900n, -0.120, 209.067n, -0.120, 209.567n, 0.590, 225.734n, 0.590,
+ 226.234n, 0.450, 242.400n, 0.450, 242.900n, -0.120, 259.067n, -0.120,
+ 259.567n, -0.450, 275.734n, -0.450, 276.234n, 0.120, 300.000n, 0.120)
+ : 0.58 * sin(2 * pi * fsine * (time - tzero))
binp    inp_src  0 v = 0.9 + v(vd_src) / 2
binn    inn_src  0 v = 0.9 - v(vd_src) / 2
rinp    inp_src  inp 50
rinn    inn_src  inn 50

* ---- Blocks --------------------------------------------------------------------
xbias   vdd 0 pd ib1 ib2 ib3 ib4 ib5 bias
xclocks vdd 0 clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb g1 g2 strobe1 strobe2 dclk clockgen
xboost  vdd 0 refp pd ib5 p1 p1b p2 p2b p1e p1eb p2e p2eb
+       vb p1h p1bh p2h p2bh p1eh p2eh p1br p2br p1ebr p2ebr boost
xladder vdd 0 refp refn pd t2 t3 t4 t5 t6 ladder
xstage1 vdd 0 vb inp inn r1p r1n refp refn cm ib1
+       p1h p1br p2h p2br p1eh p1ebr p2eh p2ebr p1bh p2bh p1 p2
+       g2 g1 strobe1 t5 t3 d1h d1l pd stage
xstage2 vdd 0 vb r1p r1n r2p r2n refp refn cm ib2
+       p2h p2br p1h p1br p2eh p2ebr p1eh p1ebr p2bh p1bh p2 p1
+       g1 g2 strobe2 t5 t3 d2h d2l pd stage

* ---- Loads of the unused bias outputs and wire estimates ---------------------
* Stages 3 and 4 load the boosted nets in the converter. Here each boosted
* net carries its share of them as wire and gate estimate.
xload3  vdd ib3 pload
xload4  vdd ib4 pload
Cw_r1p  r1p  0 5f
Cw_r1n  r1n  0 5f
Cw_p1h  p1h  0 150f
Cw_p2h  p2h  0 150f
Cw_p1eh p1eh 0 60f
Cw_p2eh p2eh 0 60f
Cw_p1br p1br 0 200f
Cw_p2br p2br 0 200f
Cw_p1ebr p1ebr 0 80f
Cw_p2ebr p2ebr 0 80f
Cw_p1bh p1bh 0 50f
Cw_p2bh p2bh 0 50f
* STROBE2 also strobes seven comparators of stages 3 and 4 and the flash
Cw_strobe1 strobe1 0 20f
Cw_strobe2 strobe2 0 250f
Cw_p1   p1   0 40f
Cw_p2   p2   0 40f

.subckt pload VDD IBIAS
xdiode IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends pload

* The boosted rail starts regulated, as after a wake-up, so that the first
* samples are taken with the switches at their running drive.
.ic v(vb)=2.2 v(xboost.vpump)=3.0

.tran 50p 471n
.save v(clk) v(vd_src) v(r1p) v(r1n) v(p1h) v(p2h) v(p1eh) v(p2eh) v(d1h) v(d1l) v(vb)
+ v(p1ebr) v(p2ebr) v(cm)
+ v(xstage1.xcore.cs_ap) v(xstage1.xcore.cf_ap) v(xstage1.xcore.top_ap)
+ v(xstage1.xcore.cs_an) v(xstage1.xcore.cf_an) v(xstage1.xcore.top_an)
+ v(xstage1.xcore.cs_bp) v(xstage1.xcore.cf_bp) v(xstage1.xcore.top_bp)
+ v(xstage1.xcore.cs_bn) v(xstage1.xcore.cf_bn) v(xstage1.xcore.top_bn)
+ v(xstage2.xcore.cs_ap) v(xstage2.xcore.cf_ap) v(xstage2.xcore.top_ap)
+ v(xstage2.xcore.cs_an) v(xstage2.xcore.cf_an) v(xstage2.xcore.top_an)
+ v(xstage2.xcore.cs_bp) v(xstage2.xcore.cf_bp) v(xstage2.xcore.top_bp)
+ v(xstage2.xcore.cs_bn) v(xstage2.xcore.cf_bn) v(xstage2.xcore.top_bn)

.control
set num_threads=1
run

* Voltage held across Cs and Cf of each path, differential
let helda = (v(xstage1.xcore.cs_ap) + v(xstage1.xcore.cf_ap)) / 2 - v(xstage1.xcore.top_ap)
+ - (v(xstage1.xcore.cs_an) + v(xstage1.xcore.cf_an)) / 2 + v(xstage1.xcore.top_an)
let heldb = (v(xstage1.xcore.cs_bp) + v(xstage1.xcore.cf_bp)) / 2 - v(xstage1.xcore.top_bp)
+ - (v(xstage1.xcore.cs_bn) + v(xstage1.xcore.cf_bn)) / 2 + v(xstage1.xcore.top_bn)

* The same in stage 2, whose path A holds stage 1's path A residue
let held2a = (v(xstage2.xcore.cs_ap) + v(xstage2.xcore.cf_ap)) / 2 - v(xstage2.xcore.top_ap)
+ - (v(xstage2.xcore.cs_an) + v(xstage2.xcore.cf_an)) / 2 + v(xstage2.xcore.top_an)
let held2b = (v(xstage2.xcore.cs_bp) + v(xstage2.xcore.cf_bp)) / 2 - v(xstage2.xcore.top_bp)
+ - (v(xstage2.xcore.cs_bn) + v(xstage2.xcore.cf_bn)) / 2 + v(xstage2.xcore.top_bn)

* Top plates of both stages, common mode
let topa = (v(xstage1.xcore.top_ap) + v(xstage1.xcore.top_an)) / 2
let topb = (v(xstage1.xcore.top_bp) + v(xstage1.xcore.top_bn)) / 2
let top2a = (v(xstage2.xcore.top_ap) + v(xstage2.xcore.top_an)) / 2
let top2b = (v(xstage2.xcore.top_bp) + v(xstage2.xcore.top_bn)) / 2
let vcm = v(cm)
let vin = v(vd_src)
let res = v(r1p) - v(r1n)
let clk = v(clk)
let p1h = v(p1h)
let p2h = v(p2h)
let p1eh = v(p1eh)
let p2eh = v(p2eh)
let dh = v(d1h)
let dl = v(d1l)
let p1ebr = v(p1ebr)
let p2ebr = v(p2ebr)
let vb = v(vb)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata residue.txt clk vin res helda heldb held2a held2b p1h p2h p1eh p2eh
+ p1ebr p2ebr vb topa topb top2a top2b vcm dh dl

* CPU record for the simulation-time table
rusage time
.endc

.end

* Snepa residue bench: stage-1 residue at the end of amplification, both paths

* ------------------------------------------------------------------------------
* residue.sp  -  Clock generator, stage 1 and its stage-2 load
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

* ---- Input: +-0.59 V alternating, phase flipped at edge 12 -------------------
* Each path sees both signs, and every amplification swings the opamp
* output across nearly the whole residue range.
vinp inp_src 0 pwl(0.000n 1.1950 9.133n 1.1950 9.633n 0.6050 25.800n 0.6050
+ 26.300n 1.1950 42.467n 1.1950 42.967n 0.6050 59.133n 0.6050
+ 59.633n 1.1950 75.800n 1.1950 76.300n 0.6050 92.467n 0.6050
+ 92.967n 1.1950 109.134n 1.1950 109.634n 0.6050 125.800n 0.6050
+ 126.300n 1.1950 142.467n 1.1950 142.967n 0.6050 159.134n 0.6050
+ 159.634n 1.1950 175.800n 1.1950 176.300n 0.6050 209.134n 0.6050
+ 209.634n 1.1950 225.800n 1.1950 226.300n 0.6050 242.467n 0.6050
+ 242.967n 1.1950 259.134n 1.1950 259.634n 0.6050 275.801n 0.6050
+ 276.301n 1.1950 292.467n 1.1950 292.967n 0.6050 309.134n 0.6050
+ 309.634n 1.1950 325.801n 1.1950 326.301n 0.6050 342.467n 0.6050
+ 342.967n 1.1950)
vinn inn_src 0 pwl(0.000n 0.6050 9.133n 0.6050 9.633n 1.1950 25.800n 1.1950
+ 26.300n 0.6050 42.467n 0.6050 42.967n 1.1950 59.133n 1.1950
+ 59.633n 0.6050 75.800n 0.6050 76.300n 1.1950 92.467n 1.1950
+ 92.967n 0.6050 109.134n 0.6050 109.634n 1.1950 125.800n 1.1950
+ 126.300n 0.6050 142.467n 0.6050 142.967n 1.1950 159.134n 1.1950
+ 159.634n 0.6050 175.800n 0.6050 176.300n 1.1950 209.134n 1.1950
+ 209.634n 0.6050 225.800n 0.6050 226.300n 1.1950 242.467n 1.1950
+ 242.967n 0.6050 259.134n 0.6050 259.634n 1.1950 275.801n 1.1950
+ 276.301n 0.6050 292.467n 0.6050 292.967n 1.1950 309.134n 1.1950
+ 309.634n 0.6050 325.801n 0.6050 326.301n 1.1950 342.467n 1.1950
+ 342.967n 0.6050)
rinp    inp_src  inp 50
rinn    inn_src  inn 50

* ---- Blocks --------------------------------------------------------------------
xbias   vdd 0 pd ib1 ib2 ib3 ib4 bias
xclocks vdd 0 clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb g1 g2 strobe dclk clockgen
xladder vdd 0 refp refn pd t2 t3 t4 t5 t6 ladder
xstage1 vdd 0 inp inn r1p r1n refp refn cm ib1
+       p1 p1b p2 p2b p1e p1eb p2e p2eb g2 g1 strobe t5 t3 d1h d1l stage
xstage2 vdd 0 r1p r1n r2p r2n refp refn cm ib2
+       p2 p2b p1 p1b p2e p2eb p1e p1eb g1 g2 strobe t5 t3 d2h d2l stage

* ---- Loads of the unused bias outputs and wire estimates ---------------------
xload3  vdd ib3 pload
xload4  vdd ib4 pload
Cw_r1p  r1p 0 5f
Cw_r1n  r1n 0 5f
Cw_p1   p1  0 40f
Cw_p2   p2  0 40f
Cw_p1e  p1e 0 40f
Cw_p2e  p2e 0 40f

.subckt pload VDD IBIAS
xdiode IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends pload

.tran 50p 368n
.save v(clk) v(inp) v(inn) v(r1p) v(r1n) v(p2)

.control
set num_threads=1
run
let vin = v(inp) - v(inn)
let res = v(r1p) - v(r1n)
let clk = v(clk)
let pa = v(p2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata residue.txt clk vin res pa

* CPU record for the simulation-time table
rusage time
.endc

.end

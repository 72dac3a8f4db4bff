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

* ---- Clock, and PD released at 30 ns -----------------------------------------
vclk    clk_src  0 pulse(0 {vdd} 1n 100p 100p 8.2333n 16.6667n)
rclk    clk_src  clk 50
vpd     pd_src   0 pwl(0 {vdd} 29.5n {vdd} 30.5n 0)
rpd     pd_src   pd 1k

* ---- Input at mid-bin of code 43 ---------------------------------------------
vinp    inp_src  0 1.00781
vinn    inn_src  0 0.79219
rinp    inp_src  inp 50
rinn    inn_src  inn 50

xdut vdd 0 inp inn refp refn cm clk pd d0 d1 d2 d3 d4 d5 snepa

* ---- Starting state ------------------------------------------------------------
* After a long power-down the nets that PD leaves floating have leaked to a
* rail. Run 1 starts them at VSS and run 2 at VDD.
.param high = 0
.param vfloat = {high * vdd}
* stage 1
.ic v(xdut.xanalog.r1p)={vfloat} v(xdut.xanalog.r1n)={vfloat} v(xdut.xanalog.xstage1.xcore.sump)={vfloat}
.ic v(xdut.xanalog.xstage1.xcore.sumn)={vfloat} v(xdut.xanalog.xstage1.xcore.top_ap)={vfloat} v(xdut.xanalog.xstage1.xcore.top_an)={vfloat}
.ic v(xdut.xanalog.xstage1.xcore.top_bp)={vfloat} v(xdut.xanalog.xstage1.xcore.top_bn)={vfloat} v(xdut.xanalog.xstage1.xcore.cs_ap)={vfloat}
.ic v(xdut.xanalog.xstage1.xcore.cs_an)={vfloat} v(xdut.xanalog.xstage1.xcore.cs_bp)={vfloat} v(xdut.xanalog.xstage1.xcore.cs_bn)={vfloat}
.ic v(xdut.xanalog.xstage1.xcore.cf_ap)={vfloat} v(xdut.xanalog.xstage1.xcore.cf_an)={vfloat} v(xdut.xanalog.xstage1.xcore.cf_bp)={vfloat}
.ic v(xdut.xanalog.xstage1.xcore.cf_bn)={vfloat} v(xdut.xanalog.xstage1.xcore.cmo_ap)={vfloat} v(xdut.xanalog.xstage1.xcore.cmo_an)={vfloat}
.ic v(xdut.xanalog.xstage1.xcore.cmo_bp)={vfloat} v(xdut.xanalog.xstage1.xcore.cmo_bn)={vfloat} v(xdut.xanalog.xstage1.xcore.cmc_ap)={vfloat}
.ic v(xdut.xanalog.xstage1.xcore.cmc_an)={vfloat} v(xdut.xanalog.xstage1.xcore.cmc_bp)={vfloat} v(xdut.xanalog.xstage1.xcore.cmc_bn)={vfloat}
.ic v(xdut.xanalog.xstage1.xcore.cmfb)={vfloat} v(xdut.xanalog.xstage1.xcore.s1p)={vfloat} v(xdut.xanalog.xstage1.xcore.s1n)={vfloat}
* stage 2
.ic v(xdut.xanalog.r2p)={vfloat} v(xdut.xanalog.r2n)={vfloat} v(xdut.xanalog.xstage2.xcore.sump)={vfloat}
.ic v(xdut.xanalog.xstage2.xcore.sumn)={vfloat} v(xdut.xanalog.xstage2.xcore.top_ap)={vfloat} v(xdut.xanalog.xstage2.xcore.top_an)={vfloat}
.ic v(xdut.xanalog.xstage2.xcore.top_bp)={vfloat} v(xdut.xanalog.xstage2.xcore.top_bn)={vfloat} v(xdut.xanalog.xstage2.xcore.cs_ap)={vfloat}
.ic v(xdut.xanalog.xstage2.xcore.cs_an)={vfloat} v(xdut.xanalog.xstage2.xcore.cs_bp)={vfloat} v(xdut.xanalog.xstage2.xcore.cs_bn)={vfloat}
.ic v(xdut.xanalog.xstage2.xcore.cf_ap)={vfloat} v(xdut.xanalog.xstage2.xcore.cf_an)={vfloat} v(xdut.xanalog.xstage2.xcore.cf_bp)={vfloat}
.ic v(xdut.xanalog.xstage2.xcore.cf_bn)={vfloat} v(xdut.xanalog.xstage2.xcore.cmo_ap)={vfloat} v(xdut.xanalog.xstage2.xcore.cmo_an)={vfloat}
.ic v(xdut.xanalog.xstage2.xcore.cmo_bp)={vfloat} v(xdut.xanalog.xstage2.xcore.cmo_bn)={vfloat} v(xdut.xanalog.xstage2.xcore.cmc_ap)={vfloat}
.ic v(xdut.xanalog.xstage2.xcore.cmc_an)={vfloat} v(xdut.xanalog.xstage2.xcore.cmc_bp)={vfloat} v(xdut.xanalog.xstage2.xcore.cmc_bn)={vfloat}
.ic v(xdut.xanalog.xstage2.xcore.cmfb)={vfloat} v(xdut.xanalog.xstage2.xcore.s1p)={vfloat} v(xdut.xanalog.xstage2.xcore.s1n)={vfloat}
* stage 3
.ic v(xdut.xanalog.r3p)={vfloat} v(xdut.xanalog.r3n)={vfloat} v(xdut.xanalog.xstage3.xcore.sump)={vfloat}
.ic v(xdut.xanalog.xstage3.xcore.sumn)={vfloat} v(xdut.xanalog.xstage3.xcore.top_ap)={vfloat} v(xdut.xanalog.xstage3.xcore.top_an)={vfloat}
.ic v(xdut.xanalog.xstage3.xcore.top_bp)={vfloat} v(xdut.xanalog.xstage3.xcore.top_bn)={vfloat} v(xdut.xanalog.xstage3.xcore.cs_ap)={vfloat}
.ic v(xdut.xanalog.xstage3.xcore.cs_an)={vfloat} v(xdut.xanalog.xstage3.xcore.cs_bp)={vfloat} v(xdut.xanalog.xstage3.xcore.cs_bn)={vfloat}
.ic v(xdut.xanalog.xstage3.xcore.cf_ap)={vfloat} v(xdut.xanalog.xstage3.xcore.cf_an)={vfloat} v(xdut.xanalog.xstage3.xcore.cf_bp)={vfloat}
.ic v(xdut.xanalog.xstage3.xcore.cf_bn)={vfloat} v(xdut.xanalog.xstage3.xcore.cmo_ap)={vfloat} v(xdut.xanalog.xstage3.xcore.cmo_an)={vfloat}
.ic v(xdut.xanalog.xstage3.xcore.cmo_bp)={vfloat} v(xdut.xanalog.xstage3.xcore.cmo_bn)={vfloat} v(xdut.xanalog.xstage3.xcore.cmc_ap)={vfloat}
.ic v(xdut.xanalog.xstage3.xcore.cmc_an)={vfloat} v(xdut.xanalog.xstage3.xcore.cmc_bp)={vfloat} v(xdut.xanalog.xstage3.xcore.cmc_bn)={vfloat}
.ic v(xdut.xanalog.xstage3.xcore.cmfb)={vfloat} v(xdut.xanalog.xstage3.xcore.s1p)={vfloat} v(xdut.xanalog.xstage3.xcore.s1n)={vfloat}
* stage 4
.ic v(xdut.xanalog.r4p)={vfloat} v(xdut.xanalog.r4n)={vfloat} v(xdut.xanalog.xstage4.xcore.sump)={vfloat}
.ic v(xdut.xanalog.xstage4.xcore.sumn)={vfloat} v(xdut.xanalog.xstage4.xcore.top_ap)={vfloat} v(xdut.xanalog.xstage4.xcore.top_an)={vfloat}
.ic v(xdut.xanalog.xstage4.xcore.top_bp)={vfloat} v(xdut.xanalog.xstage4.xcore.top_bn)={vfloat} v(xdut.xanalog.xstage4.xcore.cs_ap)={vfloat}
.ic v(xdut.xanalog.xstage4.xcore.cs_an)={vfloat} v(xdut.xanalog.xstage4.xcore.cs_bp)={vfloat} v(xdut.xanalog.xstage4.xcore.cs_bn)={vfloat}
.ic v(xdut.xanalog.xstage4.xcore.cf_ap)={vfloat} v(xdut.xanalog.xstage4.xcore.cf_an)={vfloat} v(xdut.xanalog.xstage4.xcore.cf_bp)={vfloat}
.ic v(xdut.xanalog.xstage4.xcore.cf_bn)={vfloat} v(xdut.xanalog.xstage4.xcore.cmo_ap)={vfloat} v(xdut.xanalog.xstage4.xcore.cmo_an)={vfloat}
.ic v(xdut.xanalog.xstage4.xcore.cmo_bp)={vfloat} v(xdut.xanalog.xstage4.xcore.cmo_bn)={vfloat} v(xdut.xanalog.xstage4.xcore.cmc_ap)={vfloat}
.ic v(xdut.xanalog.xstage4.xcore.cmc_an)={vfloat} v(xdut.xanalog.xstage4.xcore.cmc_bp)={vfloat} v(xdut.xanalog.xstage4.xcore.cmc_bn)={vfloat}
.ic v(xdut.xanalog.xstage4.xcore.cmfb)={vfloat} v(xdut.xanalog.xstage4.xcore.s1p)={vfloat} v(xdut.xanalog.xstage4.xcore.s1n)={vfloat}

.tran 0.5n 1.08u uic
.save v(clk) v(inp) v(inn) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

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
wrdata wake_low.txt clk vin pd d0 d1 d2 d3 d4 d5

alterparam high = 1
reset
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
wrdata wake_high.txt clk vin pd d0 d1 d2 d3 d4 d5

* CPU record for the simulation-time table
rusage time
.endc

.end

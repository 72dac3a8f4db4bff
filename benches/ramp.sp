* Snepa ramp bench: full-scale ramp in half-LSB steps, each step held for both paths

* ------------------------------------------------------------------------------
* ramp.sp  -  Whole converter, 136 steps of 9.375 mV, two samples each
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

* ---- Clock and power-down ----------------------------------------------------
vclk    clk_src  0 pulse(0 {vdd} 1n 100p 100p 8.2333n 16.6667n)
rclk    clk_src  clk 50
vpd     pd_src   0 0
rpd     pd_src   pd 1k

* ---- Input ramp ----------------------------------------------------------------
* Step n is held over edges 4 + 2n and 5 + 2n, so each path sees every step.
* Steps move in the 0.5 ns before mid-period, away from every sampling edge.
* The ramp runs four steps past each end of full scale, so the end transitions
* T1 and T63 are seen. A code reached only beyond full scale then shows as INL.
* As written the deck runs the whole ramp. tcl/ramp_segments.tcl runs it as
* segments by rewriting origin, increment, first, last and lead, where lead
* steps below first are run as warm-up.
.param period    = 16.6667n
.param tstart    = {1.05n + 3.5 * period}
.param origin    = -0.6328125
.param increment = 9.375m
.param first     = 0
.param last      = 135
.param lead      = 0
.param count     = {last - first + lead + 1}
.param tstop     = {tstart + (2 * count + 6.2) * period}
.func ramp_u(t) = max(0, (t - tstart) / (2 * period))
.func step(u)   = min(floor(u) + max(0, (u - floor(u) - 0.97) / 0.03), count - 1)
.func level(u)  = origin + (first - lead + step(u)) * increment
binp inp_src 0 v = 0.9 + 0.5 * level(ramp_u(time))
binn inn_src 0 v = 0.9 - 0.5 * level(ramp_u(time))
rinp inp_src inp 50
rinn inn_src inn 50

* ---- Converter -----------------------------------------------------------------
xdut vdd 0 inp inn refp refn cm clk pd d0 d1 d2 d3 d4 d5 snepa

* The boosted rail starts regulated, as after a wake-up, so that the first
* samples are taken with the switches at their running drive.
.ic v(xdut.xanalog.vb)=2.2 v(xdut.xanalog.xboost.vpump)=3.0

.tran 0.5n {tstop}
.save v(clk) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.save v(xdut.xanalog.r4p) v(xdut.xanalog.r4n) v(xdut.xanalog.strobe2)

.control
set num_threads=1
set xtrtol=7
run

let vin = v(inp) - v(inn)
let clk = v(clk)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ramp.txt clk vin d0 d1 d2 d3 d4 d5

* R4 common-mode dip at the flash strobe
* Each strobe is taken where STROBE2 rises through 10 % of VDD, and the dip is
* the drop from that value to the lowest point within the next 1 ns.
let r4_cm = (v(xdut.xanalog.r4p) + v(xdut.xanalog.r4n)) / 2
let strobe_level = 0.1 * vecmax(v(xdut.xanalog.strobe2))
let r4_dip_worst = 0
let strobe_count = 0
let strobe_last = floor((time[length(time) - 1] - 3n) / 16.6667n) - 2
let edge = 1
while edge <= strobe_last
  let t_strobe = -1
  meas tran t_strobe when v(xdut.xanalog.strobe2)=$&strobe_level rise=$&edge > /dev/null
  if t_strobe < 0
    break
  end
  let t_after = t_strobe + 1n
  meas tran r4_before find r4_cm at=$&t_strobe > /dev/null
  meas tran r4_low min r4_cm from=$&t_strobe to=$&t_after > /dev/null
  let r4_dip_worst = max(r4_dip_worst, r4_before - r4_low)
  let strobe_count = strobe_count + 1
  let edge = edge + 1
end
if strobe_count >= strobe_last
  let r4_cm_dip_mv = r4_dip_worst * 1000
  echo "r4_cm_dip_mv = $&r4_cm_dip_mv"
else
  echo "error: only $&strobe_count strobes found on STROBE2"
  echo "r4_cm_dip_mv = 1000"
end

* CPU record for the simulation-time table
rusage time
.endc

.end

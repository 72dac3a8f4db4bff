* Snepa convert bench: mid-bin DC levels through the whole converter at 60 MS/s

* ------------------------------------------------------------------------------
* convert.sp  -  Whole converter, eight mid-bin levels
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

* ---- Input: codes 3, 60, 20, 43, 12, 51, 28, 35 at mid-bin, two samples each --
vinp inp_src 0 pwl(0.000n 0.63281 92.167n 0.63281 93.167n 1.16719 125.500n 1.16719
+ 126.500n 0.79219 158.834n 0.79219 159.834n 1.00781 192.167n 1.00781
+ 193.167n 0.71719 225.500n 0.71719 226.500n 1.08281 258.834n 1.08281
+ 259.834n 0.86719 292.167n 0.86719 293.167n 0.93281)
vinn inn_src 0 pwl(0.000n 1.16719 92.167n 1.16719 93.167n 0.63281 125.500n 0.63281
+ 126.500n 1.00781 158.834n 1.00781 159.834n 0.79219 192.167n 0.79219
+ 193.167n 1.08281 225.500n 1.08281 226.500n 0.71719 258.834n 0.71719
+ 259.834n 0.93281 292.167n 0.93281 293.167n 0.86719)
rinp inp_src inp 50
rinn inn_src inn 50

* ---- Converter -----------------------------------------------------------------
xdut vdd 0 inp inn refp refn cm clk pd d0 d1 d2 d3 d4 d5 snepa

* The boosted rail starts regulated, as after a wake-up, so that the first
* samples are taken with the switches at their running drive.
.ic v(xdut.xanalog.vb)=2.2 v(xdut.xanalog.xboost.vpump)=3.0

.tran 0.5n 468n
.save v(clk) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(vdd_src)
+ i(vsupply) i(vrefp) i(vrefn) i(vcm)
+ v(xdut.xanalog.vb) v(xdut.xanalog.p1eh) v(xdut.xanalog.p2eh)
+ v(xdut.xanalog.strobe1) v(xdut.xanalog.strobe2)

.control
set num_threads=1
* XSPICE bridges cut trtol to 1 by default, which doubled the run time with
* the same codes and power, so the default of 7 is kept.
set xtrtol=7
run

* Power over the sixteen converted samples, edges 4 to 20
meas tran vdd_avg    avg v(vdd_src)   from=67.7n to=334.3n
meas tran supply_avg avg i(vsupply) from=67.7n to=334.3n
meas tran refp_avg   avg i(vrefp)   from=67.7n to=334.3n
meas tran refn_avg   avg i(vrefn)   from=67.7n to=334.3n
meas tran cm_avg     avg i(vcm)     from=67.7n to=334.3n
let power = -1e3 * (vdd_avg * supply_avg + 1.2 * refp_avg + 0.6 * refn_avg + 0.9 * cm_avg)
echo "power_mw = $&power"

* Strobes against the boosted early fall of the same CLK edge, edges 4 to 19.
* The fall is taken where the boosted phase crosses half of VB, as in the boost
* bench, but on the converter's own switch load.
let half = v(vdd_src)[0] / 2
let st1max = -1
let st1min = 1
let st2min = 1
let ok = 1
let k = 4
while k < 20
  let tk = 1n + k * 16.6667n - 2n
  let tc = -1
  let vbk = -1
  let ea = -1
  let eb = -1
  let s1 = -1
  let s2 = -1
  meas tran tc when v(clk)=$&half rise=1 td=$&tk > /dev/null
  meas tran vbk find v(xdut.xanalog.vb) at=$&tc > /dev/null
  let nhalf = vbk / 2
  meas tran ea when v(xdut.xanalog.p1eh)=$&nhalf fall=1 td=$&tc > /dev/null
  meas tran eb when v(xdut.xanalog.p2eh)=$&nhalf fall=1 td=$&tc > /dev/null
  meas tran s1 when v(xdut.xanalog.strobe1)=$&half rise=1 td=$&tc > /dev/null
  meas tran s2 when v(xdut.xanalog.strobe2)=$&half rise=1 td=$&tc > /dev/null
  if tc < 0 or vbk < 0 or ea < 0 or eb < 0 or s1 < 0 or s2 < 0
    let ok = 0
  else
    let fall = min(ea, eb)
    let st1max = max(st1max, s1 - fall)
    let st1min = min(st1min, s1 - fall)
    let st2min = min(st2min, s2 - fall)
  end
  let k = k + 1
end
if ok = 1
  let strobe1_offset_ns = max(abs(st1max), abs(st1min)) * 1e9
  let strobe2_delay_ns = st2min * 1e9
else
  echo "error: a strobe or boosted phase edge is missing"
  let strobe1_offset_ns = 10
  let strobe2_delay_ns = -10
end
echo "strobe1_offset_ns = $&strobe1_offset_ns"
echo "strobe2_delay_ns = $&strobe2_delay_ns"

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
wrdata convert.txt clk vin d0 d1 d2 d3 d4 d5

* CPU record for the simulation-time table
rusage time
.endc

.end

clocks: clock generator phases, windows and power-down
* ------------------------------------------------------------------------------
* clocks.sp  -  clock generator phases, windows and power-down
* ------------------------------------------------------------------------------

.option num_threads=1

* ------------------------------------------------------------------------------
* Supplies, clock and power-down
* ------------------------------------------------------------------------------

.param period=16.667n tdel=10n

vsup  VDDS 0   {vdd}
rsup  VDDS VDD 0.2
vclk  CKS  0   PULSE(0 {vdd} {tdel} 100p 100p {period/2-100p} {period})
rclk  CKS  CLK 50
vpd   PDS  0   PWL(0 {vdd} 53n {vdd} 54n 0)
rpd   PDS  PD  1k

xdut VDD 0 CLK PD P1 P1B P2 P2B P1E P1EB P2E P2EB G1 G2 STROBE DCLK clockgen

* ------------------------------------------------------------------------------
* Loads: switches of four stages per phase net, estimated
* ------------------------------------------------------------------------------

* 1 pF per phase net until the mdac switch sizes are final
cp1   P1    0 1p
cp1b  P1B   0 1p
cp2   P2    0 1p
cp2b  P2B   0 1p
cp1e  P1E   0 1p
cp1eb P1EB  0 1p
cp2e  P2E   0 1p
cp2eb P2EB  0 1p
cg1   G1    0 100f
cg2   G2    0 100f
cst   STROBE 0 300f
cdc   DCLK   0 20f

.ic v(P1)=0 v(P2)=0 v(P1E)=0 v(P2E)=0 v(G1)=0 v(G2)=0 v(STROBE)=0 v(DCLK)=0
.ic v(xdut.Q)=0 v(xdut.RUN)=0

.save v(VDD) v(CLK) v(PD) v(P1) v(P1B) v(P2) v(P2B) v(P1E) v(P1EB) v(P2E) v(P2EB)
+ v(G1) v(G2) v(STROBE) v(DCLK) i(vsup)

.tran 10p 270n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
run
let half = v(VDD)[0] / 2
let low = v(VDD)[0] * 0.1
let high = v(VDD)[0] * 0.9
let ncyc = 6
let ok = 1

* Power-down: every output still while PD is high, CLK running
meas tran pd_hi max v(P1) from=1n to=52n > /dev/null
meas tran a max v(P2) from=1n to=52n > /dev/null
let pd_hi = max(pd_hi, a)
meas tran a max v(P1E) from=1n to=52n > /dev/null
let pd_hi = max(pd_hi, a)
meas tran a max v(P2E) from=1n to=52n > /dev/null
let pd_hi = max(pd_hi, a)
meas tran a max v(G1) from=1n to=52n > /dev/null
let pd_hi = max(pd_hi, a)
meas tran a max v(G2) from=1n to=52n > /dev/null
let pd_hi = max(pd_hi, a)
meas tran a max v(STROBE) from=1n to=52n > /dev/null
let pd_hi = max(pd_hi, a)
meas tran a max v(DCLK) from=1n to=52n > /dev/null
let pd_hi = max(pd_hi, a)
meas tran pd_lo min v(P1B) from=1n to=52n > /dev/null
meas tran a min v(P2B) from=1n to=52n > /dev/null
let pd_lo = min(pd_lo, a)
meas tran a min v(P1EB) from=1n to=52n > /dev/null
let pd_lo = min(pd_lo, a)
meas tran a min v(P2EB) from=1n to=52n > /dev/null
let pd_lo = min(pd_lo, a)
if pd_hi < low and pd_lo > high
  echo "pd_quiet = 1"
else
  echo "pd_quiet = 0"
end

* First phase after release
let t1 = -1
let t2 = -1
meas tran t1 when v(P1)=$&half rise=1 td=54n > /dev/null
meas tran t2 when v(P2)=$&half rise=1 td=54n > /dev/null
if t1 > 0 and t2 > 0 and t1 < t2
  echo "first_phase = 1"
else
  echo "first_phase = 0"
end

* Per cycle: gaps at 10 % of VDD, delays at half VDD
let gap = 1
let el = 1
let skew = 0
let wmax = 0
let lead = 0
let k = 1
while k <= ncyc
  let fa = -1
  let fb = -1
  let ra = -1
  let rb = -1
  meas tran fa when v(P1)=$&low fall=$&k > /dev/null
  meas tran ra when v(P2)=$&low rise=$&k > /dev/null
  meas tran rb when v(P2E)=$&low rise=$&k > /dev/null
  let gap = min(gap, min(ra - fa, rb - fa))
  let kn = k + 1
  meas tran fb when v(P2)=$&low fall=$&k > /dev/null
  meas tran ra when v(P1)=$&low rise=$&kn > /dev/null
  meas tran rb when v(P1E)=$&low rise=$&kn > /dev/null
  let gap = min(gap, min(ra - fb, rb - fb))
  if fa < 0 or fb < 0 or ra < 0 or rb < 0
    let ok = 0
  end
  let e1 = -1
  let e2 = -1
  let l1 = -1
  let l2 = -1
  let c1 = -1
  let c2 = -1
  meas tran e1 when v(P1E)=$&half fall=$&k > /dev/null
  meas tran l1 when v(P1)=$&half fall=$&k > /dev/null
  meas tran e2 when v(P2E)=$&half fall=$&k > /dev/null
  meas tran l2 when v(P2)=$&half fall=$&k > /dev/null
  let el = min(el, min(l1 - e1, l2 - e2))
  let tw = e1 - 2n
  meas tran c1 when v(CLK)=$&half rise=1 td=$&tw > /dev/null
  let tw = e2 - 2n
  meas tran c2 when v(CLK)=$&half rise=1 td=$&tw > /dev/null
  let skew = max(skew, abs((e1 - c1) - (e2 - c2)))
  let s1 = -1
  meas tran s1 when v(STROBE)=$&half rise=1 td=$&tw > /dev/null
  let lead = max(lead, abs(e2 - s1))
  if s1 < 0
    let ok = 0
  end
  if e1 < 0 or e2 < 0 or l1 < 0 or l2 < 0 or c1 < 0 or c2 < 0
    let ok = 0
  end
  let ws = c1 - 1n
  let we = c1 + 0.3n
  let a = 10
  meas tran a max v(G1) from=$&ws to=$&we > /dev/null
  let wmax = max(wmax, a)
  let a = 10
  meas tran a max v(G2) from=$&ws to=$&we > /dev/null
  let wmax = max(wmax, a)
  let ws = c2 - 1n
  let we = c2 + 0.3n
  let a = 10
  meas tran a max v(G1) from=$&ws to=$&we > /dev/null
  let wmax = max(wmax, a)
  let a = 10
  meas tran a max v(G2) from=$&ws to=$&we > /dev/null
  let wmax = max(wmax, a)
  let k = k + 1
end

if ok = 1
  let nonoverlap_ns = gap * 1e9
  let early_late_ns = el * 1e9
  let skew_ps = skew * 1e12
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "early_late_ns = $&early_late_ns"
  echo "skew_ps = $&skew_ps"
  let strobe_ps = lead * 1e12
  echo "strobe_sample_ps = $&strobe_ps"
else
  echo "error: a phase edge is missing"
  echo "nonoverlap_ns = -1"
  echo "early_late_ns = -1"
  echo "skew_ps = 1000"
end
if ok = 1 and wmax < low
  echo "window_ok = 1"
else
  echo "window_ok = 0"
end

meas tran iavg avg i(vsup) from=60n to=260n > /dev/null
let clock_ma = -iavg * 1000
echo "supply_ma = $&clock_ma"

* CPU record for the simulation-time table
rusage time
.endc

.end

clocks: clock generator phases, windows, power-down release and entry
* ------------------------------------------------------------------------------
* clocks.sp  -  clock generator phases, PD release, entry and leakage
* ------------------------------------------------------------------------------

.option num_threads=1

* ------------------------------------------------------------------------------
* Supplies, clocks and power-down
* ------------------------------------------------------------------------------

* Copy A is released while CLK is high and re-enters PD 0.75 ns after a CLK
* rise, inside the kill pulse, with CLK running. Copy B is released 0.3 ns before a CLK fall, then
* its CLK stops high and PD rises, so only the backup clear can stop it.

.param period=16.667n tdel=10n
.param rel_a=46.3n rel_b=50.9n entry_a=276.97n entry_b=140n

vsupa VDDSA 0    {vdd}
rsupa VDDSA VDDA 0.2
vsupb VDDSB 0    {vdd}
rsupb VDDSB VDDB 0.2

vclka CKSA 0 PULSE(0 {vdd} {tdel} 100p 100p {period/2-100p} {period})
rclka CKSA CLKA 50
vclkb CKSB 0 PWL(0 0 10.000n 0 10.100n {vdd} 18.334n {vdd} 18.434n 0 26.667n 0
+ 26.767n {vdd} 35.001n {vdd} 35.101n 0 43.334n 0 43.434n {vdd} 51.668n {vdd}
+ 51.768n 0 60.001n 0 60.101n {vdd} 68.335n {vdd} 68.434n 0 76.668n 0
+ 76.768n {vdd} 85.002n {vdd} 85.102n 0 93.335n 0 93.435n {vdd} 101.669n {vdd}
+ 101.769n 0 110.002n 0 110.102n {vdd} 118.336n {vdd} 118.436n 0 126.669n 0
+ 126.769n {vdd})
rclkb CKSB CLKB 50

vpda PDSA 0 PWL(0 {vdd} {rel_a} {vdd} {rel_a+1n} 0 {entry_a} 0 {entry_a+1n} {vdd})
rpda PDSA PDA 1k
vpdb PDSB 0 PWL(0 {vdd} {rel_b} {vdd} {rel_b+1n} 0 {entry_b} 0 {entry_b+1n} {vdd})
rpdb PDSB PDB 1k

xa VDDA 0 CLKA PDA a_p1 a_p1b a_p2 a_p2b a_p1e a_p1eb a_p2e a_p2eb a_g1 a_g2
+ a_strobe1 a_strobe2 a_dclk clockgen
xb VDDB 0 CLKB PDB b_p1 b_p1b b_p2 b_p2b b_p1e b_p1eb b_p2e b_p2eb b_g1 b_g2
+ b_strobe1 b_strobe2 b_dclk clockgen

* ------------------------------------------------------------------------------
* Loads on MIM: boost cell input, four SA/SB inputs and wire per phase net
* ------------------------------------------------------------------------------

.subckt loads p1 p1b p2 p2b p1e p1eb p2e p2eb g1 g2 strobe1 strobe2 dclk
xc1   p1     0 sky130_fd_pr__cap_mim_m3_1 W=7.07  L=7.07
xc2   p1b    0 sky130_fd_pr__cap_mim_m3_1 W=7.07  L=7.07
xc3   p2     0 sky130_fd_pr__cap_mim_m3_1 W=7.07  L=7.07
xc4   p2b    0 sky130_fd_pr__cap_mim_m3_1 W=7.07  L=7.07
xc5   p1e    0 sky130_fd_pr__cap_mim_m3_1 W=7.07  L=7.07
xc6   p1eb   0 sky130_fd_pr__cap_mim_m3_1 W=7.07  L=7.07
xc7   p2e    0 sky130_fd_pr__cap_mim_m3_1 W=7.07  L=7.07
xc8   p2eb   0 sky130_fd_pr__cap_mim_m3_1 W=7.07  L=7.07
xc9   g1     0 sky130_fd_pr__cap_mim_m3_1 W=7.07  L=7.07
xc10  g2     0 sky130_fd_pr__cap_mim_m3_1 W=7.07  L=7.07
xc11  strobe1 0 sky130_fd_pr__cap_mim_m3_1 W=7.07  L=7.07
xc13  strobe2 0 sky130_fd_pr__cap_mim_m3_1 W=12.65 L=12.65
xc12  dclk   0 sky130_fd_pr__cap_mim_m3_1 W=3.16  L=3.16
.ends

xla a_p1 a_p1b a_p2 a_p2b a_p1e a_p1eb a_p2e a_p2eb a_g1 a_g2 a_strobe1 a_strobe2 a_dclk loads
xlb b_p1 b_p1b b_p2 b_p2b b_p1e b_p1eb b_p2e b_p2eb b_g1 b_g2 b_strobe1 b_strobe2 b_dclk loads

* ------------------------------------------------------------------------------
* Start: both copies long in power-down
* ------------------------------------------------------------------------------

.ic v(xa.EN)=0 v(xa.SS)={vdd} v(xa.SM)=0 v(xa.Q)=0 v(xa.RUN)=0 v(xa.PDR)={vdd}
.ic v(xb.EN)=0 v(xb.SS)={vdd} v(xb.SM)=0 v(xb.Q)=0 v(xb.RUN)=0 v(xb.PDR)={vdd}
.ic v(a_p1)=0 v(a_p2)=0 v(a_p1e)=0 v(a_p2e)=0 v(a_g1)=0 v(a_g2)=0 v(a_strobe1)=0 v(a_strobe2)=0
+ v(a_dclk)=0
.ic v(b_p1)=0 v(b_p2)=0 v(b_p1e)=0 v(b_p2e)=0 v(b_g1)=0 v(b_g2)=0 v(b_strobe1)=0 v(b_strobe2)=0
+ v(b_dclk)=0

.save v(VDDA) v(CLKA) v(CLKB) v(PDA) v(PDB) i(vsupa) i(vsupb)
+ v(a_p1) v(a_p1b) v(a_p2) v(a_p2b) v(a_p1e) v(a_p1eb) v(a_p2e) v(a_p2eb)
+ v(a_g1) v(a_g2) v(a_strobe1) v(a_strobe2) v(a_dclk)
+ v(b_p1) v(b_p1b) v(b_p2) v(b_p2b) v(b_p1e) v(b_p1eb) v(b_p2e) v(b_p2eb)
+ v(b_g1) v(b_g2) v(b_strobe1) v(b_strobe2) v(b_dclk)

.tran 20p 312n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
run
let half = v(VDDA)[0] / 2
let low = v(VDDA)[0] * 0.1
let high = v(VDDA)[0] * 0.9
let ncyc = 6
let ok = 1
let quiet = 1
let first = 1
let strobe_first = 1
let tper = 16.667e-9

* releases at half VDD, entries at the end of the PD ramps
let rel_a = 46.8e-9
let rel_b = 51.4e-9
let entry_a = 277.97e-9
let entry_b = 141e-9
let tend = 312e-9

* Power-down before release: every output still, CLK running
foreach node a_p1 a_p2 a_p1e a_p2e a_g1 a_g2 a_strobe1 a_strobe2 a_dclk
  let a = 10
  meas tran a max v($node) from=1n to=$&rel_a > /dev/null
  if a > low
    let quiet = 0
  end
end
foreach node b_p1 b_p2 b_p1e b_p2e b_g1 b_g2 b_strobe1 b_strobe2 b_dclk
  let a = 10
  meas tran a max v($node) from=1n to=$&rel_b > /dev/null
  if a > low
    let quiet = 0
  end
end
foreach node a_p1b a_p2b a_p1eb a_p2eb
  let a = -10
  meas tran a min v($node) from=1n to=$&rel_a > /dev/null
  if a < high
    let quiet = 0
  end
end
foreach node b_p1b b_p2b b_p1eb b_p2eb
  let a = -10
  meas tran a min v($node) from=1n to=$&rel_b > /dev/null
  if a < high
    let quiet = 0
  end
end

* Steady references from copy A: strobe delays and P1 width, fourth cycle
let tr = -1
let tf = -1
meas tran tr when v(a_p1)=$&half rise=4 > /dev/null
meas tran tf when v(a_p1)=$&half fall=4 > /dev/null
let p1_width = tf - tr
let ts = -1
let ts2 = -1
meas tran ts when v(a_strobe1)=$&half rise=7 > /dev/null
let tw = ts - 2n
let tc = -1
meas tran tc when v(CLKA)=$&half rise=1 td=$&tw > /dev/null
meas tran ts2 when v(a_strobe2)=$&half rise=1 td=$&tc > /dev/null
let strobe_delay = ts - tc
let strobe2_delay = ts2 - tc
let strobe1_clk_ns = strobe_delay * 1e9
let strobe2_clk_ns = strobe2_delay * 1e9
echo "strobe1_clk_ns = $&strobe1_clk_ns"
echo "strobe2_clk_ns = $&strobe2_clk_ns"
if tr < 0 or tf < 0 or ts < 0 or ts2 < 0 or tc < 0
  let ok = 0
  let strobe_first = 0
end

* First phase and first strobe after each release
let copy = 0
while copy < 2
  if copy = 0
    let trel = rel_a
  else
    let trel = rel_b
  end
  let t1 = -1
  let t2 = -1
  let ts = -1
  let ts2 = -1
  let tf = -1
  if copy = 0
    meas tran t1 when v(a_p1)=$&half rise=1 td=$&trel > /dev/null
    meas tran t2 when v(a_p2)=$&half rise=1 td=$&trel > /dev/null
    meas tran ts when v(a_strobe1)=$&half rise=1 td=$&trel > /dev/null
    meas tran ts2 when v(a_strobe2)=$&half rise=1 td=$&trel > /dev/null
    meas tran tf when v(a_p1)=$&half fall=1 td=$&t1 > /dev/null
  else
    meas tran t1 when v(b_p1)=$&half rise=1 td=$&trel > /dev/null
    meas tran t2 when v(b_p2)=$&half rise=1 td=$&trel > /dev/null
    meas tran ts when v(b_strobe1)=$&half rise=1 td=$&trel > /dev/null
    meas tran ts2 when v(b_strobe2)=$&half rise=1 td=$&trel > /dev/null
    meas tran tf when v(b_p1)=$&half fall=1 td=$&t1 > /dev/null
  end
  if t1 < 0 or t2 < 0 or t1 > t2
    let first = 0
  end
  let tw = ts - 2n
  let tc = -1
  if copy = 0
    meas tran tc when v(CLKA)=$&half rise=1 td=$&tw > /dev/null
  else
    meas tran tc when v(CLKB)=$&half rise=1 td=$&tw > /dev/null
  end
  let wake = (t1 - trel) * 1e9
  if copy = 0
    echo "release_a_to_p1_ns = $&wake"
  else
    echo "release_b_to_p1_ns = $&wake"
  end
  if ts < 0 or tc < 0 or tc > ts or abs(ts - tc - strobe_delay) > 50e-12
    let strobe_first = 0
  end
  if ts2 < 0 or abs(ts2 - tc - strobe2_delay) > 50e-12
    let strobe_first = 0
  end
  if t1 < tc or tf < 0 or abs(tf - t1 - p1_width) > 50e-12
    let strobe_first = 0
  end
* nothing moves between the release and that CLK edge
  if tc > trel
    if copy = 0
      foreach node a_p1 a_p2 a_p1e a_p2e a_g1 a_g2 a_strobe1 a_strobe2 a_dclk
        let a = 10
        meas tran a max v($node) from=$&trel to=$&tc > /dev/null
        if a > low
          let strobe_first = 0
        end
      end
      foreach node a_p1b a_p2b a_p1eb a_p2eb
        let a = -10
        meas tran a min v($node) from=$&trel to=$&tc > /dev/null
        if a < high
          let strobe_first = 0
        end
      end
    else
      foreach node b_p1 b_p2 b_p1e b_p2e b_g1 b_g2 b_strobe1 b_strobe2 b_dclk
        let a = 10
        meas tran a max v($node) from=$&trel to=$&tc > /dev/null
        if a > low
          let strobe_first = 0
        end
      end
      foreach node b_p1b b_p2b b_p1eb b_p2eb
        let a = -10
        meas tran a min v($node) from=$&trel to=$&tc > /dev/null
        if a < high
          let strobe_first = 0
        end
      end
    end
  end
  let copy = copy + 1
end
echo "first_phase = $&first"
echo "first_strobe_ok = $&strobe_first"

* PD entry: every excursion after PD rises is full-swing and at least 1 ns
* wide, then each output rests at its PD level to the end of the record.
* The checks start on the PWL corners of the PD sources, which are time
* points, because a crossing inside the step that holds td is not found.
let copy = 0
while copy < 2
  if copy = 0
    let tent = entry_a
    let trest = entry_a + tper + 5n
  else
    let tent = entry_b
    let trest = entry_b + 100n
  end
  let side = 0
  while side < 2
    if copy = 0 and side = 0
      set nodes = ( a_p1 a_p2 a_p1e a_p2e a_g1 a_g2 a_strobe1 a_strobe2 a_dclk )
    end
    if copy = 0 and side = 1
      set nodes = ( a_p1b a_p2b a_p1eb a_p2eb )
    end
    if copy = 1 and side = 0
      set nodes = ( b_p1 b_p2 b_p1e b_p2e b_g1 b_g2 b_strobe1 b_strobe2 b_dclk )
    end
    if copy = 1 and side = 1
      set nodes = ( b_p1b b_p2b b_p1eb b_p2eb )
    end
    foreach node $nodes
      if side = 0
        let a = 10
        meas tran a max v($node) from=$&trest to=$&tend > /dev/null
        if a > low
          let quiet = 0
        end
      else
        let a = -10
        meas tran a min v($node) from=$&trest to=$&tend > /dev/null
        if a < high
          let quiet = 0
        end
      end
* an excursion already under way at the entry is followed to its end first
      let t0 = tent
      let a = 0
      meas tran a find v($node) at=$&t0 > /dev/null
      if (side = 0 and a > low) or (side = 1 and a < high)
        let toff = -1
        if side = 0
          meas tran a min v($node) from=$&t0 to=$&tend > /dev/null
          if a < low
            meas tran toff when v($node)=$&low fall=1 td=$&t0 > /dev/null
          end
        else
          meas tran a max v($node) from=$&t0 to=$&tend > /dev/null
          if a > high
            meas tran toff when v($node)=$&high rise=1 td=$&t0 > /dev/null
          end
        end
        if toff < 0
          let quiet = 0
        end
        let tb = tent - 1n
        let tstart = tb
        meas tran a find v($node) at=$&tb > /dev/null
        if side = 0 and a < low
          meas tran tstart when v($node)=$&low rise=1 td=$&tb > /dev/null
        end
        if side = 1 and a > high
          meas tran tstart when v($node)=$&high fall=1 td=$&tb > /dev/null
        end
        if toff > 0
          if side = 0
            meas tran a max v($node) from=$&tstart to=$&toff > /dev/null
            if a < high
              let quiet = 0
            end
          else
            meas tran a min v($node) from=$&tstart to=$&toff > /dev/null
            if a > low
              let quiet = 0
            end
          end
          if toff - tstart < 1n
            let quiet = 0
          end
        end
        let t0 = toff
      end
      let n = 1
      while n <= 3 and t0 > 0
        let ts = t0 + 1p
        let ton = -1
        let toff = -1
        if side = 0
          meas tran a max v($node) from=$&ts to=$&tend > /dev/null
          if a < low
            break
          end
          meas tran ton when v($node)=$&low rise=1 td=$&t0 > /dev/null
          meas tran a min v($node) from=$&ton to=$&tend > /dev/null
          if a < low
            meas tran toff when v($node)=$&low fall=1 td=$&ton > /dev/null
            meas tran a max v($node) from=$&ton to=$&toff > /dev/null
            if a < high
              let quiet = 0
            end
          end
        else
          meas tran a min v($node) from=$&ts to=$&tend > /dev/null
          if a > high
            break
          end
          meas tran ton when v($node)=$&high fall=1 td=$&t0 > /dev/null
          meas tran a max v($node) from=$&ton to=$&tend > /dev/null
          if a > high
            meas tran toff when v($node)=$&high rise=1 td=$&ton > /dev/null
            meas tran a min v($node) from=$&ton to=$&toff > /dev/null
            if a > low
              let quiet = 0
            end
          end
        end
        if toff < 0 or toff - ton < 1n
          let quiet = 0
          break
        end
        let t0 = toff
        let n = n + 1
      end
      if n > 3
        let quiet = 0
      end
    end
    let side = side + 1
  end
  let copy = copy + 1
end
echo "pd_quiet = $&quiet"

* Backup clear on copy B: PD rise to STROBE2 fall with CLK stopped high
let tb = -1
meas tran tb when v(b_strobe2)=$&half fall=1 td=$&entry_b > /dev/null
let backup_ns = (tb - entry_b + 0.5n) * 1e9
echo "backup_clear_ns = $&backup_ns"

* Per cycle on copy A: gaps at 10 % of VDD, delays at half VDD
let gap = 1
let el = 1
let skew = 0
let wmax = 0
let k = 1
while k <= ncyc
  let fa = -1
  let fb = -1
  let ra = -1
  let rb = -1
  meas tran fa when v(a_p1)=$&low fall=$&k > /dev/null
  meas tran ra when v(a_p2)=$&low rise=$&k > /dev/null
  meas tran rb when v(a_p2e)=$&low rise=$&k > /dev/null
  let gap = min(gap, min(ra - fa, rb - fa))
  let kn = k + 1
  meas tran fb when v(a_p2)=$&low fall=$&k > /dev/null
  meas tran ra when v(a_p1)=$&low rise=$&kn > /dev/null
  meas tran rb when v(a_p1e)=$&low rise=$&kn > /dev/null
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
  meas tran e1 when v(a_p1e)=$&half fall=$&k > /dev/null
  meas tran l1 when v(a_p1)=$&half fall=$&k > /dev/null
  meas tran e2 when v(a_p2e)=$&half fall=$&k > /dev/null
  meas tran l2 when v(a_p2)=$&half fall=$&k > /dev/null
  let el = min(el, min(l1 - e1, l2 - e2))
  let tw = e1 - 2n
  meas tran c1 when v(CLKA)=$&half rise=1 td=$&tw > /dev/null
  let tw = e2 - 2n
  meas tran c2 when v(CLKA)=$&half rise=1 td=$&tw > /dev/null
  let skew = max(skew, abs((e1 - c1) - (e2 - c2)))
  if e1 < 0 or e2 < 0 or l1 < 0 or l2 < 0 or c1 < 0 or c2 < 0
    let ok = 0
  end
  let ws = c1 - 1n
  let we = c1 + 0.3n
  let a = 10
  meas tran a max v(a_g1) from=$&ws to=$&we > /dev/null
  let wmax = max(wmax, a)
  let a = 10
  meas tran a max v(a_g2) from=$&ws to=$&we > /dev/null
  let wmax = max(wmax, a)
  let ws = c2 - 1n
  let we = c2 + 0.3n
  let a = 10
  meas tran a max v(a_g1) from=$&ws to=$&we > /dev/null
  let wmax = max(wmax, a)
  let a = 10
  meas tran a max v(a_g2) from=$&ws to=$&we > /dev/null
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

* Edges on copy A, 10 to 90 %, second cycle
let r1 = -1
let r2 = -1
meas tran r1 when v(a_p1e)=$&low rise=2 > /dev/null
meas tran r2 when v(a_p1e)=$&high rise=2 > /dev/null
let rise_ns = (r2 - r1) * 1e9
meas tran r1 when v(a_p1e)=$&high fall=2 > /dev/null
meas tran r2 when v(a_p1e)=$&low fall=2 > /dev/null
let fall_ns = (r2 - r1) * 1e9
echo "p1e_rise_ns = $&rise_ns"
echo "p1e_fall_ns = $&fall_ns"
meas tran r1 when v(a_p1eb)=$&high fall=2 > /dev/null
meas tran r2 when v(a_p1eb)=$&low fall=2 > /dev/null
let fall_ns = (r2 - r1) * 1e9
meas tran r1 when v(a_p1eb)=$&low rise=2 > /dev/null
meas tran r2 when v(a_p1eb)=$&high rise=2 > /dev/null
let rise_ns = (r2 - r1) * 1e9
echo "p1eb_rise_ns = $&rise_ns"
echo "p1eb_fall_ns = $&fall_ns"

* Supply current running (twelve periods) and in PD before the release (two)
meas tran iavg avg i(vsupa) from=60n to=260.004n > /dev/null
let clock_ma = -iavg * 1000
echo "supply_ma = $&clock_ma"
let ipd = 1
meas tran ipd avg i(vsupa) from=10n to=43.334n > /dev/null
let pd_current_ua = -ipd * 1e6
echo "pd_current_ua = $&pd_current_ua"

* CPU record for the simulation-time table
rusage time
.endc

.end

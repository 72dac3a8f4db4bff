Snepa bias start-up from zero current
* ------------------------------------------------------------------------------
* startup.sp  -  bias start-up from ramps and PD release
* ------------------------------------------------------------------------------

.option num_threads=1 method=gear

* ------------------------------------------------------------------------------
* Fast supply ramp, 100 ns
* ------------------------------------------------------------------------------
Vsupply_fast  SUPPLY_FAST  0            PWL(0 0 10n 0 110n {vdd})
Rsupply_fast  SUPPLY_FAST  VDD_FAST     0.2
Vpd_fast      PDSRC_FAST   0            0
Rpd_fast      PDSRC_FAST   PD_FAST      1k
xfast VDD_FAST 0 PD_FAST IBF1 IBF2 IBF3 IBF4 IBF5 bias

Vmeter_fast   VDD_FAST     METER_FAST   0
XLF1 IBF1 IBF1 METER_FAST VDD_FAST sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLF2 IBF2 IBF2 VDD_FAST   VDD_FAST sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLF3 IBF3 IBF3 VDD_FAST   VDD_FAST sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLF4 IBF4 IBF4 VDD_FAST   VDD_FAST sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Slow supply ramp, 10 us
* ------------------------------------------------------------------------------
Vsupply_slow  SUPPLY_SLOW  0            PWL(0 0 10n 0 10.01u {vdd})
Rsupply_slow  SUPPLY_SLOW  VDD_SLOW     0.2
Vpd_slow      PDSRC_SLOW   0            0
Rpd_slow      PDSRC_SLOW   PD_SLOW      1k
xslow VDD_SLOW 0 PD_SLOW IBS1 IBS2 IBS3 IBS4 IBS5 bias

Vmeter_slow   VDD_SLOW     METER_SLOW   0
XLS1 IBS1 IBS1 METER_SLOW VDD_SLOW sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLS2 IBS2 IBS2 VDD_SLOW   VDD_SLOW sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLS3 IBS3 IBS3 VDD_SLOW   VDD_SLOW sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLS4 IBS4 IBS4 VDD_SLOW   VDD_SLOW sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* PD release at 1 us, supply steady
* ------------------------------------------------------------------------------
Vsupply_pd    SUPPLY_PD    0            {vdd}
Rsupply_pd    SUPPLY_PD    VDD_PD       0.2
Vpd_pd        PDSRC_PD     0            PWL(0 {vdd} 1u {vdd} 1.001u 0)
Rpd_pd        PDSRC_PD     PD_PD        1k
xpd VDD_PD 0 PD_PD IBP1 IBP2 IBP3 IBP4 IBP5 bias

Vmeter_pd     VDD_PD       METER_PD     0
XLP1 IBP1 IBP1 METER_PD   VDD_PD   sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP2 IBP2 IBP2 VDD_PD     VDD_PD   sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP3 IBP3 IBP3 VDD_PD     VDD_PD   sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP4 IBP4 IBP4 VDD_PD     VDD_PD   sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Zero-current state
* ------------------------------------------------------------------------------
* The ramped instances start unpowered. The PD instance starts with its mirror
* gates at the rails and PD asserted, so no current flows until the release.
.ic v(VDD_FAST)=0 v(xfast.VP)=0 v(xfast.VN)=0 v(xfast.VS)=0 v(xfast.ST)=0
.ic v(VDD_SLOW)=0 v(xslow.VP)=0 v(xslow.VN)=0 v(xslow.VS)=0 v(xslow.ST)=0
.ic v(xpd.VP)={vdd} v(xpd.VN)=0 v(xpd.VS)=0 v(xpd.ST)=0

.save i(Vmeter_fast) i(Vmeter_slow) i(Vmeter_pd) v(VDD_FAST) v(VDD_SLOW) v(PD_PD)

* ------------------------------------------------------------------------------
* Start times
* ------------------------------------------------------------------------------
.control
set record = 12.5e-6
tran 1n $record 0 2n

* Settled current is the value at the end of the record. A start counts as
* failed (record length) when that current is below a quarter of the tt value,
* because a circuit that never left zero is also inside its own 5 % band, or
* when a supply-ramp branch settles more than 5 % away from the PD-release
* branch, because a start at a wrong current is no start.
let record   = $record
let minimum  = 5e-6
let origin   = vector(3)
let origin[0] = 105e-9
let origin[1] = 10.01e-6
let origin[2] = 1e-6
let result   = vector(3)
let settled  = vector(3)
let index    = 0
foreach meter i(Vmeter_fast) i(Vmeter_slow) i(Vmeter_pd)
  let current = $meter
  let final   = current[length(current) - 1]
  let outside = abs(current - final) gt 0.05 * abs(final)
  let last    = vecmax(time * outside)
  let start   = last - origin[index]
  if start < 0
    let start = 0
  end
  if abs(final) < minimum
    let start = record
  end
  let result[index]  = start
  let settled[index] = final
  let index = index + 1
end
let reference = settled[2]
foreach branch 0 1
  if abs(settled[$branch] - reference) gt 0.05 * abs(reference)
    let result[$branch] = record
  end
end

let start_fast_us = result[0] * 1e6
let start_slow_us = result[1] * 1e6
let start_pd_us   = result[2] * 1e6
let start_us      = vecmax(result) * 1e6
let ib_fast_ua    = settled[0] * 1e6
let ib_slow_ua    = settled[1] * 1e6
let ib_pd_ua      = settled[2] * 1e6
echo "start_fast_us = $&start_fast_us"
echo "start_slow_us = $&start_slow_us"
echo "start_pd_us = $&start_pd_us"
echo "start_us = $&start_us"
echo "ib_fast_ua = $&ib_fast_ua"
echo "ib_slow_ua = $&ib_slow_ua"
echo "ib_pd_ua = $&ib_pd_ua"

* CPU record for the simulation-time table
rusage time
.endc

.end

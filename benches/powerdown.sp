* Snepa powerdown bench: supply and reference current with PD high and CLK running

* ------------------------------------------------------------------------------
* powerdown.sp  -  Whole converter in power-down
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

* ---- Clock runs, PD held high ------------------------------------------------
vclk    clk_src  0 pulse(0 {vdd} 1n 100p 100p 8.2333n 16.6667n)
rclk    clk_src  clk 50
vpd     pd_src   0 {vdd}
rpd     pd_src   pd 1k

* ---- Input at mid-scale plus 4 LSB -------------------------------------------
vinp    inp_src  0 0.9375
vinn    inn_src  0 0.8625
rinp    inp_src  inp 50
rinn    inn_src  inn 50

xdut vdd 0 inp inn refp refn cm clk pd d0 d1 d2 d3 d4 d5 snepa

* The operating point with PD high is the leakage state, so the run is short.
.tran 0.5n 200n
.save i(vsupply) i(vrefp) i(vrefn) i(vcm) v(d0) v(d5)

.control
set num_threads=1
set xtrtol=7
run
meas tran supply_avg avg i(vsupply) from=100n to=200n
meas tran refp_avg   avg i(vrefp)   from=100n to=200n
meas tran refn_avg   avg i(vrefn)   from=100n to=200n
meas tran cm_avg     avg i(vcm)     from=100n to=200n
let supply_ua = -1e6 * supply_avg
let reference_ua = 1e6 * (abs(refp_avg) + abs(refn_avg) + abs(cm_avg))
echo "supply_ua = $&supply_ua"
echo "reference_ua = $&reference_ua"

* CPU record for the simulation-time table
rusage time
.endc

.end

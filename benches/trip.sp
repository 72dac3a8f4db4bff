trip: comparator trip points on the threshold ladder
* ------------------------------------------------------------------------------
* trip.sp  -  comparator trip points on the threshold ladder
* ------------------------------------------------------------------------------

.option num_threads=1

* ------------------------------------------------------------------------------
* Supplies, references and clock
* ------------------------------------------------------------------------------

.param period=16.667n tdel=20n
.param tstart=50n tend=1650n span=20m

vsup   VDDS  0     {vdd}
rsup   VDDS  VDD   0.2
vrefp  RPS   0     1.2
rrefp  RPS   VREFP 50
vrefn  RNS   0     0.6
rrefn  RNS   VREFN 50
vpd    PDS   0     0
rpd    PDS   PD    1k
vclk   CKS   0     PULSE(0 {vdd} {tdel} 100p 100p {period/2-100p} {period})
rclk   CKS   CLK   50

xlad VDD 0 VREFP VREFN PD T2 T3 T4 T5 T6 ladder

* ------------------------------------------------------------------------------
* Input drive: differential ramp through 50 ohm per side
* ------------------------------------------------------------------------------

vp_sh SH_SP 0 PWL(0 {0.9+(150m-span)/2} {tstart} {0.9+(150m-span)/2} {tend} {0.9+(150m+span)/2})
vn_sh SH_SN 0 PWL(0 {0.9-(150m-span)/2} {tstart} {0.9-(150m-span)/2} {tend} {0.9-(150m+span)/2})
rp_sh SH_SP SH_P 50
rn_sh SH_SN SH_N 50

vp_sl SL_SP 0 PWL(0 {0.9+(-150m-span)/2} {tstart} {0.9+(-150m-span)/2} {tend} {0.9+(-150m+span)/2})
vn_sl SL_SN 0 PWL(0 {0.9-(-150m-span)/2} {tstart} {0.9-(-150m-span)/2} {tend} {0.9-(-150m+span)/2})
rp_sl SL_SP SL_P 50
rn_sl SL_SN SL_N 50

vp_f2 F2_SP 0 PWL(0 {0.9+(300m-span)/2} {tstart} {0.9+(300m-span)/2} {tend} {0.9+(300m+span)/2})
vn_f2 F2_SN 0 PWL(0 {0.9-(300m-span)/2} {tstart} {0.9-(300m-span)/2} {tend} {0.9-(300m+span)/2})
rp_f2 F2_SP F2_P 50
rn_f2 F2_SN F2_N 50

vp_f1 F1_SP 0 PWL(0 {0.9+(0-span)/2} {tstart} {0.9+(0-span)/2} {tend} {0.9+(0+span)/2})
vn_f1 F1_SN 0 PWL(0 {0.9-(0-span)/2} {tstart} {0.9-(0-span)/2} {tend} {0.9-(0+span)/2})
rp_f1 F1_SP F1_P 50
rn_f1 F1_SN F1_N 50

vp_f0 F0_SP 0 PWL(0 {0.9+(-300m-span)/2} {tstart} {0.9+(-300m-span)/2} {tend} {0.9+(-300m+span)/2})
vn_f0 F0_SN 0 PWL(0 {0.9-(-300m-span)/2} {tstart} {0.9-(-300m-span)/2} {tend} {0.9-(-300m+span)/2})
rp_f0 F0_SP F0_P 50
rn_f0 F0_SN F0_N 50

* 10 mV overdrive about the taps themselves, sign flips between strobes
vsq  SQ  0 PULSE(-1 1 {tdel+period/2} 100p 100p {period-100p} {2*period})
bop  OPS 0 V = v(T5) + 5m * v(SQ)
bon  ONS 0 V = v(T3) - 5m * v(SQ)
rop  OPS OD_P 50
ron  ONS OD_N 50

vidle IDS 0 0.9
ridp  IDS IDLE_P 50
ridn  IDS IDLE_N 50

* ------------------------------------------------------------------------------
* Eleven comparators wired as in the converter
* ------------------------------------------------------------------------------

xsh  VDD 0 SH_P   SH_N   T5 T3 CLK O_SH  OB_SH  comparator
xsl  VDD 0 SL_P   SL_N   T3 T5 CLK O_SL  OB_SL  comparator
xod  VDD 0 OD_P   OD_N   T5 T3 CLK O_OD  OB_OD  comparator
xs3h VDD 0 IDLE_P IDLE_N T5 T3 CLK O_3H  OB_3H  comparator
xs4h VDD 0 IDLE_P IDLE_N T5 T3 CLK O_4H  OB_4H  comparator
xs2l VDD 0 IDLE_P IDLE_N T3 T5 CLK O_2L  OB_2L  comparator
xs3l VDD 0 IDLE_P IDLE_N T3 T5 CLK O_3L  OB_3L  comparator
xs4l VDD 0 IDLE_P IDLE_N T3 T5 CLK O_4L  OB_4L  comparator
xf2  VDD 0 F2_P   F2_N   T6 T2 CLK O_F2  OB_F2  comparator
xf1  VDD 0 F1_P   F1_N   T4 T4 CLK O_F1  OB_F1  comparator
xf0  VDD 0 F0_P   F0_N   T2 T6 CLK O_F0  OB_F0  comparator

* stage logic and DEC inputs
cl_sh O_SH 0 3f
cl_sl O_SL 0 3f
cl_od O_OD 0 3f
cl_f2 O_F2 0 3f
cl_f1 O_F1 0 3f
cl_f0 O_F0 0 3f

.ic v(T2)=0.75 v(T3)=0.825 v(T4)=0.9 v(T5)=0.975 v(T6)=1.05
.ic v(O_SH)=0 v(O_SL)=0 v(O_F2)=0 v(O_F1)=0 v(O_F0)=0 v(O_OD)=0

.save v(VDD) v(CLK) v(O_SH) v(O_SL) v(O_F2) v(O_F1) v(O_F0) v(O_OD)
+ v(SH_SP) v(SH_SN) v(SL_SP) v(SL_SN) v(F2_SP) v(F2_SN)
+ v(F1_SP) v(F1_SN) v(F0_SP) v(F0_SN) v(T3) v(T5)

.tran 100p 1660n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
run
let period = 16.667e-9
let tdel = 20e-9
let half = v(VDD)[0] / 2
let worst = 0
let ok = 1

* Trip point: source differential at the first strobe that sets OUTP
let t_sh = -1
meas tran t_sh when v(O_SH)=$&half rise=1 td=55n > /dev/null
if t_sh > 0
  meas tran at_p_sh find v(SH_SP) at=$&t_sh > /dev/null
  meas tran at_n_sh find v(SH_SN) at=$&t_sh > /dev/null
  let trip_sh = at_p_sh - at_n_sh
  let err_sh = abs(trip_sh - (0.150)) * 1000
  let worst = max(worst, err_sh)
else
  echo "error: comparator sh never tripped"
  let ok = 0
end

let t_sl = -1
meas tran t_sl when v(O_SL)=$&half rise=1 td=55n > /dev/null
if t_sl > 0
  meas tran at_p_sl find v(SL_SP) at=$&t_sl > /dev/null
  meas tran at_n_sl find v(SL_SN) at=$&t_sl > /dev/null
  let trip_sl = at_p_sl - at_n_sl
  let err_sl = abs(trip_sl - (-0.150)) * 1000
  let worst = max(worst, err_sl)
else
  echo "error: comparator sl never tripped"
  let ok = 0
end

let t_f2 = -1
meas tran t_f2 when v(O_F2)=$&half rise=1 td=55n > /dev/null
if t_f2 > 0
  meas tran at_p_f2 find v(F2_SP) at=$&t_f2 > /dev/null
  meas tran at_n_f2 find v(F2_SN) at=$&t_f2 > /dev/null
  let trip_f2 = at_p_f2 - at_n_f2
  let err_f2 = abs(trip_f2 - (0.300)) * 1000
  let worst = max(worst, err_f2)
else
  echo "error: comparator f2 never tripped"
  let ok = 0
end

let t_f1 = -1
meas tran t_f1 when v(O_F1)=$&half rise=1 td=55n > /dev/null
if t_f1 > 0
  meas tran at_p_f1 find v(F1_SP) at=$&t_f1 > /dev/null
  meas tran at_n_f1 find v(F1_SN) at=$&t_f1 > /dev/null
  let trip_f1 = at_p_f1 - at_n_f1
  let err_f1 = abs(trip_f1 - (0)) * 1000
  let worst = max(worst, err_f1)
else
  echo "error: comparator f1 never tripped"
  let ok = 0
end

let t_f0 = -1
meas tran t_f0 when v(O_F0)=$&half rise=1 td=55n > /dev/null
if t_f0 > 0
  meas tran at_p_f0 find v(F0_SP) at=$&t_f0 > /dev/null
  meas tran at_n_f0 find v(F0_SN) at=$&t_f0 > /dev/null
  let trip_f0 = at_p_f0 - at_n_f0
  let err_f0 = abs(trip_f0 - (-0.300)) * 1000
  let worst = max(worst, err_f0)
else
  echo "error: comparator f0 never tripped"
  let ok = 0
end

if ok = 1
  echo "trip_error_mv = $&worst"
  foreach c sh sl f2 f1 f0
    let t = trip_$c * 1000
    echo "trip_mv_$c = $&t"
  end
else
  echo "trip_error_mv = 1000"
end

* Kickback on the stage threshold pair over one late period
let ks = tdel + 90 * period
let ke = ks + period
let span_stage = v(T5) - v(T3)
meas tran kick_hi max span_stage from=$&ks to=$&ke > /dev/null
meas tran kick_lo min span_stage from=$&ks to=$&ke > /dev/null
let kick_mv = (kick_hi - kick_lo) * 1000
echo "kick_mv = $&kick_mv"

* Decision time at 10 mV overdrive, both output directions
let tr = tdel + 10.5 * period
let dr = -1
let df = -1
meas tran dr trig v(CLK) val=$&half rise=1 td=$&tr targ v(O_OD) val=$&half rise=1 td=$&tr > /dev/null
let tf = tdel + 11.5 * period
meas tran df trig v(CLK) val=$&half rise=1 td=$&tf targ v(O_OD) val=$&half fall=1 td=$&tf > /dev/null
if dr < 0 or df < 0
  echo "decision_ns = 1000"
else
  let decision_ns = max(dr, df) * 1e9
  echo "decision_ns = $&decision_ns"
end

* CPU record for the simulation-time table
rusage time
.endc

.end

trip: comparator trip points over common mode, overdrive and kickback
* ------------------------------------------------------------------------------
* trip.sp  -  comparator trip points over common mode and kickback
* ------------------------------------------------------------------------------

.option num_threads=1

* ------------------------------------------------------------------------------
* Timing and ramps
* ------------------------------------------------------------------------------

* Every ramp runs 1.4 mV per strobe from -sweep/2 to +sweep/2 about its
* threshold, wide enough for the offset of a mismatch sample.
.param period=16.667n tdel=20n
.param tstart=50n sweep=140m send={tstart + 100 * period}
.param ro=600 co=50f

vsup   VDDS  0     {vdd}
rsup   VDDS  VDD   0.2
vpd    PDS   0     0
rpd    PDS   PD    1k
vclk   CKS   0     PULSE(0 {vdd} {tdel} 100p 100p {period/2-100p} {period})
rclk   CKS   CLK   50

* The idle comparators that load the CM and source ladders take their strobe
* from a second source, so their gates do not slow the CLK edge that
* decision_ns is timed from.
vclkl  CKSL  0     PULSE(0 {vdd} {tdel} 100p 100p {period/2-100p} {period})
rclkl  CKSL  CLKL  50

* ------------------------------------------------------------------------------
* Centred set: eleven comparators on one ladder, as in the converter
* ------------------------------------------------------------------------------

vrefp  RPS   0     1.2
rrefp  RPS   VREFP 50
vrefn  RNS   0     0.6
rrefn  RNS   VREFN 50
xlad VDD 0 VREFP VREFN PD T2 T3 T4 T5 T6 ladder

vp_sh SH_SP 0 PWL(0 {0.9+(150m-sweep/2)/2} {tstart} {0.9+(150m-sweep/2)/2} {send} {0.9+(150m+sweep/2)/2})
vn_sh SH_SN 0 PWL(0 {0.9-(150m-sweep/2)/2} {tstart} {0.9-(150m-sweep/2)/2} {send} {0.9-(150m+sweep/2)/2})
rp_sh SH_SP SH_P 50
rn_sh SH_SN SH_N 50

vp_sl SL_SP 0 PWL(0 {0.9+(-150m-sweep/2)/2} {tstart} {0.9+(-150m-sweep/2)/2} {send} {0.9+(-150m+sweep/2)/2})
vn_sl SL_SN 0 PWL(0 {0.9-(-150m-sweep/2)/2} {tstart} {0.9-(-150m-sweep/2)/2} {send} {0.9-(-150m+sweep/2)/2})
rp_sl SL_SP SL_P 50
rn_sl SL_SN SL_N 50

vp_f2 F2_SP 0 PWL(0 {0.9+(300m-sweep/2)/2} {tstart} {0.9+(300m-sweep/2)/2} {send} {0.9+(300m+sweep/2)/2})
vn_f2 F2_SN 0 PWL(0 {0.9-(300m-sweep/2)/2} {tstart} {0.9-(300m-sweep/2)/2} {send} {0.9-(300m+sweep/2)/2})
rp_f2 F2_SP F2_P 50
rn_f2 F2_SN F2_N 50

vp_f1 F1_SP 0 PWL(0 {0.9+(0-sweep/2)/2} {tstart} {0.9+(0-sweep/2)/2} {send} {0.9+(0+sweep/2)/2})
vn_f1 F1_SN 0 PWL(0 {0.9-(0-sweep/2)/2} {tstart} {0.9-(0-sweep/2)/2} {send} {0.9-(0+sweep/2)/2})
rp_f1 F1_SP F1_P 50
rn_f1 F1_SN F1_N 50

vp_f0 F0_SP 0 PWL(0 {0.9+(-300m-sweep/2)/2} {tstart} {0.9+(-300m-sweep/2)/2} {send} {0.9+(-300m+sweep/2)/2})
vn_f0 F0_SN 0 PWL(0 {0.9-(-300m-sweep/2)/2} {tstart} {0.9-(-300m-sweep/2)/2} {send} {0.9-(-300m+sweep/2)/2})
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

* Idle inputs of the load comparators of the CM and source ladders, one
* source per ladder, so their kick does not reach the centred set
vidleu IDSU 0 0.9
ridpu  IDSU IDLEU_P 50
ridnu  IDSU IDLEU_N 50
vidlev IDSV 0 0.9
ridpv  IDSV IDLEV_P 50
ridnv  IDSV IDLEV_N 50
vidlew IDSW 0 0.9
ridpw  IDSW IDLEW_P 50
ridnw  IDSW IDLEW_N 50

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

cl_sh O_SH 0 3f
cl_sl O_SL 0 3f
cl_od O_OD 0 3f
cl_f2 O_F2 0 3f
cl_f1 O_F1 0 3f
cl_f0 O_F0 0 3f

* ------------------------------------------------------------------------------
* Common-mode set: every threshold with the signal CM at 0.825 and 0.975 V
* ------------------------------------------------------------------------------

* Each CM value has its own ladder, and each ladder carries the load of the
* converter's: both comparators of four stages on U3/U5 and V3/V5, the three
* flash comparators on U2, U4, U6 and V2, V4, V6. Six of the stage
* comparators idle at 0.9 V.
vrefpc RPSC  0      1.2
rrefpc RPSC  VREFPC 50
vrefnc RNSC  0      0.6
rrefnc RNSC  VREFNC 50
xladc VDD 0 VREFPC VREFNC PD U2 U3 U4 U5 U6 ladder

vrefph RPSH  0      1.2
rrefph RPSH  VREFPH 50
vrefnh RNSH  0      0.6
rrefnh RNSH  VREFNH 50
xladh VDD 0 VREFPH VREFNH PD V2 V3 V4 V5 V6 ladder

.subckt cmramp P N cm=0.9 threshold=0 sweep=140m tstart=50n send=1.7u
vp SP 0 PWL(0 {cm+(threshold-sweep/2)/2} {tstart} {cm+(threshold-sweep/2)/2} {send} {cm+(threshold+sweep/2)/2})
vn SN 0 PWL(0 {cm-(threshold-sweep/2)/2} {tstart} {cm-(threshold-sweep/2)/2} {send} {cm-(threshold+sweep/2)/2})
rp SP P 50
rn SN N 50
.ends cmramp

xr_shl SHL_P SHL_N cmramp cm=0.825 threshold=150m  sweep={sweep} tstart={tstart} send={send}
xr_sll SLL_P SLL_N cmramp cm=0.825 threshold=-150m sweep={sweep} tstart={tstart} send={send}
xr_f2l F2L_P F2L_N cmramp cm=0.825 threshold=300m  sweep={sweep} tstart={tstart} send={send}
xr_f1l F1L_P F1L_N cmramp cm=0.825 threshold=0     sweep={sweep} tstart={tstart} send={send}
xr_f0l F0L_P F0L_N cmramp cm=0.825 threshold=-300m sweep={sweep} tstart={tstart} send={send}
xr_shh SHH_P SHH_N cmramp cm=0.975 threshold=150m  sweep={sweep} tstart={tstart} send={send}
xr_slh SLH_P SLH_N cmramp cm=0.975 threshold=-150m sweep={sweep} tstart={tstart} send={send}
xr_f2h F2H_P F2H_N cmramp cm=0.975 threshold=300m  sweep={sweep} tstart={tstart} send={send}
xr_f1h F1H_P F1H_N cmramp cm=0.975 threshold=0     sweep={sweep} tstart={tstart} send={send}
xr_f0h F0H_P F0H_N cmramp cm=0.975 threshold=-300m sweep={sweep} tstart={tstart} send={send}

xshl VDD 0 SHL_P SHL_N U5 U3 CLK O_SHL OB_SHL comparator
xsll VDD 0 SLL_P SLL_N U3 U5 CLK O_SLL OB_SLL comparator
xf2l VDD 0 F2L_P F2L_N U6 U2 CLK O_F2L OB_F2L comparator
xf1l VDD 0 F1L_P F1L_N U4 U4 CLK O_F1L OB_F1L comparator
xf0l VDD 0 F0L_P F0L_N U2 U6 CLK O_F0L OB_F0L comparator
xu2h VDD 0 IDLEU_P IDLEU_N U5 U3 CLKL O_U2H OB_U2H comparator
xu3h VDD 0 IDLEU_P IDLEU_N U5 U3 CLKL O_U3H OB_U3H comparator
xu4h VDD 0 IDLEU_P IDLEU_N U5 U3 CLKL O_U4H OB_U4H comparator
xu2l VDD 0 IDLEU_P IDLEU_N U3 U5 CLKL O_U2L OB_U2L comparator
xu3l VDD 0 IDLEU_P IDLEU_N U3 U5 CLKL O_U3L OB_U3L comparator
xu4l VDD 0 IDLEU_P IDLEU_N U3 U5 CLKL O_U4L OB_U4L comparator

xshh VDD 0 SHH_P SHH_N V5 V3 CLK O_SHH OB_SHH comparator
xslh VDD 0 SLH_P SLH_N V3 V5 CLK O_SLH OB_SLH comparator
xf2h VDD 0 F2H_P F2H_N V6 V2 CLK O_F2H OB_F2H comparator
xf1h VDD 0 F1H_P F1H_N V4 V4 CLK O_F1H OB_F1H comparator
xf0h VDD 0 F0H_P F0H_N V2 V6 CLK O_F0H OB_F0H comparator
xv2h VDD 0 IDLEV_P IDLEV_N V5 V3 CLKL O_V2H OB_V2H comparator
xv3h VDD 0 IDLEV_P IDLEV_N V5 V3 CLKL O_V3H OB_V3H comparator
xv4h VDD 0 IDLEV_P IDLEV_N V5 V3 CLKL O_V4H OB_V4H comparator
xv2l VDD 0 IDLEV_P IDLEV_N V3 V5 CLKL O_V2L OB_V2L comparator
xv3l VDD 0 IDLEV_P IDLEV_N V3 V5 CLKL O_V3L OB_V3L comparator
xv4l VDD 0 IDLEV_P IDLEV_N V3 V5 CLKL O_V4L OB_V4L comparator

* ------------------------------------------------------------------------------
* Source set: a flash and a stage pair driven like a stage output
* ------------------------------------------------------------------------------

* ro and co stand for the stage-4 output at the strobe. With three comparators
* of the former shared-tail design they give a 72 mV CM dip, against the 75 mV
* that the converter showed on R4. The flash shares one source as on R4, the
* stage pair shares another as on a stage output. Six idle stage comparators
* give W3 and W5 the converter's load.
vrefpk RPSK  0      1.2
rrefpk RPSK  VREFPK 50
vrefnk RNSK  0      0.6
rrefnk RNSK  VREFNK 50
xladk VDD 0 VREFPK VREFNK PD W2 W3 W4 W5 W6 ladder

vp_fk FK_SP 0 PWL(0 {0.9+(300m-sweep/2)/2} {tstart} {0.9+(300m-sweep/2)/2} {send} {0.9+(300m+sweep/2)/2})
vn_fk FK_SN 0 PWL(0 {0.9-(300m-sweep/2)/2} {tstart} {0.9-(300m-sweep/2)/2} {send} {0.9-(300m+sweep/2)/2})
rp_fk FK_SP FK_P {ro}
rn_fk FK_SN FK_N {ro}
cp_fk FK_P  0    {co}
cn_fk FK_N  0    {co}

vp_sk SK_SP 0 PWL(0 {0.9+(150m-sweep/2)/2} {tstart} {0.9+(150m-sweep/2)/2} {send} {0.9+(150m+sweep/2)/2})
vn_sk SK_SN 0 PWL(0 {0.9-(150m-sweep/2)/2} {tstart} {0.9-(150m-sweep/2)/2} {send} {0.9-(150m+sweep/2)/2})
rp_sk SK_SP SK_P {ro}
rn_sk SK_SN SK_N {ro}
cp_sk SK_P  0    {co}
cn_sk SK_N  0    {co}

xf2k VDD 0 FK_P FK_N W6 W2 CLK O_F2K OB_F2K comparator
xf1k VDD 0 FK_P FK_N W4 W4 CLK O_F1K OB_F1K comparator
xf0k VDD 0 FK_P FK_N W2 W6 CLK O_F0K OB_F0K comparator
xshk VDD 0 SK_P SK_N W5 W3 CLK O_SHK OB_SHK comparator
xslk VDD 0 SK_P SK_N W3 W5 CLK O_SLK OB_SLK comparator
xw2h VDD 0 IDLEW_P IDLEW_N W5 W3 CLKL O_W2H OB_W2H comparator
xw3h VDD 0 IDLEW_P IDLEW_N W5 W3 CLKL O_W3H OB_W3H comparator
xw4h VDD 0 IDLEW_P IDLEW_N W5 W3 CLKL O_W4H OB_W4H comparator
xw2l VDD 0 IDLEW_P IDLEW_N W3 W5 CLKL O_W2L OB_W2L comparator
xw3l VDD 0 IDLEW_P IDLEW_N W3 W5 CLKL O_W3L OB_W3L comparator
xw4l VDD 0 IDLEW_P IDLEW_N W3 W5 CLKL O_W4L OB_W4L comparator

.ic v(T2)=0.75 v(T3)=0.825 v(T4)=0.9 v(T5)=0.975 v(T6)=1.05
.ic v(U2)=0.75 v(U3)=0.825 v(U4)=0.9 v(U5)=0.975 v(U6)=1.05
.ic v(V2)=0.75 v(V3)=0.825 v(V4)=0.9 v(V5)=0.975 v(V6)=1.05
.ic v(W2)=0.75 v(W3)=0.825 v(W4)=0.9 v(W5)=0.975 v(W6)=1.05
.ic v(O_SH)=0 v(O_SL)=0 v(O_F2)=0 v(O_F1)=0 v(O_F0)=0 v(O_OD)=0
.ic v(O_SHL)=0 v(O_SLL)=0 v(O_F2L)=0 v(O_F1L)=0 v(O_F0L)=0
.ic v(O_SHH)=0 v(O_SLH)=0 v(O_F2H)=0 v(O_F1H)=0 v(O_F0H)=0
.ic v(O_F2K)=0 v(O_SHK)=0

.save v(VDD) v(CLK) v(O_SH) v(O_SL) v(O_F2) v(O_F1) v(O_F0) v(O_OD)
+ v(SH_SP) v(SH_SN) v(SL_SP) v(SL_SN) v(F2_SP) v(F2_SN)
+ v(F1_SP) v(F1_SN) v(F0_SP) v(F0_SN) v(T3) v(T5)
+ v(O_SHL) v(O_SLL) v(O_F2L) v(O_F1L) v(O_F0L)
+ v(O_SHH) v(O_SLH) v(O_F2H) v(O_F1H) v(O_F0H)
+ v(O_F2K) v(O_SHK) v(FK_SP) v(FK_SN) v(SK_SP) v(SK_SN) v(FK_P) v(FK_N) i(vsup)

.tran 100p {send + 10n}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
run
let period = 16.667e-9
let tdel = 20e-9
let tstart = 50e-9
let sweep = 0.14
let half = v(VDD)[0] / 2
let ok = 1

* Ideal thresholds
let ideal_sh = 0.15
let ideal_sl = -0.15
let ideal_f2 = 0.3
let ideal_f1 = 0
let ideal_f0 = -0.3

* Centred set: source differential at the first strobe that sets OUTP
let worst = 0
foreach c sh sl f2 f1 f0
  let ideal = ideal_$c
  let tt = -1
  meas tran tt when v(O_$c)=$&half rise=1 td=55n > /dev/null
  if tt > tstart
    meas tran atp find v({$c}_SP) at=$&tt > /dev/null
    meas tran atn find v({$c}_SN) at=$&tt > /dev/null
    let trip_$c = atp - atn
    let err_$c = (atp - atn - ideal) * 1000
    let worst = max(worst, abs(err_$c))
  else
    echo "error: comparator $c never tripped"
    let ok = 0
  end
end

* Common-mode and source sets: the ramps are straight lines, so the trip
* point follows from the time of the first strobe that sets OUTP.
foreach c shl sll f2l f1l f0l shh slh f2h f1h f0h f2k shk
  let tt = -1
  meas tran tt when v(O_$c)=$&half rise=1 td=55n > /dev/null
  if tt > tstart
    let err_$c = ((tt - tstart) / (100 * period) - 0.5) * sweep * 1000
  else
    echo "error: comparator $c never tripped"
    let ok = 0
  end
end

if ok = 1
  echo "trip_error_mv = $&worst"
  foreach c sh sl f2 f1 f0
    let t = trip_$c * 1000
    echo "trip_mv_$c = $&t"
  end

  * Slope against CM from the 0.825 and 0.975 V points, per 100 mV
  let slope_worst = 0
  foreach c sh sl f2 f1 f0
    let low = err_{$c}l
    let high = err_{$c}h
    echo "trip_cm_low_mv_$c = $&low"
    echo "trip_cm_high_mv_$c = $&high"
    let slope_worst = max(slope_worst, abs(high - low) / 1.5)
  end

  let source_worst = max(abs(err_f2k), abs(err_shk))
  let cm_worst = max(worst, source_worst)
  foreach c shl sll f2l f1l f0l shh slh f2h f1h f0h
    let cm_worst = max(cm_worst, abs(err_$c))
  end
  echo "trip_source_mv_f2 = $&err_f2k"
  echo "trip_source_mv_sh = $&err_shk"

  * Largest error per kind, which includes the offset in a mismatch sample
  let stage_worst = 0
  foreach c sh sl shl sll shh slh shk
    let stage_worst = max(stage_worst, abs(err_$c))
  end
  let flash_worst = 0
  foreach c f2 f1 f0 f2l f1l f0l f2h f1h f0h f2k
    let flash_worst = max(flash_worst, abs(err_$c))
  end

  echo "trip_cm_error_mv = $&cm_worst"
  echo "trip_slope_mv_per_100mv = $&slope_worst"
  echo "trip_source_error_mv = $&source_worst"
  echo "trip_stage_worst_mv = $&stage_worst"
  echo "trip_flash_worst_mv = $&flash_worst"
else
  echo "trip_error_mv = 1000"
  echo "trip_cm_error_mv = 1000"
  echo "trip_slope_mv_per_100mv = 1000"
  echo "trip_source_error_mv = 1000"
  echo "trip_stage_worst_mv = 1000"
  echo "trip_flash_worst_mv = 1000"
end

* Common-mode dip of the flash source: value just before a late strobe against
* its lowest point within 1 ns after it
let ks = tdel + 100 * period
let source_cm = (v(FK_P) + v(FK_N)) / 2
meas tran cm_before find source_cm at=$&ks > /dev/null
let ke = ks + 1n
meas tran cm_low min source_cm from=$&ks to=$&ke > /dev/null
let source_dip_mv = (cm_before - cm_low) * 1000
echo "source_cm_dip_mv = $&source_dip_mv"

* Supply current per comparator over ten late periods (44 comparators)
let ks = tdel + 80 * period
let ke = ks + 10 * period
meas tran supply_avg avg i(vsup) from=$&ks to=$&ke > /dev/null
let comparator_ua = -supply_avg / 44 * 1e6
echo "comparator_ua = $&comparator_ua"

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

* Snepa stage-1 loop bench: phase margin of mdac alone

* ------------------------------------------------------------------------------
* stage1_loop.sp  -  Opamp loop gain of mdac, path A and B
* ------------------------------------------------------------------------------

.option num_threads=1

* The bias cell's schematic feeds IBIAS as in the converter. It belongs to the
* bench here, not to the configuration, which holds the drawn core alone.
.include $ROOT/build/xschem/bias.spice

.param vbst  = 2.1
.param rdc   = 10g
.param rcmfb = 100meg

* ------------------------------------------------------------------------------
* One DUT with its own supply, references, bias and stage-2 load
* ------------------------------------------------------------------------------

* The two stage-2 comparators of the stability bench are left out.
.subckt loop outp outn sa sab sb sbb sae saeb sbe sbeb upa upab mida midab dna dnab
+ upb upbb midb midbb dnb dnbb sabh sbbh hi lo bh
+ inj_a=0 inj_b=0 drive_diff=0 cdrv=1e-18

vsup  sup   0    {vdd}
rsup  sup   vdd  0.2
vrp   rp_s  0    1.2
rrp   rp_s  refp 50
vrn   rn_s  0    0.6
rrn   rn_s  refn 50
vcm   cm_s  0    0.9
rcm   cm_s  vcm  50
vin   in_s  0    0.9
rinp  in_s  inp  50
rinn  in_s  inn  50
xbias vdd 0 lo ib ib2 ib3 ib4 ib5 bias
xpl2  vdd ib2 pload
xpl3  vdd ib3 pload
xpl4  vdd ib4 pload
xpl5  vdd ib5 pload

xdut vdd 0 inp inn outp outn refp refn vcm ib sa sab sb sbb sae saeb sbe sbeb
+ upa upab mida midab dna dnab upb upbb midb midbb dnb dnbb sabh sbbh lo mdac

xload vdd 0 outp outn lp ln refp refn vcm ibl bh lo lo hi bh lo lo hi
+ lo hi lo hi lo hi lo hi bh lo lo hi lo bh lo mdac

* bench-only DC paths across Cs and Cf
rcs_ap xdut.top_ap xdut.cs_ap {rdc}
rcf_ap xdut.top_ap xdut.cf_ap {rdc}
rcs_an xdut.top_an xdut.cs_an {rdc}
rcf_an xdut.top_an xdut.cf_an {rdc}
rcs_bp xdut.top_bp xdut.cs_bp {rdc}
rcf_bp xdut.top_bp xdut.cf_bp {rdc}
rcs_bn xdut.top_bn xdut.cs_bn {rdc}
rcf_bn xdut.top_bn xdut.cf_bn {rdc}

* refreshed CMFB cap voltage, VCM minus the cell's own cmref
ecb_ap xdut.cmo_ap cb_ap vcm xdut.cmref 1
rcb_ap cb_ap xdut.cmc_ap {rcmfb}
ecb_an xdut.cmo_an cb_an vcm xdut.cmref 1
rcb_an cb_an xdut.cmc_an {rcmfb}
ecb_bp xdut.cmo_bp cb_bp vcm xdut.cmref 1
rcb_bp cb_bp xdut.cmc_bp {rcmfb}
ecb_bn xdut.cmo_bn cb_bn vcm xdut.cmref 1
rcb_bn cb_bn xdut.cmc_bn {rcmfb}

* excitation
iia_p 0 xdut.cs_ap dc 0 ac {inj_a}
iia_n xdut.cs_an 0 dc 0 ac {inj_a}
iib_p 0 xdut.cs_bp dc 0 ac {inj_b}
iib_n xdut.cs_bn 0 dc 0 ac {inj_b}

* output drive, open at DC so the operating point is unchanged
vdp dp 0 dc 0 ac {drive_diff / 2}
cdp dp outp {cdrv}
vdn dn 0 dc 0 ac {-drive_diff / 2}
cdn dn outn {cdrv}
.ends

* ------------------------------------------------------------------------------
* Phase levels and bias loads
* ------------------------------------------------------------------------------

vhi hi 0 {vdd}
vlo lo 0 0
vbh bh 0 {vbst}

* diode loads for the bias outputs that feed no core here
.subckt pload VDD IBIAS
xdiode IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends pload

* ------------------------------------------------------------------------------
* Loops: run 1 closed with injection, run 2 outputs driven
* ------------------------------------------------------------------------------

* path A amplifies: SB high, path B samples on SBE, DAC at MID
xa1 oa1p oa1n lo hi bh lo lo hi bh lo lo hi bh lo lo hi lo hi lo hi lo hi bh lo hi lo bh loop inj_a=1u
xa2 oa2p oa2n lo hi bh lo lo hi bh lo lo hi bh lo lo hi lo hi lo hi lo hi bh lo hi lo bh loop drive_diff=1 cdrv=1
xb1 ob1p ob1n bh lo lo hi bh lo lo hi lo hi lo hi lo hi lo hi bh lo lo hi lo bh hi lo bh loop inj_b=1u
xb2 ob2p ob2n bh lo lo hi bh lo lo hi lo hi lo hi lo hi lo hi bh lo lo hi lo bh hi lo bh loop drive_diff=1 cdrv=1

.control
op

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

let cm_err = 0
let diff = 0
foreach dut a1 a2 b1 b2
  let vsp = v(x{$dut}.xdut.sump)
  let vsn = v(x{$dut}.xdut.sumn)
  let vop = v(o{$dut}p)
  let von = v(o{$dut}n)
  let err = abs(vsp - 0.9)
  if abs(vsn - 0.9) > err
    let err = abs(vsn - 0.9)
  end
  if abs((vop + von) / 2 - 0.9) > err
    let err = abs((vop + von) / 2 - 0.9)
  end
  if err > cm_err
    let cm_err = err
  end
  if abs(vop - von) > diff
    let diff = abs(vop - von)
  end
end
let op_cm_error_mv = 1000 * cm_err
let op_diff_mv = 1000 * diff
echo "op_cm_error_mv = $&op_cm_error_mv"
echo "op_diff_mv = $&op_diff_mv"
if (cm_err > 0.02) | (diff > 0.02)
  echo "stage1_loop: operating point outside 0.90 +- 0.02 V CM or 20 mV differential, no phase margin taken"
  quit 1
end

ac dec 20 1 20g

* ------------------------------------------------------------------------------
* Differential loops
* ------------------------------------------------------------------------------

* L = -A beta at the frequency where the loaded gain |A| = 2
foreach pair a b
  let a = (v(o{$pair}1p) - v(o{$pair}1n)) / (v(x{$pair}1.xdut.sump) - v(x{$pair}1.xdut.sumn))
  let bt = (v(x{$pair}2.xdut.sump) - v(x{$pair}2.xdut.sumn)) / (v(o{$pair}2p) - v(o{$pair}2n))
  let loop = -a * bt
  let amag = mag(a)
  let ph = 180 / pi * cph(loop)
  let ph = ph - 360 * floor((ph[0] + 180) / 360)
  let fx = -1
  let phx = -1000
  meas ac fx when amag = 2 fall = 1
  meas ac phx find ph at = fx
  if (fx < 0) | (phx < -999)
    echo "stage1_loop: no |A| = 2 crossing for loop $pair"
    quit 1
  end
  let pm_{$pair} = 180 + phx
  let fx_{$pair} = fx / 1e6
  let btmag = mag(bt)
  let b1m = -1
  meas ac b1m find btmag at = 1e6
  let beta_{$pair} = b1m
end
echo "phase_margin_a_deg = $&pm_a"
echo "phase_margin_b_deg = $&pm_b"
echo "a_cross_mhz = $&fx_a"
echo "a_cross_b_mhz = $&fx_b"
echo "beta_1mhz_a = $&beta_a"
echo "beta_1mhz_b = $&beta_b"
.endc
.end

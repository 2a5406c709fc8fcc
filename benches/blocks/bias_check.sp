*==============================================================================
* bias_check.sp  bias cell under its biquad loads
*==============================================================================

.include corner.sp
.include ../../cells/bias.sp
.include ../../cells/code_in.sp
.include ../../cells/unit_pair.sp
.include ../../cells/unit_input.sp
.include ../../cells/unit_half.sp
.include ../../cells/unit_quarter.sp
.include ../../cells/unit_lsb.sp
.include ../../cells/cmfb.sp
.include ../../cells/ota11.sp
.include ../../cells/ota22.sp
.include ../../cells/ota34_core.sp
.include ../../cells/ota_boost.sp
.include ../../cells/buffer.sp

.option method=gear reltol=1e-4

.param ramp=0 currents=1 late=0 t_ramp=100n t_late=300n
.param itune={itune_ua*1u} iref=50u input=1.45

*------------------------------------------------------------------------------
* Supply, pin currents, input and code pins
*------------------------------------------------------------------------------
* The pin sources are current sources with 1 MOhm across them, as from a
* mirror on the supply. Each bias copy has its own pair of sources.
vsup      sup       0         dc {vsup}         pwl(0 {vsup*(1-ramp)} {t_ramp} {vsup})
rsup      sup       vdd       1

* With late = 1 both currents arrive over t_ramp from t_late, after the supply.
itune     sup       tunefeed  dc {itune*currents} pwl(0 {itune*currents*(1-late)} {t_late} {itune*currents*(1-late)} {t_late+t_ramp} {itune*currents})
rtune     sup       tunefeed  1meg
vtunepin  tunefeed  itune     0
iref      sup       reffeed   dc {iref*currents}  pwl(0 {iref*currents*(1-late)} {t_late} {iref*currents*(1-late)} {t_late+t_ramp} {iref*currents})
rref      sup       reffeed   1meg
vrefpin   reffeed   iref      0

itunebare sup       tunebare  {itune*currents}
rtunebare sup       tunebare  1meg
irefbare  sup       refbare   {iref*currents}
rrefbare  sup       refbare   1meg

vinput    input     0         dc {input}        pwl(0 {input*(1-ramp)} {t_ramp} {input})
rinp      input     inp       50
rinn      input     inn       50

* code 0
vb0       drive0    0         0
vb1       drive1    0         0
vb2       drive2    0         0
rb0       drive0    b0        1k
rb1       drive1    b1        1k
rb2       drive2    b2        1k

*------------------------------------------------------------------------------
* Bias cells
*------------------------------------------------------------------------------
xbias     itune     iref      vtn       vpb       vcm       vcas      vnb       vrest     vdd       0         bias
xbare     tunebare  refbare   baretn    barepb    barecm    barecas   barenb    barerest  vdd       0         bias

*------------------------------------------------------------------------------
* Biquad on the bias lines
*------------------------------------------------------------------------------
xcode     b0        b1        b2        t0        t1        t2        c0        c1        c2        vnb       vdd       0         code_in

* V1
xo11      inp       inn       vop       von       v1p       v1n       ctl1      vtn       vpb       vdd       0         ota11
xcm1      v1p       v1n       vcm       ctl1      vcas      vtn       vdd       0         cmfb
xc1p      v1p       0         cap_cmim  w=24.2u   l=24.2u
xc1n      v1n       0         cap_cmim  w=24.2u   l=24.2u

* V2
xo22      v1p       v1n       vop       von       v2p       v2n       ctl2      vtn       vpb       vdd       0         ota22
xcm2      v2p       v2n       vcm       ctl2      vcas      vtn       vdd       0         cmfb

* VO
xcore     v2p       v2n       vop       von       vop       von       vcm       vcas      vtn       vpb       vdd       0         ota34_core
xboost    inp       inn       vop       von       t0        t1        t2        c0        c1        c2        vcm       vtn       0         ota_boost

* buffer and its load
xbuf      vop       von       outp      outn      vcm       vnb       vdd       0         buffer
cloadp    outp      0         100f
cloadn    outn      0         100f

* rest resistors
xr1p      v1p       vrest     0         rhigh     w=0.5u    l=73.5u
xr1n      v1n       vrest     0         rhigh     w=0.5u    l=73.5u
xr2p      v2p       vrest     0         rhigh     w=0.5u    l=73.5u
xr2n      v2n       vrest     0         rhigh     w=0.5u    l=73.5u
xrop      vop       vrest     0         rhigh     w=0.5u    l=73.5u
xron      von       vrest     0         rhigh     w=0.5u    l=73.5u

* wire loads
xwip      inp       0         cparasitic c=30f
xwin      inn       0         cparasitic c=30f
xw1p      v1p       0         cparasitic c=15f
xw1n      v1n       0         cparasitic c=15f
xw2p      v2p       0         cparasitic c=5f
xw2n      v2n       0         cparasitic c=5f
xwop      vop       0         cparasitic c=10f
xwon      von       0         cparasitic c=10f
xwvt      vtn       0         cparasitic c=50f
xwvp      vpb       vdd       cparasitic c=50f

*------------------------------------------------------------------------------
* Probes
*------------------------------------------------------------------------------
* Unit tail copies at set drains and a vnb unit copy. The load unit is read
* on the fixed V1 load of OTA11, 20 units at the V1 level.
vprobe030 drain030  0         0.30
xprobe030 drain030  vtn       0         0         sg13_hv_nmos w=40u l=1u   ng=8
vprobe045 drain045  0         0.45
xprobe045 drain045  vtn       0         0         sg13_hv_nmos w=40u l=1u   ng=8
vprobe060 drain060  0         0.60
xprobe060 drain060  vtn       0         0         sg13_hv_nmos w=40u l=1u   ng=8
vprobenb  drainnb   0         0.60
xprobenb  drainnb   vnb       0         0         sg13_hv_nmos w=10u  l=1u   ng=2

.control
set num_threads=1

* Newton from zero fails at random on these circuits (every node NaN), so
* each point starts with gmin stepping, then source stepping. The transient
* fallback is cut to 1 fs: a point it would fake leaves vcm near zero, and
* the run stops there.
optran 0 1 1 1f 1f 0

*------------------------------------------------------------------------------
* Limits
*------------------------------------------------------------------------------
*              figure                     lowest   highest
set limits = ( tail_ratio_vds030          1.80     2.20
+              tail_ratio_vds045          1.80     2.20
+              tail_ratio_vds060          1.80     2.20
+              tail_margin_vds030         0        1
+              load_ratio                 0.90     1.10
+              fixed_ratio                0.90     1.10
+              itune_pin_v                0.30     1.50
+              iref_pin_v                 0.30     1.50
+              vcm_v                      1.25     1.65
+              vcm_over_vbe_v             0.50     0.70
+              vcas_over_vcm_v            0.50     0.70
+              vrest_v                    1.20     1.50
+              vrest_minus_vcm_v         -0.20     0.20
+              vcm_shift_mv              -20       20
+              vcas_shift_mv             -20       20
+              vtn_shift_mv              -5        5
+              sink_margin_v              0.05     2.5
+              sink_cascode_margin_v      0.05     2.5
+              fixed_margin_v             0.05     2.5
+              level_sink_margin_v        0.05     2.5
+              level_source_margin_v      0.05     2.5
+              diode_vce_v                0.30     1.50
+              ramp_vce_max_v             0.00     1.50
+              late_tail_start_ns         0        1000
+              late_vtn_error_mv          0        10
+              ramp_vtn_overshoot_mv      0        50
+              ramp_settle_ns             0        500
+              ramp_final_offset_mv       0        10
+              dead_vce_max_v             0.00     1.50
+              dead_vrest_v               1.20     1.50
+            )

* every figure starts missing
let missing = -1.2345e99
let ok = 0
let tail_op   = 0
let vtn_op    = 0
let index = 1
let count = $#limits
while index < count
  let $limits[$&index] = missing
  let index = index + 3
end

*------------------------------------------------------------------------------
* Operating point
*------------------------------------------------------------------------------
destroy all
op
let ok = 0
let ok = vecmax(abs(v(vcm))) gt 0.8
if ok ne 1
  echo "stopped: no solution"
  quit
end
let itune_a   = i(vtunepin)
let iref_a    = i(vrefpin)
let tail_ratio_vds030 = -i(vprobe030)/itune_a
let tail_ratio_vds045 = -i(vprobe045)/itune_a
let tail_ratio_vds060 = -i(vprobe060)/itune_a
let tail_op = -i(vprobe045)
let vtn_op  = v(vtn)
let tail_margin_vds030 = @n.xprobe030.nsg13_hv_nmos[vds] - @n.xprobe030.nsg13_hv_nmos[vdss]
let load_ratio  = abs(@n.xo11.xlfp.nsg13_hv_pmos[ids])/(4*itune_a)
let fixed_ratio = -i(vprobenb)/iref_a
let itune_pin_v = v(itune)
let iref_pin_v  = v(iref)
let vcm_v           = v(vcm)
let vcm_over_vbe_v  = v(vcm) - v(xbias.vbe)
let vcas_over_vcm_v = v(vcas) - v(vcm)
let vrest_v           = v(vrest)
let vrest_minus_vcm_v = v(vrest) - v(vcm)
let vcm_shift_mv  = 1000*(v(vcm) - v(barecm))
let vcas_shift_mv = 1000*(v(vcas) - v(barecas))
let vtn_shift_mv  = 1000*(v(vtn) - v(baretn))

* saturation margins, VDS over the model's saturation voltage
let sink_margin_v         = @n.xbias.xmsink.nsg13_hv_nmos[vds] - @n.xbias.xmsink.nsg13_hv_nmos[vdss]
let sink_cascode_margin_v = @n.xbias.xmsinkc.nsg13_hv_nmos[vds] - @n.xbias.xmsinkc.nsg13_hv_nmos[vdss]
let fixed_margin_v        = @n.xbias.xmfixed.nsg13_hv_nmos[vds] - @n.xbias.xmfixed.nsg13_hv_nmos[vdss]
let level_sink_margin_v   = @n.xbias.xmlvn.nsg13_hv_nmos[vds] - @n.xbias.xmlvn.nsg13_hv_nmos[vdss]
let level_source_margin_v = abs(@n.xbias.xmlva.nsg13_hv_pmos[vds]) - abs(@n.xbias.xmlva.nsg13_hv_pmos[vdss])
let diode_vce_v = v(xbias.vbe)

*------------------------------------------------------------------------------
* Supply ramp with the currents present
*------------------------------------------------------------------------------
* The ramps start from the all-off state, whose matrix is singular at -20 C
* without a shunt on every node. The shunt stays out of the operating points,
* where it has made the solver fail.
option rshunt=1e12
alterparam ramp=1
reset
destroy all
tran 0.5n 600n
let ok = 0
let ok = vecmax(abs(v(vdd)))*0 + 1
if ok ne 1
  echo "stopped: no solution"
  quit
end
let vce = v(xbias.vbe)
let ramp_vce_max_v  = vecmax(vce)
let last = length(time) - 1
let ramp_vtn_overshoot_mv = 1000*(vecmax(v(vtn)) - v(vtn)[last])
let error = abs(v(vcm) - v(vcm)[last]) + abs(v(vcas) - v(vcas)[last])
+         + abs(v(vtn) - v(vtn)[last]) + abs(v(vpb) - v(vpb)[last])
let late = (time gt 100n)*(error gt 0.01)
let settle = 1e9*vecmax(late*time) - 100
let ramp_settle_ns = (settle + abs(settle))/2
let ramp_final_offset_mv = 1000*abs(v(vcm)[last] - vcm_v)

*------------------------------------------------------------------------------
* Currents after the supply
*------------------------------------------------------------------------------
* The tail line must come up to its operating point within a microsecond of
* the currents; a line that stays down is a second stable state of the cell.
alterparam late=1
reset
destroy all
tran 1n 2.4u
let ok = 0
let ok = vecmax(abs(v(vdd)))*0 + 1
if ok ne 1
  echo "stopped: no solution"
  quit
end
let last = length(time) - 1

* tail at 90 %, counted from the pin currents at 90 % (390 ns)
let tail = -i(vprobe045)
let tail_most = 0.9*tail_op
meas tran tail_done when tail=tail_most rise=1
let late_tail_start_ns = 1e9*tail_done - 390
let late_vtn_error_mv  = 1000*abs(v(vtn)[last] - vtn_op)

*------------------------------------------------------------------------------
* Supply ramp without the currents
*------------------------------------------------------------------------------
alterparam late=0
alterparam currents=0
reset
destroy all
tran 0.5n 300n
let ok = 0
let ok = vecmax(abs(v(vdd)))*0 + 1
if ok ne 1
  echo "stopped: no solution"
  quit
end
let dead_vce_max_v = vecmax(v(xbias.vbe))
let dead_vrest_v   = vecmax(v(barerest))

*------------------------------------------------------------------------------
* Figures and checks
*------------------------------------------------------------------------------
let index = 1
while index < count
  set name = $limits[$&index]
  let lowindex  = index + 1
  let highindex = index + 2
  let low  = $limits[$&lowindex]
  let high = $limits[$&highindex]
  let value = $name
  if value = missing
    echo "$name = missing"
    echo "check $name FAIL, no value"
  else
    echo "$name = $&value"
    if value ge low and value le high
      echo "check $name pass, limits $&low $&high"
    else
      echo "check $name FAIL, limits $&low $&high"
    end
  end
  let index = index + 3
end
.endc
.end

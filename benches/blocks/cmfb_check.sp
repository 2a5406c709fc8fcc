*==============================================================================
* cmfb_check.sp  common-mode loop of V1 with OTA11 and its loads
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

.param itune={itune_ua*1u} iref=50u input=1.45
.param ramp=0 currents=1 open=1 t_ramp=100n

*------------------------------------------------------------------------------
* Supply, pin currents, input and code pins
*------------------------------------------------------------------------------
vsup      sup       0         dc {vsup}         pwl(0 {vsup*(1-ramp)} {t_ramp} {vsup})
rsup      sup       vdd       1
itune     sup       tunefeed  {itune*currents}
rtune     sup       tunefeed  1meg
vtunepin  tunefeed  itune     0
iref      sup       iref      {iref*currents}
rref      sup       iref      1meg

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

xbias     itune     iref      vtn       vpb       vcm       vcas      vnb       vrest     vdd       0         bias
xcode     b0        b1        b2        t0        t1        t2        c0        c1        c2        vnb       vdd       0         code_in

*------------------------------------------------------------------------------
* V1 node
*------------------------------------------------------------------------------
xo11      inp       inn       vop       von       v1p       v1n       ctl1      vtn       vpb       vdd       0         ota11
xcm1      sensep    sensen    vcm       ctl1      vcas      vtn       vdd       0         cmfb
xc1p      v1p       0         cap_cmim  w=24.2u   l=24.2u
xc1n      v1n       0         cap_cmim  w=24.2u   l=24.2u
xr1p      v1p       vrest     0         rhigh     w=0.5u    l=73.5u
xr1n      v1n       vrest     0         rhigh     w=0.5u    l=73.5u
xw1p      v1p       0         cparasitic c=15f
xw1n      v1n       0         cparasitic c=15f

* The loop opens at the sense inputs for AC only: the inductors keep the
* operating point, and the test voltage reaches the sense bases through the
* capacitors. 10 H and 1 mF open it from 100 kHz up; larger values leave the
* AC matrix so ill-conditioned that the sweep above 10 MHz turns to noise.
lsensep   v1p       sensep    {1e-12 + open*10}
lsensen   v1n       sensen    {1e-12 + open*10}
ctestp    test      sensep    {1e-18 + open*1e-3}
ctestn    test      sensen    {1e-18 + open*1e-3}
vtest     test      0         dc 0 ac 1

*------------------------------------------------------------------------------
* Rest of the biquad, loops closed
*------------------------------------------------------------------------------
xo22      v1p       v1n       vop       von       v2p       v2n       ctl2      vtn       vpb       vdd       0         ota22
xcm2      v2p       v2n       vcm       ctl2      vcas      vtn       vdd       0         cmfb
xcore     v2p       v2n       vop       von       vop       von       vcm       vcas      vtn       vpb       vdd       0         ota34_core
xboost    inp       inn       vop       von       t0        t1        t2        c0        c1        c2        vcm       vtn       0         ota_boost
xbuf      vop       von       outp      outn      vcm       vnb       vdd       0         buffer
cloadp    outp      0         100f
cloadn    outn      0         100f

xr2p      v2p       vrest     0         rhigh     w=0.5u    l=73.5u
xr2n      v2n       vrest     0         rhigh     w=0.5u    l=73.5u
xrop      vop       vrest     0         rhigh     w=0.5u    l=73.5u
xron      von       vrest     0         rhigh     w=0.5u    l=73.5u

xwip      inp       0         cparasitic c=30f
xwin      inn       0         cparasitic c=30f
xw2p      v2p       0         cparasitic c=5f
xw2n      v2n       0         cparasitic c=5f
xwop      vop       0         cparasitic c=10f
xwon      von       0         cparasitic c=10f
xwvt      vtn       0         cparasitic c=50f
xwvp      vpb       vdd       cparasitic c=50f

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
set limits = ( v1_cm_error_mv            -30       30
+              ctl_share                  0.05     0.40
+              load_margin_v              0.05     2.5
+              ota_tail_vds_min_v         0.20     1.5
+              ota_tail_margin_v          0.05     1.5
+              cmfb_tail_margin_v         0.05     1.5
+              cascode_margin_v           0.05     2.5
+              vce_min_v                  0.30     1.5
+              vce_max_v                  0.30     1.5
+              loop_gain_db               20       80
+              unity_gain_mhz             1        3000
+              phase_margin_deg           50       180
+              ramp_vce_max_v             0        1.5
+              ramp_settle_ns             0        1000
+              ramp_final_offset_mv       0        10
+              dead_vce_max_v             0        1.5
+            )

let missing = -1.2345e99
let ok = 0
let cm_op = 0
let index = 1
let count = $#limits
while index < count
  let $limits[$&index] = missing
  let index = index + 3
end

* npn13G2 devices, collector and emitter nodes
set collectors = ( v1n v1p v1p v1n v1p v1n v1p v1n v1p v1n
+                  xcm1.xc xcm1.cc xcm1.xc xcm1.cc )
set emitters   = ( xo11.xa1.e1 xo11.xa1.e2 xo11.xb1.e1 xo11.xb1.e2 xo11.xb2.e1
+                  xo11.xb2.e2 xo11.xb3.e1 xo11.xb3.e2 xo11.xb4.e1 xo11.xb4.e2
+                  xcm1.e1 xcm1.e2 xcm1.e3 xcm1.e4 )
let devices = $#collectors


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
let cm_op = (v(v1p) + v(v1n))/2
let v1_cm_error_mv = 1000*(cm_op - v(vcm))
let fixed      = @n.xo11.xlfp.nsg13_hv_pmos[ids]
let controlled = @n.xo11.xlcp.nsg13_hv_pmos[ids]
let ctl_share  = controlled/(fixed + controlled)

* saturation margins, smallest of each group
let margin = abs(@n.xo11.xlfp.nsg13_hv_pmos[vds]) - abs(@n.xo11.xlfp.nsg13_hv_pmos[vdss])
let other  = abs(@n.xo11.xlfn.nsg13_hv_pmos[vds]) - abs(@n.xo11.xlfn.nsg13_hv_pmos[vdss])
let margin = (margin + other - abs(margin - other))/2
let other  = abs(@n.xo11.xlcp.nsg13_hv_pmos[vds]) - abs(@n.xo11.xlcp.nsg13_hv_pmos[vdss])
let margin = (margin + other - abs(margin - other))/2
let other  = abs(@n.xo11.xlcn.nsg13_hv_pmos[vds]) - abs(@n.xo11.xlcn.nsg13_hv_pmos[vdss])
let load_margin_v = (margin + other - abs(margin - other))/2

let lowest = v(xo11.xa1.tail)
let margin = @n.xo11.xa1.xmt.nsg13_hv_nmos[vds] - @n.xo11.xa1.xmt.nsg13_hv_nmos[vdss]
foreach unit xb1 xb2 xb3 xb4
  let vds = v(xo11.{$unit}.tail)
  let lowest = (lowest + vds - abs(lowest - vds))/2
  let other = @n.xo11.{$unit}.xmt.nsg13_hv_nmos[vds] - @n.xo11.{$unit}.xmt.nsg13_hv_nmos[vdss]
  let margin = (margin + other - abs(margin - other))/2
end
let ota_tail_vds_min_v = lowest
let ota_tail_margin_v  = margin

let margin = @n.xcm1.xmt1.nsg13_hv_nmos[vds] - @n.xcm1.xmt1.nsg13_hv_nmos[vdss]
let other  = @n.xcm1.xmt2.nsg13_hv_nmos[vds] - @n.xcm1.xmt2.nsg13_hv_nmos[vdss]
let cmfb_tail_margin_v = (margin + other - abs(margin - other))/2
let margin = @n.xcm1.xmcx.nsg13_hv_nmos[vds] - @n.xcm1.xmcx.nsg13_hv_nmos[vdss]
let other  = @n.xcm1.xmcc.nsg13_hv_nmos[vds] - @n.xcm1.xmcc.nsg13_hv_nmos[vdss]
let cascode_margin_v = (margin + other - abs(margin - other))/2

let lowest  = 10
let highest = 0
let k = 1
while k le devices
  let vce = v($collectors[$&k]) - v($emitters[$&k])
  let lowest  = (lowest + vce - abs(lowest - vce))/2
  let highest = (highest + vce + abs(highest - vce))/2
  let k = k + 1
end
let vce_min_v = lowest
let vce_max_v = highest

*------------------------------------------------------------------------------
* Loop gain
*------------------------------------------------------------------------------
destroy all
ac dec 40 1e5 2e10
let ok = 0
let ok = vecmax(abs(v(vdd)))*0 + 1
if ok ne 1
  echo "stopped: no solution"
  quit
end
* The phase is read wrapped at the crossing: a lag past 180 degrees shows
* as a positive angle and gives a negative margin.
let gain  = -(v(v1p) + v(v1n))/2/v(test)
let phase = 180*ph(gain)/pi
let loop_gain_db = db(gain[0])
let crossing = missing
meas ac crossing when vm(gain)=1 fall=1
if crossing ne missing
  meas ac crossing_phase find phase at=crossing
  let unity_gain_mhz   = crossing/1e6
  let phase_margin_deg = 180 + crossing_phase
  if crossing_phase gt 0
    let phase_margin_deg = crossing_phase - 180
  end
end

*------------------------------------------------------------------------------
* Supply ramps
*------------------------------------------------------------------------------
alterparam open=0
* The ramps start from the all-off state, whose matrix is singular at -20 C
* without a shunt on every node. The shunt stays out of the operating points,
* where it has made the solver fail.
option rshunt=1e12
alterparam ramp=1
reset
destroy all
tran 0.5n 1.1u
let ok = 0
let ok = vecmax(abs(v(vdd)))*0 + 1
if ok ne 1
  echo "stopped: no solution"
  quit
end
let highest = 0
let k = 1
while k le devices
  let vce = vecmax(v($collectors[$&k]) - v($emitters[$&k]))
  let highest = (highest + vce + abs(highest - vce))/2
  let k = k + 1
end
let ramp_vce_max_v = highest
let last  = length(time) - 1
let cm    = (v(v1p) + v(v1n))/2
let late  = (time gt 100n)*(abs(cm - cm[last]) gt 0.01)
let settle = 1e9*vecmax(late*time) - 100
let ramp_settle_ns = (settle + abs(settle))/2
let ramp_final_offset_mv = 1000*abs(cm[last] - cm_op)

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
let highest = 0
let k = 1
while k le devices
  let vce = vecmax(v($collectors[$&k]) - v($emitters[$&k]))
  let highest = (highest + vce + abs(highest - vce))/2
  let k = k + 1
end
let dead_vce_max_v = highest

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

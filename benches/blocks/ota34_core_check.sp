*==============================================================================
* ota34_core_check.sp  VO node with the boost DAC and buffer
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

.param itune={itune_ua*1u} iref=50u input=1.45 code=0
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

* code 0 or 7, static at vdig
vb0       drive0    0         {vdig*code}
vb1       drive1    0         {vdig*code}
vb2       drive2    0         {vdig*code}
rb0       drive0    b0        1k
rb1       drive1    b1        1k
rb2       drive2    b2        1k

xbias     itune     iref      vtn       vpb       vcm       vcas      vnb       vrest     vdd       0         bias
xcode     b0        b1        b2        t0        t1        t2        c0        c1        c2        vnb       vdd       0         code_in

*------------------------------------------------------------------------------
* VO node
*------------------------------------------------------------------------------
xcore     v2p       v2n       vop       von       sensep    sensen    vcm       vcas      vtn       vpb       vdd       0         ota34_core
xboost    inp       inn       vop       von       t0        t1        t2        c0        c1        c2        vcm       vtn       0         ota_boost
xrop      vop       vrest     0         rhigh     w=0.5u    l=73.5u
xron      von       vrest     0         rhigh     w=0.5u    l=73.5u
xwop      vop       0         cparasitic c=10f
xwon      von       0         cparasitic c=10f

* The loop opens at the sense inputs for AC only, as in cmfb_check.sp.
lsensep   vop       sensep    {1e-12 + open*10}
lsensen   von       sensen    {1e-12 + open*10}
ctestp    test      sensep    {1e-18 + open*1e-3}
ctestn    test      sensen    {1e-18 + open*1e-3}
vtest     test      0         dc 0 ac 1

* buffer and its load
xbuf      vop       von       outp      outn      vcm       vnb       vdd       0         buffer
cloadp    outp      0         100f
cloadn    outn      0         100f

*------------------------------------------------------------------------------
* V1 and V2, loops closed
*------------------------------------------------------------------------------
xo11      inp       inn       vop       von       v1p       v1n       ctl1      vtn       vpb       vdd       0         ota11
xcm1      v1p       v1n       vcm       ctl1      vcas      vtn       vdd       0         cmfb
xc1p      v1p       0         cap_cmim  w=24.2u   l=24.2u
xc1n      v1n       0         cap_cmim  w=24.2u   l=24.2u
xo22      v1p       v1n       vop       von       v2p       v2n       ctl2      vtn       vpb       vdd       0         ota22
xcm2      v2p       v2n       vcm       ctl2      vcas      vtn       vdd       0         cmfb

xr1p      v1p       vrest     0         rhigh     w=0.5u    l=73.5u
xr1n      v1n       vrest     0         rhigh     w=0.5u    l=73.5u
xr2p      v2p       vrest     0         rhigh     w=0.5u    l=73.5u
xr2n      v2n       vrest     0         rhigh     w=0.5u    l=73.5u

xwip      inp       0         cparasitic c=30f
xwin      inn       0         cparasitic c=30f
xw1p      v1p       0         cparasitic c=15f
xw1n      v1n       0         cparasitic c=15f
xw2p      v2p       0         cparasitic c=5f
xw2n      v2n       0         cparasitic c=5f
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
set limits = ( vo_cm_error_code0_mv      -30       30
+              vo_cm_error_code7_mv      -30       30
+              ctl_share_min              0.05     0.40
+              ctl_share_max              0.05     0.40
+              load_margin_v              0.05     2.5
+              tail_vds_min_v             0.20     1.5
+              tail_margin_v              0.05     1.5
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
let share_low  = 10
let share_high = 0
let lowest_vds = 10
let margin     = 10
let vce_low    = 10
let vce_high   = 0
let gain_low   = 1e6
let pm_low     = 1e6
let ugf_low    = 1e12
let lost       = 0

set v2group  = ( x31 x32 x33 x34 x35 x36 x37 x38 )
set vogroup  = ( x41 x42 x43 x44 )
set segments = ( xs0 xs1a xs1b xs2a xs2b xs2c xs2d )


*------------------------------------------------------------------------------
* Operating points and loop gain at code 0 and code 7
*------------------------------------------------------------------------------
foreach state 0 1
  alterparam code = $state
  reset
  destroy all
  op
  let ok = 0
  let ok = vecmax(abs(v(vcm))) gt 0.8
  if ok ne 1
    echo "stopped: no solution"
    quit
  end
  let error = 1000*((v(vop) + v(von))/2 - v(vcm))
  if $state = 0
    let cm_op = (v(vop) + v(von))/2
    let vo_cm_error_code0_mv = error
  else
    let vo_cm_error_code7_mv = error
  end
  let fixed      = @n.xcore.xlfp.nsg13_hv_pmos[ids]
  let controlled = @n.xcore.xlcp.nsg13_hv_pmos[ids]
  let share = controlled/(fixed + controlled)
  let share_low  = (share_low + share - abs(share_low - share))/2
  let share_high = (share_high + share + abs(share_high - share))/2

  foreach device xlfp xlfn xlcp xlcn
    let other = abs(@n.xcore.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xcore.{$device}.nsg13_hv_pmos[vdss])
    let margin = (margin + other - abs(margin - other))/2
  end
  let load_margin_v = margin

  * tails of OTA34, of its amplifier and of the DAC
  let tails = 10
  let lowest = 10
  foreach unit $v2group $vogroup
    let vds = v(xcore.{$unit}.tail)
    let lowest = (lowest + vds - abs(lowest - vds))/2
    let other = @n.xcore.{$unit}.xmt.nsg13_hv_nmos[vds] - @n.xcore.{$unit}.xmt.nsg13_hv_nmos[vdss]
    let tails = (tails + other - abs(tails - other))/2
  end
  foreach device xmt1 xmt2
    let other = @n.xcore.xcm.{$device}.nsg13_hv_nmos[vds] - @n.xcore.xcm.{$device}.nsg13_hv_nmos[vdss]
    let tails = (tails + other - abs(tails - other))/2
  end
  foreach segment $segments
    let vds = v(xboost.{$segment}.tail)
    let lowest = (lowest + vds - abs(lowest - vds))/2
    let other = @n.xboost.{$segment}.xmt.nsg13_hv_nmos[vds] - @n.xboost.{$segment}.xmt.nsg13_hv_nmos[vdss]
    let tails = (tails + other - abs(tails - other))/2
  end
  let lowest_vds = (lowest_vds + lowest - abs(lowest_vds - lowest))/2
  if $state = 0
    let tail_margin_v = tails
  else
    let tail_margin_v = (tail_margin_v + tails - abs(tail_margin_v - tails))/2
  end

  let other = @n.xcore.xcm.xmcx.nsg13_hv_nmos[vds] - @n.xcore.xcm.xmcx.nsg13_hv_nmos[vdss]
  let margin_cascode = @n.xcore.xcm.xmcc.nsg13_hv_nmos[vds] - @n.xcore.xcm.xmcc.nsg13_hv_nmos[vdss]
  let margin_cascode = (margin_cascode + other - abs(margin_cascode - other))/2
  if $state = 0
    let cascode_margin_v = margin_cascode
  else
    let cascode_margin_v = (cascode_margin_v + margin_cascode - abs(cascode_margin_v - margin_cascode))/2
  end

  * VCE of the conducting pairs, the DAC's by its code
  foreach unit $v2group
    let vce = v(von) - v(xcore.{$unit}.e1)
    let vce_low  = (vce_low + vce - abs(vce_low - vce))/2
    let vce_high = (vce_high + vce + abs(vce_high - vce))/2
    let vce = v(vop) - v(xcore.{$unit}.e2)
    let vce_low  = (vce_low + vce - abs(vce_low - vce))/2
    let vce_high = (vce_high + vce + abs(vce_high - vce))/2
  end
  foreach unit $vogroup
    let vce = v(vop) - v(xcore.{$unit}.e1)
    let vce_low  = (vce_low + vce - abs(vce_low - vce))/2
    let vce_high = (vce_high + vce + abs(vce_high - vce))/2
    let vce = v(von) - v(xcore.{$unit}.e2)
    let vce_low  = (vce_low + vce - abs(vce_low - vce))/2
    let vce_high = (vce_high + vce + abs(vce_high - vce))/2
  end
  foreach pin e1 e3
    let vce = v(xcore.xcm.xc) - v(xcore.xcm.{$pin})
    let vce_low  = (vce_low + vce - abs(vce_low - vce))/2
    let vce_high = (vce_high + vce + abs(vce_high - vce))/2
  end
  foreach pin e2 e4
    let vce = v(xcore.xcm.cc) - v(xcore.xcm.{$pin})
    let vce_low  = (vce_low + vce - abs(vce_low - vce))/2
    let vce_high = (vce_high + vce + abs(vce_high - vce))/2
  end
  foreach segment $segments
    let vce = v(vop) - v(xboost.{$segment}.e1)
    let vce_high = (vce_high + vce + abs(vce_high - vce))/2
    if $state = 1
      let vce_low = (vce_low + vce - abs(vce_low - vce))/2
    end
    let vce = v(vop) - v(xboost.{$segment}.e3)
    let vce_high = (vce_high + vce + abs(vce_high - vce))/2
    if $state = 0
      let vce_low = (vce_low + vce - abs(vce_low - vce))/2
    end
  end
  let vce = v(xbuf.coll_p) - v(outp)
  let vce_high = (vce_high + vce + abs(vce_high - vce))/2

  * loop gain
  destroy all
  ac dec 40 1e5 2e10
  let ok = 0
  let ok = vecmax(abs(v(vdd)))*0 + 1
  if ok ne 1
    echo "stopped: no solution"
    quit
  end
  let gain  = -(v(vop) + v(von))/2/v(test)
  let phase = 180*ph(gain)/pi
  let dc_gain = db(gain[0])
  let gain_low = (gain_low + dc_gain - abs(gain_low - dc_gain))/2
  let crossing = missing
  meas ac crossing when vm(gain)=1 fall=1
  if crossing ne missing
    meas ac crossing_phase find phase at=crossing
    let pm = 180 + crossing_phase
    if crossing_phase gt 0
      let pm = crossing_phase - 180
    end
    let pm_low  = (pm_low + pm - abs(pm_low - pm))/2
    let ugf_low = (ugf_low + crossing - abs(ugf_low - crossing))/2
  else
    let lost = 1
  end
end
let ctl_share_min  = share_low
let ctl_share_max  = share_high
let tail_vds_min_v = lowest_vds
let vce_min_v      = vce_low
let vce_max_v      = vce_high
let loop_gain_db   = gain_low
if lost = 0
  let phase_margin_deg = pm_low
  let unity_gain_mhz   = ugf_low/1e6
end

*------------------------------------------------------------------------------
* Supply ramps at code 0
*------------------------------------------------------------------------------
* Every npn13G2 of the node: OTA34 and its amplifier, the DAC and the buffer.
alterparam code=0
alterparam open=0
* The ramps start from the all-off state, whose matrix is singular at -20 C
* without a shunt on every node. The shunt stays out of the operating points,
* where it has made the solver fail.
option rshunt=1e12
alterparam ramp=1
foreach supplied 1 0
  alterparam currents = $supplied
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
  foreach unit $v2group $vogroup
    foreach pin e1 e2
      let other = vecmax(v(vop) - v(xcore.{$unit}.{$pin}))
      let highest = (highest + other + abs(highest - other))/2
      let other = vecmax(v(von) - v(xcore.{$unit}.{$pin}))
      let highest = (highest + other + abs(highest - other))/2
    end
  end
  foreach pin e1 e2 e3 e4
    let other = vecmax(v(xcore.xcm.xc) - v(xcore.xcm.{$pin}))
    let highest = (highest + other + abs(highest - other))/2
    let other = vecmax(v(xcore.xcm.cc) - v(xcore.xcm.{$pin}))
    let highest = (highest + other + abs(highest - other))/2
  end
  foreach segment $segments
    foreach pin e1 e2 e3 e4
      let other = vecmax(v(vop) - v(xboost.{$segment}.{$pin}))
      let highest = (highest + other + abs(highest - other))/2
      let other = vecmax(v(von) - v(xboost.{$segment}.{$pin}))
      let highest = (highest + other + abs(highest - other))/2
    end
  end
  let other = vecmax(v(xbuf.coll_p) - v(outp))
  let highest = (highest + other + abs(highest - other))/2
  let other = vecmax(v(xbuf.rep_coll) - v(xbuf.rep_emit))
  let highest = (highest + other + abs(highest - other))/2
  let other = vecmax(v(xbuf.rail_coll) - v(xbuf.rail_emit))
  let highest = (highest + other + abs(highest - other))/2
  if $supplied = 1
    let ramp_vce_max_v = highest
    let last   = length(time) - 1
    let cm     = (v(vop) + v(von))/2
    let late   = (time gt 100n)*(abs(cm - cm[last]) gt 0.01)
    let settle = 1e9*vecmax(late*time) - 100
    let ramp_settle_ns = (settle + abs(settle))/2
    let ramp_final_offset_mv = 1000*abs(cm[last] - cm_op)
  else
    let dead_vce_max_v = highest
  end
end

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

*==============================================================================
* code_in_check.sp  code receiver driving the boost DAC switches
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

.param itune={itune_ua*1u} iref=50u code=0
.param ramp=0 t_ramp=100n

*------------------------------------------------------------------------------
* Supply, pin currents and bias
*------------------------------------------------------------------------------
vsup      sup       0         dc {vsup}         pwl(0 {vsup*(1-ramp)} {t_ramp} {vsup})
rsup      sup       vdd       1
vcodemeter vdd      vddcode   0
itune     sup       itune     {itune}
rtune     sup       itune     1meg
iref      sup       iref      {iref}
rref      sup       iref      1meg

xbias     itune     iref      vtn       vpb       vcm       vcas      vnb       vrest     vdd       0         bias

*------------------------------------------------------------------------------
* Code pins
*------------------------------------------------------------------------------
* Each pin is driven through 1 kOhm with 100 ps edges: 0 to 7 at 5 ns and
* back at 105 ns, long enough for the slow falling gate.
vb0       drive0    0         dc {vdig*code}    pulse(0 {vdig} 5n 100p 100p 100n 300n)
vb1       drive1    0         dc {vdig*code}    pulse(0 {vdig} 5n 100p 100p 100n 300n)
vb2       drive2    0         dc {vdig*code}    pulse(0 {vdig} 5n 100p 100p 100n 300n)
rb0       drive0    b0        1k
rb1       drive1    b1        1k
rb2       drive2    b2        1k

xcode     b0        b1        b2        t0        t1        t2        c0        c1        c2        vnb       vddcode   0         code_in

*------------------------------------------------------------------------------
* Boost DAC on the VO node
*------------------------------------------------------------------------------
vinput    input     0         dc 1.45          pwl(0 {1.45*(1-ramp)} {t_ramp} 1.45)
rinp      input     inp       50
rinn      input     inn       50
xboost    inp       inn       vop       von       t0        t1        t2        c0        c1        c2        vcm       vtn       0         ota_boost
cwiret0   t0        0         10f
cwiret1   t1        0         10f
cwiret2   t2        0         10f
cwirec0   c0        0         10f
cwirec1   c1        0         10f
cwirec2   c2        0         10f

xcore     v2p       v2n       vop       von       vop       von       vcm       vcas      vtn       vpb       vdd       0         ota34_core
xbuf      vop       von       outp      outn      vcm       vnb       vdd       0         buffer
cloadp    outp      0         100f
cloadn    outn      0         100f

*------------------------------------------------------------------------------
* V1 and V2
*------------------------------------------------------------------------------
xo11      inp       inn       vop       von       v1p       v1n       ctl1      vtn       vpb       vdd       0         ota11
xcm1      v1p       v1n       vcm       ctl1      vcas      vtn       vdd       0         cmfb
xc1p      v1p       0         cap_cmim  w=24.2u   l=24.2u
xc1n      v1n       0         cap_cmim  w=24.2u   l=24.2u
xo22      v1p       v1n       vop       von       v2p       v2n       ctl2      vtn       vpb       vdd       0         ota22
xcm2      v2p       v2n       vcm       ctl2      vcas      vtn       vdd       0         cmfb

* rest resistors and wire loads
xr1p      v1p       vrest     0         rhigh     w=0.5u    l=73.5u
xr1n      v1n       vrest     0         rhigh     w=0.5u    l=73.5u
xr2p      v2p       vrest     0         rhigh     w=0.5u    l=73.5u
xr2n      v2n       vrest     0         rhigh     w=0.5u    l=73.5u
xrop      vop       vrest     0         rhigh     w=0.5u    l=73.5u
xron      von       vrest     0         rhigh     w=0.5u    l=73.5u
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
* Thresholds stay between 0.35 and 0.65 of the lowest logic high, 1.08 V.
*              figure                     lowest   highest
set limits = ( threshold_bit0_v           0.38     0.70
+              threshold_bit1_v           0.38     0.70
+              threshold_bit2_v           0.38     0.70
+              threshold_falling_v        0.38     0.70
+              swing_loss_v               0        0.05
+              source_margin_v            0.05     2.5
+              supply_ua                  0        100
+              pin_leak_na                0        10
+              pin_at_vdd_t_v             2.0      3
+              rise_t_ns                  2        16
+              fall_t_ns                  10       60
+              fall_over_rise             1.5      10
+              rise_c_ns                  2        16
+              fall_c_ns                  10       60
+              delay_ns                   0        20
+              gate_floor_v               1.2      3
+              tail_vds_min_v             0.20     1.5
+              vce_max_v                  0        1.5
+            )

let missing = -1.2345e99
let ok = 0
let index = 1
let count = $#limits
while index < count
  let $limits[$&index] = missing
  let index = index + 3
end
let supply_level = 0
let half = 0
let loss = 0
let margin = 10

set segments = ( xs0 xs1a xs1b xs2a xs2b xs2c xs2d )
set pmos     = ( xmvref xbit0.xmtail xbit1.xmtail xbit2.xmtail )


*------------------------------------------------------------------------------
* Static states, code 0 and code 7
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
  foreach bit 0 1 2
    let high = (v(t{$bit}) + v(c{$bit}) + abs(v(t{$bit}) - v(c{$bit})))/2
    let low  = (v(t{$bit}) + v(c{$bit}) - abs(v(t{$bit}) - v(c{$bit})))/2
    let other = v(vdd) - high
    let loss = (loss + other + abs(loss - other))/2
    let loss = (loss + low + abs(loss - low))/2
  end
  foreach device $pmos
    let other = abs(@n.xcode.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xcode.{$device}.nsg13_hv_pmos[vdss])
    let margin = (margin + other - abs(margin - other))/2
  end
  if $state = 0
    let supply_ua = 1e6*i(vcodemeter)
  end
end
let swing_loss_v    = loss
let source_margin_v = margin

* pin held at the supply
let supply_level = v(sup)
alter vb0 dc = $&supply_level
destroy all
op
let ok = 0
let ok = vecmax(abs(v(vcm))) gt 0.8
if ok ne 1
  echo "stopped: no solution"
  quit
end
let pin_leak_na = 1e9*abs(i(vb0))
let pin_at_vdd_t_v = v(t0)
alter vb0 dc = 0

*------------------------------------------------------------------------------
* Code steps 0 to 7 and back
*------------------------------------------------------------------------------
alterparam code = 0
reset
destroy all
op
let ok = 0
let ok = vecmax(abs(v(vcm))) gt 0.8
if ok ne 1
  echo "stopped: no solution"
  quit
end
let half = v(vdd)/2

destroy all
tran 0.1n 300n
let ok = 0
let ok = vecmax(abs(v(vdd)))*0 + 1
if ok ne 1
  echo "stopped: no solution"
  quit
end
let low10  = 0.1*half*2
let high90 = 0.9*half*2
let trip   = vecmax(v(drive2))/2
meas tran risetime0 trig v(t2) val=low10 rise=1 targ v(t2) val=high90 rise=1
meas tran falltime0 trig v(t2) val=high90 fall=1 targ v(t2) val=low10 fall=1
meas tran risetime1 trig v(c2) val=low10 rise=1 targ v(c2) val=high90 rise=1
meas tran falltime1 trig v(c2) val=high90 fall=1 targ v(c2) val=low10 fall=1
meas tran delay trig v(b2) val=trip rise=1 targ v(t2) val=half rise=1
let rise_t_ns = 1e9*risetime0
let fall_t_ns = 1e9*falltime0
let rise_c_ns = 1e9*risetime1
let fall_c_ns = 1e9*falltime1
let delay_ns  = 1e9*delay
let fall_over_rise = falltime0/risetime0

* the higher gate of each segment, and every tail, through both changes
let floor = 10
foreach bit 0 1 2
  let high = (v(t{$bit}) + v(c{$bit}) + abs(v(t{$bit}) - v(c{$bit})))/2
  let other = vecmin(high)
  let floor = (floor + other - abs(floor - other))/2
end
let gate_floor_v = floor

let lowest  = 10
let highest = 0
foreach segment $segments
  let other = vecmin(v(xboost.{$segment}.tail))
  let lowest = (lowest + other - abs(lowest - other))/2
  foreach pair 1 3
    let other = vecmax(v(vop) - v(xboost.{$segment}.e{$pair}))
    let highest = (highest + other + abs(highest - other))/2
  end
  foreach pair 2 4
    let other = vecmax(v(von) - v(xboost.{$segment}.e{$pair}))
    let highest = (highest + other + abs(highest - other))/2
  end
end
let tail_vds_min_v = lowest
let vce_max_v      = highest

*------------------------------------------------------------------------------
* Thresholds
*------------------------------------------------------------------------------
* All three pins ramp from 0 to 1.4 V and back over 1 us each way, and each
* threshold is the pin level where t crosses vdd/2. A DC sweep is avoided:
* Newton loses the comparators at their trip points at some corners. The
* receiver's delay shifts each figure by about 15 mV in the ramp's direction.
alter @vb0[pulse] = [ 0 1.4 10n 1u 1u 100n 3u ]
alter @vb1[pulse] = [ 0 1.4 10n 1u 1u 100n 3u ]
alter @vb2[pulse] = [ 0 1.4 10n 1u 1u 100n 3u ]
destroy all
tran 1n 2.2u
let ok = 0
let ok = vecmax(abs(v(vdd)))*0 + 1
if ok ne 1
  echo "stopped: no solution"
  quit
end
meas tran threshold0 find v(b0) when v(t0)=half rise=1
meas tran threshold1 find v(b1) when v(t1)=half rise=1
meas tran threshold2 find v(b2) when v(t2)=half rise=1
meas tran thresholdfall find v(b0) when v(t0)=half fall=1
let threshold_bit0_v    = threshold0
let threshold_bit1_v    = threshold1
let threshold_bit2_v    = threshold2
let threshold_falling_v = thresholdfall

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

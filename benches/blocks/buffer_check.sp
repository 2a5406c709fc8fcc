*==============================================================================
* buffer_check.sp  VO followers, bandwidth and clamp
*==============================================================================

.include corner.sp
.include ../../cells/bias.sp
.include ../../cells/code_in.sp
.include ../../cells/unit_pair.sp
.include ../../cells/unit_lsb.sp
.include ../../cells/cmfb.sp
.include ../../cells/ota34_core.sp
.include ../../cells/ota_boost.sp
.include ../../cells/buffer.sp

.option method=gear reltol=1e-4

.param itune={itune_ua*1u} iref=50u input=1.45 drive=0
.param ramp=0 currents=1 t_ramp=100n

*------------------------------------------------------------------------------
* Supply, pin currents and bias
*------------------------------------------------------------------------------
vsup      sup       0         dc {vsup}         pwl(0 {vsup*(1-ramp)} {t_ramp} {vsup})
rsup      sup       vdd       1
itune     sup       itune     {itune*currents}
rtune     sup       itune     1meg
iref      sup       iref      {iref*currents}
rref      sup       iref      1meg

xbias     itune     iref      vtn       vpb       vcm       vcas      vnb       vrest     vdd       0         bias

*------------------------------------------------------------------------------
* VO node
*------------------------------------------------------------------------------
* The core drives VO from its V2 inputs, which sit on the input pins through
* 50 Ohm each, with the DAC at code 0 on the same pins. drive moves the pins
* apart: the V2 group then steers its whole current, and the clamp takes what
* the VO group cannot.
vinput    input     0         dc {input}        pwl(0 {input*(1-ramp)} {t_ramp} {input})
vdrivep   sourcep   input     dc {drive}        ac  0.5
vdriven   sourcen   input     dc {-drive}       ac -0.5
rinp      sourcep   inp       50
rinn      sourcen   inn       50
xwip      inp       0         cparasitic c=30f
xwin      inn       0         cparasitic c=30f

vb0       drive0    0         0
vb1       drive1    0         0
vb2       drive2    0         0
rb0       drive0    b0        1k
rb1       drive1    b1        1k
rb2       drive2    b2        1k
xcode     b0        b1        b2        t0        t1        t2        c0        c1        c2        vnb       vdd       0         code_in

xcore     inp       inn       vop       von       vop       von       vcm       vcas      vtn       vpb       vdd       0         ota34_core
xboost    inp       inn       vop       von       t0        t1        t2        c0        c1        c2        vcm       vtn       0         ota_boost
xrop      vop       vrest     0         rhigh     w=0.5u    l=73.5u
xron      von       vrest     0         rhigh     w=0.5u    l=73.5u
xwop      vop       0         cparasitic c=10f
xwon      von       0         cparasitic c=10f
xwvt      vtn       0         cparasitic c=50f
xwvp      vpb       vdd       cparasitic c=50f
vpinp     vop       bufferp   0
vpinn     von       buffern   0

*------------------------------------------------------------------------------
* Buffer and its load
*------------------------------------------------------------------------------
xbuf      bufferp   buffern   outp      outn      vcm       vnb       vdd       0         buffer
cloadp    outp      0         100f
cloadn    outn      0         100f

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
set limits = ( follower_vce_v             0.30     1.5
+              follower_vbc_v            -1.5      0.4
+              vce_min_v                  0.30     1.5
+              vce_max_v                  0.30     1.5
+              source_margin_v            0.05     2.5
+              clamp_rest_ua              0        1
+              output_level_v             0.40     1.2
+              gain_db                   -1.5      0
+              bandwidth_ghz              2        100
+              input_cap_ff               0        40
+              clamp_high_v               0.10     0.35
+              clamp_low_v               -0.35    -0.10
+              clamp_leak_ua              0        1
+              ramp_vce_max_v             0        1.5
+              dead_vce_max_v             0        1.5
+            )

let missing = -1.2345e99
let ok = 0
let leak_drive = 0.04
let drive_low  = 0
let drive_high = 0
let index = 1
let count = $#limits
while index < count
  let $limits[$&index] = missing
  let index = index + 3
end

* npn13G2 devices, collector and emitter nodes
set collectors = ( xbuf.coll_p xbuf.coll_n xbuf.rep_mid xbuf.rep_coll xbuf.rail_coll xbuf.rail_mid )
set emitters   = ( outp outn xbuf.rep_emit xbuf.rep_emit xbuf.rail_emit xbuf.rail_emit )
let devices = $#collectors

* current sources and cascodes meant to be saturated
set nmos = ( xmrepe xmraile xmrailr xmlow xmsinkp xmsinkn xmltailp xmltailn
+            xmrepc xmrailc xmcasp xmcasn )
set pmos = ( xmmid xmhigh xmutailp xmutailn )

let base_p = 0
let base_n = 0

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
let vce_p = v(xbuf.coll_p) - v(outp)
let vce_n = v(xbuf.coll_n) - v(outn)
let follower_vce_v = (vce_p + vce_n - abs(vce_p - vce_n))/2
let vbc_p = v(bufferp) - v(xbuf.coll_p)
let vbc_n = v(buffern) - v(xbuf.coll_n)
let follower_vbc_v = (vbc_p + vbc_n + abs(vbc_p - vbc_n))/2
let output_level_v = (v(outp) + v(outn))/2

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

let margin = 10
foreach device $nmos
  let other = @n.xbuf.{$device}.nsg13_hv_nmos[vds] - @n.xbuf.{$device}.nsg13_hv_nmos[vdss]
  let margin = (margin + other - abs(margin - other))/2
end
foreach device $pmos
  let other = abs(@n.xbuf.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xbuf.{$device}.nsg13_hv_pmos[vdss])
  let margin = (margin + other - abs(margin - other))/2
end
let source_margin_v = margin

let clamp = 0
foreach device xmdownp xmdownn
  let other = abs(@n.xbuf.{$device}.nsg13_hv_nmos[ids])
  let clamp = (clamp + other + abs(clamp - other))/2
end
foreach device xmupp xmupn
  let other = abs(@n.xbuf.{$device}.nsg13_hv_pmos[ids])
  let clamp = (clamp + other + abs(clamp - other))/2
end
let clamp_rest_ua = 1e6*clamp
let base_p = i(vpinp)
let base_n = i(vpinn)

*------------------------------------------------------------------------------
* Gain, bandwidth and input capacitance
*------------------------------------------------------------------------------
destroy all
ac dec 40 1e7 1e11
let ok = 0
let ok = vecmax(abs(v(vdd)))*0 + 1
if ok ne 1
  echo "stopped: no solution"
  quit
end
let gain = v(outp)/v(bufferp)
let gain_db = db(gain[0])
let corner_db = gain_db - 3
meas ac bandwidth when vdb(gain)=corner_db fall=1
let bandwidth_ghz = bandwidth/1e9
let susceptance = imag(i(vpinp)/v(bufferp))
meas ac susceptance400 find susceptance at=400e6
let input_cap_ff = 1e15*susceptance400/(2*pi*400e6)
let vo_gain = mag(v(vop) - v(von))/mag(v(inp) - v(inn))
let leak_drive = 0.08/vo_gain[0]

*------------------------------------------------------------------------------
* Clamp
*------------------------------------------------------------------------------
* The pins 0.5 V apart overdrive the V2 group at every tune current.
alterparam drive=0.25
reset
destroy all
op
let ok = 0
let ok = vecmax(abs(v(vcm))) gt 0.8
if ok ne 1
  echo "stopped: no solution"
  quit
end
let clamp_high_v = v(vop) - v(vcm)
let clamp_low_v  = v(von) - v(vcm)

* leakage at 80 mV a side, beyond the 65 mV VO peak of full-scale signals.
* At low tune currents the VO group runs out of range before 80 mV, so VO
* steepens towards the clamp: the drive is found by bisection, starting from
* twice the pin offset that the gain at 10 MHz asks for.
let drive_low  = 0
let drive_high = 2*leak_drive
foreach step 1 2 3 4 5 6 7 8
  let leak_drive = (drive_low + drive_high)/2
  alterparam drive = $&leak_drive
  reset
  destroy all
  op
  let ok = 0
  let ok = vecmax(abs(v(vcm))) gt 0.8
  if ok ne 1
    echo "stopped: no solution"
    quit
  end
  let side = (v(vop) - v(von))/2
  if side gt 0.08
    let drive_high = leak_drive
  else
    let drive_low = leak_drive
  end
end
let leak_p = i(vpinp) - base_p
let leak_n = i(vpinn) - base_n
let clamp_leak_ua = 1e6*(abs(leak_p) + abs(leak_n) + abs(abs(leak_p) - abs(leak_n)))/2

*------------------------------------------------------------------------------
* Supply ramps
*------------------------------------------------------------------------------
alterparam drive=0
* The ramps start from the all-off state, whose matrix is singular at -20 C
* without a shunt on every node. The shunt stays out of the operating points,
* where it has made the solver fail.
option rshunt=1e12
alterparam ramp=1
reset
destroy all
tran 0.2n 400n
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

alterparam currents=0
reset
destroy all
tran 0.2n 400n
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

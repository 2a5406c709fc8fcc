*==============================================================================
* units_check.sp  gm unit family on the real bias lines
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
.include ../../cells/ota34_core.sp
.include ../../cells/ota_boost.sp
.include ../../cells/buffer.sp

.option method=gear reltol=1e-4

.param itune={itune_ua*1u} iref=50u input=1.45
.param ramp=0 t_ramp=100n

*------------------------------------------------------------------------------
* Supply, pin currents and bias
*------------------------------------------------------------------------------
vsup      sup       0         dc {vsup}         pwl(0 {vsup*(1-ramp)} {t_ramp} {vsup})
rsup      sup       vdd       1
itune     sup       tunefeed  {itune}
rtune     sup       tunefeed  1meg
vtunepin  tunefeed  itune     0
iref      sup       iref      {iref}
rref      sup       iref      1meg

xbias     itune     iref      vtn       vpb       vcm       vcas      vnb       vrest     vdd       0         bias

*------------------------------------------------------------------------------
* Code receiver at code 1, one segment on and one off
*------------------------------------------------------------------------------
vdig      digital   0         {vdig}
rb0       digital   b0        1k
rb1       0         b1        1k
rb2       0         b2        1k
xcode     b0        b1        b2        ton       toff      tspare    con       coff      cspare    vnb       vdd       0         code_in

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* The input pairs see the pins through 50 Ohm. The others sit on the VO node
* of a core whose V2 inputs are on the same pins, with the DAC, the buffer
* and the VO loop of the biquad.
vinput    input     0         dc {input}        pwl(0 {input*(1-ramp)} {t_ramp} {input})
vinp      inpac     input     dc 0 ac  0.5
vinn      innac     input     dc 0 ac -0.5
rinp      inpac     inp       50
rinn      innac     inn       50
xwip      inp       0         cparasitic c=30f
xwin      inn       0         cparasitic c=30f

xcore     inp       inn       vop       von       vop       von       vcm       vcas      vtn       vpb       vdd       0         ota34_core
xboost    inp       inn       vop       von       ton       toff      tspare    con       coff      cspare    vcm       vtn       0         ota_boost
xbuf      vop       von       outp      outn      vcm       vnb       vdd       0         buffer
cloadp    outp      0         100f
cloadn    outn      0         100f
xrop      vop       vrest     0         rhigh     w=0.5u    l=73.5u
xron      von       vrest     0         rhigh     w=0.5u    l=73.5u
xwop      vop       0         cparasitic c=10f
xwon      von       0         cparasitic c=10f
xwvt      vtn       0         cparasitic c=50f
xwvp      vpb       vdd       cparasitic c=50f

*------------------------------------------------------------------------------
* Collector node
*------------------------------------------------------------------------------
* Both collectors of every unit meet on one node, so the signal currents
* cancel there and each meter reads the short-circuit current. The node
* carries 3.75 Iu in load units of Iu/10, 30 fixed and 8 under its own
* common-mode amplifier, the same split as the loads of V1.
xloadfix  coll      vpb       vdd       vdd       sg13_hv_pmos w=120u l=0.5u ng=30
xloadctl  coll      ctl       vdd       vdd       sg13_hv_pmos w=32u  l=0.5u ng=8
xcm       coll      coll      vcm       ctl       vcas      vtn       vdd       0         cmfb
xrcoll    coll      vrest     0         rhigh     w=0.5u    l=73.5u

* collector meters, one pair per cell
vpairp    coll      pairp     0
vpairn    coll      pairn     0
vinputp   coll      inputp    0
vinputn   coll      inputn    0
vhalfp    coll      halfp     0
vhalfn    coll      halfn     0
vquartp   coll      quartp    0
vquartn   coll      quartn    0
vlsbonp   coll      lsbonp    0
vlsbonn   coll      lsbonn    0
vlsboffp  coll      lsboffp   0
vlsboffn  coll      lsboffn   0

*------------------------------------------------------------------------------
* Units
*------------------------------------------------------------------------------
xpair     vop       von       pairp     pairn     vtn       0         unit_pair
xinput    inp       inn       inputp    inputn    vtn       0         unit_input
xhalf     vop       von       halfp     halfn     vtn       0         unit_half
xquarter  vop       von       quartp    quartn    vtn       0         unit_quarter
xlsbon    inp       inn       lsbonp    lsbonn    ton       con       vcm       vtn       0         unit_lsb
xlsboff   inp       inn       lsboffp   lsboffn   toff      coff      vcm       vtn       0         unit_lsb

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
* Tail margins are VDS over the model's saturation voltage at the low input
* common mode (1.40 V), VCE at the high one (1.50 V). u = R Ie/VT of the unit
* pair. The LSB over the input unit is K/A per LSB and may move 5 % (0.3 dB
* of boost at code 7) about its value at u = 1.5.
*              figure                     lowest   highest
set limits = ( pair_tail_ratio            1.80     2.20
+              input_tail_ratio           1.80     2.20
+              half_tail_ratio            0.90     1.10
+              quarter_tail_ratio         0.45     0.55
+              lsb_tail_ratio             0.90     1.10
+              pair_tail_vds_v            0.20     1.50
+              input_tail_vds_v           0.20     1.50
+              half_tail_vds_v            0.20     1.50
+              quarter_tail_vds_v         0.20     1.50
+              lsb_tail_vds_v             0.20     1.50
+              pair_tail_margin_v         0.05     1.50
+              input_tail_margin_v        0.05     1.50
+              half_tail_margin_v         0.05     1.50
+              quarter_tail_margin_v      0.05     1.50
+              lsb_tail_margin_v          0.05     1.50
+              lsb_switch_on_vds_v        0.00     0.15
+              lsb_switch_off_ratio       0.00     0.001
+              vce_min_v                  0.30     1.50
+              vce_max_v                  0.30     1.50
+              pair_u                     0.5      10
+              half_over_pair             0.485    0.515
+              quarter_over_pair          0.2425   0.2575
+              lsb_over_input             0.577    0.637
+              lsb_off_over_on            0.00     0.001
+            )

let missing = -1.2345e99
let ok = 0
let resistance = 0
let index = 1
let count = $#limits
while index < count
  let $limits[$&index] = missing
  let index = index + 3
end

* npn13G2 devices, collector and emitter nodes, the conducting ones first
set collectors = ( pairp pairn inputp inputn halfp halfn quartp quartn
+                  lsbonp lsbonn lsboffp lsboffn lsbonp lsbonn lsboffp lsboffn )
set emitters   = ( xpair.e1 xpair.e2 xinput.e1 xinput.e2 xhalf.e1 xhalf.e2
+                  xquarter.e1 xquarter.e2 xlsbon.e1 xlsbon.e2 xlsboff.e3 xlsboff.e4
+                  xlsbon.e3 xlsbon.e4 xlsboff.e1 xlsboff.e2 )
let devices = $#collectors
let conducting = 12

*------------------------------------------------------------------------------
* Tails at the low input common mode
*------------------------------------------------------------------------------
alterparam input = 1.40
reset
destroy all
op
let ok = 0
let ok = vecmax(abs(v(vcm))) gt 0.8
if ok ne 1
  echo "stopped: no solution"
  quit
end
let itune_a = i(vtunepin)
let pair_tail_ratio    = @n.xpair.xmt.nsg13_hv_nmos[ids]/itune_a
let input_tail_ratio   = @n.xinput.xmt.nsg13_hv_nmos[ids]/itune_a
let half_tail_ratio    = @n.xhalf.xmt.nsg13_hv_nmos[ids]/itune_a
let quarter_tail_ratio = @n.xquarter.xmt.nsg13_hv_nmos[ids]/itune_a
let lsb_tail_ratio     = @n.xlsbon.xmt.nsg13_hv_nmos[ids]/itune_a
let pair_tail_vds_v    = v(xpair.tail)
let input_tail_vds_v   = v(xinput.tail)
let half_tail_vds_v    = v(xhalf.tail)
let quarter_tail_vds_v = v(xquarter.tail)
let lsb_tail_vds_v     = (v(xlsbon.tail) + v(xlsboff.tail) - abs(v(xlsbon.tail) - v(xlsboff.tail)))/2
let pair_tail_margin_v    = @n.xpair.xmt.nsg13_hv_nmos[vds] - @n.xpair.xmt.nsg13_hv_nmos[vdss]
let input_tail_margin_v   = @n.xinput.xmt.nsg13_hv_nmos[vds] - @n.xinput.xmt.nsg13_hv_nmos[vdss]
let half_tail_margin_v    = @n.xhalf.xmt.nsg13_hv_nmos[vds] - @n.xhalf.xmt.nsg13_hv_nmos[vdss]
let quarter_tail_margin_v = @n.xquarter.xmt.nsg13_hv_nmos[vds] - @n.xquarter.xmt.nsg13_hv_nmos[vdss]
let on_margin  = @n.xlsbon.xmt.nsg13_hv_nmos[vds] - @n.xlsbon.xmt.nsg13_hv_nmos[vdss]
let off_margin = @n.xlsboff.xmt.nsg13_hv_nmos[vds] - @n.xlsboff.xmt.nsg13_hv_nmos[vdss]
let lsb_tail_margin_v = (on_margin + off_margin - abs(on_margin - off_margin))/2

* switches of both segments
let on_signal  = @n.xlsbon.xms.nsg13_hv_nmos[vds]
let on_null    = @n.xlsboff.xmn.nsg13_hv_nmos[vds]
let lsb_switch_on_vds_v = (on_signal + on_null + abs(on_signal - on_null))/2
let off_signal = @n.xlsboff.xms.nsg13_hv_nmos[ids]/@n.xlsboff.xmt.nsg13_hv_nmos[ids]
let off_null   = @n.xlsbon.xmn.nsg13_hv_nmos[ids]/@n.xlsbon.xmt.nsg13_hv_nmos[ids]
let lsb_switch_off_ratio = (abs(off_signal) + abs(off_null) + abs(abs(off_signal) - abs(off_null)))/2

*------------------------------------------------------------------------------
* VCE at the high input common mode
*------------------------------------------------------------------------------
* A pair that carries no current is held only to the upper VCE bound.
alterparam input = 1.50
reset
destroy all
op
let ok = 0
let ok = vecmax(abs(v(vcm))) gt 0.8
if ok ne 1
  echo "stopped: no solution"
  quit
end
let lowest  = 10
let highest = 0
let k = 1
while k le devices
  let vce = v($collectors[$&k]) - v($emitters[$&k])
  let highest = (highest + vce + abs(highest - vce))/2
  if k le conducting
    let lowest = (lowest + vce - abs(lowest - vce))/2
  end
  let k = k + 1
end
let vce_min_v = lowest
let vce_max_v = highest
let resistance = (v(xpair.e1) - v(xpair.tail))/i(vpairp)

*------------------------------------------------------------------------------
* Transconductance ratios
*------------------------------------------------------------------------------
alterparam input = 1.45
reset
destroy all
ac lin 1 1meg 1meg
let ok = 0
let ok = vecmax(abs(v(vdd)))*0 + 1
if ok ne 1
  echo "stopped: no solution"
  quit
end
let node       = v(vop) - v(von)
let pins       = v(inp) - v(inn)
let gm_pair    = real((i(vpairp) - i(vpairn))/node)
let gm_input   = real((i(vinputp) - i(vinputn))/pins)
let gm_half    = real((i(vhalfp) - i(vhalfn))/node)
let gm_quarter = real((i(vquartp) - i(vquartn))/node)
let gm_lsb     = real((i(vlsbonp) - i(vlsbonn))/pins)
let gm_lsb_off = real((i(vlsboffp) - i(vlsboffn))/pins)
let pair_u            = resistance/(1/gm_pair - resistance)
let half_over_pair    = gm_half/gm_pair
let quarter_over_pair = gm_quarter/gm_pair
let lsb_over_input    = gm_lsb/gm_input
let lsb_off_over_on   = abs(gm_lsb_off/gm_lsb)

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

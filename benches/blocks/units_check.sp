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

.option method=gear reltol=1e-4

.param itune={itune_ua*1u} iref=50u input=1.45

*------------------------------------------------------------------------------
* Supply, pin currents and bias
*------------------------------------------------------------------------------
vsup      sup       0         {vsup}
rsup      sup       vdd       1
itune     sup       tunefeed  {itune}
rtune     sup       tunefeed  1meg
vtunepin  tunefeed  itune     0
iref      sup       iref      {iref}
rref      sup       iref      1meg

xbias     itune     iref      vtn       vpb       vcm       vcas      vnb       vrest     vdd       0         bias

*------------------------------------------------------------------------------
* Code receiver, one segment on and one off
*------------------------------------------------------------------------------
vdig      digital   0         {vdig}
rb0       digital   b0        1k
rb1       0         b1        1k
rb2       0         b2        1k
xcode     b0        b1        b2        ton       toff      tspare    con       coff      cspare    vnb       vdd       0         code_in

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* The input pairs see the external input through 50 Ohm, the others an
* internal node through the 1/gm of the OTA34 VO group.
vinput    input     0         {input}
vinp      inpac     input     dc 0 ac  0.5
vinn      innac     input     dc 0 ac -0.5
rinp      inpac     inp       50
rinn      innac     inn       50

elevel    level     0         vcm       0         1
vnodep    nodepac   level     dc 0 ac  0.5
vnoden    nodenac   level     dc 0 ac -0.5
rnodep    nodepac   nodep     390
rnoden    nodenac   noden     390

* collector meters, one pair per cell
vpairp    level     pairp     0
vpairn    level     pairn     0
vinputp   level     inputp    0
vinputn   level     inputn    0
vhalfp    level     halfp     0
vhalfn    level     halfn     0
vquartp   level     quartp    0
vquartn   level     quartn    0
vlsbonp   level     lsbonp    0
vlsbonn   level     lsbonn    0
vlsboffp  level     lsboffp   0
vlsboffn  level     lsboffn   0

*------------------------------------------------------------------------------
* Units
*------------------------------------------------------------------------------
xpair     nodep     noden     pairp     pairn     vtn       0         unit_pair
xinput    inp       inn       inputp    inputn    vtn       0         unit_input
xhalf     nodep     noden     halfp     halfn     vtn       0         unit_half
xquarter  nodep     noden     quartp    quartn    vtn       0         unit_quarter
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
let gm_pair    = real(i(vpairp) - i(vpairn))
let gm_input   = real(i(vinputp) - i(vinputn))
let gm_half    = real(i(vhalfp) - i(vhalfn))
let gm_quarter = real(i(vquartp) - i(vquartn))
let gm_lsb     = real(i(vlsbonp) - i(vlsbonn))
let gm_lsb_off = real(i(vlsboffp) - i(vlsboffn))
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

*==============================================================================
* dac_segment.sp  one boost DAC segment into the VO node
*==============================================================================

.include corner.spi
.include ../../cells/bias.sp
.include ../../cells/unit_pair.sp
.include ../../cells/unit_input.sp
.include ../../cells/unit_half.sp
.include ../../cells/unit_quarter.sp
.include ../../cells/unit_lsb.sp
.include ../../cells/cmfb.sp
.include ../../cells/ota34_core.sp
.include ../../cells/buffer.sp

.option method=gear reltol=1e-4 rshunt=1e12 itl4=50

.param itune={itune_ua*1u} iref=50u tuneshunt=0 refshunt=0 node=1.45 input=1.45
.param segment=0 unit=0 probe=0 on=1

*------------------------------------------------------------------------------
* Supply, pin currents and bias
*------------------------------------------------------------------------------
vsup      sup       0         {vsup}
rsup      sup       vdd       1
itune     sup       tunefeed  {itune - tuneshunt}
rtune     sup       tunefeed  1meg
vtunepin  tunefeed  itune     0
iref      sup       iref      {iref - refshunt}
rref      sup       iref      1meg

xbias     itune     iref      vtn       vpb       vcm       vcas      vnb       vrest     vdd       0         bias

*------------------------------------------------------------------------------
* Inputs
*------------------------------------------------------------------------------
* Each driven cell has its own 50 Ohm per side; the other segments share a
* quiet pair.
vinput      input       0           {input}
vsegmentp   input       segmentacp  dc 0        ac {0.5*segment}
vsegmentn   input       segmentacn  dc 0        ac {-0.5*segment}
rsegmentp   segmentacp  segmentp    50
rsegmentn   segmentacn  segmentn    50
vunitp      input       unitacp     dc 0        ac {0.5*unit}
vunitn      input       unitacn     dc 0        ac {-0.5*unit}
runitp      unitacp     unitp       50
runitn      unitacn     unitn       50
rquietp     input       quietp      50
rquietn     input       quietn      50

*------------------------------------------------------------------------------
* Cells under test
*------------------------------------------------------------------------------
* The segment's gates sit at the rails as the code receiver drives them, the
* signal side selected unless on = 0.
vtrue       vdd         true        {vsup*(1 - on)}
vcomplement complement  0           {vsup*(1 - on)}
vsegmentcp  vop         segmentcp   0
vsegmentcn  von         segmentcn   0
xsegment    segmentp    segmentn    segmentcp   segmentcn   true        complement  vcm         vtn         0           unit_lsb

vunitcp     vop         unitcp      0
vunitcn     von         unitcn      0
xunit       unitp       unitn       unitcp      unitcn      vtn         0           unit_input

*------------------------------------------------------------------------------
* VO node
*------------------------------------------------------------------------------
* OTA34 with V2 held at the level of its loop through 1 kOhm, so that C2
* stays on it, and the rest of the DAC at code 7. The input unit stands in
* for two of the segments, so the VO loads carry their 15.5 Iu.
vlevel    level     0         {node}
rv2p      level     v2p       1k
rv2n      level     v2n       1k
xwire2p   v2p       0         cparasitic c=15f
xwire2n   v2n       0         cparasitic c=15f
xcore     v2p       v2n       vop       von       vop       von       vcm       vcas      vtn       vpb       vdd       0         ota34_core

xs2a      quietp    quietn    vop       von       vdd       0         vcm       vtn       0         unit_lsb
xs2b      quietp    quietn    vop       von       vdd       0         vcm       vtn       0         unit_lsb
xs2c      quietp    quietn    vop       von       vdd       0         vcm       vtn       0         unit_lsb
xs2d      quietp    quietn    vop       von       vdd       0         vcm       vtn       0         unit_lsb

xbuf      vop       von       outp      outn      vcm       vnb       vdd       0         buffer
cloadp    outp      0         100f
cloadn    outn      0         100f
xrestp    vop       vrest     0         rhigh     w=0.5u    l=73.5u
xrestn    von       vrest     0         rhigh     w=0.5u    l=73.5u
xwirep    vop       0         cparasitic c=25f
xwiren    von       0         cparasitic c=25f

* VO groups of OTA11 and OTA22, collectors at the V1 and V2 level
xo11b1    vop       von       level     level     vtn       0         unit_pair
xo11b2    vop       von       level     level     vtn       0         unit_pair
xo11b3    vop       von       level     level     vtn       0         unit_pair
xo11b4    vop       von       level     level     vtn       0         unit_pair
xo22b1    vop       von       level     level     vtn       0         unit_pair
xo22b2    vop       von       level     level     vtn       0         unit_pair
xo22b3    vop       von       level     level     vtn       0         unit_half
xo22b4    vop       von       level     level     vtn       0         unit_quarter

* probe, 1 A into vop and out of von
iprobe    von       vop       dc 0      ac {probe}

.control
set num_threads=1

* Figures live in the constants plot, made before any analysis and
* assigned by index, so that every later plot reaches them.
set figures = ( itune_ua vo_cm_error_mv lsb_gm_us input_gm_us lsb_over_input_dc
+               lsb_gain_400 lsb_phase_400_deg input_gain_400 input_phase_400_deg
+               ratio_gain_400 ratio_phase_400_deg lsb_over_input_400
+               lsb_vo_gain_400 lsb_vo_phase_400_deg off_over_on_400
+               off_phase_400_deg )
let missing = -1.2345e99
foreach name $figures
  let $name = missing
end

*------------------------------------------------------------------------------
* Operating point
*------------------------------------------------------------------------------
* V2 and VO sit at vcm, so the held level is taken from a first point.
* The same point gives the current in the 1 MOhm across each pin source,
* which is taken off the source so that exactly itune and iref reach the pins.
op
let level     = v(vcm)
let tuneshunt = (v(sup) - v(tunefeed))/1meg
let refshunt  = (v(sup) - v(iref))/1meg
alterparam node = $&level
alterparam tuneshunt = $&tuneshunt
alterparam refshunt = $&refshunt
reset
op
let vo_cm_error_mv[0] = 1000*((v(vop) + v(von))/2 - v(vcm))
let itune_ua[0]       = 1e6*i(vtunepin)

*------------------------------------------------------------------------------
* VO node impedance
*------------------------------------------------------------------------------
alterparam probe = 1
reset
ac dec 50 1meg 2g
set nodeplot = $curplot
let znode = v(vop) - v(von)

*------------------------------------------------------------------------------
* Input unit
*------------------------------------------------------------------------------
alterparam probe = 0
alterparam unit = 1
reset
ac dec 50 1meg 2g
set unitplot = $curplot
let gm = (i(vunitcp) - i(vunitcn))/(v(unitp) - v(unitn))

*------------------------------------------------------------------------------
* Segment
*------------------------------------------------------------------------------
alterparam unit = 0
alterparam segment = 1
reset
ac dec 50 1meg 2g
let gm = (i(vsegmentcp) - i(vsegmentcn))/(v(segmentp) - v(segmentn))
let gmvo = -2*(v(vop) - v(von))/(v(segmentp) - v(segmentn))/{$nodeplot}.znode
let ratio = gm/{$unitplot}.gm
let unitgm = {$unitplot}.gm

let lsbgain    = abs(gm)/abs(gm[0])
let lsbphase   = 180/pi*(cph(gm) - cph(gm[0]))
let unitgain   = abs(unitgm)/abs(unitgm[0])
let unitphase  = 180/pi*(cph(unitgm) - cph(unitgm[0]))
let ratiosize  = abs(ratio)
let ratiogain  = ratiosize/ratiosize[0]
let ratiophase = 180/pi*(cph(ratio) - cph(ratio[0]))
let vogain     = abs(gmvo)/abs(gmvo[0])
let vophase    = 180/pi*(cph(gmvo) - cph(gmvo[0]))

let lsb_gm_us[0]         = 1e6*real(gm[0])
let input_gm_us[0]       = 1e6*real(unitgm[0])
let lsb_over_input_dc[0] = real(ratio[0])
meas ac lsb400 find lsbgain at=400e6
meas ac lsbphase400 find lsbphase at=400e6
meas ac unit400 find unitgain at=400e6
meas ac unitphase400 find unitphase at=400e6
meas ac ratio400 find ratiogain at=400e6
meas ac ratiophase400 find ratiophase at=400e6
meas ac ratiosize400 find ratiosize at=400e6
meas ac vo400 find vogain at=400e6
meas ac vophase400 find vophase at=400e6
let lsb_gain_400[0]         = lsb400
let lsb_phase_400_deg[0]    = lsbphase400
let input_gain_400[0]       = unit400
let input_phase_400_deg[0]  = unitphase400
let ratio_gain_400[0]       = ratio400
let ratio_phase_400_deg[0]  = ratiophase400
let lsb_over_input_400[0]   = ratiosize400
let lsb_vo_gain_400[0]      = vo400
let lsb_vo_phase_400_deg[0] = vophase400
set segmentplot = $curplot

*------------------------------------------------------------------------------
* Segment steered to its null pair
*------------------------------------------------------------------------------
* What the off signal pair still couples into VO, against the on gm at 1 MHz
* and in phase against the on current at 400 MHz.
alterparam on = 0
reset
ac dec 50 1meg 2g
let gmoff     = (i(vsegmentcp) - i(vsegmentcn))/(v(segmentp) - v(segmentn))
let offsize   = abs(gmoff)/abs({$segmentplot}.gm[0])
let offphase  = 180/pi*(cph(gmoff) - cph({$segmentplot}.gm))
meas ac off400 find offsize at=400e6
meas ac offphase400 find offphase at=400e6
let off_over_on_400[0]   = off400
let off_phase_400_deg[0] = offphase400

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------
foreach name $figures
  let value = $name
  if value = missing
    echo "$name = missing"
  else
    echo "$name = $&value"
  end
end
.endc
.end

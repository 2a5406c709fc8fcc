*==============================================================================
* vo_node.sp  VO node impedance under its biquad loads
*==============================================================================

.include corner.spi
.include ../../cells/bias.sp
.include ../../cells/unit_pair.sp
.include ../../cells/unit_half.sp
.include ../../cells/unit_quarter.sp
.include ../../cells/unit_lsb.sp
.include ../../cells/cmfb.sp
.include ../../cells/ota34_core.sp
.include ../../cells/ota_boost.sp
.include ../../cells/buffer.sp

.option method=gear reltol=1e-4 rshunt=1e12 itl4=50

.param itune={itune_ua*1u} iref=50u tuneshunt=0 refshunt=0 node=1.45 input=1.45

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
* Quiet input and held V1, V2
*------------------------------------------------------------------------------
* V1 and V2 are held at the level their loops give them, V2 through 1 kOhm
* so that C2 stays on it as in the biquad.
vinput    input     0         {input}
rinp      input     inp       50
rinn      input     inn       50
xwireip   inp       0         cparasitic c=30f
xwirein   inn       0         cparasitic c=30f

vlevel    level     0         {node}
rv2p      level     v2p       1k
rv2n      level     v2n       1k
xwire2p   v2p       0         cparasitic c=15f
xwire2n   v2n       0         cparasitic c=15f

*------------------------------------------------------------------------------
* VO node
*------------------------------------------------------------------------------
* The DAC sits at code 7, its steering gates at the rails.
xcore     v2p       v2n       vop       von       vop       von       vcm       vcas      vtn       vpb       vdd       0         ota34_core
xboost    inp       inn       vop       von       vdd       vdd       vdd       0         0         0         vcm       vtn       0         ota_boost
xbuf      vop       von       outp      outn      vcm       vnb       vdd       0         buffer
cloadp    outp      0         100f
cloadn    outn      0         100f
xrestp    vop       vrest     0         rhigh     w=0.5u    l=73.5u
xrestn    von       vrest     0         rhigh     w=0.5u    l=73.5u
xwirep    vop       0         cparasitic c=25f
xwiren    von       0         cparasitic c=25f

* OTA11 VO group, collectors metered at the V1 level
vgroupp   level     groupp    0
vgroupn   level     groupn    0
xo11b1    vop       von       groupp    groupn    vtn       0         unit_pair
xo11b2    vop       von       groupp    groupn    vtn       0         unit_pair
xo11b3    vop       von       groupp    groupn    vtn       0         unit_pair
xo11b4    vop       von       groupp    groupn    vtn       0         unit_pair

* OTA22 VO group
xo22b1    vop       von       level     level     vtn       0         unit_pair
xo22b2    vop       von       level     level     vtn       0         unit_pair
xo22b3    vop       von       level     level     vtn       0         unit_half
xo22b4    vop       von       level     level     vtn       0         unit_quarter

* probe, 1 A into vop and out of von
iprobe    von       vop       dc 0      ac 1

.control
set num_threads=1

* Figures live in the constants plot, made before any analysis and
* assigned by index, so that every later plot reaches them.
set figures = ( itune_ua vo_cm_error_mv vo_r_ohm vo_pole_mhz vo_pole45_mhz
+               vo_c_ff vo_gain_400 vo_phase_400_deg vo_r400_ohm vo_c400_ff
+               group_gm_us group_r_product group_gain_400 group_phase_400_deg
+               group_r400_product buffer_gain_400 buffer_phase_400_deg )
let missing = -1.2345e99
foreach name $figures
  let $name = missing
end

*------------------------------------------------------------------------------
* Operating point
*------------------------------------------------------------------------------
* V1, V2 and VO sit at vcm, so the held level is taken from a first point.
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
* Node impedance
*------------------------------------------------------------------------------
* Figures are per side: the probe sees both sides in series.
ac dec 100 1meg 10g
let z           = (v(vop) - v(von))/2
let y           = 1/z
let gain        = abs(z)/abs(z[0])
let phase       = 180/pi*(cph(z) - cph(z[0]))
let conductance = real(y)
let capacitance = imag(y)/(2*pi*frequency)

let vo_r_ohm[0] = real(z[0])
meas ac pole when gain=0.70711 fall=1
meas ac pole45 when phase=-45 fall=1
let vo_pole_mhz[0]   = pole/1e6
let vo_pole45_mhz[0] = pole45/1e6
let vo_c_ff[0]       = 1e15/(2*pi*pole*vo_r_ohm)

meas ac gain400 find gain at=400e6
meas ac phase400 find phase at=400e6
meas ac conductance400 find conductance at=400e6
meas ac capacitance400 find capacitance at=400e6
let vo_gain_400[0]      = gain400
let vo_phase_400_deg[0] = phase400
let vo_r400_ohm[0]      = 1/conductance400
let vo_c400_ff[0]       = 1e15*capacitance400

* OTA11 VO group against the node
let group       = (i(vgroupp) - i(vgroupn))/(v(vop) - v(von))
let group_size  = abs(group)
let group_phase = 180/pi*(cph(group) - cph(group[0]))
meas ac group400 find group_size at=400e6
meas ac groupphase400 find group_phase at=400e6
let group_gm_us[0]         = 1e6*real(group[0])
let group_r_product[0]     = real(group[0])*vo_r_ohm
let group_gain_400[0]      = group400/group_size[0]
let group_phase_400_deg[0] = groupphase400
let group_r400_product[0]  = group400*vo_r400_ohm

* buffer, VO to the loaded outputs
let buffer       = (v(outp) - v(outn))/(v(vop) - v(von))
let buffer_size  = abs(buffer)
let buffer_phase = 180/pi*(cph(buffer) - cph(buffer[0]))
meas ac buffer400 find buffer_size at=400e6
meas ac bufferphase400 find buffer_phase at=400e6
let buffer_gain_400[0]      = buffer400/buffer_size[0]
let buffer_phase_400_deg[0] = bufferphase400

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

* ============================================================================
* code_in_check.sp  Code receiver thresholds, edges and current
* ============================================================================

* ---- corner ----------------------------------------------------------------
* The five corners are run by swapping the section names below (mos_ss,
* res_wcs, cap_wcs, hbt_wcs, dio_ss and so on) with vsup, vdig and .temp.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib  res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib  cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib  hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib  dio_tt
.param vsup=2.5 vdig=1.2
.temp 27

.include ../../cells/code_in.sp

* ---- supply and bias -------------------------------------------------------
Vsup   sup  0    {vsup}
Rsup   sup  vdd  1
Vgnd   vss  0    0
* vsup and vdig carried into the control section
Vlvs   lvs  0    {vsup}
Vlvd   lvd  0    {vdig}
Iref   vdd  vnb  50u
Rref   vdd  vnb  1meg
XMunit vnb  vnb  vss vss sg13_hv_nmos w=10u l=1u ng=2

* ---- code drive through 1 kOhm ---------------------------------------------
Vb0    d0   0    dc 0 pulse(0 {vdig} 2n 100p 100p 4.9n 10n)
Vb1    d1   0    dc 0 pulse(0 {vdig} 2n 100p 100p 4.9n 10n)
Vb2    d2   0    dc 0 pulse(0 {vdig} 2n 100p 100p 4.9n 10n)
Rb0    d0   b0   1k
Rb1    d1   b1   1k
Rb2    d2   b2   1k

Xdut   b0 b1 b2 t0 t1 t2 c0 c1 c2 vnb vdd vss code_in

* ---- loads: steering switch gates and wire ---------------------------------
XLt0a vss t0 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLc0a vss c0 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLt1a vss t1 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLt1b vss t1 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLc1a vss c1 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLc1b vss c1 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLt2a vss t2 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLt2b vss t2 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLt2c vss t2 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLt2d vss t2 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLc2a vss c2 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLc2b vss c2 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLc2c vss c2 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XLc2d vss c2 vss vss sg13_hv_nmos w=10u l=0.5u ng=1
XWt0 t0 vss cparasitic c=10f
XWc0 c0 vss cparasitic c=10f
XWt1 t1 vss cparasitic c=10f
XWc1 c1 vss cparasitic c=10f
XWt2 t2 vss cparasitic c=10f
XWc2 c2 vss cparasitic c=10f

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let vs_ = v(lvs)
let vd_ = v(lvd)
let half_ = vs_/2
let lo_ = 0.1*vs_
let hi_ = 0.9*vs_
let ths_ = vd_/2
set vs = $&vs_
set vd = $&vd_
set half = $&half_
set lo = $&lo_
set hi = $&hi_
set ths = $&ths_

* static current, code low and code high
let idd_low_uA = (-i(Vsup) - 50u)*1e6
print idd_low_uA
alter Vb0 dc = $vd
alter Vb1 dc = $vd
alter Vb2 dc = $vd
op
let idd_high_uA = (-i(Vsup) - 50u)*1e6
print idd_high_uA

* pin held at the supply
alter Vb0 dc = $vs
op
let pin_nA = i(Vb0)*1e9
let t0_pin_at_vdd = v(t0)
let c0_pin_at_vdd = v(c0)
print pin_nA t0_pin_at_vdd c0_pin_at_vdd
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0

* thresholds, rising and falling sweeps
dc Vb0 0 $vs 1m
meas dc th0_up find v(b0) when v(t0)=$half rise=1
meas dc th0_c find v(b0) when v(c0)=$half fall=1
dc Vb0 $vs 0 -1m
meas dc th0_dn find v(b0) when v(t0)=$half fall=1
dc Vb1 0 $vs 1m
meas dc th1_up find v(b1) when v(t1)=$half rise=1
dc Vb2 0 $vs 1m
meas dc th2_up find v(b2) when v(t2)=$half rise=1

* edges, crossing and bit alignment, all bits toggling at 100 MHz
tran 2p 12n
meas tran t0_rise trig v(t0) val=$lo rise=1 targ v(t0) val=$hi rise=1
meas tran t0_fall trig v(t0) val=$hi fall=1 targ v(t0) val=$lo fall=1
meas tran c0_rise trig v(c0) val=$lo rise=1 targ v(c0) val=$hi rise=1
meas tran c0_fall trig v(c0) val=$hi fall=1 targ v(c0) val=$lo fall=1
meas tran t1_rise trig v(t1) val=$lo rise=1 targ v(t1) val=$hi rise=1
meas tran t1_fall trig v(t1) val=$hi fall=1 targ v(t1) val=$lo fall=1
meas tran c1_rise trig v(c1) val=$lo rise=1 targ v(c1) val=$hi rise=1
meas tran c1_fall trig v(c1) val=$hi fall=1 targ v(c1) val=$lo fall=1
meas tran t2_rise trig v(t2) val=$lo rise=1 targ v(t2) val=$hi rise=1
meas tran t2_fall trig v(t2) val=$hi fall=1 targ v(t2) val=$lo fall=1
meas tran c2_rise trig v(c2) val=$lo rise=1 targ v(c2) val=$hi rise=1
meas tran c2_fall trig v(c2) val=$hi fall=1 targ v(c2) val=$lo fall=1
meas tran tu0 when v(t0)=$half rise=1
meas tran tu1 when v(t1)=$half rise=1
meas tran tu2 when v(t2)=$half rise=1
meas tran td0 when v(t0)=$half fall=1
meas tran td1 when v(t1)=$half fall=1
meas tran td2 when v(t2)=$half fall=1
meas tran delay_up trig v(b0) val=$ths rise=1 targ v(t0) val=$half rise=1
meas tran delay_dn trig v(b0) val=$ths fall=1 targ v(t0) val=$half fall=1
let skew_up_ps = (max(max(tu0,tu1),tu2) - min(min(tu0,tu1),tu2))*1e12
let skew_dn_ps = (max(max(td0,td1),td2) - min(min(td0,td1),td2))*1e12
print skew_up_ps skew_dn_ps
* the higher of t and c never drops below both_low_floor
let hi0 = (v(t0)+v(c0)+abs(v(t0)-v(c0)))/2
let hi1 = (v(t1)+v(c1)+abs(v(t1)-v(c1)))/2
let hi2 = (v(t2)+v(c2)+abs(v(t2)-v(c2)))/2
let both_low_floor = min(min(vecmin(hi0),vecmin(hi1)),vecmin(hi2))
print both_low_floor
meas tran cross_up find v(t0) when v(t0)=v(c0) cross=1
meas tran cross_dn find v(t0) when v(t0)=v(c0) cross=2
meas tran cross2_up find v(t2) when v(t2)=v(c2) cross=1
meas tran cross2_dn find v(t2) when v(t2)=v(c2) cross=2
meas tran isup_avg avg i(Vsup) from=1n to=11n
let idd_toggling_uA = -isup_avg*1e6 - 50
print idd_toggling_uA
.endc
.end

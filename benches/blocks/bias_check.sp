*******************************************************************************
* bias_check.sp  Block check of the bias cell
*******************************************************************************

*------------------------------------------------------------------------------
* Corner
*------------------------------------------------------------------------------
* The deck runs one corner. The slow corners use mos_ss, res_wcs, cap_wcs,
* hbt_wcs and dio_ss at 2.25 V, the fast ones mos_ff, res_bcs, cap_bcs, hbt_bcs
* and dio_ff at 2.75 V, each at -20 and 85 C.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vsupply=2.5
.temp 27
.option method=gear reltol=1e-4

.include ../../cells/bias.sp

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------
.param itune_ua=50 iref_ua=50 iload_ua=0
.param vdd_on=1 tune_on=1 ref_on=1
.param t_vdd=1u t_tune=1u t_ref=1u t_edge=100n

* Every source holds its final value from t = 0 unless its *_on flag is 0.
vsup        vsup      0         dc {vsupply} ac 1 pwl(0 {vsupply*vdd_on} {t_vdd} {vsupply*vdd_on} {t_vdd+100n} {vsupply})
rsup        vsup      vdd       1
vcellmeter  vdd       vddcell   0
vgnd        vss       0         0

itunesource vsup      itunefeed dc {itune_ua*1u} pwl(0 {itune_ua*1u*tune_on} {t_tune} {itune_ua*1u*tune_on} {t_tune+t_edge} {itune_ua*1u})
rtuneleak   vsup      itunefeed 1meg
vtunemeter  itunefeed itune     0
irefsource  vsup      ireffeed  dc {iref_ua*1u} pwl(0 {iref_ua*1u*ref_on} {t_ref} {iref_ua*1u*ref_on} {t_ref+t_edge} {iref_ua*1u})
rrefleak    vsup      ireffeed  1meg
vrefmeter   ireffeed  iref      0

xbias       itune     iref      vtn       vpb       vcm       vnb       hold      vddcell   vss       bias

*------------------------------------------------------------------------------
* Loads of the biquad
*------------------------------------------------------------------------------
vtaild      taild     0         0.35
xtails      taild     vtn       vss       vss       sg13_hv_nmos w=40u l=1u ng=8 m=30
xhalves     taild     vtn       vss       vss       sg13_hv_nmos w=20u l=1u ng=4 m=10
* PMOS drains follow the supply ramp so that no drain junction forward-biases
vloadd      loadd     0         dc 1.45 pwl(0 {1.45*vdd_on} {t_vdd} {1.45*vdd_on} {t_vdd+100n} 1.45)
xloads      loadd     vpb       vdd       vdd       sg13_hv_pmos w=4u l=0.5u ng=1 m=300
vfixd       fixd      0         0.6
xfixed      fixd      vnb       vss       vss       sg13_hv_nmos w=10u l=1u ng=2 m=10
xholdg      vss       hold      vss       vss       sg13_hv_nmos w=1u l=0.5u ng=1 m=12
iload       vcm       0         {iload_ua*1u}
ccmref      vcm       0         200f

* probe units
vtail25     tail25    0         0.25
xtail25     tail25    vtn       vss       vss       sg13_hv_nmos w=40u l=1u ng=8
vtail30     tail30    0         0.3
xtail30     tail30    vtn       vss       vss       sg13_hv_nmos w=40u l=1u ng=8
vtail45     tail45    0         0.45
xtail45     tail45    vtn       vss       vss       sg13_hv_nmos w=40u l=1u ng=8
vloadp      loadp     loadd     0
xloadp      loadp     vpb       vdd       vdd       sg13_hv_pmos w=4u l=0.5u ng=1
vfixp       fixp      0         0.6
xfixp       fixp      vnb       vss       vss       sg13_hv_nmos w=10u l=1u ng=2

*------------------------------------------------------------------------------
* Checks
*------------------------------------------------------------------------------
.control
set num_threads=1
set noaskquit
set vce_worst = 0

* tail and load ratios, drain references
foreach current 20 50 200
  alterparam itune_ua=$current
  reset
  op
  let itune_a = i(vtunemeter)
  let tail025 = -i(vtail25)/itune_a
  let tail030 = -i(vtail30)/itune_a
  let tail045 = -i(vtail45)/itune_a
  let load145 = 5*i(vloadp)/itune_a
  let pin_v   = v(itune)
  let drain_v = v(xbias.refdrain)
  echo tail_ratio_vds025_itune$current = $&tail025
  echo tail_ratio_vds030_itune$current = $&tail030
  echo tail_ratio_vds045_itune$current = $&tail045
  echo load_ratio_itune$current = $&load145
  echo itune_pin_v_itune$current = $&pin_v
  echo tail_ref_vds_v_itune$current = $&drain_v
  let vce_max = max($vce_worst, max(v(xbias.unitcollector)-v(xbias.coreemitter), v(xbias.widecollector)-v(xbias.wideemitter)))
  set vce_worst = "$&vce_max"
end

* levels and current at itune = iref = 50 uA
alterparam itune_ua=50
reset
op
let vcm_now = v(vcm)
set vcm_nom = "$&vcm_now"
let fixed_rat = -i(vfixp)/i(vrefmeter)
let iref_pin  = v(iref)
let cell_ua   = (i(vcellmeter) + i(vtunemeter) + i(vrefmeter))*1e6
let hold_run  = v(hold)
echo vcm_v = $vcm_nom
echo fixed_ratio_vds060 = $&fixed_rat
echo iref_pin_v = $&iref_pin
echo cell_current_ua = $&cell_ua
echo hold_running_v = $&hold_run

* vcm under load
alterparam iload_ua=10
reset
op
let shift_mv = (v(vcm) - $vcm_nom)*1000
echo vcm_shift_mv_sourcing10ua = $&shift_mv
alterparam iload_ua=-10
reset
op
let shift_mv = (v(vcm) - $vcm_nom)*1000
echo vcm_shift_mv_sinking10ua = $&shift_mv
alterparam iload_ua=0

* hold thresholds (pin currents include the 1 MOhm leak)
alterparam itune_ua=2.5
alterparam iref_ua=50
reset
op
let hold_v = v(hold)
let pin_ua = i(vtunemeter)*1e6
echo hold_itune_low_v = $&hold_v
echo hold_itune_low_pin_ua = $&pin_ua
alterparam itune_ua=200
alterparam iref_ua=2.5
reset
op
let hold_v = v(hold)
let pin_ua = i(vrefmeter)*1e6
echo hold_iref_low_v = $&hold_v
echo hold_iref_low_pin_ua = $&pin_ua
alterparam itune_ua=0
alterparam iref_ua=0
reset
op
let hold_v = v(hold)
echo hold_both_off_v = $&hold_v
alterparam itune_ua=13.5
alterparam iref_ua=13.5
reset
op
let hold_v = v(hold)
let pin_ua = min(i(vtunemeter), i(vrefmeter))*1e6
echo hold_both_on_v = $&hold_v
echo hold_both_on_pin_ua = $&pin_ua

* hold trip points as pin currents
alterparam itune_ua=50
alterparam iref_ua=50
reset
dc itunesource 0 20u 0.1u
let pin_ua = i(vtunemeter)*1e6
let half   = v(hold) - v(vdd)/2
meas dc trip_tune find pin_ua when half=0 cross=1
echo hold_trip_itune_ua = $&trip_tune
dc irefsource 0 20u 0.1u
let pin_ua = i(vrefmeter)*1e6
let half   = v(hold) - v(vdd)/2
meas dc trip_ref find pin_ua when half=0 cross=1
echo hold_trip_iref_ua = $&trip_ref

* supply transfer at 100 MHz
alterparam iref_ua=50
foreach current 20 50 200
  alterparam itune_ua=$current
  reset
  ac dec 10 1e6 1e9
  let vsg_db = db((v(vdd)-v(vpb))/v(vdd))
  let vtn_db = db(v(vtn)/v(vdd))
  let vcm_db = db(v(vcm)/v(vdd))
  let vnb_db = db(v(vnb)/v(vdd))
  meas ac vsg_100m find vsg_db at=100e6
  meas ac vtn_100m find vtn_db at=100e6
  meas ac vcm_100m find vcm_db at=100e6
  meas ac vnb_100m find vnb_db at=100e6
  echo supply_to_vsg_db_itune$current = $&vsg_100m
  echo supply_to_vtn_db_itune$current = $&vtn_100m
  echo supply_to_vcm_db_itune$current = $&vcm_100m
  echo supply_to_vnb_db_itune$current = $&vnb_100m
end

* itune steps on with a 1 ns edge at 1 us
alterparam tune_on=0
alterparam t_tune=1u
alterparam t_edge=1n
foreach current 20 50 200
  alterparam itune_ua=$current
  reset
  tran 1n 4u
  let last   = length(time) - 1
  let vtn_end = v(vtn)[last]
  let vsg_end = v(vdd)[last] - v(vpb)[last]
  let vtn_err = abs(v(vtn)/vtn_end - 1) - 0.01
  let vsg_err = abs((v(vdd)-v(vpb))/vsg_end - 1) - 0.01
  let vtn_late = vecmax((time gt 1.01u)*vtn_err)
  let vsg_late = vecmax((time gt 1.01u)*vsg_err)
  let vtn_set = 1u
  let vsg_set = 1u
  if vtn_late > 0
    meas tran vtn_set when vtn_err=0 cross=LAST
  end
  if vsg_late > 0
    meas tran vsg_set when vsg_err=0 cross=LAST
  end
  let vtn_ns = (vtn_set - 1u)*1e9
  let vsg_ns = (vsg_set - 1u)*1e9
  echo vtn_settle_ns_itune$current = $&vtn_ns
  echo vpb_settle_ns_itune$current = $&vsg_ns
  let vce_max = max($vce_worst, max(vecmax(v(xbias.unitcollector)-v(xbias.coreemitter)), vecmax(v(xbias.widecollector)-v(xbias.wideemitter))))
  set vce_worst = "$&vce_max"
end

* power-up orders at itune = 50 uA, edges of 100 ns
* Settled means vtn, vnb and the load VSG within 1 % and vcm within 10 mV of
* their final values, counted from the end of the last edge.
alterparam itune_ua=50
alterparam t_edge=100n
foreach order 1 2 3 4 5
  if $order = 1
    set name = ramp
    alterparam vdd_on=0
    alterparam tune_on=1
    alterparam ref_on=1
    alterparam t_vdd=10n
    alterparam t_tune=10n
    alterparam t_ref=10n
    set t_end = 110n
  end
  if $order = 2
    set name = vdd_first
    alterparam vdd_on=0
    alterparam tune_on=0
    alterparam ref_on=0
    alterparam t_vdd=10n
    alterparam t_tune=2u
    alterparam t_ref=2u
    set t_end = 2.1u
  end
  if $order = 3
    set name = itune_first
    alterparam vdd_on=0
    alterparam tune_on=0
    alterparam ref_on=0
    alterparam t_vdd=10n
    alterparam t_tune=2u
    alterparam t_ref=4u
    set t_end = 4.1u
  end
  if $order = 4
    set name = iref_first
    alterparam vdd_on=0
    alterparam tune_on=0
    alterparam ref_on=0
    alterparam t_vdd=10n
    alterparam t_tune=4u
    alterparam t_ref=2u
    set t_end = 4.1u
  end
  if $order = 5
    set name = currents_first
    alterparam vdd_on=0
    alterparam tune_on=1
    alterparam ref_on=1
    alterparam t_vdd=2u
    alterparam t_tune=10n
    alterparam t_ref=10n
    set t_end = 2.1u
  end
  reset
  tran 2n 7u uic
  let last    = length(time) - 1
  let vtn_end = v(vtn)[last]
  let vnb_end = v(vnb)[last]
  let vcm_end = v(vcm)[last]
  let vsg_end = v(vdd)[last] - v(vpb)[last]
  let worst = max(abs(v(vtn)/vtn_end - 1), abs(v(vnb)/vnb_end - 1))
  let worst = max(worst, abs((v(vdd)-v(vpb))/vsg_end - 1))
  let worst = max(worst - 0.01, abs(v(vcm) - vcm_end) - 0.01)
  let late = vecmax((time gt ($t_end + 10n))*worst)
  let settle = $t_end
  if late > 0
    meas tran settle when worst=0 cross=LAST
  end
  let settle_ns = (settle - $t_end)*1e9
  let pin_peak  = max(vecmax(v(itune)), vecmax(v(iref)))
  let vce_tr  = max(vecmax(v(xbias.unitcollector)-v(xbias.coreemitter)), vecmax(v(xbias.widecollector)-v(xbias.wideemitter)))
  let vce_max = max($vce_worst, vce_tr)
  set vce_worst = "$&vce_max"
  echo startup_settle_ns_$name = $&settle_ns
  echo startup_vcm_v_$name = $&vcm_end
  echo startup_vce_max_v_$name = $&vce_tr
  echo startup_pin_max_v_$name = $&pin_peak
end

echo vce_max_v = $vce_worst
.endc
.end

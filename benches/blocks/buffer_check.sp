* ============================================================================
* buffer_check.sp  Followers, bandwidth, clamp and supply ramp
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

.param vcm=1.45

.include ../../cells/buffer.sp

* ---- supply and bias -------------------------------------------------------
Vsup   sup  0    dc {vsup} pwl(0 0 100n {vsup})
Rsup   sup  vdd  1
Vgnd   vss  0    0
Iref   vdd  vnb  50u
Rref   vdd  vnb  1meg
XMunit vnb  vnb  vss vss sg13_hv_nmos w=10u l=1u ng=2
Vcm    cmx  0    dc {vcm} pwl(0 0 100n {vcm})
Rcm    cmx  vcm  1k

* ---- dut 1: operating point, bandwidth and ramp ----------------------------
Vp     sp    0    dc {vcm} ac 0.5  pwl(0 0 100n {vcm})
Vn     sn    0    dc {vcm} ac -0.5 pwl(0 0 100n {vcm})
Rp     sp    vop  50
Rn     sn    von  50
Cop    outp  vss  100f
Con    outn  vss  100f
X1     vop von outp outn vcm vnb vdd vss buffer

* ---- dut 2: clamp with a forced current ------------------------------------
* A 1 mA step is forced into vop2, then out of it, once the ramp has settled.
Iforce vss   vop2 dc 0 pwl(0 0 300n 0 300.1n 1m 330n 1m 330.1n 0 350n 0 350.1n -1m 380n -1m 380.1n 0)
Rforce vop2  cmx  1meg
Rn2    cmx   von2 50
Cop2   out2p vss  100f
Con2   out2n vss  100f
X2     vop2 von2 out2p out2n vcm vnb vdd vss buffer

* ---- dut 3: leakage and input capacitance ----------------------------------
Vleak  lk    0    {vcm}
Rleak  lk    vop3 10k
Iac    vss   vop3 dc 0 ac 1
Rn3    cmx   von3 50
Cop3   out3p vss  100f
Con3   out3n vss  100f
X3     vop3 von3 out3p out3n vcm vnb vdd vss buffer

* Seeds for the replica and rail nodes. The HBT self-heating model can stall
* the first operating point when an npn starts at zero current.
.option method=gear reltol=1e-4
.nodeset v(x1.casc_gate)=2.3 v(x2.casc_gate)=2.3 v(x3.casc_gate)=2.3
+ v(x1.rep_mid)=1.45 v(x2.rep_mid)=1.45 v(x3.rep_mid)=1.45
+ v(x1.rep_emit)=0.7 v(x2.rep_emit)=0.7 v(x3.rep_emit)=0.7
+ v(x1.rail_emit)=0.7 v(x2.rail_emit)=0.7 v(x3.rail_emit)=0.7
+ v(x1.rail_mid)=1.42 v(x2.rail_mid)=1.42 v(x3.rail_mid)=1.42
+ v(x1.coll_p)=1.45 v(x1.coll_n)=1.45 v(x2.coll_p)=1.45 v(x2.coll_n)=1.45
+ v(x3.coll_p)=1.45 v(x3.coll_n)=1.45 v(outp)=0.6 v(outn)=0.6

.control
set num_threads=1
let vcm0 = 1.45
set vcmv = $&vcm0

* ---- operating point at vcm
op
let idd_mA = (-i(Vsup)-50u)*1e3/3
let vce_follower = v(x1.coll_p)-v(outp)
let vce_rep_diode = v(x1.rep_mid)-v(x1.rep_emit)
let vce_rep_follower = v(x1.rep_coll)-v(x1.rep_emit)
let vce_rail_follower = v(x1.rail_coll)-v(x1.rail_emit)
let vce_rail_diode = v(x1.rail_mid)-v(x1.rail_emit)
let casc_gate = v(x1.casc_gate)
print idd_mA vce_follower vce_rep_diode vce_rep_follower vce_rail_follower vce_rail_diode casc_gate

* ---- followers with the bases at vcm +- 0.2 V, swept up from vcm
let vhi = $vcmv + 0.2
let vlo = $vcmv - 0.2
let vhs = $vcmv + 0.6
let vls = $vcmv - 0.6
set vhis = $&vhi
set vlos = $&vlo
set vhss = $&vhs
set vlss = $&vls
dc Vp $vcmv $vhss 5m
let vcep = v(x1.coll_p)-v(outp)
let vbcp = v(vop)-v(x1.coll_p)
meas dc vce_base_hi find vcep when v(vop)=$vhis
meas dc vbc_base_hi find vbcp when v(vop)=$vhis
dc Vn $vcmv $vlss -5m
let vcen = v(x1.coll_n)-v(outn)
let vbcn = v(von)-v(x1.coll_n)
meas dc vce_base_lo find vcen when v(von)=$vlos
meas dc vbc_base_lo find vbcn when v(von)=$vlos

* ---- bandwidth vop to outp into 100 fF
alter Iac acmag = 0
ac dec 40 10meg 50g
let gain = vdb(outp)-vdb(vop)
meas ac gain_db find gain at=10meg
let g3 = gain_db-3
meas ac bw_hz when gain=g3 fall=1

* ---- input capacitance of vop3 at 400 MHz
alter Iac acmag = 1
alter Vp acmag = 0
alter Vn acmag = 0
ac lin 1 400meg 400meg
let cin_fF = imag(1/v(vop3))/(2*pi*400e6)*1e15
print cin_fF

* ---- clamp levels with 1 mA forced into and out of vop2
alter Iforce dc = 1m
op
let clamp_hi = v(vop2) - $vcmv
let clamp_hi_gate = v(x2.ugate_p)
print clamp_hi clamp_hi_gate
alter Iforce dc = -1m
op
let clamp_lo = v(vop2) - $vcmv
let clamp_lo_gate = v(x2.lgate_p)
print clamp_lo clamp_lo_gate
alter Iforce dc = 0

* ---- clamp leakage at vcm +- 0.08 V, base current at vcm removed
op
let ibase = i(Vleak)
let base_nA = ibase*1e9
print base_nA
set ibs = $&ibase
let vp08 = $vcmv + 0.08
let vm08 = $vcmv - 0.08
set vp08s = $&vp08
set vm08s = $&vm08
alter Vleak dc = $vp08s
op
let leak_hi_nA = (i(Vleak)-$ibs)*1e9
print leak_hi_nA
alter Vleak dc = $vm08s
op
let leak_lo_nA = (i(Vleak)-$ibs)*1e9
print leak_lo_nA
alter Vleak dc = $vcmv

* ---- supply ramp with the reference, then the clamp steps
tran 20p 400n
let vce1 = v(x1.coll_p)-v(outp)
let vce2 = v(x1.coll_n)-v(outn)
let vce3 = v(x1.rep_mid)-v(x1.rep_emit)
let vce4 = v(x1.rep_coll)-v(x1.rep_emit)
let vce5 = v(x1.rail_coll)-v(x1.rail_emit)
let vce6 = v(x1.rail_mid)-v(x1.rail_emit)
let vce7 = v(x2.coll_p)-v(out2p)
let vce8 = v(x2.coll_n)-v(out2n)
meas tran m1 max vce1 to=290n
meas tran m2 max vce2 to=290n
meas tran m3 max vce3 to=290n
meas tran m4 max vce4 to=290n
meas tran m5 max vce5 to=290n
meas tran m6 max vce6 to=290n
meas tran m7 max vce7 to=290n
meas tran m8 max vce8 to=290n
let ramp_vce_max = max(max(max(m1,m2),max(m3,m4)),max(max(m5,m6),max(m7,m8)))
print ramp_vce_max
meas tran step_hi_peak max v(vop2) from=300n to=330n
meas tran step_hi_end find v(vop2) at=329.9n
meas tran step_hi_pp pp v(vop2) from=325n to=330n
meas tran step_lo_peak min v(vop2) from=350n to=380n
meas tran step_lo_end find v(vop2) at=379.9n
meas tran step_lo_pp pp v(vop2) from=375n to=380n
meas tran step_vce_max max vce7 from=300n

* ---- supply ramp without the reference, inputs ramping
alter Iref dc = 0
alter Rref 1e12
tran 20p 150n
let vce1 = v(x1.coll_p)-v(outp)
let vce2 = v(x1.coll_n)-v(outn)
let vce3 = v(x1.rep_mid)-v(x1.rep_emit)
let vce4 = v(x1.rep_coll)-v(x1.rep_emit)
let vce5 = v(x1.rail_coll)-v(x1.rail_emit)
let vce6 = v(x1.rail_mid)-v(x1.rail_emit)
let novnb_vce_max = max(max(max(vecmax(vce1),vecmax(vce2)),max(vecmax(vce3),vecmax(vce4))),max(vecmax(vce5),vecmax(vce6)))
print novnb_vce_max

* ---- the same with vcm and both inputs held at 0 V
alter @Vcm[pwl] = [ 0 0 100n 0 ]
alter @Vp[pwl] = [ 0 0 100n 0 ]
alter @Vn[pwl] = [ 0 0 100n 0 ]
tran 20p 150n
let vce1 = v(x1.coll_p)-v(outp)
let vce2 = v(x1.coll_n)-v(outn)
let vce3 = v(x1.rep_mid)-v(x1.rep_emit)
let vce4 = v(x1.rep_coll)-v(x1.rep_emit)
let vce5 = v(x1.rail_coll)-v(x1.rail_emit)
let vce6 = v(x1.rail_mid)-v(x1.rail_emit)
let novnb_zero_vce_max = max(max(max(vecmax(vce1),vecmax(vce2)),max(vecmax(vce3),vecmax(vce4))),max(vecmax(vce5),vecmax(vce6)))
print novnb_zero_vce_max
.endc
.end

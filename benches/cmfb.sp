*==============================================================================
* cmfb.sp  phase margin of the three common-mode loops
*==============================================================================
* One loop at a time is opened at its sense inputs, the other two stay closed.
* The inductors keep the operating point, and a common-mode test voltage reaches
* the sense inputs through the capacitors. Loop gain T = -(node CM) / (test).
.include ../cells/biquad.sp
.include fixture.sp

.subckt biquad_open inp inn outp outn b0 b1 b2 itune iref vdd vss inj1 inj2 inj3
.param open1=0 open2=0 open3=0
xcore inp inn outp outn b0 b1 b2 itune iref vdd vss
+     v1p v1n s1p s1n v2p v2n s2p s2n vop von sop son vtn vpb vcm vcas vnb  biquad_core
l1p   v1p s1p {1e-12 + open1 * 1e3}
l1n   v1n s1n {1e-12 + open1 * 1e3}
l2p   v2p s2p {1e-12 + open2 * 1e3}
l2n   v2n s2n {1e-12 + open2 * 1e3}
l3p   vop sop {1e-12 + open3 * 1e3}
l3n   von son {1e-12 + open3 * 1e3}
c1p   inj1 s1p {1e-18 + open1}
c1n   inj1 s1n {1e-18 + open1}
c2p   inj2 s2p {1e-18 + open2}
c2n   inj2 s2n {1e-18 + open2}
c3p   inj3 sop {1e-18 + open3}
c3n   inj3 son {1e-18 + open3}
.ends biquad_open

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0 inj1 inj2 inj3  biquad_open
+     open1={ac1} open2={ac2} open3={ac3}

vip sip 0 dc 1.45 ac 0.5
vin sin 0 dc 1.45 ac -0.5
vb0 sb0 0 {vdig*b0}
vb1 sb1 0 {vdig*b1}
vb2 sb2 0 {vdig*b2}
vi1 inj1 0 dc 0 ac 1
vi2 inj2 0 dc 0 ac 1
vi3 inj3 0 dc 0 ac 1

.param itune=50u b0=0 b1=0 b2=0 ac1=0 ac2=0 ac3=0
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
let pm = vector(3)
.include trim.sp

* one loop excited at a time, code 7, from the closed-loop operating point
set op_code = 7
.include powerup.sp
alterparam ac1 = 1
reset
ac dec 50 1e4 2e10
let t1 = -(v(xdut.v1p) + v(xdut.v1n)) / 2 / v(inj1)
let phase1 = cph(t1) * 180 / pi
meas ac ugf_v1 when vm(t1)=1
meas ac at_v1 find phase1 at=ugf_v1
let pm[0] = 180 + at_v1

alterparam ac1 = 0
alterparam ac2 = 1
reset
ac dec 50 1e4 2e10
let t2 = -(v(xdut.v2p) + v(xdut.v2n)) / 2 / v(inj2)
let phase2 = cph(t2) * 180 / pi
meas ac ugf_v2 when vm(t2)=1
meas ac at_v2 find phase2 at=ugf_v2
let pm[1] = 180 + at_v2

alterparam ac2 = 0
alterparam ac3 = 1
reset
ac dec 50 1e4 2e10
let t3 = -(v(xdut.vop) + v(xdut.von)) / 2 / v(inj3)
let phase3 = cph(t3) * 180 / pi
meas ac ugf_vo when vm(t3)=1
meas ac at_vo find phase3 at=ugf_vo
let pm[2] = 180 + at_vo

let pm_v1_deg = pm[0]
let pm_v2_deg = pm[1]
let pm_vo_deg = pm[2]
let pm12 = (pm_v1_deg + pm_v2_deg - abs(pm_v1_deg - pm_v2_deg)) / 2
let pm_min_deg = (pm12 + pm_vo_deg - abs(pm12 - pm_vo_deg)) / 2
print pm_v1_deg pm_v2_deg pm_vo_deg pm_min_deg
.endc
.end

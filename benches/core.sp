*==============================================================================
* core.sp  phase margin of the VO common-mode loop of the drawn core
*==============================================================================
* Signoff supplies ota34_core alone, extracted, so every other cell is read
* from its schematic here. The VO loop is opened at the core's sense inputs
* with the V1 and V2 loops closed; the inductors keep the operating point.
.include ../cells/biquad.sp
.include ../cells/unit_pair.sp
.include ../cells/unit_input.sp
.include ../cells/unit_half.sp
.include ../cells/unit_quarter.sp
.include ../cells/unit_lsb.sp
.include ../cells/cmfb.sp
.include ../cells/bias.sp
.include ../cells/code_in.sp
.include ../cells/buffer.sp
.include ../cells/offset_loop.sp
.include fixture.sp

.subckt biquad_open inp inn outp outn b0 b1 b2 itune iref vdd vss inj
.param open=0
xcore inp inn outp outn b0 b1 b2 itune iref vdd vss
+     v1p v1n v1p v1n v2p v2n v2p v2n vop von sop son vtn vpb vcm vcas vnb  biquad_core
lop   vop sop {1e-12 + open * 1e3}
lon   von son {1e-12 + open * 1e3}
cop   inj sop {1e-18 + open}
con   inj son {1e-18 + open}
.ends biquad_open

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0 inj  biquad_open  open={ac_open}

vip sip 0 dc 1.45 ac 0.5
vin sin 0 dc 1.45 ac -0.5
vb0 sb0 0 {vdig*b0}
vb1 sb1 0 {vdig*b1}
vb2 sb2 0 {vdig*b2}
vinj inj 0 dc 0 ac 1

.param itune=50u b0=0 b1=0 b2=0 ac_open=0
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
.include trim.sp

* VO loop opened, code 7, from the closed-loop operating point
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
.include powerup.sp
alterparam ac_open = 1
reset
ac dec 50 1e4 2e10
let loop = -(v(xdut.vop) + v(xdut.von)) / 2 / v(inj)
let loop_phase = cph(loop) * 180 / pi
meas ac ugf_vo when vm(loop)=1
meas ac phase_at_ugf find loop_phase at=ugf_vo
let cmfb_pm_deg = 180 + phase_at_ugf
print cmfb_pm_deg
.endc
.end

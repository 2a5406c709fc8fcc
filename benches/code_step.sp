*==============================================================================
* code_step.sp  VO common mode on a code step with signal flowing
*==============================================================================
.include ../cells/biquad.sp
.include fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

* 200 mVppd at 50 MHz, code 0 -> 7 at 300 ns and back at 600 ns
vip sip 0 dc 1.45 ac 0.5 sin(1.45 {amp} 50e6)
vin sin 0 dc 1.45 ac -0.5 sin(1.45 {-amp} 50e6)
vb0 sb0 0 dc 0 pulse(0 {vdig*step} 300n 100p 100p 300n 1)
vb1 sb1 0 dc 0 pulse(0 {vdig*step} 300n 100p 100p 300n 1)
vb2 sb2 0 dc 0 pulse(0 {vdig*step} 300n 100p 100p 300n 1)

.param itune=50u b0=0 b1=0 b2=0 amp=0 step=0
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
.include trim.sp

alterparam amp = 0.05
alterparam step = 1
reset
tran 20p 900n 0 50p
let cm = (v(xdut.vop) + v(xdut.von)) / 2
meas tran cm_before avg cm from=200n to=300n
let dev = abs(cm - cm_before)
meas tran dev_max max dev from=300n to=900n
let vo_cm_step_mv = dev_max * 1e3
print vo_cm_step_mv
.endc
.end

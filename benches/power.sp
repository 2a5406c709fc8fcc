*==============================================================================
* power.sp  supply power at code 7 with full-scale signal
*==============================================================================
.include ../cells/biquad.sp
.include fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

vip sip 0 dc 1.45 ac 0.5 sin(1.45 {amp} 50e6)
vin sin 0 dc 1.45 ac -0.5 sin(1.45 {-amp} 50e6)
vb0 sb0 0 {vdig*b0}
vb1 sb1 0 {vdig*b1}
vb2 sb2 0 {vdig*b2}

.param itune=50u b0=0 b1=0 b2=0 amp=0
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
.include trim.sp

* every current drawn from the supply source, itune and iref included
set op_code = 7
.include powerup.sp
alterparam amp = 0.05
reset
tran 20p 200n 0 50p
meas tran supply_a avg i(vsup) from=100n to=200n
meas tran supply_v avg v(sup) from=100n to=200n
let power_mw = -supply_a * supply_v * 1e3
print power_mw
.endc
.end

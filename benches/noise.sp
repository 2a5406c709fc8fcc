*==============================================================================
* noise.sp  output noise 10 MHz to 1 GHz at code 7
*==============================================================================
* An estimate from .noise: the devices are silent in transient.
.include ../cells/biquad.sp
.include fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

vip sip 0 dc 1.45 ac 0.5
vin sin 0 dc 1.45 ac -0.5
vb0 sb0 0 {vdig*b0}
vb1 sb1 0 {vdig*b1}
vb2 sb2 0 {vdig*b2}

.param itune=50u b0=0 b1=0 b2=0
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
.include trim.sp

set op_code = 7
.include powerup.sp
noise v(outp,outn) vip dec 20 10e6 1e9
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end

*==============================================================================
* f0_hold.sp  pole frequency at a held tune current
*==============================================================================
.include ../../cells/biquad.sp
.include ../fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

* stimulus, code 0
vip sip 0 dc 1.45 ac 0.5
vin sin 0 dc 1.45 ac -0.5
vb0 sb0 0 0
vb1 sb1 0 0
vb2 sb2 0 0

.param itune=50u b0=0 b1=0 b2=0
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
.include ../powerup.sp
ac dec 200 100e6 1.6e9
let h = v(outp) - v(outn)
meas ac f90 when vp(h)=-1.5707963
let f0_mhz = f90 / 1e6
let itune_ua = @iitune[dc] * 1e6
print f0_mhz itune_ua
.endc
.end

*==============================================================================
* trim27.sp  tune current for a 400 MHz pole at code 0
*==============================================================================
.include ../../cells/biquad.sp
.include ../fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

* stimulus
vip sip 0 dc 1.45 ac 0.5
vin sin 0 dc 1.45 ac -0.5
vb0 sb0 0 0
vb1 sb1 0 0
vb2 sb2 0 0

.param itune=50u b0=0 b1=0 b2=0
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
.include ../trim.sp
let itune_ua = itune_trim * 1e6
let f0_mhz = f0 / 1e6
print itune_ua f0_mhz
.endc
.end

*==============================================================================
* thd_sweep.sp  distortion at code 7 over amplitude and frequency
*==============================================================================
.include ../../cells/biquad.sp
.include ../fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

* stimulus, peak per side at fthd, off until amp = 1
vip sip 0 dc 1.45 ac 0.5 sin(1.45 {amp*peak} {fthd})
vin sin 0 dc 1.45 ac -0.5 sin(1.45 {-amp*peak} {fthd})
vb0 sb0 0 {vdig*b0}
vb1 sb1 0 {vdig*b1}
vb2 sb2 0 {vdig*b2}

.param itune=50u b0=0 b1=0 b2=0 amp=0 peak=0.05 fthd=50e6
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
.include ../trim.sp

* code 7, then the signal
set op_code = 7
.include ../powerup.sp
alterparam amp = 1
reset
tran 20p 420n 0 20p
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vod
let itune_ua = itune_trim * 1e6
print itune_ua
.endc
.end

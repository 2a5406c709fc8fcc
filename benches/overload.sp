*==============================================================================
* overload.sp  400 MHz gain at full scale, before and after a burst
*==============================================================================
* Full scale (200 mVppd) at 400 MHz and code 7, with a 1 Vppd burst from 90 to
* 110 ns. The transient gain before and after the burst is held to the ac gain.
.include ../cells/biquad.sp
.include fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

vip sip1 0 dc 1.45 ac 0.5
vin sin1 0 dc 1.45 ac -0.5
bip sip sip1 v = {amp} * sin(2 * pi * 400e6 * time) * (1 + 4 * (time > 90n) * (time < 110n))
bin sin sin1 v = -{amp} * sin(2 * pi * 400e6 * time) * (1 + 4 * (time > 90n) * (time < 110n))
vb0 sb0 0 {vdig*b0}
vb1 sb1 0 {vdig*b1}
vb2 sb2 0 {vdig*b2}

.param itune=50u b0=0 b1=0 b2=0 amp=0
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
let gain_ac = 0
.include trim.sp

set op_code = 7
.include powerup.sp
ac lin 3 399e6 401e6
let h = v(outp) - v(outn)
meas ac gain_400 find vm(h) at=400e6
let gain_ac[0] = gain_400

alterparam amp = 0.05
reset
tran 20p 290n 0 20p
let vod = v(outp) - v(outn)
meas tran top_before max vod from=50n to=90n
meas tran bottom_before min vod from=50n to=90n
meas tran top_after max vod from=240n to=290n
meas tran bottom_after min vod from=240n to=290n
let gain_before = (top_before - bottom_before) / 2 / 0.1
let gain_after = (top_after - bottom_after) / 2 / 0.1
let err_before = abs(20 * log10(gain_before / gain_ac))
let err_after = abs(20 * log10(gain_after / gain_ac))
let gain_err_db = (err_before + err_after + abs(err_before - err_after)) / 2
print gain_ac gain_before gain_after gain_err_db
.endc
.end

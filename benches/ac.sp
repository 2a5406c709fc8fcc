*==============================================================================
* ac.sp  boost steps, pole frequency and phase of the equalizer
*==============================================================================
.include ../cells/biquad.sp
.include fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

* stimulus
vip sip 0 dc 1.45 ac 0.5
vin sin 0 dc 1.45 ac -0.5
vb0 sb0 0 {vdig*b0}
vb1 sb1 0 {vdig*b1}
vb2 sb2 0 {vdig*b2}

.param itune=50u b0=0 b1=0 b2=0
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
let boost = vector(8)
let phase = vector(8)
let level_1g25 = vector(8)
let sel = 0
let vds_min = 10
.include trim.sp

* eight codes at the trimmed itune
while sel < 8
  set op_code = $&sel
  .include powerup.sp
  ac dec 100 1e6 2e9
  let h = v(outp) - v(outn)
  meas ac gain_dc find vdb(h) at=1e6
  meas ac gain_f0 find vdb(h) at=$&f0
  meas ac phase_400 find vp(h) at=400e6
  meas ac gain_1g25 find vdb(h) at=1.25e9
  let boost[$&sel] = gain_f0 - gain_dc
  let level_1g25[$&sel] = gain_1g25 - gain_dc
  let phase[$&sel] = phase_400 * 180 / pi
  let sel[0] = sel + 1
end

* tail headroom at code 7
op
foreach tail xo11.xa1.tail xo11.xb1.tail xo11.xb2.tail xo11.xb3.tail xo11.xb4.tail xo22.xa1.tail xo22.xa2.tail xo22.xb1.tail xo22.xb2.tail xo22.xb3.tail xo22.xb4.tail xo34.x31.tail xo34.x32.tail xo34.x33.tail xo34.x34.tail xo34.x35.tail xo34.x36.tail xo34.x37.tail xo34.x38.tail xo34.x41.tail xo34.x42.tail xo34.x43.tail xo34.x44.tail xbst.xs0.tail xbst.xs1a.tail xbst.xs1b.tail xbst.xs2a.tail xbst.xs2b.tail xbst.xs2c.tail xbst.xs2d.tail xcm1.t1 xcm1.t2 xcm2.t1 xcm2.t2 xo34.xcm.t1 xo34.xcm.t2
  let vds = v(xdut.xcore.$tail)
  if vds < vds_min
    let vds_min[0] = vds
  end
end
let tail_vds_min_v = vds_min
print tail_vds_min_v

* figures
let target = vector(8)
let n = 0
let step_min = 100
let err_max = 0
while n < 8
  let target[$&n] = 20 * log10(1 + 3.3 * n / 7)
  let err = abs(boost[$&n] - target[$&n])
  if err > err_max
    let err_max = err
  end
  if n > 0
    let previous = n - 1
    let rise = boost[$&n] - boost[$&previous]
    if rise < step_min
      let step_min = rise
    end
  end
  let n = n + 1
end
let f0_err_pct = abs(f0 - 400e6) / 400e6 * 100
let boost_top_db = boost[7]
let boost_min_step_db = step_min
let boost_err_max_db = err_max
let phase_spread_deg = abs(phase[7] - phase[0])
let itune_ua = itune_trim * 1e6
print f0_err_pct itune_ua boost_top_db boost_min_step_db boost_err_max_db phase_spread_deg
let boost_c0_db = boost[0]
let boost_c1_db = boost[1]
let boost_c2_db = boost[2]
let boost_c3_db = boost[3]
let boost_c4_db = boost[4]
let boost_c5_db = boost[5]
let boost_c6_db = boost[6]
let boost_c7_db = boost[7]
print boost_c0_db boost_c1_db boost_c2_db boost_c3_db boost_c4_db boost_c5_db boost_c6_db boost_c7_db

* code-0 level above the band, over the DC gain
let code0_1g25_db = level_1g25[0]
print code0_1g25_db
.endc
.end

*==============================================================================
* psrr.sp  supply to differential output at 100 MHz, worst code
*==============================================================================
.include ../cells/biquad.sp
.include fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

* inputs quiet after the trim, 1 V ac on the supply
vip sip 0 dc 1.45 ac {0.5*in_ac}
vin sin 0 dc 1.45 ac {-0.5*in_ac}
vb0 sb0 0 {vdig*b0}
vb1 sb1 0 {vdig*b1}
vb2 sb2 0 {vdig*b2}

.param itune=50u b0=0 b1=0 b2=0 in_ac=1
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
let worst = 1000
let sel = 0
.include trim.sp

alterparam sup_ac = 1
alterparam in_ac = 0
while sel < 8
  set op_code = $&sel
  .include powerup.sp
  ac lin 3 99e6 101e6
  let h = v(outp) - v(outn)
  meas ac supply_gain find vdb(h) at=100e6
  if -supply_gain < worst
    let worst[0] = -supply_gain
  end
  let sel[0] = sel + 1
end
let psrr_db = worst
print psrr_db
.endc
.end

*==============================================================================
* startup.sp  common-mode settling after the supply and the currents
*==============================================================================
* Four orders: both currents with the supply, both 2 us after it, and each
* current 2 us before the other. Settling counts from the end of
* the last event to the last time any common-mode level is 10 mV from its end.
.include ../cells/biquad.sp
.include fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

vip sip 0 dc 1.45
vin sin 0 dc 1.45
vb0 sb0 0 0
vb1 sb1 0 0
vb2 sb2 0 0

.param itune=50u b0=0 b1=0 b2=0
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
alterparam powerup = 1
let worst = 0
let scenario = 0
let t_last = 0
while scenario < 4
  if scenario = 0
    alterparam t_itune = 1n
    alterparam t_iref = 1n
    let t_last[0] = 110e-9
  end
  if scenario = 1
    alterparam t_itune = 2u
    alterparam t_iref = 2u
    let t_last[0] = 2.1e-6
  end
  if scenario = 2
    alterparam t_itune = 2u
    alterparam t_iref = 4u
    let t_last[0] = 4.1e-6
  end
  if scenario = 3
    alterparam t_itune = 4u
    alterparam t_iref = 2u
    let t_last[0] = 4.1e-6
  end
  reset
  let t_stop = t_last + 3e-6
  tran 1n $&t_stop 0 5n
  let n_end = length(time) - 1
  let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
  let cm2 = (v(xdut.v2p) + v(xdut.v2n)) / 2
  let cm3 = (v(xdut.vop) + v(xdut.von)) / 2
  let cm4 = (v(outp) + v(outn)) / 2
  let e1 = abs(cm1 - cm1[$&n_end])
  let e2 = abs(cm2 - cm2[$&n_end])
  let e3 = abs(cm3 - cm3[$&n_end])
  let e4 = abs(cm4 - cm4[$&n_end])
  let e12 = (e1 + e2 + abs(e1 - e2)) / 2
  let e34 = (e3 + e4 + abs(e3 - e4)) / 2
  let err = (e12 + e34 + abs(e12 - e34)) / 2
  meas tran t_out when err=0.01 cross=last
  let settle = (t_out - t_last) * 1e9
  if settle < 0
    let settle = 0
  end
  if settle > worst
    let worst[0] = settle
  end
  print settle
  let scenario[0] = scenario + 1
end
let settle_ns = worst
print settle_ns
.endc
.end

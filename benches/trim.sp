*==============================================================================
* trim.sp  itune bisection to a 400 MHz pole at code 0
*==============================================================================
* Control lines, included at the top of a deck's .control block, before any
* analysis: vectors made then live in the constants plot and outlast every
* later analysis, so they are only ever assigned by index. Leaves itune_trim
* and f0 (the code-0 -90 degree frequency at that itune).

let lo = 20e-6
let hi = 200e-6
let itune_trim = 0
let f0 = 0
let step = 0
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
while step < 11
  let itune_trim[0] = sqrt(lo * hi)
  alterparam itune = $&itune_trim
  reset
  ac dec 200 100e6 1.6e9
  let h = v(outp) - v(outn)
  meas ac f90 when vp(h)=-1.5707963
  let f0[0] = f90
  if f90 < 400e6
    let lo[0] = itune_trim
  else
    let hi[0] = itune_trim
  end
  let step[0] = step + 1
end

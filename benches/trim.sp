*==============================================================================
* trim.sp  itune search for a 400 MHz pole at code 0
*==============================================================================
* Control lines, included at the top of a deck's .control block, before any
* analysis: vectors made then live in the constants plot and outlast every
* later analysis, so they are only ever assigned by index. Secant steps on
* ln(itune) against ln(f0) from 50 uA, to 0.5 %, inside the 20 to 200 uA pin
* range, each from the last step's state (benches/powerup.sp). A step
* without a -90 degree crossing ends the run. Leaves itune_trim, f0 and
* trim_steps.

let itune_trim = 50e-6
let f0 = 0
let trim_steps = 0
let trim_x = ln(50e-6)
let trim_y = 0
let trim_slope = 0.33
let trim_x_prev = 0
let trim_y_prev = 0
let trim_goal = ln(400e6)
let trim_low = ln(20e-6)
let trim_high = ln(200e-6)
let trim_done = 0
set op_code = 0

while trim_done = 0
  let itune_trim[0] = exp(trim_x)
  set op_itune = $&itune_trim
  .include powerup.sp
  ac dec 200 100e6 1.6e9
  let h = v(outp) - v(outn)
  let f90 = -1
  meas ac f90 when vp(h)=-1.5707963
  if f90 < 0
    echo "trim: no -90 degree crossing at itune $&itune_trim"
    quit
  end
  let f0[0] = f90
  let trim_steps[0] = trim_steps + 1
  let trim_y[0] = ln(f90)

  * next itune
  if trim_steps > 1
    if abs(trim_x - trim_x_prev) > 1e-6
      let trim_slope[0] = (trim_y - trim_y_prev) / (trim_x - trim_x_prev)
    end
  end
  if trim_slope < 0.05
    let trim_slope[0] = 0.05
  end
  let trim_x_prev[0] = trim_x
  let trim_y_prev[0] = trim_y
  let trim_x[0] = trim_x + (trim_goal - trim_y) / trim_slope
  if trim_x > trim_high
    let trim_x[0] = trim_high
  end
  if trim_x < trim_low
    let trim_x[0] = trim_low
  end

  * stop within 0.5 %, at a pin end, or after eight steps
  if abs(trim_y - trim_goal) < 0.005
    let trim_done[0] = 1
  end
  if abs(trim_x - trim_x_prev) < 1e-6
    let trim_done[0] = 1
  end
  if trim_steps >= 8
    let trim_done[0] = 1
  end
end
print trim_steps

* PEAKING-TIME CALIBRATION
* Binary search for the first code that peaks at or after 105 ns, then keep it or the code
* below, whichever is nearer. The aim sits 5 ns above the nominal 100 ns, because a longer
* peaking time collects more of the charge that the CSA delivers late with the 10 pF detector. Each trial injects 4 fC at 1 us through the injector and reads
* the pulse on tout with the test buffer on and its 10 pF probe attached, as a tester does
* with the detector connected. A deck that sets cal_on_out reads out itself instead. Every
* vector is made before the first run, so that it lives in the constant plot and outlasts
* 'destroy all'.
* Through the buffer the target is 105 ns plus the buffer's own delay at tt (tbuf bench),
* so that both probes pick the same code.
set cal_node = tout
alterparam ten_on = 1
let cal_target = 106.2n
if $?cal_on_out
  set cal_node = out
  alterparam ten_on = 0
  let cal_target = 105n
end
let cal_low = 0
let cal_high = 15
let cal_step = 0
let cal_code = 0
let cal_tp = 0
let cal_code_below = 0
let cal_tp_below = 0
let cal_tp_at = 0
while cal_step < 6
  if cal_step < 4
    let cal_code = floor((cal_low + cal_high) / 2)
  else
    let cal_code = cal_low - 5 + cal_step
  end
  if cal_code < 0
    let cal_code = 0
  end
  let cal_b3 = floor(cal_code / 8)
  let cal_b2 = floor(cal_code / 4) - 2 * cal_b3
  let cal_b1 = floor(cal_code / 2) - 2 * floor(cal_code / 4)
  let cal_b0 = cal_code - 2 * floor(cal_code / 2)
  alterparam b0 = $&cal_b0
  alterparam b1 = $&cal_b1
  alterparam b2 = $&cal_b2
  alterparam b3 = $&cal_b3
  alterparam qcal = 4f
  reset
  tran 0.1n 1.4u 0 0.5n

  * The peak's top is flat within the step's jitter, so its time is the vertex of a parabola
  * through the largest sample and the points 5 ns either side.
  meas tran cal_peak max_at v($cal_node) from=1u to=1.4u
  meas tran cal_y0 max v($cal_node) from=1u to=1.4u
  let cal_tl = cal_peak - 5n
  let cal_tr = cal_peak + 5n
  meas tran cal_yl find v($cal_node) at=$&cal_tl
  meas tran cal_yr find v($cal_node) at=$&cal_tr
  let cal_tp = cal_peak - 1.001u + 2.5n * (cal_yl - cal_yr) / (cal_yl - 2 * cal_y0 + cal_yr)
  if cal_step < 4
    if cal_tp < cal_target
      let cal_low = cal_code + 1
    else
      let cal_high = cal_code
    end
  end
  if cal_step = 4
    let cal_code_below = cal_code
    let cal_tp_below = cal_tp
  end
  if cal_step = 5
    let cal_tp_at = cal_tp
  end
  destroy all
  let cal_step = cal_step + 1
end

let code = cal_low
let tp_cal_ns = cal_tp_at * 1e9
if abs(cal_tp_below - cal_target) < abs(cal_tp_at - cal_target)
  let code = cal_code_below
  let tp_cal_ns = cal_tp_below * 1e9
end
let cal_b3 = floor(code / 8)
let cal_b2 = floor(code / 4) - 2 * cal_b3
let cal_b1 = floor(code / 2) - 2 * floor(code / 4)
let cal_b0 = code - 2 * floor(code / 2)
alterparam b0 = $&cal_b0
alterparam b1 = $&cal_b1
alterparam b2 = $&cal_b2
alterparam b3 = $&cal_b3
alterparam qcal = 0
alterparam ten_on = 0
reset
print code tp_cal_ns

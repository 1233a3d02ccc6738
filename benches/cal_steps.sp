Calibration currents into the stage-1 input, settled, at k = 0 to 7
* ------------------------------------------------------------------------------
* cal_steps.sp   calibration currents and their steps
* ------------------------------------------------------------------------------
* The current is sensed between cal_dac and the stage-1 input, which the S/H
* diodes, the Ie sources and the Norton source hold at its operating voltage.
.include ../spice/bias.spice
.include ../spice/sh_out.spice
.include ../spice/cal_dac.spice
.include ../spice/gate_inv.spice
.include ../spice/gate_nand2.spice
.option klu method=gear
.option bypass=0
.param start=600n dwell=200n

* ---- supply ramp and reference ------------------------------------------------------
Vvdd    vdd   0     pwl(0 0 100n {vdd})
Iref    0     iref  pwl(0 0 100n 20u)
* bench reference source impedance
Rref    iref  0     100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                  bias

* ---- enable and k, one dwell a setting -------------------------------------------------
Vcal    cal_en 0    pwl(0 0 100n {vdd})
Vk0     k0    0     pulse(0 {vdd} {start+dwell} 0.1n 0.1n {dwell-0.1n} {2*dwell})
Vk1     k1    0     pulse(0 {vdd} {start+2*dwell} 0.1n 0.1n {2*dwell-0.1n} {4*dwell})
Vk2     k2    0     pulse(0 {vdd} {start+4*dwell} 0.1n 0.1n {4*dwell-0.1n} {8*dwell})

* ---- input pins, no signal, Norton sources with 1 Mohm || 0.5 pF ----------------------
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

* ---- calibration current into the tracking stage-1 S/H -------------------------------
Xcal    vdd 0 xcal vbp cal_en k0 k1 k2                            cal_dac
Vsense  xcal  inp   0
Xcore   inp inn gp gn dp dn vdd 0 vcn 0                           sh_core
Xout    vdd 0 inp inn dp dn vdd vdd vbp vcp vcn                   sh_out

.control
set num_threads=1
save i(Vsense) v(inp)
tran 1n 2200n 0 5n

* A uniform 1 ns grid, so each setting is read by index. The start (600 ns)
* and dwell (200 ns) are those of the k sources.
linearize i(Vsense) v(inp)
let current = 1e6 * i(Vsense)
let points = vector(8)
let drift = vector(8)
let level = vector(8)
let k = 0
while k < 8
  let read_at = 600 + (k + 1) * 200 - 1
  let half_at = 600 + (k + 0.5) * 200
  let points[k] = current[read_at]
  let drift[k] = abs(current[read_at] - current[half_at])
  let level[k] = v(inp)[read_at]
  let k = k + 1
end

* steps, and each point's distance from the nearest even uA, where an ideal
* back-end transition lies with d1 = 0 and with d1 = +1
let steps = points[1,7] - points[0,6]
let even = 2 * floor(points / 2 + 0.5)
let clearance = abs(points - even)
let k = 0
while k < 8
  let value = points[k]
  echo "cal_k$&k = $&value"
  let k = k + 1
end
let k = 1
while k < 8
  let value = steps[k - 1]
  echo "step_$&k = $&value"
  let k = k + 1
end
let step_min_ua = vecmin(steps)
let step_max_ua = vecmax(steps)
let step_ratio = step_max_ua / step_min_ua
let clearance_ua = vecmin(clearance)
let drift_ua = vecmax(drift)
let inp_low_v = vecmin(level)
let inp_high_v = vecmax(level)
echo "step_min_ua = $&step_min_ua"
echo "step_max_ua = $&step_max_ua"
echo "step_ratio = $&step_ratio"
echo "clearance_ua = $&clearance_ua"
echo "drift_ua = $&drift_ua"
echo "inp_low_v = $&inp_low_v"
echo "inp_high_v = $&inp_high_v"
quit
.endc
.end

sar_sample tracking error, droop and device stress
* ============================================================================
* sample.sp  sampling switch tracking error and droop
* ============================================================================

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

.param frequency = 240.1k
.param amplitude = 0.485
.param period    = 2u
.param track     = 625n
.param edge      = 1n

* Phase the sine so that vinp peaks where sample falls in the second conversion.
.param fall  = {period + track + edge/2}
.param phase = {90 - 360*frequency*fall}

vdd   vdd   0 {vdd}
vss   vss   0 0

vsigp sigp  0 sin(0.6 {amplitude} {frequency} 0 0 {phase})
vsign sign  0 sin(0.6 {-amplitude} {frequency} 0 0 {phase})
rinp  sigp  vinp 1k
rinn  sign  vinn 1k

vclk  clock 0 pulse(0 {vdd} 0 {edge} {edge} {track - edge} {period})
rclk  clock sample 50

* ----------------------------------------------------------------------------
* Switch pair with top-plate loads
* ----------------------------------------------------------------------------

xdut   vdd vss vinp vinn topp topn sample sar_sample
xloadp topp vss sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 MF=1
xloadn topn vss sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 MF=1

* ----------------------------------------------------------------------------
* On-resistance copy
* ----------------------------------------------------------------------------

* A second pair tracks DC pins at 1.1 V and 0.1 V while 20 kohm to 0.2 V above
* each pin forces about 9 uA through its switches. It has its own supply so
* that supply_ua holds the first pair alone.
vddr   vddr  0 {vdd}
vhigh  high  0 1.1
vlow   low   0 0.1
rhigh  high  pinp 1k
rlow   low   pinn 1k
vpullp pullp 0 1.3
vpulln pulln 0 0.3
rpullp pullp platep 20k
rpulln pulln platen 20k
xron   vddr vss pinp pinn platep platen sample sar_sample
xronp  platep vss sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 MF=1
xronn  platen vss sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 MF=1

.control
set num_threads=1
save v(sigp) v(sign) v(vinp) v(vinn) v(topp) v(topn) i(vdd) v(vdd)
+ v(pinp) v(pinn) v(platep) v(platen) v(xdut.hold) v(xdut.track) v(xdut.track_b)
+ v(xdut.track_late) v(xdut.ground) v(xdut.iground_mid) v(xdut.start_p) v(xdut.start_n)
+ v(xdut.gate_p) v(xdut.boost_p) v(xdut.bottom_p) v(xdut.control_p) v(xdut.middle_p)
+ v(xdut.gate_n) v(xdut.boost_n) v(xdut.bottom_n) v(xdut.control_n) v(xdut.middle_n)
* Truncation error is held tight so that the steps resolve the gate edges.
option trtol=1
tran 0.1n 18u

* ----------------------------------------------------------------------------
* Device stress against vdd
* ----------------------------------------------------------------------------

* Taken on the raw time points, before linearize can step over a short peak.
* Each pair is the gate-source, gate-drain or drain-source pair of at least one
* bootstrap device. Pairs of two phase-driver nets are left to the rail check
* below, which is how far any of those nets leaves the rails.
let supply = v(vdd)
let hold   = v(xdut.hold)
let track  = v(xdut.track)
let ground = v(xdut.ground)
let stress = -10
foreach side p n
  let gate    = v(xdut.gate_$side)
  let boost   = v(xdut.boost_$side)
  let bottom  = v(xdut.bottom_$side)
  let control = v(xdut.control_$side)
  let middle  = v(xdut.middle_$side)
  let start   = v(xdut.start_$side)
  let input   = v(vin$side)
  let plate   = v(top$side)
  let worst = vecmax(abs(gate - plate))
  let worst = max(worst, vecmax(abs(gate - input)))
  let worst = max(worst, vecmax(abs(plate - input)))
  let worst = max(worst, vecmax(abs(gate - boost)))
  let worst = max(worst, vecmax(abs(gate - supply)))
  let worst = max(worst, vecmax(abs(boost - supply)))
  let worst = max(worst, vecmax(abs(control - gate)))
  let worst = max(worst, vecmax(abs(control - boost)))
  let worst = max(worst, vecmax(abs(gate - bottom)))
  let worst = max(worst, vecmax(abs(bottom - input)))
  let worst = max(worst, vecmax(abs(ground - bottom)))
  let worst = max(worst, vecmax(abs(bottom)))
  let worst = max(worst, vecmax(abs(control - bottom)))
  let worst = max(worst, vecmax(abs(track - control)))
  let worst = max(worst, vecmax(abs(track - start)))
  let worst = max(worst, vecmax(abs(control - start)))
  let worst = max(worst, vecmax(abs(ground - start)))
  let worst = max(worst, vecmax(abs(start)))
  let worst = max(worst, vecmax(abs(control - supply)))
  let worst = max(worst, vecmax(abs(supply - middle)))
  let worst = max(worst, vecmax(abs(gate - middle)))
  let worst = max(worst, vecmax(abs(hold - middle)))
  let worst = max(worst, vecmax(abs(hold - bottom)))
  let worst = max(worst, vecmax(abs(middle - bottom)))
  let stress = max(stress, worst - vecmin(supply))
end

let overshoot = -10
foreach net hold track track_b track_late ground iground_mid
  let logic = v(xdut.$net)
  let overshoot = max(overshoot, max(vecmax(logic - supply), -vecmin(logic)))
end

let overstress_mv      = stress * 1e3
let logic_overshoot_mv = overshoot * 1e3
print overstress_mv logic_overshoot_mv

* ----------------------------------------------------------------------------
* Supply over whole periods
* ----------------------------------------------------------------------------

* Charge by the trapezoid rule on the raw time points, conversions 1 to 8
let last   = length(time) - 1
let span   = (time ge 2u) * (time le 18u)
let weight = span[1, last] * (time[1, last] - time[0, last - 1]) / 2
let flow   = i(vdd)
let supply_ua = -mean((flow[1, last] + flow[0, last - 1]) * weight) * last / 16u * 1e6
print supply_ua

linearize
let step = time[1] - time[0]

* ----------------------------------------------------------------------------
* Held value against the input, conversions 1 to 8
* ----------------------------------------------------------------------------

* The errors are fitted as offset + gain * input + delay * slope, once for the
* pins and once for the differential value, so that the pedestal and a fixed
* aperture delay drop out and only a level-dependent lag or injection is left
* in the residual. A pin keeps its even-order terms, the differential value
* cancels them.
let x_pin  = vector(16)
let s_pin  = vector(16)
let e_pin  = vector(16)
let x_diff = vector(8)
let s_diff = vector(8)
let e_diff = vector(8)
let droops = vector(8)
let k = 1
while k <= 8
  let instant = floor((k*2u + 625.5n) / step + 0.5)
  let settled = instant + floor(10n / step + 0.5)
  let finish  = instant + floor(1250n / step + 0.5)
  let near    = floor(1n / step + 0.5)
  let p = 2*k - 2
  let n = 2*k - 1
  let x_pin[p] = v(sigp)[instant]
  let x_pin[n] = v(sign)[instant]
  let s_pin[p] = (v(sigp)[instant + near] - v(sigp)[instant - near]) / (2*near*step) * 1u
  let s_pin[n] = (v(sign)[instant + near] - v(sign)[instant - near]) / (2*near*step) * 1u
  let e_pin[p] = v(topp)[settled] - x_pin[p]
  let e_pin[n] = v(topn)[settled] - x_pin[n]
  let x_diff[k - 1] = x_pin[p] - x_pin[n]
  let s_diff[k - 1] = s_pin[p] - s_pin[n]
  let e_diff[k - 1] = e_pin[p] - e_pin[n]
  let held = v(topp)[settled, finish] - v(topn)[settled, finish]
  let droops[k - 1] = max(vecmax(held) - held[0], held[0] - vecmin(held))
  let k = k + 1
end

foreach fit pin diff
  let x = x_$fit
  let s = s_$fit
  let e = e_$fit
  let count = length(x)
  let sx  = mean(x) * count
  let ss  = mean(s) * count
  let se  = mean(e) * count
  let sxx = mean(x * x) * count
  let sxs = mean(x * s) * count
  let sss = mean(s * s) * count
  let sxe = mean(x * e) * count
  let sse = mean(s * e) * count
  let det = count*(sxx*sss - sxs*sxs) - sx*(sx*sss - sxs*ss) + ss*(sx*sxs - sxx*ss)
  let offset_$fit = (se*(sxx*sss - sxs*sxs) - sx*(sxe*sss - sxs*sse) + ss*(sxe*sxs - sxx*sse)) / det
  let gain_$fit   = (count*(sxe*sss - sse*sxs) - se*(sx*sss - sxs*ss) + ss*(sx*sse - sxe*ss)) / det
  let delay_$fit  = (count*(sxx*sse - sxs*sxe) - sx*(sx*sse - sxe*ss) + se*(sx*sxs - sxx*ss)) / det
  let residual_$fit = vecmax(abs(e - offset_$fit - gain_$fit*x - delay_$fit*s))
end

* ----------------------------------------------------------------------------
* On-resistance at 1.1 V and 0.1 V
* ----------------------------------------------------------------------------

let late = floor(2.6u / step + 0.5)
let ron_ohm     = (v(platep)[late] - v(pinp)[late]) / ((1.3 - v(platep)[late]) / 20k)
let ron_low_ohm = (v(platen)[late] - v(pinn)[late]) / ((0.3 - v(platen)[late]) / 20k)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let track_error_mv      = vecmax(abs(e_pin)) * 1e3
let track_error_diff_mv = vecmax(abs(e_diff)) * 1e3
let residual_pin_mv     = residual_pin * 1e3
let residual_diff_mv    = residual_diff * 1e3
let pedestal_mv         = offset_pin * 1e3
let gain_error_pct      = gain_diff * 100
let aperture_ns         = delay_diff * 1e3
let high_pin_error_mv   = e_pin[0] * 1e3
let low_pin_error_mv    = e_pin[1] * 1e3
let hold_droop_mv       = vecmax(droops) * 1e3
print track_error_mv track_error_diff_mv residual_pin_mv residual_diff_mv
print pedestal_mv gain_error_pct aperture_ns
print high_pin_error_mv low_pin_error_mv hold_droop_mv ron_ohm ron_low_ohm
.endc

.end

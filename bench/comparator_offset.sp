comparator input offset of one mismatch sample, untrimmed
* ============================================================================
* comparator_offset.sp  comparator input offset from a slow staircase
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and device
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

xdut vdd 0 pin_p pin_n clk comp_en comp_out sar_comp
cload comp_out 0 5f

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------

* clk starts high, so the operating point is the reset state, and falls at
* 62.5 ns + k * 125 ns. comp_en rises while clk is high and stays high, so
* every cycle evaluates.
vclock clock_source 0 pulse({vdd} 0 62n 1n 1n 61.5n 125n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 5n 0 6n {vdd})
renable enable_source comp_en 50

* ----------------------------------------------------------------------------
* Top plates
* ----------------------------------------------------------------------------

* The differential input is a staircase written in the analyses. Step k
* lands 5 ns after rising edge k and is evaluated at the falling edge that
* follows, so every evaluation sees a settled, constant input.
vdrive drive 0 pwl(0 0 1n 0)
bsource_p source_p 0 v = {vcm} + 0.5 * v(drive)
bsource_n source_n 0 v = {vcm} - 0.5 * v(drive)

* 10 kohm and 603 fF of kit MIM, as in bench comparator: the plate is
* nearly floating over a decision and settles each step within 20 ns.
rplate_p source_p pin_p 10k
rplate_n source_n pin_n 10k
xarray_p pin_p 0 sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 mult=1
xarray_n pin_n 0 sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 mult=1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

* A coarse staircase of 64 steps of 0.5 mV from -16 mV finds the step at
* which comp_out first rises. A fine staircase of 40 steps of 0.02 mV then
* runs from 0.15 mV below the last low step. The offset is the midpoint
* between the last low and the first high input of the fine run, so it is
* within 0.01 mV of the switching point. It is positive when the p input
* must sit above the n input for a high decision. An offset beyond the
* coarse range, or an output that falls again after its first rise, leaves
* offset_mv unprinted.
.control
save clk comp_out pin_p pin_n vdd
option reltol=1e-6
set setup_plot = "$curplot"

let start = -16e-3
let step = 0.5e-3
let count = 64
let pass = 0
let valid = 1
while pass lt 2
  let value = start
  set points = "0 $&value"
  let index = 0
  while index lt count
    let value = start + step * index
    let edge = 125n * index + 5n
    let settled = edge + 1n
    let previous = value - step
    if index eq 0
      let previous = value
    end
    set points = "$points $&edge $&previous $&settled $&value"
    let index = index + 1
  end
  alter vdrive pwl = [ $points ]
  let stop = 125n * count + 100n
  tran 0.1n $&stop 0 0.05n
  set run_plot = "$curplot"

  * Measures land in the run's own plot, so a failed one cannot leave a
  * value from the coarse run behind.
  meas tran supply_level find v(vdd) at=10n
  let half = supply_level / 2
  meas tran flip when v(comp_out)=$&half rise=1 td=100n
  let after = flip + 20n
  meas tran lowest min v(comp_out) from=$&after to=$&stop
  meas tran first_level find v(comp_out) at=120n
  setplot $setup_plot

  * the first evaluation decides at 62.5 ns, so a rise after 100 ns is a flip
  let run_half = {$run_plot}.half
  let run_lowest = {$run_plot}.lowest
  let run_first = {$run_plot}.first_level
  let run_flip = {$run_plot}.flip
  if run_lowest lt run_half
    let valid = 0
  end
  if run_first gt run_half
    let valid = 0
  end
  let high = floor((run_flip - 62.5n) / 125n)
  let crossing = start + step * (high - 0.5)
  if pass eq 0
    let coarse = crossing
    let start = start + step * (high - 1) - 0.15e-3
    let step = 0.02e-3
    let count = 40
  end
  let pass = pass + 1
end

let offset_coarse_mv = 1e3 * coarse
let offset_mv = 1e3 * crossing
let offset_magnitude_mv = abs(offset_mv)
print offset_coarse_mv
if valid gt 0
  print offset_mv
  print offset_magnitude_mv
end
.endc

.end

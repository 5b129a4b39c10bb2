comparator memory and kick-back on floating top plates
* ============================================================================
* comparator_memory.sp  comparator memory after a full-scale decision
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and device
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

xdut vdd 0 plate_p plate_n clk comp_en comp_out sar_comp
cload comp_out 0 5f

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------

vclock clock_source 0 pulse({vdd} 0 62n 1n 1n 61.5n 125n)
rclock clock_source clk 50

* enabled in cycles 5 to 14 of every 16
venable enable_source 0 pulse(0 {vdd} 630n 1n 1n 1249n 2000n)
renable enable_source comp_en 50

* ----------------------------------------------------------------------------
* Top plates
* ----------------------------------------------------------------------------

* The bench switch holds the plates at -0.9 V differential in the first
* frame and +0.9 V in the second, and opens before cycle 5 of each frame.
* The plates then float on their capacitors until cycle 15.
vset_p set_p 0 pulse({vcm-0.45} {vcm+0.45} 1950n 1n 1n 10u 20u)
vset_n set_n 0 pulse({vcm+0.45} {vcm-0.45} 1950n 1n 1n 10u 20u)
vswitch switch_control 0 pulse(1 0 610n 1n 1n 1329n 2000n)
sbench_p set_p plate_p switch_control 0 bench_switch
sbench_n set_n plate_n switch_control 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=100 roff=1e14

* The bottom plates move 2 ns after the rising edges of cycles 6 to 14, as
* the array switches. The drive is written in the analyses.
vdrive drive 0 pwl(0 0 1n 0)
bbottom_p bottom_p 0 v = {vcm} + 0.5 * v(drive)
bbottom_n bottom_n 0 v = {vcm} - 0.5 * v(drive)

* 603 fF of kit MIM on each plate, the top plate load of the array
xarray_p plate_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=17.21 l=17.21 mult=1
xarray_n plate_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=17.21 l=17.21 mult=1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

* Two runs with comp_en held low trim the drive until the plates carry
* their planned voltages, and record them as the reference. The third run
* evaluates. The memory of a decision is the change of the plate voltage from
* its high phase to the next, less the same change in the reference. Plate
* voltages are averaged over a window late in the high phase, where the
* plates float, so that no measure waits for a crossing.
.control
save vdd clk comp_out plate_p plate_n
option reltol=1e-5
set setup_plot = "$curplot"

* plan of the high phases, cycles 5 to 15 and 21 to 31
compose cycle    values 5 6 7 8 9 10 11 12 13 14 15 21 22 23 24 25 26 27 28 29 30 31
compose planned  values (-0.9) (-0.4) (-0.15) (-1e-3) (-1e-3) 1e-3 1e-3 (-1e-3) (-1e-3) 1e-3 1e-3 0.9 0.4 0.15 1e-3 1e-3 (-1e-3) (-1e-3) 1e-3 1e-3 (-1e-3) (-1e-3)
compose stepped  values 0 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 0
compose decided  values 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 0
compose sampled  values (-0.9) (-0.9) (-0.9) (-0.9) (-0.9) (-0.9) (-0.9) (-0.9) (-0.9) (-0.9) (-0.9) 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9
let gain = 603 / 623
let level = stepped * (planned - sampled) / gain
let last = length(cycle) - 1

* trimming and reference runs
alter venable pulse = [ 0 0 630n 1n 1n 1249n 2000n ]
let pass = 0
while pass lt 2
  set points = "0 0"
  let previous = 0
  let index = 0
  while index le last
    if stepped[index] gt 0
      let value = level[index]
      let edge = 125n * cycle[index] + 2n
      let settled = edge + 1n
      set points = "$points $&edge $&previous $&settled $&value"
      let previous = value
    end
    * first frame ends after the sample of cycle 15
    if index eq 10
      set points = "$points 1935n $&previous 1936n 0"
      let previous = 0
    end
    let index = index + 1
  end
  alter vdrive pwl = [ $points ]
  tran 0.1n 3940n 0 0.1n
  set run_plot = "$curplot"
  setplot $setup_plot
  let plate = {$run_plot}.v(plate_p) - {$run_plot}.v(plate_n)
  let moment = {$run_plot}.time
  let reference = 0 * vector(length(cycle))
  let index = 0
  while index le last
    let start = 125n * cycle[index] + 50n
    let window = (moment ge start) and (moment lt start + 8n)
    let reference[index] = mean(plate * window) / mean(window)
    let index = index + 1
  end
  let achieved = stepped * (reference - sampled) / (level + 1 - stepped) + 1 - stepped
  let level = level + stepped * (planned - reference) / achieved
  let pass = pass + 1
end
let residue_error_uv = 1e6 * vecmax(stepped * abs(reference - planned))

* measured run
let supply_level = mean({$run_plot}.v(vdd))
alter venable pulse = [ 0 $&supply_level 630n 1n 1n 1249n 2000n ]
tran 0.1n 3940n 0 0.1n
set run_plot = "$curplot"
setplot $setup_plot
let plate = {$run_plot}.v(plate_p) - {$run_plot}.v(plate_n)
let output = {$run_plot}.v(comp_out)
let moment = {$run_plot}.time
let held = 0 * vector(length(cycle))
let index = 0
while index le last
  let start = 125n * cycle[index] + 50n
  let window = (moment ge start) and (moment lt start + 8n)
  let held[index] = mean(plate * window) / mean(window)
  let index = index + 1
end

* decision, kick and memory of every evaluation
let wrong = 0 * vector(length(cycle))
let kick = 0 * vector(length(cycle))
let memory = 0 * vector(length(cycle))
let index = 0
while index le last
  if decided[index] gt 0
    let start = 125n * cycle[index]
    * comp_out is read just before the rising edge that registers it
    let window = (moment ge start + 121n) and (moment lt start + 123n)
    let high = (mean(output * window) / mean(window)) gt (0.5 * supply_level)
    let wrong[index] = high ne (planned[index] gt 0)
    let window = (moment ge start + 62n) and (moment lt start + 124n)
    let rise = vecmax((plate - held[index]) * window)
    let fall = vecmax((held[index] - plate) * window)
    let kick[index] = (rise gt fall) ? rise : fall
    let memory[index] = abs(held[index + 1] - held[index] - reference[index + 1] + reference[index])
  end
  let index = index + 1
end

let decisions = length(cycle) * mean(decided)
let wrong_decisions = length(cycle) * mean(wrong)
let memory_mv = 1e3 * vecmax(memory)
let memory_full_scale_mv = 1e3 * ((memory[0] gt memory[11]) ? memory[0] : memory[11])
let drift_mv = 1e3 * vecmax(decided * abs(held - reference))
let kick_mv = 1e3 * vecmax(kick)
print decisions
print wrong_decisions
print memory_mv
print memory_full_scale_mv
print drift_mv
print kick_mv
print residue_error_uv
.endc

.end

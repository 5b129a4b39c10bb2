Design notes
============

1 Design failures
-----------------

Each failure met while the converter was built is kept here with its cause
and its fix.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Failure
     - Cause
     - Fix
   * - The d_cosim controller stopped ngspice with no message.
     - The Icarus shim of d_cosim holds each port in one 32-bit word, and
       the 44 output bits of the controller were one port.
     - The wrapper rtl/sar_ctrl_cosim.sv gives one input vector and two
       output vectors (31 bits of core controls, 13 bits of status).
   * - A missing compiled controller left every output at 0 and ngspice
       exited with status 0.
     - ngspice only warns of a d_cosim port-count mismatch.
     - bench/adc.tcl fails when the compiled controller is missing, and
       ``make cosim-smoke`` fails on the warning.
   * - The calibrated trim sat low by up to 0.21 LSB in a noise-free model of
       both searches, against a 0.15 LSB residue budget.
     - Each search returns the last code on one side of its crossing, so
       both results lie half a code low, and the harmonic mean carried
       that bias.
     - The controller takes the harmonic mean of the midpoints t1 + 1/2
       and t2 + 1/2, rounded to the nearest code (worst residue 0.14 LSB
       in the same model).
   * - The first settling figure at ss_1v62_125 read 500 ns, the whole
       window.
     - The window of the rising step ended on the edge that starts the
       next step, so its last point lay outside the band.
     - Each window closes 5 ns before the next control edge
       (``settle::window``, with a known-answer test).
   * - Late decisions of a conversion came out wrong by 5 to 8 LSB after a
       large input (at -0.9 V differential, cycle 11 decided high at
       -15 mV), so the outer codes sat 6 to 7 codes inside 96 and 928 and
       the inner error at tt_1v80_27 read 1.40 LSB (bench adc at tt, switch
       PMOS 0.42 um a unit).
     - At the start of every evaluation the comparator's tail kicks both top
       plates by about 100 mV within half a nanosecond. A bottom plate held
       through a slow switch follows part of that kick, and the p and n
       plates sit at opposite levels, so the kick split by up to 20 mV
       between the sides, enough to flip the decision.
     - The bottom-plate switches were made fast against the kick (vref PMOS
       2.52 um, ground and vcm NMOS 0.84 um a unit). With the vref PMOS at
       three times its first width the outer codes moved to 98 and 926; at
       six times, with ground and vcm at twice, to 98 and 926 to 927
       (short runs of bench adc at tt with calibration off).
   * - A floating comparator tail settled in reset towards the lower input
       plus a threshold, so each evaluation left up to 0.6 mV on the floating
       top plates (bench comparator_memory).
     - The gate charge of the input pair depended on the tail voltage, which
       depended on the inputs and on the last evaluation.
     - An NMOS clears the tail to ground in every reset (memory under
       0.001 mV at all four corners).
   * - The first comparator pair (W 5.6 um, L 1 um) never decided at
       ss_1v62_m40.
     - A 1 um pfet has a threshold near 1 V at ss and -40 C, which left
       about 0.1 uA in the device at the 0.6 V common mode.
     - L 0.25 um with W 32 um in 8 fingers (8 um2, 2.9 mV offset sigma by
       the kit's coefficient).
   * - The comparator's first decision after idle cycles came out wrong in
       its own bench at the default tolerance.
     - reltol of 1e-3 allowed an error larger than the 1 mV overdrive on
       the integrating nodes.
     - bench/comparator.sp runs at reltol 1e-5 with a 0.05 ns step limit.
   * - The Icarus shim of d_cosim printed "Error: time reversal" lines at
       ss_1v62_m40, and the whole-converter bench stopped on them.
     - ngspice rejected a time step after the controller had advanced, and
       the shim cannot step back. The controller then runs up to that step
       ahead (0.1 ns in the runs seen).
     - bench/adc.tcl counts steps back of up to 1 ns and prints them
       (cosim_reversals, cosim_reversal_ps), because no controller input
       changes within 1 ns of another, and fails the run on a longer one.
   * - The comparator bench gave a clean pass to a stand-in that ignored its
       inputs and toggled at every decision (tests/decks.test).
     - The input flipped sign every cycle, so the expected edge always
       followed.
     - The input is held in pairs of equal sign and the first decision of
       each pair is timed.
   * - The settling post script took the level before a step from inside
       the 1 ns control ramp (tests/decks.test, case settling-early).
     - The last point before the step instant lies in the middle of the
       ramp.
     - The level is taken 0.5 ns before the ramp starts.
   * - Inputs placed from the MSB step alone landed up to 0.5 LSB off their
       code centres, and the tt inner error read 1.02 LSB where the codes
       were otherwise right.
     - The transfer differs from the MSB step by the sampling and the
       charge redistribution (about 1 % in gain).
     - bench/adc.tcl places the inputs on the transfer line found from the
       residues of the two outer codes (meas/fullscale.tcl).
   * - The sampling switch's gate-to-top-plate voltage reached vdd plus 34
       to 62 mV at the start of tracking (tt_1v80_27).
     - The boost bottom plate charged faster than the top plate through a
       strong input device.
     - A weak input device (0.42/2.0) lets the top plate keep up.
   * - The boost bottom plate fell to -0.1 to -0.23 V by charge sharing as
       it was released.
     - The gate took its charge from the boost cap while the bottom plate
       was free.
     - The bottom plate is held low through ``ground`` until the gates are
       boosted, and the sharing is slowed by a MIM on ``control``.
   * - The gate cascode saw vdd plus 115 mV from drain to source at hold
       entry, and at ss_1v62_m40 the gate-to-bottom-plate voltage reached
       vdd plus 107 mV.
     - The cascode source fell before its gate, and the bottom plate fell
       faster than the gate could follow.
     - The gate discharges into the boost bottom plate, whose pull-down is
       0.6 um, through a 5 um connect PMOS.
   * - The hold-state current of the sampling switch was 1.5 uA at
       ff_1v98_125.
     - A pfet_01v8 at L 0.15 um leaks 0.22 uA/um there.
     - L 0.25 um on the connect, charge and lift PMOS (43 pA/um).
   * - A residual undershoot of 10 to 20 mV for under 0.1 ns remains on the
       gate and cascode-source nets as ``hold`` falls, so bench sample
       reports overstress_mv of +7.6 to +14.5 mV at the four corners.
     - Gate overlap of ``mdischarge`` and ``mlift`` couples the hold edge.
     - Reduced, not removed. A larger ``hold`` capacitance and a smaller
       ``mdischarge`` traded it for up to 29 mV of lag at hold entry. The
       four later attempts are the next entry.
   * - With readbacks taken straight from the driving gates, the
       break-before-make gap of the switch bank was 10 to 50 ps at tt and
       -11 ps at ff_1v98_125.
     - One gate delay is too short against the slow edge of a large
       switch's gate.
     - Two more inverters in each readback, the first at L 0.4 um, give at
       least 0.125 ns (bench switch, all corners).
   * - Off trim free plates rose far above vref. At ff, 1.62 V, 125 C they
       peaked at 1.789 V and the lower-node swing drained 2.79 LSB of
       bridge weight at code 50 over 1 us (1.81 LSB at tt_1v80_27), and the
       bridge error drifted 1.22 LSB over the five comparisons (bench trim,
       schematic, runs outside CI).
     - An off free plate has no DC path, so it drifts to a leakage balance
       near vdd. The swing of Y then lifts it above the gate of its own off
       PMOS, and charge drains through the channel into vref.
     - Every free plate is now tied to vcm through an NMOS slice while
       reset_lower is high or its bit is on (sar_trim ports vcm and
       reset_lower). The PMOS half of a transmission gate was left out,
       because it barely conducts at 0.6 V and adds only junction. Free
       plates now stay between -0.02 V and 1.13 V at every corner, and the
       drift over a trial is at most 0.027 LSB (bench trim, schematic).
   * - Hold-phase overstress of the sampling switch, four attempts
       (bench sample, schematic, overstress_mv at tt_1v80_27,
       ss_1v62_m40, ss_1v62_125 and ff_1v98_125).
     - Coupled edges of ``hold`` and of the gate boost pull the gate, the
       cascode source and the boost bottom plate a few millivolts outside
       the rails for under a nanosecond.
     - (1) A long NMOS in the ``hold`` inverter, for a slow fall, gave
       21.4 mV at tt: its channel charge kicked ``hold`` 21 mV below
       ground at hold entry. (2) A static long NMOS in series with a short
       switching one gave 7.87, 13.29, 8.50 and 7.40 mV, worst where the
       boost pulled the bottom plate 13 mV below ground. (3) The series
       device at L 2 um with a 5.66 um ``cslow`` gave 25.9, 19.6, 27.4 and
       29.1 mV, because ``hold`` floated and was pushed 28 mV above vdd.
       (4) L 1 um with the 5.66 um ``cslow`` gave 7.58, 9.45, 8.50 and
       6.46 mV and is kept. The row stays on the pending list
       (odisar:spec:sample_overstress).
   * - The comparator kicked the top plates apart by up to 4.5 mV within
       0.4 ns, with a sign set by the capacitor state, and a +0.36 mV
       residue at code 928 was decided low (short bench of sar_core with
       the bottom plates held at the code 96 and 928 states, tt_1v80_27).
     - The tail rose from 0 V to 1.5 V in 0.4 ns and lifted both top
       plates by 11 to 20 mV. A plate held to vref through its PMOS followed
       about three times as far as one held to ground through its NMOS, and
       the charge also lifted vref through its decoupling.
     - Tail switch narrowed to 0.84 um, a slow inverter on the tail (NMOS
       0.42/0.5) drives a 5.4 fF MIM onto each input to pull the plates
       back, and the vref PMOS of bits 9 to 6 is 7.56 um a unit. A weaker
       tail alone still left 0.8 to 1.4 mV and slowed the decision to
       12 to 20 ns at ss_1v62_m40. A cancel MIM driven from reset or from a
       fast inverter fell 0.1 to 0.2 ns out of step with the tail.
   * - Three decisions with residues under 0.4 mV came out wrong in the
       whole-converter run at tt_1v80_27.
     - The run's 0.5 ns maximum step. The same state decided right at a
       0.05 ns step.
     - bench/adc.tcl places breakpoints every 0.1 ns over the first 3 ns of
       each evaluation. The run then had no wrong decision and took less
       CPU time.
   * - The kick reads 1.42 mV at ss, 1.98 V, -40 C against the 1 mV budget
       (signoff sim adc at vdd 1.98 V, schematic), and 0.995 mV at
       ff_1v98_125.
     - The fixed swing of the cancel MIM does not follow the input pair's
       kick over process and supply, so it over-cancels at ss and
       under-cancels at ff.
     - Not fixed. A 2.5 um dummy PMOS in place of the MIM gave 2.2 mV at
       ff in the short bench. The case stands on the pending list
       (kick-crossing).
   * - The trim reached only +6.70 LSB at code 127 at ff_1v98_125 with the
       1.65 um cell (short runs of bench trim at codes 0, 50 and 127).
     - Cap low shrinks the 1.65 um cell by 20 % but the units by 15 %, and
       the junctions of the off ties add 0.31 fF a cell.
     - 1.75 um cell (7.2 fF) with the zero near code 46, which leaves at
       least 0.28 LSB of margin at each end at every corner. The step at
       the zero is then 0.155 LSB at the ss corners, against 0.15
       (pending row odisar:spec:trim_step_zero).
   * - The bridge error at code 127 drifted 0.011 LSB at tt with no off
       cell.
     - The read window lay on the recovery of vref.
     - D is read at the first comparison, 130 ns to 180 ns after the move.
   * - Off free plates reached -0.01 V in bench trim.
     - The bench swung 32 lower units at code 0, which no trial uses. At
       trial code 1 the release charge of the ties still starts Y 20 mV
       below vcm, so the plates reach 0.035 V and dip to -0.019 V for
       0.4 ns (pending row odisar:spec:trim_free_low).
     - The long runs use code 1.
   * - Layout: the cell was renamed to its path by Magic's ``save``, port
       labels on via pads moved onto the via layer, stacked-via pads broke
       the metal3 minimum area, and trim cells at the end of a track were
       left open (signoff extract and DRC of the first layouts).
     - Magic's behaviour and slips in the first script.
     - The script writes GDS only, labels sit off the pads, metal3 pads
       are 0.5 um, and each track reaches its last via.
   * - Layout: each bridge's plate contact faced the next column's Y plate
       (xp-yp 2.62 fF), and lower bottom plates beside a bridge coupled
       0.17 to 0.28 fF onto X (capacitance extraction of sar_array).
     - The kit's metal4 contact strip of the bridge and its metal3 plate
       lie on X next to foreign plates.
     - vss walls on metal4 beside each bridge and dummies beside and under
       it. X-to-Y coupling is now 2.48 fF a side, of which 2.36 fF is the
       bridge's own plate fringe, and every lower bottom plate couples
       0.04 fF or less onto X.
   * - In the first sign-off run with the extracted core (clean clone of
       ff28d69), bench adc passed its 25-minute time-out at three corners.
     - The extracted array made the run about 1.8 times slower (the full
       scale part took 114 s to 121 s of CPU against 57 s to 73 s), and
       the run at ss_1v62_125 took 1467 s of CPU with the other benches
       sharing the machine.
     - The time-out is 60 minutes. The 15-minute CPU target stands on the
       pending list (adc-cpu).
   * - The planted layout fault was refused as a build failure.
     - Its build was ``make dac-layout``, whose own netgen match fails on
       the faulty layout.
     - The fault rebuilds with ``make dac-draw``, the drawing alone, and
       the sign-off's LVS catches it.
   * - On the extracted core the trim reaches only 0.63 LSB at code 0 at
       tt_1v80_27, and the bridge error crosses zero near code 5 (bench
       trim in the sign-off run of ff28d69).
     - Extraction added about 210 fF to Y, and the wiring of each free
       plate stays in series with its cell when the cell is off, so the
       step at the zero fell from 0.144 LSB to 0.107 LSB and the span from
       about 17 LSB to 10.7 LSB.
     - Each bit of each side is now one kit MIM array with one tie, so
       no free-plate wire runs beside another bit (0.36, 0.09 and 0.76 fF
       a cell to vss, vcm and Y for bit 6, against 1.5, 0.7 and 0.7), and
       the bridge and K are set from bench trim on the extracted core
       (the rows below).
   * - In the sign-off run of fed7afd (clean clone) bench adc took
       decisions with residues of +0.295 mV and +0.164 mV low at
       tt_1v80_27, so codes 252 and 636 read 251 and 635 once each, and
       wrong decisions also came at two other corners.
     - The breakpoint times were written with five significant digits.
       Near 38 us the 31 breakpoints of an evaluation fell on three or
       four whole nanoseconds, and a 0.19 ns step crossed the
       regeneration, within which the side nodes changed order.
     - A repeating source places a breakpoint every 0.1 ns over the first
       4 ns of every cycle, calibration included, and the maximum step is
       2 ns. At tt_1v80_27 the run then gave every code exactly with no
       wrong decision, the same trim (5) and kick (0.25 mV) as a run at a
       0.5 ns maximum step, in 742 s of CPU against 1083 s. Breakpoints
       carried on at 0.25 ns up to 10 ns into each evaluation, which covers
       the slowest regeneration at ss_1v62_m40, gave the same trim and
       decisions there and at tt_1v80_27 (make tb on the redrawn core:
       trims 46 and 47, no wrong decision) for 1052 s and 1023 s of CPU,
       against 827 s with the 4 ns window at ss_1v62_m40, so the bench
       keeps the 4 ns window.
   * - At ss_1v62_m40 the repaired bench still took two decisions with
       residues of +0.052 mV and +0.071 mV low (code 252 read 251 in both
       conversions, inner error 1.0 LSB).
     - The state-dependent kick (0.53 mV at this corner, inside its 1 mV
       budget) moves the differential top plate from +0.05 mV to about
       -0.2 mV within 1.5 ns of the evaluation, before the latch
       resolves. A decision is judged against the residue before the
       evaluation, so a residue smaller than the kick can flip.
     - Not fixed. The kick attempts above (a weaker tail, a cancel MIM
       from reset or a fast inverter, a dummy PMOS, the slow inverter
       with its MIM) left 0.24 mV to 0.99 mV over the corners. The row
       stands on the pending list (odisar:spec:conversion_decisions).
   * - The first redrawn trim bank (one MIM array and one tie a bit and
       side, 1.78 um cell, 4.90 um bridge) gave steps from code 40 to 72
       that departed from their neighbours by 0.71 to 1.13 steps, and code
       0 fell 0.10 LSB short at tt_1v80_27 and 0.55 LSB short at
       ff_1v98_125 (bench trim on the extracted core, signoff sim).
     - Each free plate carries about 0.9 fF of bar, via stack and drain
       that does not grow with its bit, so bit 0 lost about 11 % and bits
       1 to 3 1 to 3 % of their weight a cell. The span at ff_1v98_125,
       15.4 LSB, was short of the 15.8 LSB that both ends need.
     - Cells of bits 3 to 0 are drawn at 1.84, 1.85, 1.89 and 1.96 um
       against 1.83 um for the rest, and the bridge is 4.97 um. The
       largest departure is then 0.09 to 0.13 steps, and both ends reach
       4 sigma of the offset budget plus 1 LSB at every corner.
   * - With the span that ff_1v98_125 needs, the step at the zero reads
       0.153 LSB at both ss corners against 0.15 (bench trim on the
       extracted core, 1.83 um cell).
     - Cap high grows every MIM against the extracted wiring on Y, which
       does not follow the corner, so a trim step in LSB is about 9 %
       larger at ss than at ff over codes 40 to 72, and the zero sits
       about 3 codes lower, where the hyperbola's steps are larger. Both
       ends at ff and the step at ss then leave no cell size and zero
       place with margin. Recorded attempts: 1.78 um cell with the zero
       at 44.1 (tt), step at ss 0.131 LSB but code 0 short by 0.55 LSB
       at ff; 1.83 um cell with the zero at 48.2, step at ss 0.152 LSB
       and code 127 short by 0.03 LSB at ff; 1.83 um cell with larger low
       bits and the zero at 47.3, step at ss 0.153 LSB with both ends met.
     - Not fixed by the cell. After the bit-6 units moved and the bridge
       became 4.92 um, the zero sits 1.5 codes lower at every corner, and
       the step there reads 0.142 LSB at both ss corners (0.146 at
       tt_1v80_27) with both ends met, in the CI run of 739f158, so the
       row left the pending list. Less wiring on Y would narrow the corner
       spread of the step.
   * - The layout of the larger bit-0 cell failed metal2 spacing in
       sar_trim (Magic met2.2, 16 places, and KLayout m2.2, 2 places, near
       the driver row; signoff run signoff/sar_dac.toml --only drc).
     - The bank's width was taken from the bit-0 cell, so the metal3
       buses of the tie drivers moved by 0.085 um and their via pads came
       beside a driver's metal2.
     - The width is taken from the common cell again. The bit-0 plate
       still keeps 1.24 um from the vss bus.
   * - One bench trim run at ff_1v98_125 read a truncated sar_array.gds
       and gave no figures.
     - make tb-mismatch rebuilt the drawing (its prerequisite extracted)
       while the run extracted the layout.
     - Runs of signoff sim are started only after the layout build has
       ended, and the run was repeated.
   * - The model's node run stopped with "tran simulation(s) aborted"
       near its end, although every measure had been taken (run of the
       model bench at tt_1v80_27 by hand).
     - Its lone unit, charged by 1 uA over the whole 4 us run to find the
       unit's value, climbed past 100 V.
     - The current stops at 450 ns, and the clock is held low so that the
       comparator stays in reset without edges (the run fell from 110 s to
       24 s of CPU).
   * - The comparator offset run of the model, twenty instances on one
       staircase in one deck, took over four minutes for its first 41
       steps (by hand, tt_1v80_27), far above the five-minute budget of
       the whole model bench.
     - Twenty instances in one deck cost several times more than twenty
       decks of one, and the 0.05 ns step limit held over the whole run.
     - One deck a draw with seeds 1 to 20, a 4 mV then a 0.5 mV staircase,
       and 0.1 ns steps forced only over the first 10 ns of each
       evaluation by a repeating breakpoint source: 3.7 s a draw. The
       twenty offsets are those of bench comparator_offset (sigma 2.28 mV
       here against 2.22 mV there, worst 5.75 mV in both).
   * - The sampling fit of the model saw all its holds near two phases of
       the sine.
     - At the converter's 2 us, a 240.1 kHz sine advances 0.48 of a period
       a hold, so twelve holds crowd near two phases.
     - The holds are 7/12 of a sine period (2.43 us) apart, which spreads
       twelve holds over twelve phases.
   * - The model put codes 96 and 928 at 118 and 906 against the
       transistors' 96 and 928 (model_error_lsb 22, make tb at tt_1v80_27
       on the layout of 96da08a).
     - The node totals took the charge of each step from the MIM units
       alone, as bench nodes does, while the extracted netlist adds about
       2 fF of wiring between each unit's bottom plate and its top node.
       The totals came out 5 % low against the plate couplings that the
       model takes from the same netlist.
     - The model's node run takes each step's charge from every coupling
       of the netlist, wiring included, and solves the four charge
       balances for the two totals and the bridge by least squares. The
       same run then gave codes 96, 252, 389, 636, 772 and 928 (1 LSB).
       Bench nodes kept its simpler form, so its cx_ff and cy_ff (stretch
       rows) read about 5 % low on the extracted core, until bench nodes
       took the model's node run (below).
   * - The model read 253 for 252 and 771 for 772, one code nearer
       mid-scale than the transistors, and its residue before each
       decision ran up to 0.47 LSB from the transistors' (bench adc at
       tt_1v80_27 on revision 277b2ea, extracted array and trim, the
       model's residues taken afterwards on the same inputs from a
       parameter file that gives both sides the p side's totals).
     - The model took the node totals of both sides from the p side of
       its node run. The extracted n top plate carries 2.3 fF more than
       the p plate (21.2 fF against 18.9 fF to vss and 0.38 fF against
       0.05 fF to vcm in sar_array) and the n lower node 7.8 fF more,
       so the model's mean X was 0.77 fF (0.12 %) light and its mean Y
       3.9 fF light. The residue difference grew by about 0.3 LSB over
       the upper bits and changed sign with the input, which is a gain
       term.
     - params::nodes measures both sides in the same run and fits each on
       its own (params::node_fit), and the model takes total_xp,
       total_xn, total_y0p, total_y0n, bridge_p and bridge_n. The same
       transistor run then gave the same twelve codes in the model, and
       a largest residue difference of 0.156 LSB (0.146 LSB with the
       model's trim held at the transistors' code 45).
   * - With the totals of both sides, the model's held input still stood
       up to 0.157 LSB from the transistors' at the first decision, and
       0.23 LSB at ff_1v98_125 (same runs, and bench adc at ff_1v98_125
       on the working tree after 5ace66d).
     - The sampling run loaded each top plate with a 17.3 um MIM, 609 fF
       at tt_1v80_27 against the 669 fF of the node run, so the fitted
       held error, which shares the switch's charge with the node, was
       9 % too large (0.03 % of gain).
     - The load is a MIM of the node run's top-plate total at the corner.
       The first-decision difference fell to 0.085 LSB at tt_1v80_27
       against the run at a relative tolerance of 1e-4 (next row).
   * - After both repairs the model's DAC steps were 0.05 % to 0.08 %
       smaller than the transistors', on every bit alike (bench adc at
       tt_1v80_27, residues step by step).
     - Not a model term. The whole-converter run used ngspice's default
       relative tolerance of 1e-3. The same deck at 1e-4 gave DAC steps
       within 0.02 % of the model's, the same codes, trim and decisions,
       for 16 % more CPU (1030 s against 884 s), and the full-scale deck
       at 1e-5 moved its MSB step by 0.04 % and its outer residues by
       0.3 LSB. The node run itself gave the same totals at 1e-5, with
       the clock held low or high, and with the clock running.
     - Both decks of bench adc run at a relative tolerance of 1e-4.
   * - At tt_1v80_27 the model calibrated to code 46 and the transistors
       to 45, so the lower bits of the model weighed 0.45 % less and the
       residue difference reached 0.21 LSB on the model's own code.
     - The bridge error's zero lies near code 45.5 at this corner, so
       the two calibrations fall on either side of it. The transistors'
       trials carry the comparator's kick, which the model does not hold.
     - Not fixed. Bench adc also prints the residue difference with the
       model's trim held at the transistors' code
       (residue_difference_held_lsb), which leaves the calibration out.
   * - At a relative tolerance of 1e-4, bench adc at ff_1v98_125 took two
       decisions against residues of -0.405 mV and -0.362 mV, so code 252
       read 253 in both conversions, inner error 1 LSB (signoff sim on
       revision 9daba3c, extracted array and trim). The same deck at the
       default 1e-3 had decided both right.
     - The state-dependent kick, 0.906 mV at this corner, is larger than
       these residues. At the default tolerance the run's own error near
       0.6 V was of the same size and hid them.
     - Not fixed. The row stands on the pending list
       (odisar:spec:conversion_decisions), and with it the model's code
       agreement at this corner (odisar:spec:model_codes), since the
       model holds no kick.
   * - With each side's own totals, the model's calibration residue
       with the offset forced to 4 sigma read 0.244 LSB at ff_1v98_125,
       and the worst of the 20 draws 0.295 LSB (signoff sim of bench
       model on revision 9daba3c).
     - bridge_error() took D from the p side alone. The n lower node is
       several femtofarads heavier, so its D differs, and the controller
       zeroes the mean of the two sides.
     - bridge_error() takes D on the differential top plate, with each
       side's own totals: 0.033 LSB forced and 0.118 LSB worst of 20 at
       ff_1v98_125, 0.058 LSB and 0.111 LSB at tt_1v80_27.
   * - The calibrated DNL of the model read 0.906 LSB at tt_1v80_27, worst
       of 20 draws, against 0.9 (signoff sim of bench model, extracted
       array of 96da08a), with missing width at codes 511 and 512 and at
       every code 128 boundary.
     - The bit-6 units stood above the bridges, where their bottom plates
       coupled 0.3 to 0.4 fF more to X than any other unit. Bit 6 is the
       unit that the calibration matches the lower segment to, so the
       excess counted twice at each major transition against the bit-9
       units, which also couple 0.7 to 1.1 fF to the other side's X.
     - The bit-6 units were moved to the array's edge columns and a bit-9
       pair took their slots (layout/sar_dac.tcl), and the bridge was set
       again (next row). With the bridge at 4.92 um the same bench read
       0.69 LSB at tt_1v80_27, 0.69 LSB at ff_1v98_125 and 0.72 LSB at
       ss_1v62_125 (signoff sim, extracted array).
   * - After the bit-6 move, bench trim at ff_1v98_125 read code 127 short
       of its reach by 0.61 LSB with the bridge at 5.00 um, and by
       0.036 LSB at 4.94 um (signoff sim at the four corners, extracted
       core).
     - The move lightened the upper unit of bit 6 by 0.41 fF, which lowers
       the bridge error D by about 0.38 LSB. Widening the bridge, the first
       attempt, lowers D further, because a wider bridge makes the lower
       segment heavier.
     - The bridge was narrowed to 4.92 um. All four corners then met every
       trim row: zero at 45.5 (tt_1v80_27), 47.1 (ff_1v98_125) and 43.8 to
       43.9 (ss), least reach margins 0.13 and 0.15 LSB at ff_1v98_125,
       step at the zero 0.146 LSB or less (0.142 at the ss corners, where
       the zero now sits lower). K stays 173 (173.2 from the zero and D(0)
       at tt_1v80_27).
   * - The planted bootstrap fault was not caught in the CI run of
       739f158: bench model stopped at ss_1v62_m40 and ss_1v62_125 with
       "the ramp does not reach both end codes", and a crash is no catch.
     - With the bootstrap's gate near vdd, the switch barely turns on for
       the high pin at ss, so the held input never reaches full scale.
     - A ramp that reaches no end code leaves that draw without DNL, prints
       it as incomplete and leaves the worst DNL unprinted, while the sine
       takes the full scale of the model's own MSB step. The patched copy
       then read 45.0 dB at ss_1v62_m40 (one draw by hand).
   * - The model's parameter file could not be read by Icarus (operand
       width errors at its string case), so the controller's bench around
       the model could not run in Icarus.
     - Icarus compares a string case item as a vector.
     - The bench around the model is built with Verilator, as the model
       is; only the reset test, which needs unknown values, runs in Icarus
       on sar_ctrl alone.
   * - A hand test fed the model a couple line with its fields shifted by
       one, and the run went on with the misread numbers.
     - A plate index read as an integer from "0.0017" leaves the rest of
       the number to the next field, so the field count still matched.
     - The reader also checks the plate, units, area and the MIM part
       against the total of each couple line, and stops on a bad one.
   * - The first timing of the routed controller reported rst_n without an
       input delay, and 56 driver pins without parasitics (bench flow, by
       hand).
     - rst_n had only a maximum-delay bound; the 56 pins were unused
       half-adder outputs, a clock-load cell and a tie output, with no
       load.
     - rst_n gets an input delay of 0 under its 5 ns bound. A driver
       without parasitics is accepted only when its net has no other pin
       and no port.
   * - The first builds of the logic bench stopped on Verilator warnings
       (width and latch), on a format it does not take (%+.4f), and took
       68.6 s of CPU for 15 MB of C++; its cal_en low case failed 11
       checks, and dropping one term of cal_clip was not caught.
     - Verilator inlines every task call (twelve calibration call sites),
       the bench took a high level for a rising edge, and the clip cases
       clipped both searches at once.
     - Explicit widths and casts, one call site for each task driven from
       a case table (2.5 MB, 27 to 31 s), waits on rising edges of comp_en
       and sample, and single-clip cases that change the model's offset
       between the two searches.
   * - The reset test's comparator pattern raced its own start, and Icarus
       refused genvar-indexed connections.
     - With the clock starting low, the x-to-0 change at time zero acted
       as a falling edge.
     - The clock starts high, and two controller instances take part
       selects of one output vector each.
   * - Stand-in cells of the block benches' known-answer tests gave wrong
       figures (a delay line loaded by the next one, nets nested too deep,
       a singular operating point, a 0.2 ns injection pulse the time
       points could not resolve, switch runs that aborted).
     - Faults of the stand-ins, not of the benches.
     - Each delay line has its own driver, the probed nets are ports of
       the stand-in, held plates have 1e13 ohm to ground, injection is
       coupled through a capacitor, and the switch stand-ins use RC
       delays and tanh thresholds.
   * - Phase-driver nets of the sampling switch left the rails by 16.9 to
       28.1 mV at the four corners (bench sample, logic_overshoot_mv,
       schematic), and no row judged the figure.
     - track_late rises 25 to 28 mV above vdd 1.4 to 1.8 ns after sample
       falls, as ``ground`` rises (tt_1v80_27, ff_1v98_125), and
       iground_mid, between the two NMOS of the ``ground`` driver, falls
       up to 21.6 mV below ground about 2 ns after sample rises. The
       coupling path was not isolated by a run.
     - None. The figure is gate-drain overshoot of a logic node that lasts
       about a nanosecond, not a stress on a boosted terminal, so it is
       printed by bench sample and judged by no row.
   * - The bottom-plate switch bank left vdd across some terminal pairs by
       up to 28.8 mV at tt_1v80_27 (copy of bench switch with the nodes
       written out), and bench switch prints no stress figure.
     - At the return of bit 9 to vcm both plates float for the
       break-before-make gap, and the edges of the opening gates pull the
       n plate to -15 mV and lift the p plate to 1254 mV. The vcm PMOS
       gate is kicked to 1.810 V with its plate at -15 mV (24.9 mV beyond
       vdd), then undershoots to -28.8 mV against its vdd well, and the
       n-side vref PMOS gate is kicked to 1.828 V.
     - None yet. Listed as switch-overstress until bench switch prints
       the figure with its known-answer tests.
   * - The drawn upper weights were uneven: against bit 6, bit 9 was
       1.04 LSB heavy, bit 8 0.55 LSB and bit 7 0.13 LSB at typical, which
       put 0.42 LSB of systematic DNL beside codes 256 and 768 and
       0.35 LSB beside 512 (meas/weights.tcl on the extraction of revision
       2f62b35, unit at typical).
     - Each unit's wiring differed with its place. A column's metal4 strap
       ended half way over its last unit, straps hopped dummies on metal5,
       and a unit's bottom-plate strip faced the next column's top pad,
       which was X of either side, Y, or vss. The bit-6 units at the edge
       columns carried 1.87 fF of wiring against 1.94 to 2.04 fF for the
       others.
     - Every column carries one node on a metal5 strap that runs over the
       whole grid, and each unit rises to it by one via4 at its centre. A
       vss metal4 sheet covers the grid, with the same window around every
       unit's top pad and strip, so that no unit sees another unit's
       metal4. The bridges and calibration units sit in a middle row
       between dummies, and bit 6 stands inside the upper band. The
       largest systematic transition fell to 0.039 LSB.
   * - Magic reported met4.5a at 16 places on the first sheet.
     - Inner dummies were covered by the sheet, which left a solid corner of
       wide metal4 beside three windows.
     - Every dummy keeps a window and joins the sheet by a neck from its
       strip.
   * - The first sheet shorted vss to xp and yp.
     - The via4 landings of the straps at the buses overlapped the sheet's
       edge.
     - The buses stand 1.4 um beyond the sheet.
   * - The first sheet added 49 fF to each lower node and 27 fF to each
       top plate (69 fF and 46 fF to vss, against 20 fF and 19 fF on the
       earlier array), and bench trim with the 4.92 um bridge read code 0
       short of its reach by 1.08 LSB at tt_1v80_27 and 1.70 LSB at
       ff_1v98_125. The zero fell to code 39.7, on the carry into code 40,
       where the step read 0.177 LSB.
     - The sidewalls of the thick metal4 sheet 0.5 um from every top pad,
       and the metal5 straps over the sheet's row walls. Alternate p and n
       columns also doubled the coupling between the two top plates and
       between the two lower nodes.
     - Top pads keep 1 um from the sheet, the sheet is cut 2.3 um either
       side of every strap (the units of a column share its node), and the
       p side takes columns 0, 1, 6 and 7. The extraction then gives 43 fF
       from yp to vss, 34 fF from xp to vss, 6.8 fF between the lower nodes
       and 5.3 fF between the top plates.
   * - The n-side calibration unit coupled 0.71 fF to both top plates.
     - Its bottom-plate track ran right under both bridges, whose bottom
       plates are X.
     - The calibration units' tracks run to the left buses.
   * - LVS found 20 dummies with floating top plates after the sheet was
       cut under the straps.
     - The cut removed the middle of each inner dummy's tie between top pad
       and strip.
     - The ties are drawn after the cut.
   * - A window of the bridge row left a 0.015 um sliver of sheet (met4.1).
     - The landing of the bridge's X run reached too close to the next
       column's window.
     - The landing stands 0.15 um beyond the bridge's strip.
   * - On the redrawn array with the 4.92 um bridge and the 1.83 um trim
       cell, bench trim at ff_1v98_125 left code 0 0.059 LSB short of its
       reach (code 127 0.040 LSB to spare). A 1.84 um cell brought the
       margins there to -0.003 and 0.140 LSB.
     - The sheet still loads both nodes more than the earlier array's
       wiring did (43 fF from yp and 34 fF from xp to vss, against 20 fF
       and 19 fF). More top-plate capacitance shrinks the LSB at the
       comparator, so the reach needed for 4 sigma of the 3.5 mV offset
       grows, most at ff_1v98_125, where the MIMs are smallest.
     - The trim cell is 1.84 um (bits 3 to 0 at 1.85, 1.86, 1.90 and
       1.97 um), and top pads keep 1.5 um from the sheet on their left.
   * - A 4.93 um square bridge met the reach at every corner but put the
       zero at the ss corners at code 44.2, in the bit-0 step, which reads
       0.159 LSB against 0.15.
     - Bit 0 is drawn large for its fixed wiring, so its step is the
       largest at ss, where the MIMs are largest, and 0.01 um of bridge
       side, the kit's grid, moves the zero by about 0.8 codes.
     - The bridge is 4.93 by 4.92 um. The zeros fall at 45.5 at
       tt_1v80_27, 43.8 and 43.9 at the ss corners (the step into code
       44, 0.142 LSB) and 47.1 at ff_1v98_125, and every trim row is met.
   * - With both decks of bench adc at a relative tolerance of 1e-4, two
       decisions of 120 at ff_1v98_125 went against residues of about
       -0.4 mV under the 0.906 mV kick, and the conversions took about 16 %
       more CPU (signoff sim of revision 9daba3c on the earlier array).
     - At 1e-4 the decisions are judged on other residues than at the
       default tolerance, and the kick is larger than them there. The run
       had been tightened for the 0.1 LSB residue comparison.
     - The conversions keep the default tolerance and both decks use KLU;
       only the short full-scale deck runs at 1e-4, because its outer
       residues place the six inputs. In the CI run of 934ac07 no decision
       went against its residue at any corner.
   * - With a 4.925 um bridge the bridge's metal5 run was 1.595 um wide
       (met5.1).
     - The landing of the run lay 0.15 um beyond the strip, off the
       0.005 um grid, and both edges of the run rounded inwards.
     - The landing is snapped to the grid, and the kit draws MIM sides on
       its 0.01 um grid anyway, so the bridge is now 4.93 by 4.92 um.

2 Recorded runs
---------------

The settling bench was also run with 2 kohm on vref (``signoff sim
signoff/odisar.toml settling --corner ss_1v62_125 --at rvref=2k``,
schematic). The vref dip was 24.1 mV against 22.9 mV with the 1 kohm source
of the sign-off run, and the MSB step settled to 0.25 LSB in 37.3 ns in
both senses against 19.7 ns.

The calibration was checked at tt_1v80_27 on revision dc7c0ec (bench adc,
schematic). The calibrated run (trim 52) gave an inner error of 0.38 LSB.
With the trim held at its power-up code 50 (``make tb-nocal``) the six codes
and the inner error were the same, 0.38 LSB, because the bridge was sized for
a bridge error near zero at code 50 from the capacitance that bench nodes
measures. So at typical the run held at the power-up code does not show a
larger error than the calibrated run. With the trim held at code 20 (``make
tb-trim TRIM_INIT=20``) the inner error was 3.71 LSB (codes 250, 390 and 392,
632, 774 and 775), and the outer codes stayed at 97 and 927. CPU time was
832 s for each of the two held runs, with both running together.

The trim bank with the 1.75 um cell and the vcm ties was run at every
corner with bench trim on the schematic (runs outside CI, the ss columns as
hand runs of the same deck with the header of bench/corner.tcl). The reach
needed is 4 sigma of the 3.5 mV offset budget plus 1 LSB, in each corner's
own LSB, so the spread of the zero over the corners is already inside each
corner's D(0) and D(127).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27
     - ff_1v98_125
     - ff, 1.62 V, 125 C
     - ss_1v62_m40
     - ss_1v62_125
   * - Zero code
     - 46.07
     - 49.79
     - 49.79
     - 42.84
     - 42.73
   * - Step at the zero, LSB
     - 0.144
     - 0.135
     - 0.135
     - 0.155
     - 0.1545
   * - Reach at code 0 and 127, LSB
     - 8.42, 8.58
     - 8.49, 7.87
     - 8.49, 7.87
     - 8.33, 9.24
     - 8.29, 9.24
   * - Reach needed, LSB
     - 7.51
     - 7.57
     - 7.59
     - 7.46
     - 7.45
   * - Drift over a trial and a conversion, LSB
     - 0.002, 0.002
     - 0.027, 0.004
     - 0.025, 0.004
     - 0.002, 0.001
     - 0.006, 0.002
   * - Free plates, lowest and highest, V
     - -0.006, 1.121
     - -0.019, 1.108
     - -0.008, 1.101
     - 0.008, 1.129
     - 0.007, 1.118

K = 176 comes from bench nodes at tt_1v80_27 with the trim at codes 0, 50
and 127 (hand copies of the deck for codes 0 and 127): C_B + C_Y was
1207.9, 1551.8 and 2080.0 fF, so one trim cell adds 6.867 fF and K =
1207.9 / 6.867 = 175.9. The same reading gives 187 at ff_1v98_125 and 164
at ss_1v62_m40, and bench/tb_sar_ctrl.sv checks the residue with those.
The bridge has not yet been sized again from the extracted core (pending
row bridge-resize).

After the kick repair the whole converter gave codes 96, 252, 388, 636,
772 and 928 exactly at every corner, with no wrong decision (bench adc,
schematic array, runs outside CI on the branch that carried the repair).
kick_mv was 0.24 mV at tt_1v80_27, 0.995 mV at ff_1v98_125, 0.51 mV at
ss_1v62_m40 and 0.47 mV at ss_1v62_125, and supply_ua 2.58 uA at tt. The ss
rows were run before the evaluation breakpoints were added. The comparator
then resolved 1 mV in 8.37 ns at ss_1v62_m40 with 27.3 fF of input, its
.noise estimate was 164 uV at tt, and its offset over 20 mismatch samples
at tt had a sigma of 2.22 mV, from -2.96 mV to +5.74 mV, untrimmed (bench
comparator_offset, schematic).

The first extraction of the drawn core (Magic, capacitance only, typical)
gave 60 fF and 62 fF of wiring on xp and xn, 97 fF and 103 fF on yp and yn
inside sar_array, and 136 fF and 139 fF on them inside sar_trim. Each unit
carries 1.86 fF of fringe and each trim cell 0.65 fF, so the extracted trim
step is about 10 % above the schematic's. The settling bench with the
extracted array and the first 1.65 um trim cell gave 20.10 ns at ss_1v62_125 with a 35.3 mV vref
dip (signoff sim of bench settling).

The sign-off run of a clean clone of ff28d69 (``.ci/run``, 30 minutes of
wall time on 8 cores) gave, on the extracted sar_array and sar_trim: settling
21.9 ns at ss_1v62_125; comparator 8.37 ns at ss_1v62_m40 (schematic);
comparator offset sigma 2.22 mV over 20 samples (schematic); trim margins at
code 127 of 1.83 LSB to 2.76 LSB and at code 0 of -7.90 LSB to -6.45 LSB;
free plates between 0.19 V and 0.95 V; cx_ff 629.7 fF and cy_ff 1761.6 fF at
tt_1v80_27. Of the four adc runs only ss_1v62_125 finished, with trim code
9, codes 96 and 928 exact, inner error 0.00 LSB, no wrong decision and
kick_mv 0.42 mV. The comparator fault was caught, and the layout fault was
refused as a build failure in that run; a later ``signoff run
signoff/sar_dac.toml --only faults`` caught it with ``make dac-draw``.

The crossing runs (``signoff sim bench/crossings.toml``, schematic cells,
revision bdc4807, outside CI) gave the figures below for the shortest bench
of the comparator, the sampling switch, the bottom-plate switch and the
array. Every figure with a row of the specification or of the design stays
inside its limit except the sampling switch's overstress, which is the
listed row ``odisar:spec:sample_overstress`` and reads 11.06 mV at ss with
res and cap low. Bench trim ran at the crossings later, on the redrawn bank (below).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.62 V, 125 C
     - ss, 1.62 V, -40 C, res and cap low
     - ff, 1.98 V, 125 C, res and cap high
   * - Comparator resolve time, ns (limit 20)
     - 1.77
     - 8.59
     - 1.14
   * - Comparator input capacitance, fF (limit 40)
     - 24.4
     - 24.8
     - 25.6
   * - Sampling switch overstress, mV
     - 8.13
     - 11.06
     - 5.34
   * - Sampling switch track error, mV (pin, differential)
     - 9.27, 1.99
     - 8.61, 2.08
     - 11.57, 3.95
   * - Bottom-plate switch settling, ns (upper, lower)
     - 20.1, 25.9
     - 21.0, 27.9
     - 24.4, 31.8
   * - Bottom-plate switch non-overlap, ns
     - 0.17
     - 0.23
     - 0.13
   * - MSB settling to 0.25 LSB, ns (limit 80)
     - 16.0
     - 16.5
     - 18.9
   * - vref dip in the MSB step, mV
     - 36.1
     - 28.8
     - 34.9

Bench adc was timed after the breakpoint repair on the extracted netlist of
the sign-off run of fed7afd, with its parallel trim cells and ties merged
into multiplied devices as a stand-in for the redrawn bank with one tie a
bit (runs outside CI, the machine shared with other runs). The table gives
the CPU time of the whole bench, full-scale part included.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Trim
     - Wrong decisions
     - Inner error, LSB
     - kick_mv
     - CPU, s
   * - Breakpoints, 0.5 ns maximum step
     - tt_1v80_27
     - 5
     - 0
     - 0.00
     - 0.25
     - 1083
   * - Breakpoints, 2 ns maximum step
     - tt_1v80_27
     - 5
     - 0
     - 0.00
     - 0.25
     - 742
   * - No breakpoints, trtol 1, 2 ns maximum step
     - tt_1v80_27
     - 6
     - 1 (+0.29 mV)
     - 1.00
     - 0.26
     - 524
   * - Breakpoints, 2 ns maximum step
     - ff_1v98_125
     - 2
     - 0
     - 0.00
     - 0.88
     - 727
   * - Breakpoints, 2 ns maximum step
     - ss_1v62_m40
     - 9
     - 2 (+0.052 and +0.071 mV)
     - 1.00
     - 0.53
     - 802

The bench keeps the breakpoints and the 2 ns maximum step.

``make -j3 tb-mismatch`` ran the whole converter at tt_1v80_27 with the
kit's mismatch on, seeds 1, 2 and 3, on revision bdc4807, whose extracted
trim bank still had the short reach of the first drawing (its bridge error
crossed zero near code 5). With mismatch the comparator offset of each seed
moves its decisions away from the sign of the residue, so wrong_decisions
counts the offset's work as well as the kick's. Two of the three
calibrations clipped at the low end of the trim, as that reach predicts.

.. list-table::
   :header-rows: 1

   * - Seed
     - Codes (two conversions each)
     - Trim, clip
     - Inner error, LSB
     - Offset, LSB
     - Wrong decisions
     - kick_mv
     - CPU, s
   * - 1
     - 96 96, 251 251, 388 388, 635 635, 772 772, 927 927
     - 6, clipped
     - 0.81
     - -0.50
     - 5 (+0.47 to +0.58 mV and +0.025 mV)
     - 0.25
     - 1272
   * - 2
     - 97 97, 252 252, 389 389, 636 636, 773 773, 928 928
     - 4, not clipped
     - 0.81
     - +0.50
     - 8 (-0.13 to -1.09 mV)
     - 0.26
     - 1292
   * - 3
     - 96 96, 251 251, 388 388, 635 635, 772 772, 927 928
     - 6, clipped
     - 0.91
     - -0.25
     - 5 (+0.43 to +0.62 mV)
     - 0.29
     - 1319

The three runs shared the machine with two bench trim runs.

``make -j3 tb-mismatch`` was run again on the redrawn bank (trim cell
1.83 um with larger low bits, bridge 4.97 um, K = 173), outside CI. No
calibration clipped, and every seed placed the trim within one code of the
zero that bench trim measures at tt_1v80_27 (47.3). The offset of each
seed's comparator shows as the converter's offset of up to one LSB and as
wrong decisions with residues up to 2.8 mV, which are the offset's work.

.. list-table::
   :header-rows: 1

   * - Seed
     - Codes (two conversions each)
     - Trim, clip
     - Inner error, LSB
     - Offset, LSB
     - Wrong decisions
     - kick_mv
     - CPU, s
   * - 1
     - 97 97, 253 253, 390 390, 637 637, 773 773, 929 929
     - 47, not clipped
     - 1.00
     - +1.00
     - 12 (-0.56 to -2.33 mV)
     - 0.23
     - 854
   * - 2
     - 96 96, 252 252, 389 389, 636 636, 773 773, 929 929
     - 47, not clipped
     - 0.65
     - +0.50
     - 6 (-0.28 to -0.67 mV)
     - 0.22
     - 880
   * - 3
     - 95 95, 250 250, 387 387, 634 634, 771 771, 927 927
     - 48, not clipped
     - 1.00
     - -1.00
     - 16 (+0.63 to +2.80 mV)
     - 0.21
     - 875

The redrawn trim bank (1.83 um cell, bits 3 to 0 at 1.84, 1.85, 1.89 and
1.96 um, one tie a bit and side, bridge 4.97 um) gave the figures below in
bench trim on the extracted sar_array and sar_trim (``signoff sim``, outside
CI, the design as committed with this table). The last three
columns are the crossing runs of ``make crossings`` with the same extracted
cells. The extracted sar_trim holds 66 transistors and 254 MIM cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27
     - ff_1v98_125
     - ss_1v62_m40
     - ss_1v62_125
     - ff, 1.62 V, 125 C
     - ss, -40 C, rc low
     - ff, 1.98 V, rc high
   * - Zero code
     - 47.27
     - 48.62
     - 45.71
     - 45.62
     - 48.61
     - 48.11
     - 46.08
   * - Step at the zero, LSB (limit 0.15)
     - 0.134
     - 0.136
     - 0.153
     - 0.153
     - 0.136
     - 0.135
     - 0.154
   * - Largest step departure, steps (limit 0.5)
     - 0.09
     - 0.17
     - 0.13
     - 0.13
     - 0.17
     - 0.16
     - 0.12
   * - Margin at code 0 and 127, LSB
     - 0.90, 0.64
     - 0.45, 0.08
     - 1.26, 1.21
     - 1.23, 1.22
     - 0.44, 0.07
     - 0.25, 0.06
     - 1.42, 1.22
   * - Drift over a trial and a conversion, LSB
     - 0.0002, 0.0002
     - 0.0034, 0.0073
     - 0.0002, 0.0002
     - 0.0013, 0.0002
     - 0.0009, 0.0013
     - 0.0002, 0.0002
     - 0.0025, 0.0054
   * - Free plates, lowest and highest, V
     - 0.083, 1.060
     - 0.083, 1.037
     - 0.080, 1.085
     - 0.080, 1.069
     - 0.090, 1.033
     - 0.100, 1.042
     - 0.066, 1.076

K = 173 is -32 zero / D(0) at tt_1v80_27 (47.27 and -8.72 LSB, 173.5), and
bench/tb_sar_ctrl.sv checks the residue with K = 186 and the zero at 48.6
(ff_1v98_125) and K = 163 and the zero at 45.6 (ss_1v62_125) from the same
runs.

The sign-off run of a clean clone of 048b35a (``.ci/run``, 1350 s of wall
time on 8 cores) ended SIGNOFF OPEN for both configurations. Bench adc, on
the extracted sar_array and sar_trim, gave the figures below; the other rows
are in the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim
     - Inner error, LSB
     - Wrong decisions
     - kick_mv
     - supply_ua
     - CPU, s
   * - tt_1v80_27
     - 47
     - 0
     - 0
     - 0.21
     - 2.94
     - 1015
   * - ss_1v62_m40
     - 45
     - 1
     - 2 (+0.051 and +0.067 mV)
     - 0.47
     - 2.55
     - 1041
   * - ss_1v62_125
     - 46
     - 0
     - 0
     - 0.42
     - 3.04
     - 1038
   * - ff_1v98_125
     - 48
     - 1
     - 4 (-0.126 to +0.127 mV)
     - 0.88
     - 8.57
     - 949

``make tb`` by hand on the same revision, with the two ss corners running
together and nothing else on the machine, took 827 s of CPU at ss_1v62_m40
and 810 s at ss_1v62_125, both with trim 46, inner error 0 LSB and no wrong
decision. The sign-off run at ss_1v62_m40 settled on trim 45 instead. The
two runs' netlists hold the same devices (compared line by line after
joining continuation lines), written in another order, and their headers
load the same model cards. The cause of the one-code difference was not
traced; it points to a trial decision that lies within the numerical noise
of the run.

The model was run by ``signoff sim`` of bench model on the extracted core
with the 4.92 um bridge (the working tree after b877a15, whose layout the
next revision commits), 20 draws a corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - dnl_cal_lsb
     - inl_cal_lsb
     - dnl_uncal_lsb
     - sndr_db
     - residue_lsb
     - dnl_cal_older_lsb
     - cpu_s
   * - tt_1v80_27
     - 0.690
     - 0.952
     - 1.160
     - 58.50
     - 0.128
     - 1.411
     - 198
   * - ss_1v62_m40
     - 0.627
     - 0.841
     - 1.382
     - 58.80
     - 0.153
     - 1.349
     - 209
   * - ff_1v98_125 (4.94 um bridge)
     - 0.688
     - 0.978
     - 1.033
     - 57.98
     - 0.145
     - 1.566
     - 221
   * - ss_1v62_125 (4.94 um bridge)
     - 0.723
     - 0.828
     - 1.320
     - 58.74
     - 0.183
     - 1.414
     - 218

With the planted fault on the bootstrap (``sample_gate_at_vdd``, patched
copy, 4.94 um bridge) the same bench read an SNDR of 35.3 dB at
tt_1v80_27, against 55. ``make tb`` at tt_1v80_27 on the 4.92 um core
calibrated to trim 45 and gave codes 96, 252, 388, 636, 772 and 928, no
wrong decision, a kick of 0.23 mV and 2.97 uA, in 986 s of CPU; the model
on the same inputs gave 96, 253, 388, 636, 771 and 928 with trim 46
(model_error_lsb 1).

``.ci/run`` on a clean clone of 739f158 took 38.5 minutes of wall time and
ended in SIGNOFF FAIL for two causes: the pending row
odisar:spec:conversion_decisions, under which nothing failed any more (no
wrong decision at any corner), and the bootstrap fault's crash above. Every
binding row was met in that run, and its figures are those of the datasheet.
The next revision removed the row and the crash.

``.ci/run`` on a clean clone of 82c365e took 36.6 minutes of wall time and
exited 0: SIGNOFF PASS for signoff/odisar.toml (29 of 29 rows, all three of
its faults caught, the bootstrap fault at 35.3 dB at tt_1v80_27) and SIGNOFF
OPEN for signoff/sar_dac.toml, whose settling row stands on the pending
list. Every figure equalled the run of 739f158; bench adc took 1186 s to
1288 s of CPU a corner and bench model 162 s to 184 s.

Bench trim and bench settling were run again at the three crossings on the
layout with the moved bit-6 units and the 4.92 um bridge (``signoff sim
bench/crossings.toml``, extracted core, other cells schematic, revision
cf834fa):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Zero (code)
     - Reach margins at 0 and 127 (LSB)
     - Step at the zero (LSB)
     - Free plates (V)
     - MSB settling (ns)
   * - ff, 1.62 V, 125 C
     - 47.1
     - 0.111, 0.141
     - 0.133
     - 0.089 to 1.034
     - 17.7
   * - ss, 1.62 V, -40 C, res and cap low
     - 46.6
     - -0.071, 0.132
     - 0.133
     - 0.100 to 1.043
     - 18.5
   * - ff, 1.98 V, 125 C, res and cap high
     - 44.2
     - 1.003, 1.380
     - 0.159
     - 0.065 to 1.077
     - 20.7

Code 0 falls 0.071 LSB short of its reach at ss with res and cap low, and
the step at the zero is 0.159 LSB at ff, 1.98 V with res and cap high. Both
are listed (pending row trim-crossing). The sampling switch, comparator and
switch benches were not run again at the crossings, since those cells did
not change.

In the clean clone of 82c365e after its CI run, ``make tb
CORNER=ss_1v62_m40`` calibrated to trim 44 and gave codes 96, 252, 388,
636, 772 and 928, no wrong decision, a kick of 0.47 mV and 2.55 uA, with the
model on the same inputs within 1 LSB (model trim 45), in 930 s of CPU and
15.7 minutes of wall time. ``make model SEED=3 CORNER=ss_1v62_m40`` there
gave a calibrated DNL of 0.41 LSB, an INL of 0.55 LSB, an SNDR of 59.4 dB, a
residue of 0.043 LSB and a gain error of 13.6 % before and 13.4 % after the
trim, in 123 s of CPU.

Bench adc was run again at the crossing of ss, 1.98 V and -40 C on the
present layout (``signoff sim signoff/odisar.toml adc --corner ss_1v62_m40
--at vdd=1.98``, revision ecb447f, extracted array and trim, other cells
schematic). It calibrated to trim 44 and read codes 96 and 95, 252, 388,
636, 772 and 928, an inner error of 0.41 LSB and model agreement of 1 LSB,
with a kick of 1.58 mV (1.42 mV on the first-cut array) and one wrong
decision, a residue of +0.432 mV decided low. Pending row kick-crossing
holds it. The run took 1187 s of CPU.

``.ci/run`` on a clean clone of 57f92fd, after the refactors of the review
(one writer of the by-hand header and cells, one MIM formula in the model's
parameters, two drive bits in the model) and the kick crossing above, took
36.2 minutes of wall time and exited 0: SIGNOFF PASS for
signoff/odisar.toml (29 of 29 rows, three faults caught) and SIGNOFF OPEN
for signoff/sar_dac.toml (its settling row). Every figure of benches adc,
model and trim equalled the run of 82c365e; bench adc took 1261 s to 1287 s
of CPU a corner and bench model 170 s to 190 s.

Benches sample and switch were run at the four corners after they got
rows of their own (``signoff sim signoff/odisar.toml sample --corner NAME
--out build/sim/sample-NAME`` and the same for switch, on the circuits and
benches of revision 277b2ea, both cells schematic). Their figures are in
the datasheet's table of the two switches. Every row is met except
sample_overstress (6.46 to 9.45 mV), which is listed. The phase-driver
overshoot (16.9 to 28.1 mV) is printed and judged by no row. The first runs of bench sample at tt_1v80_27
and ss_1v62_m40 gave hold_droop_mv of 0.0011 and 0.0049 mV, which the
sign-off refused as a figure that seemed to lack its prefix. The value is
right (the droop is microvolts where leakage is low), so the bench lists
it in ``as_printed``. A run took 60 to 82 s of wall time for sample and
124 to 162 s for switch, two at a time on the shared machine.

The waveforms were read from copies of the decks of these runs with the
nodes of interest written out by ``wrdata``. Run by hand, the copies
reproduced every figure only with the kit's ngspice initialisation (set
ngbehavior=hsa). Without it the tt_1v80_27 figures were the same, but
overstress_mv read 9.00 mV at ss_1v62_m40 and 7.86 mV at ff_1v98_125, so a
peak this short moves by about a millivolt with the simulator's setup.

The sampling switch (bench sample) behaves as follows:

- As sample rises and hold falls, the rising edge first kicks hold above
  vdd through its inverter's gate overlap while the boost bottom plate is
  still at ground. The hold-to-bottom pair is the worst at tt_1v80_27
  (5.8 mV beyond vdd on every edge, 7.6 mV on the first edge after the
  operating point) and at ff_1v98_125 (6.3 and 6.5 mV). At ss_1v62_m40 the
  gate and cascode source instead dip 9.3 mV below ground 1.55 ns after
  sample starts to rise, while the boost capacitor's top is still at
  vdd, which gives the 9.45 mV of the row.
- The gate then boosts to the input plus about 1.63 V at tt_1v80_27
  (2.71 V for a 1.085 V pin).
- As sample falls, the gate drops from 2.71 V to 0.14 V in about 1 ns. The
  cascode source is lifted to 1.916 V, 116 mV above vdd, for about 0.3 ns
  first. That forward-biases the drain junction of the lift PMOS by 116 mV
  and puts no pair beyond vdd. The input pin dips 20 mV through its
  1 kohm and recovers within about 1 ns. The top plate holds 10.5 mV
  below the high pin, which is the pedestal plus the aperture delay, both
  fitted out of the track error row.

The bottom-plate switches (bench switch, tt_1v80_27) behave as follows:

- When bit 9 leaves vcm for the hi state, the vcm gates open 0.8 to
  1.2 ns after the controller edge starts, and the n-side ground NMOS and
  the p-side vref PMOS close from 1.3 and 1.5 ns. The p plate floats for
  about 0.6 ns and is pulled down 27 mV by the gate edges. It then follows
  vref, which dips from 1200 mV to 1153.5 mV and recovers through the
  1 kohm and its 4 pF, so the 22.2 ns of settle_ns is the reference's
  recovery more than the switch's. Bit 5, loaded with its 16 units in this
  bench, pulls vref down to 1138.5 mV.
- At the return to vcm both plates float for the break-before-make gap,
  with the excursions of the failure entry above. vcm is pulled to
  582.6 mV and then lifted to 617.6 mV as the two plates share their
  charge, and the plates are within 0.1 % of vcm after 28.6 ns
  (return_ns).
- The bank draws 2.44 uA at ff_1v98_125 against 0.41 uA at tt_1v80_27,
  above the 2 uA that the budget gives the drivers at typical. Where the
  current goes at ff_1v98_125 was not traced. The current rows are judged
  at tt_1v80_27 only, where the budget is stated.


``make offset-200`` ran the model's offset deck (``params::offset``) on the
schematic sar_comp at tt_1v80_27 with the kit's mismatch on, seeds 1 to 200,
in two workers of 100 seeds with their own run folders (revision 0b4f7eb,
header and cells written by bench/corner.tcl, outside CI). It took 531.8 s
of ngspice CPU (268.0 s and 263.7 s for the two workers) and 269 s of wall
time, with other runs sharing the machine. The records are
build/offset/seeds-1-100/offsets.rec and build/offset/seeds-101-200/offsets.rec,
and the table gives their spread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Sigma
     - 3.147 mV
   * - Mean
     - -0.310 mV
   * - Largest magnitude
     - 9.75 mV (seed 69, negative)
   * - Samples beyond 2 and 3 sigma
     - 5 and 1
   * - 95 % upper bound of sigma, 1.1 sigma
     - 3.46 mV
   * - Sigma of ten groups of 20 seeds (1 to 20, 21 to 40, ...)
     - 3.03, 3.04, 3.36, 3.74, 3.98, 3.09, 2.51, 3.33, 2.62, 2.47 mV

The deck's fine staircase steps by 0.5 mV, so every sample is an odd
multiple of 0.25 mV. That rounding adds 0.14 mV rms in quadrature, under
0.1 % of the sigma. The model's 20 draws in the CI run of 82c365e, with the
sign-off's own header and cells, gave a mean of 0.50 mV and a sigma of
2.28 mV at tt_1v80_27 for the same seed numbers, so a draw depends on the
header as well as on its seed.

Bench trim takes the reach needed at each end as 4 sigma of the offset
over the corner's LSB at the top plate (the smallest of codes 1, 50 and
127) plus 1 LSB, with sigma at the 3.5 mV budget (bench/trim_post.tcl,
``trim::need``). reach_low_margin_lsb is -D(0) less that need and
reach_high_margin_lsb is D(127) less it, and rows trim_reach_low and
trim_reach_high hold both at 0 or more at every corner. With 200 samples the
offset term is the larger of 3.5 mV and 1.1 sigma, 3.46 mV, so the budget
is the larger term and the existing rows already check it. Bench trim was
not changed and not run again for this. The bound lies 1.1 % under the
budget, so a change of sar_comp's input pair needs this run again. A
20-sample sigma of 3.03 mV, that of seeds 1 to 20 here, would have raised
the term to 4.15 mV under the 1.37 rule.

The model draws its offsets and forces its calibration runs to plus and
minus 4 sigma with the sigma of its own 20 draws (2.19 to 2.30 mV in the CI
run), which is 0.7 times the 200-sample sigma. The forced runs therefore
reach about 9 mV of offset rather than 12.6 mV. The trim reach rows are not
affected, since they use the 3.5 mV budget.

To see the calibration at the larger offsets, the model's calibration run
(``modelrun::run`` with ``+run=calibration +offset=``) was forced to plus
and minus 12.6 mV (4 times the 200-sample sigma) and 14 mV (4 times the
budget) at tt_1v80_27, with the parameters of ``make model SEED=3
CORNER=tt_1v80_27`` on revision 9047e92 (extracted sar_array and sar_trim
of that revision, model, noise on, seed 1). No search clipped. At +12.6 mV
t1 and t2 were 98 and 10, at +14 mV 106 and 7, and the minus runs mirrored
them. Every run set trim 46 with a residue of 0.018 LSB. The capacitor
array is being redrawn, so these codes are those of the array of this
revision. That ``make model`` run's own 20 draws (seeds 1 to 20, header of
bench/corner.tcl) gave a sigma of 3.03 mV, as in the 200-sample run.

The model was held to the transistors residue by residue at tt_1v80_27 and
ff_1v98_125 (``signoff sim signoff/odisar.toml adc --corner NAME``, revision
9daba3c, extracted sar_array and sar_trim, other cells schematic). Both
decks of bench adc ran at a relative tolerance of 1e-4. Bench model at the
same corners, with the differential bridge error above, printed full scales
of 1.047005 V (transistors) and 1.047020 V (model) at trim code 0 and
tt_1v80_27, and 1.032358 V and 1.032372 V at ff_1v98_125, the larger
difference over codes 0 and 127 being 0.0016 % and 0.0013 %; its
calibrated DNL was 0.659 LSB and 0.720 LSB and its SNDR 58.61 dB and
58.07 dB (20 draws).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27
     - ff_1v98_125
   * - Transistor codes (two conversions each)
     - 96, 252, 388, 636, 772, 928
     - 96, 253, 388, 636, 772, 928
   * - Model codes
     - 96, 252, 388, 636, 772, 928
     - 96, 252, 388, 636, 772, 928
   * - Trim, transistors and model
     - 45, 46
     - 47, 47
   * - model_error_lsb
     - 0
     - 1
   * - Residue difference, model's own trim (LSB)
     - 0.214
     - 0.137
   * - Residue difference, model's trim held (LSB)
     - 0.085
     - 0.137
   * - Residue difference at the first decision (LSB)
     - 0.085
     - 0.084
   * - Wrong decisions, kick
     - 0, 0.217 mV
     - 2, 0.906 mV
   * - CPU of bench adc
     - 1418 s
     - 1408 s

With the trim held, the model's DAC steps lay within 0.02 % of the
transistors' on every upper bit at both corners, and within 0.06 % on the
lower bits at tt_1v80_27. At ff_1v98_125 the lower bits of the model weighed 0.16 % to
0.19 % less (a lower-node or trim term at that corner, not yet traced). The
remaining first-decision difference, up to 0.085 LSB (0.17 mV), is about
the size of the sampling fit's own residual (0.2 mV over its twelve holds).

The terms that finding 22 of the plan named were measured in the node run
of tt_1v80_27 (params::nodes, extracted array and trim): each side on its
own (X 668.09 fF and 669.62 fF, Y at code 0 1370.30 fF and 1378.14 fF,
bridge 54.00 fF and 54.09 fF), the same run with the p plates stepped down
instead of up (X 667.28 fF and 670.43 fF, a voltage dependence of about
3 fF/V that cancels in the mean of the sides), the clock held high and
running instead of low (no change above 0.001 fF), and a relative
tolerance of 1e-5 (no change above 0.003 fF). The sampling fit gave a
pedestal of -6.6 mV and a differential held gain of -0.275 % with the old
609 fF load and -0.248 % with the 669 fF node total. The comparator's input
capacitance in evaluation was not measured, because every residue is taken
with the comparator in reset and the steps agree within 0.02 % there.


The redrawn array was sized with bench trim at the four corners (``signoff
sim signoff/odisar.toml trim --corner NAME`` on the layout of revision
14c2c22, extracted sar_array and sar_trim, other cells schematic). The
table gives the final bridge of 4.93 by 4.92 um with the 1.84 um trim cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_125
   * - Zero of the bridge error (code)
     - 45.54
     - 43.87
     - 43.77
     - 47.13
   * - D(0) (LSB)
     - -8.42
     - -8.66
     - -8.63
     - -8.12
   * - Reach margins at codes 0 and 127 (LSB)
     - 0.486, 0.716
     - 0.816, 1.325
     - 0.791, 1.336
     - 0.070, 0.093
   * - Step at the zero (LSB)
     - 0.146
     - 0.142
     - 0.142
     - 0.133

K = -32 zero / D(0) is 173.1 at tt_1v80_27, 185.8 at ff_1v98_125 and 162.4 at
ss_1v62_125, so sar_ctrl keeps K = 173 and bench/tb_sar_ctrl.sv checks the
residue with 186 and 162. The power-up code is the zero at tt_1v80_27
rounded, 46. The same bench at the crossings (``signoff sim
bench/crossings.toml trim``, same layout) gave margins of 0.055 and 0.080 LSB
and a step of 0.133 LSB at ff, 1.62 V, 125 C; -0.124 and 0.071 LSB and
0.133 LSB at ss, 1.62 V, -40 C with res and cap low; and 0.975 and
1.342 LSB with a step of 0.160 LSB at ff, 1.98 V, 125 C with res and cap
high. The two misses stand on the pending list (trim-crossing).

Bench adc at the kick crossing (``signoff sim signoff/odisar.toml adc
--corner ss_1v62_m40 --at vdd=1.98``, revision 14c2c22, extracted array and
trim) read a kick of 1.28 mV, against 1.58 mV on the earlier array, with
every decision following its residue, the six codes exact and trim 44. The
model's half of that run failed, because the model's binary was rebuilt
for the new parameter file while the run went on, so no agreement was
taken there.

Bench adc and bench model at tt_1v80_27 and ff_1v98_125 on the redrawn
array (``signoff sim``, revision fc1f1dd, extracted array and trim, other
cells schematic) gave the six codes exactly at both corners, in the model
too, with no wrong decision and kicks of 0.22 mV and 0.89 mV. The
transistors calibrated to 45 and 47 and the model to 46 and 47, and the
largest residue difference was 0.193 LSB and 0.115 LSB (0.088 LSB at
tt_1v80_27 with the model's trim held at 45). Bench adc took 696 s and
706 s of CPU with KLU, against 1186 s to 1288 s in the CI run of 82c365e
on the earlier array at the default solver. Bench model gave a calibrated
DNL of 0.314 and 0.284 LSB, an INL of 0.370 and 0.406 LSB, an SNDR of
60.09 and 59.68 dB, an uncalibrated DNL of 0.279 and 0.377 LSB and a
largest systematic transition of 0.044 and 0.051 LSB.

``.ci/run`` on a clean clone of 934ac07 took 26.9 minutes of wall time on 8
cores and exited 0, with SIGNOFF OPEN for both configurations and every open
item on the pending list. The build took 23 s, ``make -j3 test`` ended
after 347 s beside the converter's sign-off, ``signoff run
signoff/odisar.toml`` after 1515 s (rows 1176 s, faults 315 s) and
``signoff run signoff/sar_dac.toml`` after 1614 s. Bench adc took 751 s to
785 s of CPU a corner and bench model 134 s to 163 s. Its figures are those
of the datasheet and the README, and they equal the runs of the redrawn
array above at tt_1v80_27 and ff_1v98_125.

The top plates of the last conversion of that run at tt_1v80_27 (input at
code 928, bench adc's decisions.txt) were read around every clock edge.
Each DAC step had settled 30 ns after its rising edge to within 0.05 mV of
its value at 61 ns for the upper bits and within 0.32 mV for bit 5, the
slowest, whose charge reaches X through the bridge. Each evaluation lifted
both plates by about 23 mV of common mode and moved the differential by
0.5 to 0.7 mV on residues under 4 mV, in the same direction for both signs
of the residue, which is the common part of the kick; its state-dependent
part was 0.22 mV.

``.ci/run`` on a clean clone of 6406b5c, which adds only the README, the
datasheet, the design review, these notes, the plots and a refactor of the
benches' set-up and of the dummy ties after 934ac07, took 26.3 minutes of
wall time on 8 cores and exited 0 with SIGNOFF OPEN for both
configurations. Every printed figure of every bench equalled the run of
934ac07; bench adc took 743 s to 785 s of CPU a corner.

The extracted couplings of the redrawn array were read bit by bit
(``meas/weights.tcl`` on build/extracted, unit at typical): every unit
carries 1.94 to 1.98 fF of wiring to its own node, and each bit's coupling
to the other side's top plate is 0.01 to 0.04 fF a unit. The bridges couple
3.24 fF (p) and 3.25 fF (n) of wiring between X and Y. The two sides are not
equal in total: the p side takes the outer columns, and its top plate is
3.2 fF heavier than the n side's at tt_1v80_27 (678.8 fF against 675.6 fF,
node run of the CI run of 934ac07), which the model takes side by side.

``.ci/run`` on a clean clone of 84b8b68, after the refactors of the review
pass (one reader of the model's parameter file, the benches' set-up in
corner::setup, the dummy ties), took 24.3 minutes of wall time on 8 cores
and exited 0 with SIGNOFF OPEN for both configurations, all faults caught.
Every printed figure of every bench equalled the run of 934ac07; bench adc
took 626 s to 675 s of CPU a corner.

``.ci/run`` on a clean clone of f76aeef, which changes only the datasheet
and the design review after 3e4e01e, exited 0 with SIGNOFF OPEN for both
configurations, all faults caught, but took 62.6 minutes of wall time and
383 CPU-minutes on an 8-core Xeon at 2.00 GHz, against CI's aim of
30 minutes and 180 CPU-minutes; a machine of 2 cores would need about
190 minutes, beyond CI's 120. The CPU time is the user and system time of
the whole run, read with the shell's ``time``, since ``.ci/run`` then
printed its phases' wall time only. Bench adc took 2154 s to 2271 s of CPU
a corner, against 626 s to 675 s for the same decks in the run of 84b8b68,
so this host ran them about 3.4 times slower; the sign-off's rows took
2758 s and its faults 678 s. In its values.csv, the calibrated and
uncalibrated DNL, the INL and the SNDR gave the datasheet's Table 7 and
the sample track error its Table 12 at every corner, and the model
residues 0.193 LSB at tt_1v80_27, as in Table 18; the other rows were not
compared.

``.ci/run`` on a clean clone of 0ce4732, which adds after f76aeef only
these notes, one sentence of the datasheet and the time print at the end
of ``.ci/run``, exited 0 with SIGNOFF OPEN for both configurations, all
faults caught, and printed 52 minutes of wall time and 328.1 CPU-minutes
on the same host, still beyond CI's aims of 30 minutes and 180
CPU-minutes. Bench adc took 1859 s to 2001 s of CPU a corner. The same
rows of its values.csv as in the run before gave the same figures.

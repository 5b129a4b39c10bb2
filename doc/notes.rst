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
     - Not fixed. A larger ``hold`` capacitance and a smaller
       ``mdischarge`` traded it for up to 29 mV of lag at hold entry. The
       case stands on the pending list (sample-overstress).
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
     - Not fixed in the cells yet. In trial copies, a transmission gate from
       every free plate to vcm while reset_lower is high, with on cells
       tied to vcm, left 0.003 to 0.006 LSB at tt, ff_1v98_125 and
       ss_1v62_m40, but cut the reach at code 0 from -8.7 to -7.6 LSB. The
       case stands on the pending list (trim-free-plates, trim-reach).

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

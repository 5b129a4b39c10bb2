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

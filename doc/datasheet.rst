odisar datasheet
================

1 Description
-------------

odisar is a 10-bit, 500 kS/s fully differential successive-approximation ADC
on SKY130. It reads back rail voltage, current sense and die temperature on a
power-management chip, over a 1.62 V to 1.98 V supply and -40 C to 125 C.

The input is sampled on the top plates of a split capacitor array by a
bootstrapped switch pair. Each side of the array holds an upper segment and a
lower segment of five bits each, joined by one bridge capacitor, and every
bottom plate is switched between Vref, Vcm and ground in the Vcm-based
scheme. The first comparison decides D9 with no capacitor switched, so nine
capacitors decide D8 to D0. A 7-bit trim bank on each lower node sets the
bridge weight, and the controller finds its code at every power-up with two
searches whose harmonic mean cancels the comparator offset. A PMOS-input
StrongARM comparator with an SR latch decides at the 0.6 V input common mode.

2 Block diagram
---------------

The analog top ``sar_core`` holds the five leaf cells and the reference
decoupling. The mixed-signal top ``sar_adc`` adds the SystemVerilog
controller ``sar_ctrl``.

.. code-block:: text

   vinp ──┐                         ┌──────────── X_p ──────────────┐
          │  sar_sample             │  sar_array                     │  sar_comp
   vinn ──┤  bootstrapped  ─────────┤  upper 8,4,2,1 ─┬─ bridge ─ Y  ├── StrongARM ── SR latch ── comp_out
          │  switch pair            │  lower 16..1, cal unit       │        ▲
          └─────────────── X_n ─────┤  resets to vcm   sar_trim ─ Y │      clk, comp_en
                                    └───────▲──────────────────────┘
                                            │ bottom plates (vref, vcm, ground)
                                       sar_switch ◄── dac_hi, dac_lo
                                            ▲
   clk, rst_n, cal_en ──► sar_ctrl ─────────┴── sample, reset_lower, reset_top,
                          (d_cosim)             trim, comp_en, dout, valid,
                                                cal_done, cal_clip

3 Ports
-------

Table 1 lists the ports of ``sar_adc``. Buses are written most significant
bit first, as in the SPICE port list.

.. list-table:: Table 1. Ports of sar_adc
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V analog supply and ground
   * - vinp, vinn
     - input
     - Differential input, 0 V to 1.2 V on each pin, common mode 0.6 V
   * - vref
     - input
     - 1.2 V reference, decoupled inside by 4.06 pF of MIM
   * - vcm
     - input
     - 0.6 V common-mode reference, decoupled inside by 4.06 pF of MIM
   * - clk
     - input
     - 8 MHz clock, 16 cycles a conversion
   * - rst_n
     - input
     - Asynchronous reset, active low. Calibration starts two clock edges
       after release
   * - cal_en
     - input
     - High to run the power-up calibration. Low holds the trim at its
       power-up code 50, for test
   * - dout9 to dout0
     - output
     - Offset-binary result, 512 at zero differential input
   * - valid
     - output
     - High for one cycle when dout is updated
   * - cal_done
     - output
     - High once the trim code is set
   * - cal_clip
     - output
     - High if either trim search ended at code 0 or 127
   * - trim6 to trim0
     - output
     - Trim code in use, for test

4 Timing
--------

A conversion takes 16 cycles of the 8 MHz clock, as Table 2 shows. The
comparator evaluates while clk is low, and the controller registers the
decision and switches the next capacitor at the following rising edge.

.. list-table:: Table 2. Conversion frame
   :header-rows: 1

   * - Cycles
     - Phase
   * - 0 to 4
     - Track. sample and reset_lower high, every bottom plate at vcm.
       reset_lower falls at the falling edge of cycle 4, sample at the
       rising edge of cycle 5
   * - 5 to 14
     - Ten comparisons, D9 first with no capacitor switched
   * - 15
     - dout updated, valid high

The power-up calibration runs 14 trial frames of 16 cycles, seven for each
search, then one frame for the arithmetic. cal_done rises 240 rising edges
after the release of rst_n, and the first conversion starts 3 edges later.
Each trial resets both nodes to vcm with every bottom plate at vcm, sets the
trial code, releases the lower node and then the top plate, moves the upper
unit to vref and the 32 lower units to ground on the p side (the reverse on
the n side, and both reversed in the second search), and takes the majority
of five comparisons. The trim is t = 2ab / (a + b) - K rounded to the nearest
code, with a = K + t1 + 1/2, b = K + t2 + 1/2 and K = 173.

5 Performance
-------------

Every figure in this section is from the schematic: the leaf cells as
transistors, the array with the estimated wire loads of
spice/wires_estimated.spice, and no extraction. The converter figures come
from bench ``adc`` in ``signoff run signoff/odisar.toml`` on a clean clone of
revision dc7c0ec, unless a row says otherwise.

5.1 Whole converter
~~~~~~~~~~~~~~~~~~~

Table 3 gives the six DC inputs of bench ``adc`` after the power-up
calibration. The inputs sit at the centres of codes 96, 252, 388, 636, 772
and 928 on the transfer line that the bench measures at the corner, and each
is converted twice (both conversions gave the same code at every corner).
The inner error is taken after an endpoint gain and offset correction from
codes 96 and 928. Gain error is against the line that the bench measures,
and the full scale is plus and minus the value given.

.. list-table:: Table 3. Whole converter, bench adc
   :header-rows: 1

   * - Figure
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_125
   * - Codes for 96, 252, 388
     - 97, 253, 388
     - 96, 252, 388
     - 97, 252, 388
     - 98, 253, 388
   * - Codes for 636, 772, 928
     - 636, 771, 927
     - 636, 772, 928
     - 636, 772, 927
     - 636, 771, 926
   * - Trim code, cal_clip
     - 52, 0
     - 49, 0
     - 48, 0
     - 57, 0
   * - Full scale (V, differential)
     - 1.105
     - 1.113
     - 1.114
     - 1.096
   * - Inner error (LSB)
     - 0.38
     - 0.00
     - 0.63
     - 0.60
   * - Gain error, uncorrected (%)
     - -0.24
     - 0.00
     - -0.24
     - -0.48
   * - Gain against a full scale of Vref (%)
     - +8.3
     - +7.9
     - +7.4
     - +8.9
   * - Offset, uncorrected (LSB)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Current from vdd, vref, vcm (uA)
     - 1.80, 0.50, 0.00
     - 1.39, 0.48, 0.07
     - 1.87, 0.49, 0.04
     - 6.69, 0.46, -0.02
   * - supply_ua (uA)
     - 2.31
     - 1.95
     - 2.39
     - 7.17
   * - CPU time of the run (s)
     - 900
     - 862
     - 878
     - 906

The CPU times above were taken with the four corners and the other benches
running at once on 8 cores. Alone, the tt_1v80_27 run took 750 s of CPU
(``make tb``, same design). The gain of about 8 % against Vref comes from the
top-plate parasitic capacitance, which shrinks the DAC steps against the
sampled input. The current at ff_1v98_125 is mostly leakage and is not a row.
The comparator offset is left in the result, and the nominal devices of
these runs give it no offset.

5.2 Calibration
~~~~~~~~~~~~~~~

Each trim bit of each side is one MIM array of 2^k cells with one NMOS tie
to vcm. The cells are 1.83 um (7.8 fF), and those of bits 3 to 0 are drawn
slightly larger (1.84 to 1.96 um) to make up for the wiring of each free
plate, which does not grow with the bit. Every free plate is tied while
reset_lower is high, and an on cell stays tied. On the extracted core the
trim moves the lower segment's weight by 0.134 LSB of the 32-code step per
code at the zero, which lies at code 47.3 at tt_1v80_27 and between 45.6
and 48.6 over the corners (bench trim in the sign-off run of 048b35a,
extracted sar_array and sar_trim). Each end reaches 4 sigma of the 3.5 mV
offset budget plus 1 LSB at every corner, with the least margin (0.08 LSB)
at code 127 at ff_1v98_125. The step at the zero is 0.153 LSB at the ss
corners against a budget of 0.15 LSB, which is listed as unmet. The table
below is from the first cut, whose trim
cell was 1.65 um and whose off free plates floated. Table 4 compares the calibrated run with runs in
which the trim is held (``make tb-nocal`` and ``make tb-trim``), all at
tt_1v80_27 on the same design.

.. list-table:: Table 4. Calibration at tt_1v80_27, bench adc
   :header-rows: 1

   * - Run
     - Trim code
     - Codes for 252, 388, 636, 772
     - Inner error (LSB)
   * - Calibrated (sign-off run)
     - 52
     - 253, 388, 636, 771
     - 0.38
   * - Held at the power-up code 50 (``make tb-nocal``)
     - 50
     - 253, 388, 636, 771
     - 0.38
   * - Held at code 20 (``make tb-trim TRIM_INIT=20``)
     - 20
     - 250, 390 and 392, 632, 774 and 775
     - 3.71

The bridge was sized from the measured lower-node capacitance so that the
bridge error is near zero at code 50, so at typical the power-up code and
the calibrated code 52 give the same six codes. Held at code 20 (a bridge
error of about -4 LSB, which corners and mismatch can bring), the inner codes
move by up to 3.7 LSB, and the calibration returns them to 0.38 LSB. The
outer codes 96 and 928 do not move, as the c mod 64 = 32 placement intends.

5.3 Blocks
~~~~~~~~~~

Table 5 gives the block figures of the sign-off run and of ``signoff sim``
runs of the block benches, all from the schematic.

.. list-table:: Table 5. Block figures
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Run
   * - MSB settling to 0.25 LSB, vref through 1 kohm
     - 19.7 ns
     - ss_1v62_125
     - bench settling, sign-off run
   * - Comparator decision, 1 mV
     - 6.14 ns (1.33 ns at tt)
     - ss_1v62_m40
     - bench comparator, sign-off run
   * - Comparator input capacitance in reset
     - 18.8 to 20.5 fF
     - all four
     - bench comparator, sign-off run
   * - Comparator noise, estimate from .noise
     - 179 uV rms
     - tt_1v80_27
     - bench comparator_noise, sign-off run
   * - Comparator memory after a 0.9 V decision
     - under 0.001 mV
     - all four
     - bench comparator_memory, signoff sim
   * - Top-plate total capacitance (cx_ff)
     - 602 fF
     - tt_1v80_27
     - bench nodes, sign-off run
   * - Lower-node total capacitance with the bridge (cy_ff)
     - 1510 fF
     - tt_1v80_27
     - bench nodes, sign-off run
   * - Sampling switch at a 1.1 V pin
     - 377 to 615 ohm
     - all four
     - bench sample, signoff sim
   * - Sampling error left after a linear fit, 240 kHz, -1 dBFS
     - 0.03 to 0.06 mV differential
     - all four
     - bench sample, signoff sim
   * - Hold droop over ten comparisons
     - 0.034 mV
     - ff_1v98_125
     - bench sample, signoff sim
   * - Bridge error zero crossing, largest step between codes
     - code 52.5, 0.14 LSB
     - tt_1v80_27
     - bench trim, outside CI
   * - Bottom-plate break before make
     - 0.125 ns least
     - ff_1v98_125
     - bench switch, signoff sim
   * - MSB bottom plate settled to 0.1 %
     - 24.8 ns worst
     - ss_1v62_m40
     - bench switch, signoff sim

The rows of Table 5 come from the first cut. After the kick repair the
comparator resolves 1 mV in 8.37 ns at ss_1v62_m40 with 25.0 fF to 27.3 fF
of input, its .noise estimate is 164 uV rms at tt_1v80_27, and the
bottom-plate break before make is 0.125 ns to 0.245 ns at the four corners
(signoff sim of the block benches, schematic). The comparator offset over 20
fixed-seed mismatch samples at tt_1v80_27 has a sigma of 2.22 mV and lies
between -2.96 mV and +5.74 mV (bench comparator_offset, schematic). It is
left untrimmed in the result.

5.4 Layout
~~~~~~~~~~

The drawn core is sar_array (101.7 um by 131.5 um) and sar_trim (196.6 um
by 68.1 um, outlines of the GDS of ``make dac-layout``), drawn by layout/sar_dac.tcl with the kit's own MIM and MOS
devices. The units of both sides share one common-centroid grid of 8 columns
with a ring of dummies, the bridges and calibration units at its centre. X
and Y run on metal4 over their own units and meet nowhere but at the
bridges, where metal4 vss walls and dummies keep them apart. The bottom
plates run on metal2. Each trim bit of each side is one kit MIM array with
its tie under its own columns, and both banks hold their bits in the same
order.
``make dac-layout`` draws both cells, matches them against the schematics
with netgen, extracts their capacitance and draws doc/layout.png.

.. image:: layout.png
   :width: 600

The first extraction gave 60 fF and 62 fF of wiring on xp and xn, and 2.48 fF
of X-to-Y coupling a side at the bridge, of which 2.36 fF is the bridge's own
plate fringe (doc/notes.rst).

6 Verification status
---------------------

Table 6 lists what has been run and what has not. The list in
``signoff/pending``, which CI prints, holds every open item.

.. list-table:: Table 6. Verification status
   :header-rows: 1

   * - Item
     - Status
   * - Whole converter at the four corners, extracted array and trim bank
     - run in CI (bench adc). In the run of 048b35a every corner gave
       codes 96 and 928 exactly and an inner error of 1 LSB or less, in
       949 s to 1041 s of CPU a corner with the machine shared. Four
       decisions at ff_1v98_125 and two at ss_1v62_m40, all on residues
       under 0.13 mV, went against the residue (pending:
       odisar:spec:conversion_decisions)
   * - Drawn core
     - drawn, DRC clean and matched in CI (signoff/sar_dac.toml); settling
       21.9 ns at ss_1v62_125 on the extracted array with the other cells
       as schematics (pending: sar_dac:spec:settling)
   * - Trim reach and uniformity on the extracted core
     - met at every corner in CI (least margin 0.08 LSB at code 127 at
       ff_1v98_125, step deviation 0.17 or less). The step at the zero is
       0.153 LSB at the ss corners against 0.15 (pending:
       odisar:spec:trim_step_zero)
   * - Real-number model, DNL, SNDR, agreement with transistors
     - not built (pending: model)
   * - Controller logic bench, reset test, stock flow
     - not built (pending rows of logic and flow). The controller has its
       own Icarus test (``make test-rtl``)
   * - Planted faults
     - comparator pair at L = 1 um (fails the comparator row) and an open
       bridge tab in the layout (fails LVS) are built. The model fault and
       the logic fault are not (pending: fault-model, fault-logic)
   * - Sampling switch within vdd on every terminal pair
     - not met by up to 9.45 mV after four attempts (pending:
       sample-overstress)
   * - Comparator kick at the crossing ss, 1.98 V, -40 C
     - 1.42 mV against 1 mV (pending: kick-crossing)
   * - Block crossings outside the corners, mismatch runs of the whole
       converter
     - run outside CI and recorded in doc/notes.rst (``make crossings``,
       ``make -j3 tb-mismatch``). The crossings meet every row except the
       sampling switch's overstress (11.06 mV at ss with res and cap low)
       and the trim's step at the zero at ff, 1.98 V with res and cap high
       (0.154 LSB). The three mismatch seeds calibrated to trim 47, 47 and
       48 with inner errors of 0.65 to 1.00 LSB

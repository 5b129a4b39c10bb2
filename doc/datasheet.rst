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
       power-up code 46, for test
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

Every figure in this section names its run and its source. Unless a row says
otherwise it comes from ``.ci/run`` on a clean clone of revision 934ac07, in
which ``signoff run signoff/odisar.toml`` simulated sar_array and sar_trim
as extracted from their layouts (capacitance only) and sar_sample,
sar_switch and sar_comp as schematics. The signoff tool labels these rows
"on the schematic" because three of the five cells are still schematics.
Model figures come from the real-number model of section 6, whose
parameters that run measured at the same corner on the same netlists.

5.1 Specification
~~~~~~~~~~~~~~~~~

Table 3 gives every row of the specification with its figure.

.. list-table:: Table 3. Rows of the specification
   :header-rows: 1
   :widths: 34 10 12 14 30

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
   * - Inner codes within 2 LSB of ideal after calibration and endpoint
       correction, every corner
     - 2 LSB
     - 0 LSB
     - all four
     - bench adc, transistors, extracted array and trim bank
   * - The same at typical
     - 1 LSB
     - 0 LSB
     - tt_1v80_27
     - bench adc, as above
   * - Calibrated DNL, worst of 20 mismatch draws
     - 0.9 LSB
     - 0.41 LSB
     - ss_1v62_125
     - bench model, model
   * - SNDR after calibration, -1 dBFS at 240.1 kHz, worst draw
     - 55 dB
     - 59.7 dB
     - ff_1v98_125
     - bench model, model
   * - MSB settling to 0.25 LSB
     - 80 ns
     - 21.5 ns
     - ss_1v62_125
     - bench settling, extracted array, other cells schematic
   * - Comparator decision at 1 mV overdrive
     - 20 ns
     - 8.37 ns
     - ss_1v62_m40
     - bench comparator, schematic
   * - Analog plus reference current at 500 kS/s
     - 16 uA
     - 2.93 uA
     - tt_1v80_27
     - bench adc, transistors
   * - Model against transistors on the six codes
     - 1 LSB
     - 0 LSB (0 at every corner)
     - tt_1v80_27
     - bench adc, model and transistors
   * - Stretch: SNDR
     - 58 dB
     - 59.7 dB
     - ff_1v98_125
     - bench model, model
   * - Stretch: uncalibrated DNL, trim at its power-up code 46
     - 0.9 LSB
     - 0.53 LSB
     - ss_1v62_125
     - bench model, model
   * - Controller bench failures, reset unknowns
     - 0, 0
     - 0, 0
     - none bears
     - bench logic, model and RTL
   * - Routing violations, setup and hold slack at slow and fast, 5 % derate
     - 0, 0 ns
     - 0, setup 4.64 and 4.92 ns, hold 0.504
       and 0.113 ns
     - slow, fast
     - bench flow, routed layout

Every row of the specification is met, the stretch rows too. The
uncalibrated DNL is met because the power-up code 46 lies within 2.2 codes
of the zero of the bridge error (43.8 to 47.1 over the corners). The
design's own rows are in section 9, with those still unmet.

5.2 Whole converter
~~~~~~~~~~~~~~~~~~~

Table 4 gives bench ``adc`` at the four corners: start-up calibration, then
six DC inputs at the centres of codes 96, 252, 388, 636, 772 and 928 on the
transfer line that the bench measures at the corner, each converted twice.
The inner error is taken after an endpoint gain and offset correction from
codes 96 and 928. The model rows are the real-number model on the same
inputs with nominal devices and no noise.

.. list-table:: Table 4. Whole converter on transistors, bench adc
   :header-rows: 1

   * - Figure
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_125
   * - Codes for 96, 252, 388
     - 96, 252, 388
     - 96, 252, 388
     - 96, 252, 388
     - 96, 252, 388
   * - Codes for 636, 772, 928
     - 636, 772, 928
     - 636, 772, 928
     - 636, 772, 928
     - 636, 772, 928
   * - Trim code, cal_clip
     - 45, 0
     - 44, 0
     - 44, 0
     - 47, 0
   * - Inner error after endpoint correction (LSB)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Full scale, differential (V)
     - +/- 1.037
     - +/- 1.049
     - +/- 1.051
     - +/- 1.022
   * - Gain against a full scale of Vref (%)
     - +15.8
     - +14.4
     - +14.2
     - +17.4
   * - Wrong decisions of 120
     - 0
     - 0
     - 0
     - 0
   * - State-dependent kick (mV)
     - 0.22
     - 0.43
     - 0.41
     - 0.89
   * - Model codes on the same inputs
     - 96 252 388 636 772 928
     - 96 252 388 636 772 928
     - 96 252 388 636 772 928
     - 96 252 388 636 772 928
   * - Model trim, largest code difference (LSB)
     - 46, 0
     - 44, 0
     - 44, 0
     - 47, 0
   * - Largest residue difference, model against transistors (LSB)
     - 0.193
     - 0.104
     - 0.071
     - 0.115
   * - The same with the model's trim held at the transistors' code (LSB)
     - 0.087
     - 0.104
     - 0.071
     - 0.115

Both conversions of every input gave the same code. A wrong decision is one
that went against the sign of the residue on the top plates before the
evaluation, and the kick is the largest state-dependent disturbance of the
top plates while a decision forms (design review finding 13).

The model gives the transistors' code for every input at every corner. Its
residue before each decision lies within 0.071 to 0.115 LSB of the
transistors' at the ss and ff corners. At tt_1v80_27 the zero of the
bridge error lies at code 45.5, the model calibrates to 46 and the
transistors, whose trials carry the comparator's kick, to 45, so the
residues differ by up to 0.193 LSB, and by 0.087 LSB with the model's trim
held at 45. The own row of 0.1 LSB is therefore missed and listed
(section 9).

5.3 Gain, offset and current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The converter is not trimmed for gain or offset, and both are reported
uncorrected. Against an ideal full scale of plus and minus Vref, the gain is
15.8 % high at tt_1v80_27 (bench adc, transistors). Its source is the
top-plate parasitic capacitance: the full scale is 2.4 V x C_9 / C_X with
C_9 the MSB's coupling to X (291 fF at tt_1v80_27, MIM and wiring) and C_X
the whole top plate (677 fF in bench model's transistor run), so the 77 fF
of comparator input, switch junctions, sheet and strap capacitance on X,
with the 55 fF of the bridge, shrink every DAC step against the sampled
input. The Vref source adds little: its 1 kohm carries 0.66 uA on average,
a 0.7 mV drop (0.06 %), and the MSB step's dip in the 4.06 pF decoupling
recovers well before the decision (section 5.8). Table 9 gives the full
scale at every corner. The model's ramps give gain and offset
before and after the trim in Table 7: the trim moves the gain by under
0.1 % because it changes only the lower segment's weight. Offset is the
comparator's, a few LSB in each draw, and the nominal transistor runs give
none.

Table 5 splits the current of bench adc by source, averaged
over the last ten conversions.

.. list-table:: Table 5. Current at 500 kS/s, bench adc, transistors
   :header-rows: 1

   * - Source
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_125
   * - vdd (uA)
     - 2.26
     - 1.81
     - 2.33
     - 7.70
   * - vref (uA)
     - 0.66
     - 0.68
     - 0.69
     - 0.61
   * - vcm, net (uA)
     - -0.01
     - 0.02
     - -0.00
     - -0.03
   * - supply_ua, vdd + vref + abs(vcm) (uA)
     - 2.93
     - 2.51
     - 3.01
     - 8.35

At ff_1v98_125 most of the vdd current is leakage.

5.4 Calibration
~~~~~~~~~~~~~~~

Each trim bit of each side is one MIM array of 2^k cells with one NMOS tie
to vcm. The cells are 1.84 um (7.9 fF), and those of bits 3 to 0 are drawn
at 1.85 to 1.97 um to make up for each free plate's fixed wiring. On the
extracted core the bridge error D follows the hyperbola
D = 32 - 32 (K + zero) / (K + code) with K = 173. The power-up code is the
zero at tt_1v80_27 rounded, 46, and Table 6 gives bench ``trim`` at the
four corners.

.. list-table:: Table 6. Trim bank on the extracted core, bench trim
   :header-rows: 1

   * - Figure
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_125
   * - Zero of the bridge error (code)
     - 45.5
     - 43.9
     - 43.8
     - 47.1
   * - D at codes 0 and 127 (LSB)
     - -8.42, +8.65
     - -8.66, +9.17
     - -8.63, +9.17
     - -8.12, +8.14
   * - Reach margins at codes 0 and 127 (LSB)
     - 0.486, 0.716
     - 0.816, 1.325
     - 0.791, 1.336
     - 0.070, 0.093
   * - Step at the zero (LSB, limit 0.15)
     - 0.146
     - 0.142
     - 0.141
     - 0.133
   * - Largest step departure, codes 40 to 72 (steps)
     - 0.09
     - 0.13
     - 0.13
     - 0.16
   * - Free plates, lowest and highest (V)
     - 0.083, 1.055
     - 0.081, 1.076
     - 0.081, 1.064
     - 0.085, 1.034

Reach margins are the bridge error at codes 0 and 127 beyond 4 sigma of the
3.5 mV offset budget plus 1 LSB. The budget is the larger offset term,
because 1.1 times the 200-sample sigma of section 5.6 is 3.46 mV. The
calibration search is shown below for draw 3 at tt_1v80_27 (``make model
SEED=3``, model). The first search walks down to the last code whose
bridge error lies below minus the offset, the second to the last code above
it, and the harmonic mean of their mid-points lands on the zero.

.. image:: calibration.png
   :width: 600

With the offset forced to the mean of the mismatch run plus and minus
4 sigma, the model's searches stay inside the codes and the harmonic mean
with the controller's fixed K leaves a residue against the true hyperbola
of at most 0.047 LSB (Table 7, nominal capacitors, noise on).

5.5 Linearity and SNDR
~~~~~~~~~~~~~~~~~~~~~~

Table 7 gives bench ``model`` at the four corners. Each figure is the worst
of the 20 draws, each with its own capacitor mismatch and comparator offset.

.. list-table:: Table 7. Model over 20 mismatch draws, bench model
   :header-rows: 1

   * - Figure
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_125
   * - Calibrated DNL (LSB, limit 0.9)
     - 0.31
     - 0.28
     - 0.41
     - 0.28
   * - Calibrated INL (LSB)
     - 0.37
     - 0.41
     - 0.56
     - 0.41
   * - SNDR, worst draw (dB, limit 55)
     - 60.1
     - 60.2
     - 59.7
     - 59.7
   * - SNDR, best draw (dB)
     - 60.5
     - 60.7
     - 60.3
     - 60.3
   * - Uncalibrated DNL, trim at 46 (LSB)
     - 0.28
     - 0.50
     - 0.53
     - 0.38
   * - Calibration residue, worst draw with noise (LSB)
     - 0.114
     - 0.123
     - 0.179
     - 0.117
   * - Trim codes of the 20 draws
     - 45 to 46
     - 43 to 44
     - 43 to 45
     - 46 to 47
   * - Offset plus 4 sigma: offset (mV), t1, t2, trim
     - 9.619, 84, 17, 46
     - 9.314, 78, 18, 44
     - 9.252, 78, 18, 44
     - 9.540, 88, 16, 47
   * - Offset minus 4 sigma: offset (mV), t1, t2, trim
     - -8.619, 19, 79, 45
     - -8.214, 20, 73, 44
     - -8.452, 20, 74, 44
     - -8.840, 18, 85, 47
   * - Residue of the forced runs against the hyperbola (LSB)
     - 0.083
     - 0.000
     - 0.012
     - 0.034
   * - Gain error against Vref before and after the trim (%)
     - 16.03 to 16.07, 16.00 to 16.07
     - 14.58 to 14.61, 14.49 to 14.55
     - 14.42 to 14.45, 14.32 to 14.41
     - 17.82 to 17.87, 17.83 to 17.92
   * - Offset before and after the trim (LSB)
     - -2.3 to 2.6, -2.3 to 2.6
     - -2.1 to 2.5, -2.1 to 2.6
     - -2.3 to 2.4, -2.3 to 2.4
     - -2.4 to 2.6, -2.5 to 2.5
   * - Calibrated DNL at 2.8 %·um (LSB, sensitivity)
     - 1.00
     - 1.00
     - 1.07
     - 1.00
   * - Comparator offset, mean and sigma of 20 draws (mV)
     - 0.50, 2.28
     - 0.55, 2.19
     - 0.40, 2.21
     - 0.35, 2.30
   * - Comparator noise, .noise estimate (uV rms)
     - 164
     - 125
     - 210
     - 226
   * - C_X, C_Y at code 0, C_B (fF), mean of the sides
     - 677, 1387, 54.8
     - 774, 1583, 62.8
     - 773, 1584, 62.8
     - 590, 1209, 47.3

DNL at the older 2.8 %·um coefficient is a sensitivity and gates nothing;
at that coefficient some draws miss a code. The worst calibration residue
with noise, 0.179 LSB at ss_1v62_125, lies above the design's own
calibration budget of 0.15 LSB (not a row of the specification): the trim
step there is 0.14 LSB, and comparator noise of 210 uV flips the majority
of a trial whose margin is under about a third of a step. The forced-offset
runs, which hold the same noise with nominal capacitors, stay within
0.09 LSB.

Each unit carries about 1.95 fF of extracted wiring between its bottom
plate and its top node. Because every unit of a segment has the same strap,
vias and neighbours (section 5.9), the wiring differs by a few hundredths of
a femtofarad between bits, and Table 8 gives the effective weights that
bench ``model`` computes from the extraction's couplings with X and Y
floating, each upper bit against bit 6 at the calibrated lower node, and
the systematic width error of the code below each multiple of 64 that they
give (below 64, 192 and every other odd multiple of 64 it is the lower
segment's and lies under 0.01 LSB).

.. list-table:: Table 8. Effective upper weights, extracted array, bench model
   :header-rows: 1

   * - Figure
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_125
   * - Bit 9 against bit 6 (LSB, nominal 256)
     - -0.037
     - -0.032
     - -0.032
     - -0.043
   * - Bit 8 against bit 6 (LSB, nominal 128)
     - +0.001
     - +0.001
     - +0.001
     - +0.001
   * - Bit 7 against bit 6 (LSB, nominal 64)
     - +0.009
     - +0.007
     - +0.007
     - +0.010
   * - Systematic width error below code 128 (LSB)
     - +0.011
     - +0.010
     - +0.010
     - +0.013
   * - Systematic width error below code 256 (LSB)
     - -0.006
     - -0.005
     - -0.005
     - -0.006
   * - Systematic width error below code 512 (LSB)
     - -0.044
     - -0.038
     - -0.038
     - -0.051
   * - Systematic width error below code 768 (LSB)
     - -0.006
     - -0.005
     - -0.005
     - -0.006
   * - Largest over every multiple of 64 (LSB, limit 0.25)
     - 0.044
     - 0.038
     - 0.038
     - 0.051

Table 9 gives the full scale at each corner. Bench adc measures it on the
transistors, and bench model compares the step that its parameters give
with the transistors' MSB step in its own node run.

.. list-table:: Table 9. Full scale by corner
   :header-rows: 1

   * - Figure
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_125
   * - Transistors, bench adc (V, differential)
     - +/- 1.0367
     - +/- 1.0494
     - +/- 1.0505
     - +/- 1.0218
   * - Transistors, MSB step of the node run at trim code 0 (V)
     - +/- 1.03472
     - +/- 1.04841
     - +/- 1.05003
     - +/- 1.01849
   * - Model parameters, the same step (V)
     - +/- 1.03474
     - +/- 1.04842
     - +/- 1.05004
     - +/- 1.01851
   * - Largest difference over codes 0 and 127 (%, limit 0.05)
     - 0.0016
     - 0.0013
     - 0.0007
     - 0.0012

The plots below are draw 3 at tt_1v80_27 (``make plots``, which runs ``make
model SEED=3`` on the layout of revision 934ac07, model).

.. image:: dnl_inl.png
   :width: 600

.. image:: spectrum.png
   :width: 600

5.6 Comparator
~~~~~~~~~~~~~~

The comparator resolves 1 mV in 8.37 ns at ss_1v62_m40 with 27.3
fF of input or less (bench comparator, schematic). Its offset is left in
the result untrimmed. Table 10 gives the offset of the schematic sar_comp
under the kit's mismatch at tt_1v80_27.

.. list-table:: Table 10. Comparator offset at tt_1v80_27, schematic
   :header-rows: 1

   * - Run
     - Samples
     - Sigma (mV)
     - Mean (mV)
     - Largest magnitude (mV)
   * - ``make offset-200``, seeds 1 to 200, revision 0b4f7eb
     - 200
     - 3.15
     - -0.31
     - 9.75 (seed 69)
   * - The same run in ten groups of 20 seeds
     - 20 each
     - 2.47 to 3.98
     - -1.40 to +0.88
     -
   * - Bench comparator_offset, CI run of 934ac07
     - 20
     - 2.22
     - not printed
     - 5.74

The 200-sample sigma of 3.15 mV lies within the 3.5 mV design budget, and
its 95 % upper bound (1.1 sigma, 3.46 mV) does too, so the budget remains
the offset term of the trim reach (section 5.4). Twenty samples fix sigma
only to about 16 %, which the spread of the ten groups shows. The 200-sample
run uses the model's offset deck, whose fine staircase steps by 0.5 mV, so
each sample lies within 0.25 mV of its switching point. The model's own
runs of 20 draws in the CI run give sigma 2.19 to 2.30 mV over the four
corners, and each model draw takes its offset from that sigma.

The noise is an estimate from .noise, since ngspice has no periodic noise
analysis and its devices are silent in transient: 164 uV rms at
tt_1v80_27 (bench comparator_noise), and 125 (ss_1v62_m40) to 226
(ff_1v98_125) uV at the other corners (bench model, the same deck). The
memory left by an evaluation after a 0.9 V input is 0.00025 mV or less.

5.7 Blocks
~~~~~~~~~~

Table 11 gives the block figures of the same run. The sampling switch and
the bottom-plate switches are given in section 5.10.

.. list-table:: Table 11. Block figures
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Source
   * - MSB settling to 0.25 LSB, vref through 1 kohm, both senses
     - 21.5 ns (vref dips 40 mV)
     - ss_1v62_125
     - bench settling, extracted array
   * - Comparator decision, 1 mV
     - 8.37 ns (2.08 ns at tt_1v80_27)
     - ss_1v62_m40
     - bench comparator, schematic
   * - Comparator input capacitance in reset
     - 23.1 to 27.3 fF
     - all four
     - bench comparator, schematic
   * - Comparator memory after a 0.9 V decision
     - 0.00025 mV or less
     - all four
     - bench comparator_memory, schematic
   * - Top-plate and lower-node totals, trim at code 50, mean of the sides
     - 677.2 fF and 1786.0 fF (p side 678.8 fF and 1786.7 fF, n side
       675.6 fF and 1785.3 fF)
     - tt_1v80_27
     - bench nodes, the model's node run, extracted array and trim

5.8 MSB settling
~~~~~~~~~~~~~~~~

The differential top plate after an MSB step in both senses settles to
0.25 LSB in 21.5 ns at ss_1v62_125 (bench settling, extracted array with
the other cells as schematics). The plot comes from ``make plots``, which
runs the same bench by ``signoff sim`` on the layout of the CI run.

.. image:: settling.png
   :width: 600

5.9 Layout
~~~~~~~~~~

The drawn core is sar_array and sar_trim, drawn by layout/sar_dac.tcl with
the kit's own MIM and MOS devices. The units of both sides share one
common-centroid grid of 8 columns and 15 rows inside a ring of dummies. Each
column carries one node, the p side in columns 0, 1, 6 and 7 and the n side
in columns 2 to 5, on a metal5 strap that runs over the whole grid, and
every unit rises to its strap by one via4 at its centre. A vss metal4 sheet
covers the grid with the same window around every unit's top pad and
bottom-plate strip, and is cut under each strap, so that every unit of a
segment carries the same strap, vias and neighbours. The upper units stand
above three middle rows and the lower units below them. The bridges and
calibration units sit in the middle row between dummies, with a row of
dummies above and below, and bit 6 stands inside the upper band. The bottom
plates run on metal2 to buses on both sides. Each trim bit of each side is
one kit MIM array with its tie under its own columns. ``make dac-layout``
draws both cells, matches them against the schematics with netgen, extracts
their capacitance and draws the plot below. DRC, LVS and extraction pass in
``signoff run signoff/sar_dac.toml``, and its planted fault (the via4 that
lands each bridge's X run left out) fails LVS.

.. image:: layout.png
   :width: 600

5.10 Sampling switch and bottom-plate switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench ``sample`` holds a 240.1 kHz sine of 0.97 V differential amplitude on
the bootstrapped pair with its top-plate loads, and bench ``switch`` steps
every bit of the bottom-plate switch bank through the hi and lo states with
vref and vcm through 1 kohm. Their figures come from rows of the project's
own configuration that CI runs at every corner, and Table 12 gives those of
the CI run of 934ac07. Both cells are schematics, since neither is drawn.

An LSB is taken as 2 mV for these rows, the smallest full scale that bench
adc measures (2.04 V differential at ff_1v98_125) divided by 1024 and
rounded.

.. list-table:: Table 12. Sampling switch and bottom-plate switches (schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_125
   * - Bootstrap terminal pair beyond vdd (mV)
     - 0
     - 7.58
     - 9.45
     - 8.50
     - 6.46
   * - Phase-driver net beyond the rails (mV)
     - 0
     - 24.84
     - 18.65
     - 16.93
     - 28.14
   * - Differential error after the fit, eight holds near the peaks (mV)
     - 0.3
     - 0.031
     - 0.040
     - 0.031
     - 0.027
   * - Hold droop over ten comparisons (mV)
     - 1
     - 0.0011
     - 0.0049
     - 0.050
     - 0.034
   * - Supply of the switch pair (uA)
     - 2 at tt_1v80_27
     - 0.446
     - 0.363
     - 0.472
     - 0.887
   * - Held error of a pin, differential (mV)
     - none
     - 10.54, 2.89
     - 7.69, 2.05
     - 6.88, 1.46
     - 13.42, 4.15
   * - Pedestal (mV), gain error (%), aperture (ns)
     - none
     - -7.58, -0.30, 0.88
     - -5.46, -0.21, 1.98
     - -5.23, -0.15, 1.49
     - -9.13, -0.43, 0.54
   * - Switch at a 1.1 V and a 0.1 V pin (ohm)
     - none
     - 377, 332
     - 407, 334
     - 616, 513
     - 383, 354
   * - Break before make (ns)
     - at least 0
     - 0.162
     - 0.232
     - 0.245
     - 0.125
   * - Bit-9 bottom plates settled to 0.1 % (ns)
     - 40
     - 22.2
     - 25.8
     - 25.7
     - 19.7
   * - Bit-5 bottom plates settled to 0.1 % (ns)
     - 40
     - 29.1
     - 34.6
     - 33.6
     - 25.3
   * - Return of bit 9 to vcm (ns)
     - none
     - 28.6
     - 33.3
     - 32.4
     - 26.8
   * - Supply of the switch bank drivers (uA)
     - 2 at tt_1v80_27
     - 0.413
     - 0.348
     - 0.441
     - 2.435
   * - Vref and vcm current (uA)
     - none
     - 0.598, -0.011
     - 0.666, -0.008
     - 0.689, -0.015
     - 0.542, -0.014

The two stress rows hold every terminal pair of a bootstrap device, and
every phase-driver net of the bootstrap, within the supply. Neither is met
at any corner. The bootstrap pair is beyond vdd by up to 9.45 mV after
four recorded attempts at a repair (doc/notes.rst), and a driver net
leaves the rails by up to 28.1 mV. Both rows are listed as pending. The
bottom-plate switch bank also leaves vdd across some pairs (up to 28.8 mV at
tt_1v80_27 in a copy of its deck with the nodes written out), but bench
``switch`` prints no stress figure, so no row judges it yet (pending row
switch-overstress).

The raw held errors hold the pedestal, a gain error and a fixed aperture
delay (mostly the 1 kohm source into the 0.6 pF plate). These move only
the full scale and the phase, which the converter measures, and the model
takes them from the same bench at each corner, so they have no row. The
track error row judges what is left after the three are fitted out
against the 0.15 LSB rms that the SNDR budget gives the distortion of the
switch and the reference and the mismatch INL together, taken as a peak.
The bench's eight holds (conversions 1 to 8, each about 173 degrees of
the sine after the one before) lie between 0.64 and 1.0 of the
amplitude, as its hold instants and sine phase give by arithmetic. Near
the sine's peaks the gain term of the fit absorbs the switch's odd-order
error, so the row leaves out that error, which is larger over the whole
input range.
The droop row holds the held difference to 0.5 LSB over the ten
comparisons for inputs to 0.91 to 0.94 of full scale.

The settling rows hold each step to the 40 ns that the design's budget
gives the array and its switches. The 0.1 % band of bench ``switch`` is
about 0.25 LSB of top plate for bit 9 and about 0.02 LSB for bit 5, whose
plates are held to the same time. Settling is paced by the recovery of
vref through its 1 kohm and 4 pF more than by the switches (doc/notes.rst).
The current rows are judged at tt_1v80_27, where the budget is stated. At
ff_1v98_125 the driver bank draws 2.44 uA, above that typical budget.

6 Real-number model
-------------------

The model (model/sar_analog.sv) is a real-number SystemVerilog description of
the sampling switch pair, the split array and the comparator around the same
rtl/sar_ctrl.sv, built with Verilator (``make model-bin``). Each side has a
top plate X and a lower node Y joined by the bridge C_B. While a node floats,
its charge is held:

.. code-block:: text

   Q_X = C_X X - C_B Y - sum_j c_Xj V_j
   Q_Y = C_Y(t) Y - C_B X - sum_j c_Yj V_j

where V_j is the bottom plate of bit j (vref, vcm or ground from dac_hi and
dac_lo), c_Xj and c_Yj are the couplings of that plate to the node, and C_Y(t)
grows with each trim bit that is on. A node is frozen at its release (Y when
reset_lower falls, X when sample or reset_top falls), and the two balances
give X and Y after every move of a bottom plate. At the release of the
sampling switch each pin holds

.. code-block:: text

   x_held = x + p0 + p1 x + p2 x^2 - (l0 + l1 x + l2 x^2) s

for a pin at x volts moving at s volts per microsecond, and the held
difference drifts by d0 + d1 (x_p - x_n) over the ten comparisons. The
comparator decides the sign of X_p - X_n - V_os + n at each falling clock
edge with comp_en high, where n is Gaussian with the noise of the .noise
estimate.

Every parameter is taken at the corner of the run, by bench ``model``
itself (benches share no results):

.. list-table:: Table 13. Sources of the model's parameters
   :header-rows: 1

   * - Parameter
     - Source
   * - c_Xj, c_Yj, bridge MIM, trim bit ratios
     - the netlist that signoff hands the bench (the extraction of sar_array
       and sar_trim): every MIM unit, scaled to the unit capacitance measured
       at the corner, plus the wiring capacitors between the plate and the
       node
   * - C_X, C_Y at codes 0 and 127, C_B, each side its own
     - a transistor run of sar_core at the corner with the comparator in
       reset: an MSB step and a 16-unit lower step at each code, whose
       charges come from the couplings above, solved for the two totals and
       the bridge of each side by least squares (on the redrawn array the
       p top plate carries 3.2 fF more than the n plate at tt_1v80_27)
   * - V_os
     - 20 mismatch draws of sar_comp (seeds 1 to 20), each a staircase of
       4 mV steps then 0.5 mV steps; each model draw takes the mean plus a
       Gaussian draw with their sigma
   * - noise
     - the deck of bench comparator_noise at the corner (.noise estimate)
   * - p0 to p2, l0 to l2, d0, d1
     - twelve holds of a -1 dBFS, 240.1 kHz sine on sar_sample, each top
       plate loaded by a MIM of the node run's X total, 7/12 of a sine
       period apart, fitted by least squares
   * - capacitor mismatch
     - the kit's 0.47 %·um / sqrt(area) for each MIM unit, one draw a unit,
       and the older model file's 2.8 %·um as a sensitivity

Each of the 20 draws (seeds 1 to 20) calibrates, then converts a ramp of
32 hits a code from -1.03 to +1.03 of the model's full scale, a ramp with the
trim held at its power-up code (cal_en low), and a coherent record of 4096
conversions of a 240.1 kHz (1967/4096 of 500 kS/s) sine at -1 dBFS of the full
scale that the calibrated ramp measures. DNL and INL come from the code
density of the ramps (meas/linearity.tcl), SNDR from a three-parameter sine
fit (meas/sinefit.tcl). Two further calibrations with nominal capacitors run
with the offset forced to the mean plus and minus 4 sigma. ``make model
SEED=3`` runs one draw at CORNER by hand.

Bench model also prints the full scale that its parameter file gives at
trim codes 0 and 127 beside the transistors' full scale from the MSB step
of its own node run, and the larger difference (fullscale_error_pct, an
own row at 0.05 %). Bench adc holds the model to the transistors decision
by decision: the model writes its differential top plate before each of
the 120 decisions of the twelve conversions, and the bench prints the
largest difference from the transistors' residue (residue_difference_lsb,
an own row at 0.1 LSB), the same with the model's trim held at the
transistors' code (residue_difference_held_lsb), and the code difference
(model_error_lsb, held to 1 LSB at typical by the specification and to 0
at every corner by an own row).

7 Controller
------------

7.1 Logic bench and reset test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench ``logic`` checks sar_ctrl against the real-number model with the
nominal parameters of tests/cases/logic_nominal.params. Every conversion,
decision, trial, search result, trim, cal_done and cal_clip is compared with
the model's own successive approximation and trial voltages, and every frame
with its timing (sample, reset_lower on both edges, comp_en, valid, one
capacitor per decision, no overlap of dac_hi and dac_lo, trim changed only
while reset_lower is high). Its 30 cases cover DC inputs over the full scale
and beyond it, inputs a quarter LSB either side of every 32-code boundary,
offsets that give unequal search results in both orders, both searches
clipped and each search clipped alone, eight set pairs of search results,
cal_en low, reset during a calibration trial and during a conversion, and
eight noise-on seeds whose votes split two to three. An Icarus test of
sar_ctrl alone starts from unknown outputs and counts every output bit
that is unknown after reset. Both benches are compiled afresh in each run.

.. list-table:: Table 14. Controller benches (model and RTL)
   :header-rows: 1

   * - Figure
     - Value
   * - Checks of the logic bench, failures
     - 864, 0
   * - Output bits unknown at power-on, of 88
     - 86
   * - Points checked after reset, unknown output bits
     - 1208, 0
   * - CPU time of both benches
     - 29 s (almost all of it the Verilator build)
   * - Failures with the planted majority of two votes of five
     - 35

The checks, failures and unknowns are from bench logic in the CI run of
934ac07 (model and RTL), which took 21 s of CPU, with the power-up code 46;
the fault's count is from
``signoff run`` of that fault on the branch that brought the bench
(3c3ef27) and was caught again in the CI run.

7.2 Stock flow
~~~~~~~~~~~~~~

``make flow`` synthesises sar_ctrl from rtl/sar_ctrl.sv through the slang
front end of the stock OpenROAD flow on sky130_fd_sc_hd and routes it. The
clock is the real 8 MHz clock with 0.1 ns uncertainty and a 5 % derate.
comp_out arrives at most 20 ns after the falling edge, dac_hi and dac_lo must
settle 40 ns before the falling edge, comp_en 5 ns before it, and the other
outputs 25 ns before the next rising edge. Bench ``flow`` extracts the
routed layout with the kit's maximum and minimum RC rules and times each
library alone in OpenSTA: ss at 1.60 V at 100 C and -40 C with maximum RC for
the slow corner, ff at 1.95 V at -40 C and 100 C with minimum RC for the fast
corner (the kit has no 125 C view, so these are its nearest views).

.. list-table:: Table 15. Stock flow of sar_ctrl (routed layout)
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, area, utilisation
     - 1069, 11167 um2, 47 %
   * - Violations after detailed routing
     - 0
   * - Setup slack, slow and fast
     - 4.64 ns and 4.92 ns, both on the 5 ns bound of the reset input
       (19.6 ns on the worst clocked path, dac_lo to its settling budget)
   * - Hold slack, slow and fast
     - 0.504 ns and 0.113 ns
   * - Wall and CPU time on 8 shared cores
     - 303 s and 348 s

The figures are from bench flow in the CI run of 934ac07 (routed layout),
with the power-up code 46.

8 CPU time and run time
-----------------------

Table 16 gives the CPU time of the longest benches in the CI run of 934ac07,
with the corners, the other benches and the tests sharing 8 cores.

.. list-table:: Table 16. CPU time a corner
   :header-rows: 1

   * - Bench
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_125
   * - adc
     - 785 s
     - 763 s
     - 784 s
     - 751 s
   * - model
     - 160 s
     - 163 s
     - 158 s
     - 134 s

Bench adc's time includes the model's agreement runs. Both its decks use
KLU, which cut it from 1186 to 1288 s a corner in the CI run of 82c365e on
the earlier array. The whole CI run took 26.9 minutes of wall time on 8
cores, in these phases:

.. list-table:: Table 17. Phases of the CI run of 934ac07
   :header-rows: 1

   * - Phase
     - Ends after
   * - Clean build of netlists, controller, model and both drawn cells
     - 23 s
   * - ``make -j3 test``, beside the converter's sign-off
     - 347 s
   * - ``signoff run signoff/odisar.toml`` (rows 1176 s, faults 315 s)
     - 1515 s
   * - ``signoff run signoff/sar_dac.toml``
     - 1614 s

9 Verification status
---------------------

Table 18 lists what has been run and what has not. The list in
``signoff/pending``, which CI prints, holds every open item.

.. list-table:: Table 18. Verification status
   :header-rows: 1

   * - Item
     - Status
   * - Whole converter at the four corners, extracted array and trim bank
     - run in CI (bench adc): all six codes exact at every corner, inner
       error 0 LSB, no wrong decision of 120 at any corner, kick 0.22 to
       0.89 mV
   * - Drawn core
     - drawn, DRC clean and matched in CI (signoff/sar_dac.toml). Settling
       is judged on the extracted array with sar_sample, sar_switch and
       sar_comp as schematics, because they have no layout (pending:
       sar_dac:spec:settling). The 4.06 pF decoupling lies in no cell
       (pending: decap-cell), and sar_comp has no layout, so its locked
       limits are included by no configuration (pending:
       comparator-layout)
   * - Upper weights of the drawn array
     - run in CI (bench model): the largest systematic transition is
       0.038 to 0.051 LSB against 0.25 at every corner (Table 8)
   * - Real-number model, DNL, INL, SNDR, agreement with transistors
     - run in CI at every corner (bench model, bench adc); every binding
       row, the stretch rows and the design's own rows on DNL (0.5 LSB),
       INL (0.6 LSB) and SNDR (58 dB) are met. The model gives the
       transistors' code for every input at every corner, and its full
       scale lies within 0.0016 % of theirs. Its residue before each
       decision lies 0.193 LSB from theirs at tt_1v80_27, where it
       calibrates one code higher, against 0.1 (pending: model_residues)
   * - Controller logic bench, reset test, stock flow
     - run in CI (benches logic and flow) with the power-up code 46; every
       row met
   * - Planted faults
     - four in CI: comparator pair at L = 1 um (comparator row), bootstrap
       bottom plate on ground (sndr row through the model), the bridge's
       via4 landing left out in the layout (LVS), majority of two votes
       (logic bench)
   * - Known-answer tests of the measurements
     - ``make test`` in CI, for every bench's own measurement, the model's
       DNL, INL, sine fit and records, the bit weights and transitions,
       the agreement figures and the offset spread
   * - Sampling switch and bottom-plate switches
     - run in CI at every corner through their own rows (section 5.10,
       schematic). Droop, break before make, settling and current are
       met. The track error is met on the eight holds near the sine's
       peaks, not over the input range. A bootstrap terminal pair is
       beyond vdd by up to 9.45 mV after four attempts (pending:
       odisar:spec:sample_overstress). A phase-driver net overshoots the
       rails by up to 28.1 mV, which is printed and held by no row. The
       switch bank's own stress has no figure yet (pending:
       switch-overstress)
   * - Decision figure
     - each decision is judged against the residue before its evaluation
       without the comparator's systematic offset, and small residues are
       not run again at a tight tolerance (pending: decision-figure)
   * - Comparator kick at the crossing ss, 1.98 V, -40 C
     - 1.28 mV against 1 mV, with every decision following its residue and
       the six codes exact (signoff sim of bench adc on revision 14c2c22,
       extracted array and trim; pending: kick-crossing)
   * - Block crossings outside the corners, mismatch runs of the whole
       converter
     - bench trim was run at the three crossings on the redrawn array
       (doc/notes.rst): code 0 is 0.124 LSB short of its reach at ss,
       1.62 V, -40 C with res and cap low, and the step at the zero reads
       0.160 LSB at ff, 1.98 V, 125 C with res and cap high (pending:
       trim-crossing). The other blocks' crossings and the mismatch runs
       of the whole converter (``make crossings``, ``make -j3
       tb-mismatch``) were not repeated on the redrawn array
   * - Bench nodes
     - takes the model's node run, so that bench nodes and bench model
       print one figure for each node (677.2 fF on X and 1786.0 fF on Y at
       code 50, tt_1v80_27, CI run of 934ac07). Its stretch rows (612 fF
       and 1530 fF) are missed
   * - Comparator offset over 200 mismatch samples
     - run outside CI (``make offset-200`` on revision 0b4f7eb, tt_1v80_27,
       schematic): sigma 3.15 mV, 1.1 sigma 3.46 mV, below the 3.5 mV
       budget that the reach rows of bench trim use. CI keeps its 20
       samples
   * - Comparator noise
     - an estimate from .noise only; no transient noise run exists in
       ngspice

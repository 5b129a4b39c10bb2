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
code, with a = K + t1 + 1/2, b = K + t2 + 1/2 and K = 184.

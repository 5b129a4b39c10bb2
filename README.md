# odisar

odisar is a 10-bit, 500 kS/s fully differential SAR ADC on SKY130, built as
product IP for the housekeeping channel of a power-management chip. Its DAC is
a split capacitor array of two 5-bit binary segments joined by one bridge
capacitor, switched in the Vcm-based scheme, with a bootstrapped top-plate
sampling switch, a PMOS-input StrongARM comparator and a SystemVerilog
controller. At every power-up the controller trims the bridge weight with a
7-bit capacitor bank on the lower node. The datasheet is doc/datasheet.rst.

## Block diagram

```
 vinp, vinn ─► sar_sample ─► X_p, X_n ─► sar_comp ─► comp_out ─┐
                               │                                │
                 sar_array: upper 8,4,2,1 ── bridge ── Y_p, Y_n ◄── sar_trim
                               ▲                                │
                 sar_switch (vref, vcm, ground)                 │
                               ▲                                ▼
 clk, rst_n, cal_en ─────────► sar_ctrl (SystemVerilog, d_cosim in ngspice)
                               └─► dout, valid, cal_done, cal_clip, trim
```

## Results

RESULTS_TABLE

## Set-up

The tools are those of the machine image: xschem, ngspice 45 with d_cosim and
Icarus Verilog, Verilator, Yosys, the SKY130 kit under `$PDK_ROOT`, and
`signoff`. `.ci/run` installs the Debian packages that it needs (Tcl with
tcllib, make, patch, rsync) and fails with a clear message when a tool of the
image is missing.

```
make tb CORNER=tt_1v80_27     # whole converter on transistors: calibration, then six DC inputs
make test                     # known-answer tests of the measurement scripts, netlist and controller tests
```

`make check` runs `signoff run signoff/odisar.toml`, the project's sign-off.
`signoff` is a tool that the project needs and does not contain. Only a last
line that reads SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that every
failing item stands on the list in `signoff/pending`, which CI prints.

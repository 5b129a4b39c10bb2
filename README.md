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

The figures below come from `signoff run signoff/odisar.toml` on a clean
clone of revision dc7c0ec, with every analog block as transistors and the
array still schematic (estimated wire loads, no extraction). The model,
the logic bench, the stock flow and the drawn core are not built yet, so
their rows are open and listed in `signoff/pending`.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Inner-code error after calibration and endpoint correction, every corner | 2 LSB | 0.63 LSB worst | ss_1v62_125 | bench adc, schematic |
| The same at typical | 1 LSB | 0.38 LSB | tt_1v80_27 | bench adc, schematic |
| Analog plus reference current at 500 kS/s | 16 uA | 2.31 uA | tt_1v80_27 | bench adc, schematic |
| Settling to 0.25 LSB after an MSB step | 80 ns | 19.7 ns | ss_1v62_125 | bench settling, schematic |
| Comparator decision at 1 mV | 20 ns | 6.14 ns | ss_1v62_m40 | bench comparator, schematic |
| Model against transistors, six codes | 1 LSB | not built | tt_1v80_27 | pending |
| Calibrated DNL, 20 mismatch draws | 0.9 LSB | not built | all | pending |
| SNDR at -1 dBFS, 240 kHz | 55 dB | not built | all | pending |
| Controller bench, reset test, flow slack | 0 | not built | | pending |

The inner-code error at the other corners was 0.00 LSB at ss_1v62_m40 and
0.60 LSB at ff_1v98_125 in the same run. Two design faults found by block
benches outside CI stand open on the pending list: off trim free plates
drift above vref and lose bridge weight (bench trim), and the sampling switch
exceeds vdd across a terminal pair by up to 14.5 mV (bench sample), both from
schematic runs. doc/datasheet.rst gives the codes, trim, full scale, gain error, offset and CPU time of every corner.

## Set-up

The tools are those of the machine image: xschem, ngspice 45 with d_cosim and
Icarus Verilog, Verilator, Yosys, the SKY130 kit under `$PDK_ROOT`, and
`signoff`. `.ci/run` installs the Debian packages that it needs (Tcl with
tcltest, make, patch, rsync) where they are missing and fails with a clear message when a tool of the
image is missing.

```
make tb CORNER=tt_1v80_27     # whole converter on transistors: calibration, then six DC inputs
make test                     # known-answer tests of the measurement scripts, netlist and controller tests
```

`make check` runs `signoff run signoff/odisar.toml`, the project's sign-off.
`signoff` is a tool that the project needs and does not contain. Only a last
line that reads SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that every
failing item stands on the list in `signoff/pending`, which CI prints.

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

The figures below come from `.ci/run` on a clean clone of revision 048b35a
(`signoff run` of both configurations), with every analog block as
transistors and sar_array and sar_trim extracted from their layouts
(capacitance only). sar_sample, sar_switch and sar_comp are still
schematics. The model, the logic bench and the stock flow are not built yet,
and every open item stands in `signoff/pending`.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Inner-code error after calibration and endpoint correction, every corner | 2 LSB | 1 LSB (0 at tt_1v80_27 and ss_1v62_125) | ss_1v62_m40 | bench adc, extracted array |
| The same at typical | 1 LSB | 0 LSB | tt_1v80_27 | bench adc, extracted array |
| Analog plus reference current at 500 kS/s | 16 uA | 2.94 uA | tt_1v80_27 | bench adc, extracted array |
| Settling to 0.25 LSB after an MSB step | 80 ns | 21.9 ns | ss_1v62_125 | bench settling, extracted array |
| Comparator decision at 1 mV | 20 ns | 8.37 ns | ss_1v62_m40 | bench comparator, schematic |
| Comparator offset sigma, 20 samples, untrimmed | 3.5 mV | 2.22 mV (worst 5.74 mV) | tt_1v80_27 | bench comparator_offset, schematic |
| Trim reach beyond 4 sigma of offset plus 1 LSB, code 0 and 127 | 0 LSB | 0.45 and 0.08 LSB | ff_1v98_125 | bench trim, extracted array |
| Model against transistors, DNL, SNDR, controller bench, flow | | not built | | pending |

Every conversion of bench adc gave codes 96 and 928 exactly at every corner.
Decisions on residues smaller than the comparator's state-dependent kick
(0.21 mV to 0.88 mV over the corners, inside its 1 mV budget) still went the
wrong way: four at ff_1v98_125 and two at ss_1v62_m40, all on residues under
0.13 mV (pending row odisar:spec:conversion_decisions). The trim's step at
the zero is 0.153 LSB at the ss corners against 0.15 LSB (pending row
odisar:spec:trim_step_zero). Outside CI, bench sample on the schematic
still finds a terminal pair of the sampling switch beyond vdd by up to
9.45 mV at ss_1v62_m40 and 11.06 mV at the crossing of ss with res and cap
low (pending row sample-overstress).
Bench adc took 949 s to 1041 s of CPU a corner in this run, with the four
corners and the other benches sharing 8 cores, and the CI run took 22.5
minutes of wall time. doc/datasheet.rst gives the block figures and
doc/notes.rst every run.

## Set-up

The tools are those of the machine image: xschem, ngspice 45 with d_cosim and
Icarus Verilog, Verilator, Yosys, the SKY130 kit under `$PDK_ROOT`, and
`signoff`. `.ci/run` installs the Debian packages that it needs (Tcl with
tcltest, make, patch, rsync) where they are missing and fails with a clear message when a tool of the
image is missing.

```
make tb CORNER=tt_1v80_27     # whole converter on transistors: calibration, then six DC inputs
make dac-layout               # draws sar_array and sar_trim, matches and extracts them
make -j3 tb-mismatch          # the same at tt_1v80_27 with three fixed mismatch seeds, outside CI
make test                     # known-answer tests of the measurement scripts, netlist and controller tests
```

`make check` runs `signoff run signoff/odisar.toml`, the project's sign-off.
`signoff` is a tool that the project needs and does not contain. Only a last
line that reads SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that every
failing item stands on the list in `signoff/pending`, which CI prints.

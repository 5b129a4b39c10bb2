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

The figures below come from `.ci/run` on a clean clone of revision 934ac07
(`signoff run` of both configurations). sar_array and sar_trim are extracted
from their layouts (capacitance only); sar_sample, sar_switch and sar_comp
are schematics. Model figures come from the real-number model with its
parameters measured by transistor runs at the same corner. doc/datasheet.rst
gives every figure with its corner and run.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Inner-code error after calibration and endpoint correction, every corner | 2 LSB | 0 LSB | all four | bench adc, transistors |
| The same at typical | 1 LSB | 0 LSB | tt_1v80_27 | bench adc, transistors |
| Calibrated DNL, worst of 20 mismatch draws | 0.9 LSB | 0.41 LSB | ss_1v62_125 | bench model, model |
| SNDR, -1 dBFS at 240.1 kHz, after calibration, worst draw | 55 dB | 59.7 dB | ff_1v98_125 | bench model, model |
| Settling to 0.25 LSB after an MSB step | 80 ns | 21.5 ns | ss_1v62_125 | bench settling, extracted array |
| Comparator decision at 1 mV | 20 ns | 8.37 ns | ss_1v62_m40 | bench comparator, schematic |
| Analog plus reference current at 500 kS/s | 16 uA | 2.93 uA | tt_1v80_27 | bench adc, transistors |
| Model against transistors, six codes | 1 LSB | 0 LSB | tt_1v80_27 | bench adc |
| Stretch: SNDR | 58 dB | 59.7 dB | ff_1v98_125 | bench model, model |
| Stretch: uncalibrated DNL | 0.9 LSB | 0.53 LSB | ss_1v62_125 | bench model, model |
| Own: systematic error at a major transition | 0.25 LSB | 0.051 LSB | ff_1v98_125 | bench model, extracted couplings |
| Own: calibrated DNL, INL | 0.5, 0.6 LSB | 0.41, 0.56 LSB | ss_1v62_125 | bench model, model |
| Own: model against transistors, every corner | 0 LSB | 0 LSB | all four | bench adc |
| Own: model residue against transistors | 0.1 LSB | 0.193 LSB, missed | tt_1v80_27 | bench adc |
| Controller bench failures, reset unknowns | 0, 0 | 0, 0 | | bench logic, model and RTL |
| Routing violations; setup and hold slack, slow and fast, 5 % derate | 0; 0 ns | 0; 4.64, 0.504, 4.92, 0.113 ns | | bench flow, routed layout |

Every row of the specification is met, the stretch rows too. The array is
drawn so that every unit of a segment carries the same strap, vias and
neighbours, and the upper weights lie within 0.04 LSB of their nominal
against bit 6 at every corner. Bench adc gave all six codes exactly at
every corner with no decision against its residue, and the model gave the
same codes. Its residue before each decision lies 0.193 LSB from the
transistors' at tt_1v80_27, where the bridge error's zero lies half way
between codes 45 and 46 and the model calibrates one code higher than the
transistors, whose trials carry the comparator's kick. That row, the
bootstrap overstress of the sampling switch (9.45 mV beyond vdd on one
terminal pair after four recorded attempts), the settling of the drawn core
with three cells still schematics, and the items of the next cells to draw
stay on `signoff/pending`, with the crossings outside CI: the kick reads
1.28 mV at ss, 1.98 V and -40 C, and the trim's reach at code 0 is
0.124 LSB short at ss with res and cap low and its step at the zero
0.160 LSB at ff, 1.98 V with res and cap high. All four planted faults
(comparator pair, bootstrap bottom plate, bridge via in the layout, majority
threshold) are caught by `signoff run`. The CI run ended in SIGNOFF OPEN for
both configurations, every open item on the pending list, and took
26.9 minutes of wall time on 8 cores; bench adc took 751 s to 785 s of CPU
a corner and bench model 134 s to 163 s. The runs of 6406b5c and 84b8b68, whose
changes after it are documents, plots and refactors, gave the same figures
in 26.3 and 24.3 minutes.

## Set-up

The tools are those of the machine image: xschem, ngspice 45 with d_cosim and
Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with the stock
flow under `$FLOW_HOME`, Magic, Netgen, KLayout, the SKY130 kit under
`$PDK_ROOT`, and `signoff`. Two commands set up, run and test the project
from a clean clone:

```
.ci/run          # installs missing Debian packages, builds from source, runs every test and signs off both configurations
make all test    # builds the netlists, controller and model, and runs the tests alone
```

`.ci/run` installs the Debian packages that it needs (Tcl with tcltest,
make, patch, rsync) where they are missing and fails with a clear message
when a tool of the image is missing. The designer's commands are:

```
make tb CORNER=ss_1v62_m40    # whole converter on transistors: calibration, then six DC inputs, and the model on the same inputs
make dac-layout               # draws sar_array and sar_trim, matches and extracts them, and draws doc/layout.png
make model SEED=3             # one draw of the real-number model at CORNER: ramp DNL and INL, sine-fit SNDR, calibration residue, gain and offset
make flow                     # sar_ctrl through the stock OpenROAD flow on sky130_fd_sc_hd, with slack at slow and fast (about 4 minutes on 2 cores)
make logic                    # the controller's bench around the model and its Icarus reset test
make plots                    # the datasheet's plots, with matplotlib from PyPI in build/venv
make -j3 tb-mismatch          # make tb at tt_1v80_27 with three fixed mismatch seeds, outside CI
make crossings                # each block's bench at the corner crossings, outside CI
make offset-200               # comparator offset over mismatch seeds 1 to 200 at tt_1v80_27, two workers, outside CI
```

`make check` runs `signoff run signoff/odisar.toml`, the project's sign-off.
`signoff` is a tool that the project needs and does not contain. Only a last
line that reads SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that every
failing item stands on the list in `signoff/pending`, which CI prints.

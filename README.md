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

The figures below come from `.ci/run` on a clean clone of revision 82c365e
(`signoff run` of both configurations). sar_array and sar_trim are extracted
from their layouts (capacitance only); sar_sample, sar_switch and sar_comp
are schematics. Model figures come from the real-number model with its
parameters measured by transistor runs at the same corner. doc/datasheet.rst
gives every figure with its corner and run.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Inner-code error after calibration and endpoint correction, every corner | 2 LSB | 0 LSB | all four | bench adc, transistors |
| The same at typical | 1 LSB | 0 LSB | tt_1v80_27 | bench adc, transistors |
| Calibrated DNL, worst of 20 mismatch draws | 0.9 LSB | 0.78 LSB | ff_1v98_125 | bench model, model |
| SNDR, -1 dBFS at 240.1 kHz, after calibration, worst draw | 55 dB | 57.5 dB | ff_1v98_125 | bench model, model |
| Settling to 0.25 LSB after an MSB step | 80 ns | 21.9 ns | ss_1v62_125 | bench settling, extracted array |
| Comparator decision at 1 mV | 20 ns | 8.37 ns | ss_1v62_m40 | bench comparator, schematic |
| Analog plus reference current at 500 kS/s | 16 uA | 2.97 uA | tt_1v80_27 | bench adc, transistors |
| Model against transistors, six codes | 1 LSB | 1 LSB | tt_1v80_27 | bench adc |
| Stretch: SNDR | 58 dB | 57.5 dB | ff_1v98_125 | bench model, model |
| Stretch: uncalibrated DNL | 0.9 LSB | 1.54 LSB, missed | ss_1v62_125 | bench model, model |
| Controller bench failures, reset unknowns | 0, 0 | 0, 0 | | bench logic, model and RTL |
| Routing violations; setup and hold slack, slow and fast, 5 % derate | 0; 0 ns | 0; 4.63, 0.484, 4.92, 0.106 ns | | bench flow, routed layout |

Every binding row of the specification is met. Bench adc gave codes 96 and
928 exactly and an inner error of 0 LSB at every corner, with no decision
against its residue, and the model agreed with the transistors within 1 LSB
on every code at every corner. The stretch SNDR is met at three corners and
missed at ff_1v98_125 (57.5 dB); the stretch uncalibrated DNL is missed at
every corner (1.16 to 1.54 LSB), because the power-up code 50 lies 3 to 6
codes above the bridge error's zero. Four items stay on `signoff/pending`:
the settling of the drawn core is judged with the sampling switch, the
switches and the comparator still as schematics; the sampling switch's
bootstrap exceeds vdd by up to 9.45 mV on one terminal pair (four recorded
attempts); the comparator kick reads 1.58 mV at the crossing of ss,
1.98 V and -40 C, where one decision of 120 went against its residue; and, at the corner crossings
outside CI, the trim's reach at code 0 is 0.071 LSB short at ss with res
and cap low and its step at the zero 0.159 LSB at ff, 1.98 V with res and
cap high. All four planted faults (comparator
pair, bootstrap bottom plate, bridge tab in the layout, majority threshold)
are caught by `signoff run`. The CI run ended in SIGNOFF PASS for
signoff/odisar.toml and SIGNOFF OPEN for signoff/sar_dac.toml (the settling
row of the drawn core), and took 36.6 minutes of wall time on 8 cores,
above the 30 minutes aimed at; bench adc took 1186 s to 1288 s of CPU a
corner and bench model 162 s to 184 s.

Since that run the model fits the node totals of each side on its own,
bench adc runs at a relative tolerance of 1e-4 and holds the model to the
transistors residue by residue, and bench nodes takes the model's node run.
In `signoff sim` runs of revision 9daba3c at tt_1v80_27 and ff_1v98_125
(not CI) the model gave every code of the transistors at tt_1v80_27, and
three more rows stand on `signoff/pending`: at ff_1v98_125 two decisions of
120 went against residues of about -0.4 mV under the 0.906 mV kick, so the
transistors read 253 for 252 while the model read 252
(conversion_decisions, model_codes), and the residue difference is 0.214 LSB
at tt_1v80_27, where the model calibrates one code above the transistors,
and 0.137 LSB at ff_1v98_125 against 0.1 (model_residues). doc/notes.rst
gives the runs.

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

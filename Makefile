# ============================================================================
# Makefile  odisar build, benches and tests
# ============================================================================

CELLS   := sar_sample sar_array sar_trim sar_switch sar_comp
CORNER  ?= tt_1v80_27
TCLSH   ?= tclsh

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist schematics rtl tb tb-nocal tb-trim tb-mismatch test test-meas test-netlist \
        test-schematics test-rtl test-decks test-trim test-decisions \
        test-offset test-model test-weights test-agreement test-benches model model-bin plots check pending clean

all: netlist rtl model-bin

include Makefile.rtl

# ----------------------------------------------------------------------------
# Schematics and netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/netlist.sh xschem/xschemrc
	xschem/netlist.sh $*

# The schematics are written by their generators and committed
schematics:
	for cell in $(CELLS); do $(TCLSH) xschem/$$cell.tcl || exit 1; done

# ----------------------------------------------------------------------------
# Whole converter on transistors
# ----------------------------------------------------------------------------

tb: netlist extracted rtl model-bin
	$(TCLSH) bench/adc.tcl -corner $(CORNER)

tb-nocal: netlist extracted rtl
	$(TCLSH) bench/adc.tcl -corner $(CORNER) -nocal 1

# Three fixed mismatch seeds at typical, outside CI (make -j3 tb-mismatch)
SEEDS := 1 2 3

tb-mismatch: $(SEEDS:%=tb-seed-%)

tb-seed-%: netlist extracted rtl
	$(TCLSH) bench/adc.tcl -corner tt_1v80_27 -seed $* > build/tb-seed-$*.log 2>&1 || { cat build/tb-seed-$*.log; exit 1; }
	cat build/tb-seed-$*.log

# ----------------------------------------------------------------------------
# Comparator offset over 200 mismatch seeds, outside CI
# ----------------------------------------------------------------------------

# Seeds 1 to 200 at typical through the model's offset deck, split over two
# workers with their own run folders (schematic sar_comp)
OFFSET_PARTS := 1-100 101-200
OFFSET_RECORDS := $(OFFSET_PARTS:%=build/offset/seeds-%/offsets.rec)

.PHONY: offset-200
offset-200: build/xschem/sar_comp.spice
	rm -rf build/offset
	$(MAKE) -j2 $(OFFSET_RECORDS)
	$(TCLSH) bench/mismatch.tcl summary -first 1 -last 200 $(OFFSET_RECORDS) > build/offset/summary.log \
	  || { cat build/offset/summary.log; exit 1; }
	cat build/offset/summary.log

build/offset/seeds-%/offsets.rec: build/xschem/sar_comp.spice
	mkdir -p $(@D)
	$(TCLSH) bench/mismatch.tcl run -corner tt_1v80_27 -first $(word 1,$(subst -, ,$*)) \
	  -last $(word 2,$(subst -, ,$*)) -folder $(@D) > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: test-meas test-schematics test-netlist test-rtl test-decks test-trim test-decisions test-offset \
      test-model test-weights test-agreement test-flow test-benches test-logic

test-meas:
	$(TCLSH) tests/run.tcl tests/meas.test

test-schematics:
	$(TCLSH) tests/run.tcl tests/schematics.test

test-netlist: netlist
	$(TCLSH) tests/run.tcl tests/netlist.test

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

check: netlist rtl
	signoff run signoff/odisar.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Power-up code held, for a run without calibration at another code
TRIM_INIT ?= 20
build/rtl/sar_ctrl_cosim_trim$(TRIM_INIT).vvp: rtl/sar_ctrl_cosim.sv $(RTL_CTRL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Psar_ctrl_cosim.TRIM_INIT=$(TRIM_INIT) -o $@ rtl/sar_ctrl_cosim.sv $(RTL_CTRL)

tb-trim: netlist extracted build/rtl/sar_ctrl_cosim_trim$(TRIM_INIT).vvp
	$(TCLSH) bench/adc.tcl -corner $(CORNER) -nocal 1 -controller build/rtl/sar_ctrl_cosim_trim$(TRIM_INIT).vvp

test-decks:
	$(TCLSH) tests/run.tcl tests/decks.test

test-trim:
	$(TCLSH) tests/run.tcl tests/trim.test

test-decisions:
	$(TCLSH) tests/run.tcl tests/decisions.test

test-offset:
	$(TCLSH) tests/run.tcl tests/offset.test tests/mismatch.test

test-model:
	$(TCLSH) tests/run.tcl tests/model.test

test-weights:
	$(TCLSH) tests/run.tcl tests/weights.test

test-benches:
	$(TCLSH) tests/run.tcl tests/benches.test

test-agreement:
	$(TCLSH) tests/run.tcl tests/agreement.test

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------

MODEL_BIN     := build/model/Vtb_model
MODEL_SOURCES := model/tb_model.sv model/sar_analog.sv $(RTL_CTRL)
SEED          ?= 3

model-bin: $(MODEL_BIN)

# The bench reads the controller's registers from both edges and carries
# wide loop counters, which Verilator's -Wall flags
$(MODEL_BIN): $(MODEL_SOURCES)
	mkdir -p build/model
	$(VERILATOR) --binary --timing -O3 -Wall -Wno-UNUSEDSIGNAL -Wno-SYNCASYNCNET \
	  --top-module tb_model -Mdir build/model/obj -o Vtb_model $(MODEL_SOURCES) \
	  > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }
	cp build/model/obj/Vtb_model $@

# One draw at one corner, its parameters from transistor runs at that corner
model: netlist extracted model-bin
	$(TCLSH) bench/model.tcl -corner $(CORNER) -seed $(SEED)

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# matplotlib comes from PyPI into a virtual environment under build, and the
# plots are drawn from the records of make model and a settling run
PLOT_PYTHON := build/venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib numpy

plots: $(PLOT_PYTHON) model
	mkdir -p build/plots
	signoff sim signoff/odisar.toml settling --corner ss_1v62_125 --out build/plots/settling \
	  > build/plots/settling.log 2>&1 || { cat build/plots/settling.log; exit 1; }
	$(PLOT_PYTHON) doc/plots.py --model build/model/$(CORNER) --seed $(SEED) --label $(CORNER) \
	  --settle build/plots/settling/spec/settling/ss_1v62_125/settle.dat --out doc

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: dac-layout dac-draw extracted

# Drawing alone, which a planted layout fault rebuilds without the match
dac-draw: build/xschem/sar_array.spice build/xschem/sar_trim.spice
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sar_dac.tcl </dev/null >build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	grep -q "^sar_trim drawn" build/layout/magic.log || { cat build/layout/magic.log; exit 1; }


# Magic draws both cells, and signoff's extraction matches them against the
# schematics with netgen and writes their capacitance-only netlists to
# build/extracted
extracted: dac-draw
	signoff extract signoff/sar_dac.toml sar_array sar_trim

dac-layout: extracted
	$(PYTHON_EXE) layout/png.py doc/layout.png build/layout/sar_array.gds build/layout/sar_trim.gds

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------

CROSSINGS := ff_1v62_125 ss_1v62_m40_rclow ff_1v98_125_rchigh
CROSSING_BENCHES := comparator sample switch settling trim

.PHONY: crossings
crossings: netlist dac-layout
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim bench/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
	    > build/crossings-$$bench-$$corner.log 2>&1 || exit 1; done; done

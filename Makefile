# ----------------------------------------------------------------------
# Makefile    BRASA build, tests and sign-off
# ----------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD     := build
CELLS     := brasa_frontend brasa_comparator brasa_cdac_array brasa_dac_driver brasa_reference_decap
NETLISTS  := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlist layout layout-image flow gate-test
all: netlist cosim layout

# ----------------------------------------------------------------------
# Leaf-cell netlists
# ----------------------------------------------------------------------

netlist: $(NETLISTS)

cells/brasa_cdac_array.sch: scripts/make_cdac_array.py
	python3 $< > $@

# xschem needs a .xschem folder in HOME, and runs started together can
# fail without it.
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# ----------------------------------------------------------------------
# DAC unit-array layout
# ----------------------------------------------------------------------

MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT    := $(BUILD)/layout/brasa_cdac_array.gds

layout: $(LAYOUT)

$(BUILD)/layout/brasa_cdac_array.plan: scripts/make_cdac_array.py
	@mkdir -p $(@D)
	python3 $< --plan > $@

# Magic carries on past a script error and exits 0, so the GDS is removed
# first and its presence is the test.
$(LAYOUT): layout/brasa_cdac_array.tcl $(BUILD)/layout/brasa_cdac_array.plan
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -s $@ || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

layout-image: doc/brasa_cdac_array.png

doc/brasa_cdac_array.png: scripts/draw_layout.py $(LAYOUT)
	$(PYTHON_EXE) $< $(LAYOUT) $@

# ----------------------------------------------------------------------
# Controller for the transistor benches
# ----------------------------------------------------------------------

COSIM_SOURCES := rtl/brasa_sar.sv cosim/brasa_sar_cosim.sv \
                 benches/logic/brasa_tester.sv benches/logic/brasa_bench.sv

cosim: $(BUILD)/cosim/brasa_bench.vvp

$(BUILD)/cosim/brasa_bench.vvp: $(COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(COSIM_SOURCES)

# ----------------------------------------------------------------------
# Controller through the stock OpenROAD flow
# ----------------------------------------------------------------------
# The flow bench reads these reports, and the power bench simulates the
# final netlist, so CI runs the flow once, here.

FLOW_SOURCES := rtl/brasa_sar.sv flow/config.mk flow/brasa_sar.sdc flow/timing.tcl \
                flow/run_flow.sh flow/flow_figures.py
FLOW_HOME    ?= /opt/orfs/flow
FLOW_CORES   ?= 2

flow: $(BUILD)/flow/brasa_sar.v

$(BUILD)/flow/brasa_sar.v: $(FLOW_SOURCES)
	FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) FLOW_CORES=$(FLOW_CORES) flow/run_flow.sh $(BUILD)/flow

# Both controller benches on the final netlist, with the kit's functional
# cell models at zero delay.
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATE_LOGIC  := $(BUILD)/flow/gate_logic

gate-test: $(BUILD)/flow/brasa_sar.v
	@mkdir -p $(GATE_LOGIC)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o $(GATE_LOGIC)/controller.vvp $(CELL_MODELS)/primitives.v \
	    $(CELL_MODELS)/sky130_fd_sc_hd.v $< model/brasa_model.sv benches/logic/controller_bench.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o $(GATE_LOGIC)/reset.vvp $(CELL_MODELS)/primitives.v \
	    $(CELL_MODELS)/sky130_fd_sc_hd.v $< benches/logic/reset_bench.sv
	vvp -n $(GATE_LOGIC)/controller.vvp | tee $(GATE_LOGIC)/controller.log
	vvp -n $(GATE_LOGIC)/reset.vvp | tee $(GATE_LOGIC)/reset.log
	grep -q "^failures = 0$$" $(GATE_LOGIC)/controller.log
	grep -q "^unknown_outputs = 0$$" $(GATE_LOGIC)/reset.log

# ----------------------------------------------------------------------
# Controller in kit cells for the transistor benches
# ----------------------------------------------------------------------
# OpenROAD writes the final database as a subcircuit of kit cells. The
# subcircuit is always rewritten, so it never lags the flow, and a cell
# that the power bench does not list fails here, before a run.

HD_SPICE         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
FLOW_DATABASE    := $(BUILD)/flow/orfs/results/sky130hd/brasa_sar/base/6_final.odb
CONTROLLER_SPICE := $(BUILD)/power/brasa_sar.spice

.PHONY: controller-spice
controller-spice: $(BUILD)/flow/brasa_sar.v
	@mkdir -p $(dir $(CONTROLLER_SPICE))
	rm -f $(CONTROLLER_SPICE)
	FLOW_DATABASE=$(FLOW_DATABASE) CELL_SPICE=$(HD_SPICE) CONTROLLER_SPICE=$(CONTROLLER_SPICE) \
	    openroad -no_init -no_splash -threads 1 -exit flow/write_cdl.tcl > $(BUILD)/power/write_cdl.log 2>&1 \
	    || { cat $(BUILD)/power/write_cdl.log; exit 1; }
	@grep -q '^\.SUBCKT brasa_sar ' $(CONTROLLER_SPICE)
	@missing=$$(python3 -c 'import re, sys, tomllib; \
	    benches = tomllib.load(open("signoff/brasa.toml", "rb"))["bench"]; \
	    listed = {cell for bench in benches if bench["name"] == "power" for cell in bench["cell"]}; \
	    used = set(re.findall(r"(sky130_fd_sc_hd__\w+)\s*$$", open(sys.argv[1]).read(), re.M)); \
	    print(" ".join(sorted(used - listed)))' $(CONTROLLER_SPICE)) && test -z "$$missing" \
	    || { echo "Error: the power bench does not list $$missing" >&2; exit 1; }

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)

.PHONY: cosim test logic-test python-packages conversion power power-tight signoff drift-span weights-mismatch crossings widths-quarter
test: python-packages netlist cosim logic-test
	python3 -m pytest -q tests

python-packages:
	python3 -c "import pytest" 2>/dev/null || python3 -m pip install --quiet pytest
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib

logic-test: rtl/brasa_sar.sv tests/logic/brasa_sar_tb.sv
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/brasa_sar_tb.vvp $^
	vvp -n $(BUILD)/logic/brasa_sar_tb.vvp | tee $(BUILD)/logic/brasa_sar_tb.log
	grep -q "logic failures = 0" $(BUILD)/logic/brasa_sar_tb.log

# One converter at typical from a supply ramp, with the controller in
# d_cosim, and the first and settled codes at two inputs.
conversion: netlist cosim layout
	signoff sim signoff/brasa.toml startup --corner tt -j 1 | tee $(BUILD)/conversion.log
	grep -q "first_code_high=" $(BUILD)/conversion.log

# Whole-macro power with the controller on transistors from the flow's
# netlist, as the sign-off runs it, and the same at tenfold tighter reltol
# and maximum step. The tight run takes longer than a sign-off deck may,
# so it has a configuration of its own, and its figures go into the
# design notes.
POWER_RUN_DIR := $(BUILD)/power_run

power: netlist layout controller-spice
	signoff sim signoff/brasa.toml power --corner tt -j 1 --out $(POWER_RUN_DIR)
	cat $(POWER_RUN_DIR)/spec/power/tt/post.log

power-tight: netlist layout controller-spice
	signoff sim benches/power.toml power --corner tt -j 1 --at tightening=10 --out $(BUILD)/power_tight
	cat $(BUILD)/power_tight/spec/power/tt_tightening_10.0/post.log

# The controller bench (the flow's netlist on transistors against the RTL)
# at the two crossings of its rows' corners that the sign-off leaves out:
# the slow corner hot and the fast corner cold. make -j 2 runs both at
# once. controller-tight reruns it at ss_cold at tenfold tighter reltol
# and maximum step, for the design notes.
CONTROLLER_RUNS := $(BUILD)/controller_corners
CONTROLLER_FIGURES := "^(mismatches|compared_samples|compared_outputs|sample_instants|strobe_[a-z_]*margin_ns|enable_changes_[a-z]*|temperature_c|ngspice_cpu_s|time_points|strobe [a-z]*:|mismatched) "

.PHONY: controller-corners controller-ss-hot controller-ff-cold controller-tight
controller-corners: controller-ss-hot controller-ff-cold
	@for run in ss_hot ff_cold; do echo "$$run:"; \
	    grep -hE $(CONTROLLER_FIGURES) $(CONTROLLER_RUNS)/$$run/spec/controller/*/command.log || exit 1; done

controller-ss-hot: controller-spice
	signoff sim signoff/brasa.toml controller --corner ss_cold --at temp=125 -j 1 --out $(CONTROLLER_RUNS)/ss_hot

controller-ff-cold: controller-spice
	signoff sim signoff/brasa.toml controller --corner ff_hot --at temp=-40 -j 1 --out $(CONTROLLER_RUNS)/ff_cold

controller-tight: controller-spice
	signoff sim benches/controller.toml controller --corner ss_cold --at tightening=10 -j 1 --out $(BUILD)/controller_tight
	grep -hE $(CONTROLLER_FIGURES) $(BUILD)/controller_tight/spec/controller/*/command.log

# Drift of a part trimmed far into its span: the drift procedure on two
# mismatch samples with three comparator sigmas (9.3 mV, from the
# comparator bench) and with minus the span's own width (25 mV) added at
# the input. Too long for CI; its figures go into the design notes.
DRIFT_SPAN_OFFSETS := 0.0093,-0.025

drift-span: netlist cosim layout
	signoff sim signoff/brasa.toml drift --corner tt --samples 2 -j 4 \
	    --at input_offset=$(DRIFT_SPAN_OFFSETS) --out $(BUILD)/drift_span
	cat $(BUILD)/drift_span/spec/table.md

# Code widths either side of the quarter-scale transitions (255 to 256 and
# 767 to 768) on transistors and on the model, at the three corners. Not
# part of CI: one corner takes about as long as the midscale widths bench.
widths-quarter: netlist cosim layout
	signoff sim benches/widths_quarter.toml widths -j 3 --out $(BUILD)/widths_quarter
	cat $(BUILD)/widths_quarter/spec/table.md

# DAC weight errors at fixed mismatch seeds, at tt. Not part of CI: it
# takes about 35 s of one core a seed.
WEIGHT_SAMPLES := 10
WEIGHT_RUNS    := $(BUILD)/weights_mismatch

weights-mismatch: netlist layout
	signoff sim benches/weights_mismatch.toml dac -j 2 --samples $(WEIGHT_SAMPLES) --out $(WEIGHT_RUNS)
	python3 measure/weight_table.py $(WEIGHT_RUNS)/spec/dac > $(WEIGHT_RUNS)/weights.md
	cat $(WEIGHT_RUNS)/weights.md

signoff: netlist cosim layout flow controller-spice
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# ----------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------
# From a sign-off run folder (its spec/values.csv and bench folders), with
# the power bench's folder from another run if POWER_RUN is given. The
# labels name the runs on the plots. The model plots come from the system
# bench's folder at each corner (model.parameters and codes.txt), and
# the model runs over its ramp in $(BUILD)/datasheet, two corners at a time,
# about 1.5 min of one core a corner. model-plots makes them alone.

DATASHEET_RUN   ?= $(BUILD)/signoff/brasa
DATASHEET_LABEL ?= sign-off run
POWER_RUN       ?= $(DATASHEET_RUN)
POWER_LABEL     ?= $(DATASHEET_LABEL)
SYSTEM_CORNERS  := tt ss_cold ff_hot
SYSTEM_RUNS     ?= $(foreach corner,$(SYSTEM_CORNERS),$(corner)=$(DATASHEET_RUN)/spec/system/$(corner))
SYSTEM_LABEL    ?= $(DATASHEET_LABEL)
SYSTEM_OPTIONS   = $(foreach folder,$(SYSTEM_RUNS),--system $(folder)) --system-label "$(SYSTEM_LABEL)" \
                   --work $(BUILD)/datasheet

.PHONY: datasheet-plots model-plots
datasheet-plots: python-packages
	python3 scripts/plot_datasheet.py $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)" \
	    --power-run $(POWER_RUN) --power-label "$(POWER_LABEL)" $(SYSTEM_OPTIONS) --out doc

model-plots: python-packages
	python3 scripts/plot_datasheet.py $(SYSTEM_OPTIONS) --out doc

# ----------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI
# ----------------------------------------------------------------------
# Two runs at a time, the start-up bench first because it is the longest.
# CROSSING_BENCHES can name fewer benches for a rerun. The table always
# covers every bench, and a run that is missing or failed shows as failed.

CROSSINGS            := ff_1v62_hot ss_cold_rc_low ff_hot_rc_high ss_1v62_hot ff_1v62_cold
ALL_CROSSING_BENCHES := startup comparator_sweep frontend sampling dac
CROSSING_BENCHES     ?= $(ALL_CROSSING_BENCHES)
CROSSING_JOBS        ?= 2
CROSSING_DIR         := $(BUILD)/crossings

crossings: netlist cosim layout
	@mkdir -p $(CROSSING_DIR)
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	    echo $$bench $$corner; done; done | \
	xargs -P $(CROSSING_JOBS) -L 1 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 \
	    --samples 0 -j 1 --out $(CROSSING_DIR)/$$0.$$1 > $(CROSSING_DIR)/$$0.$$1.log 2>&1; \
	    echo "$$0 $$1: $$(tail -n 1 $(CROSSING_DIR)/$$0.$$1.log)"'
	python3 scripts/crossing_table.py $(CROSSING_DIR) "$(ALL_CROSSING_BENCHES)" "$(CROSSINGS)" \
	    | tee $(CROSSING_DIR)/table.md

# ------------------------------------------------------------------------------
# Makefile    Build, test and bench targets of lewstim
# ------------------------------------------------------------------------------

BUILD      := build
COSIM_DIR  := $(BUILD)/cosim
TB_DIR     := $(BUILD)/tb
LINT_DIR   := $(BUILD)/lint

GDS_DIR    := $(BUILD)/gds
EXTRACTED  := $(BUILD)/extracted
DRAWN      := lewstim_core lewstim_ota
PYTHON_EXE ?= python3

CTRL_RTL   := rtl/lewstim_ctrl.sv
MODEL_SV     := model/lewstim_channel.sv
MODEL_PARAMS := model/lewstim_tt.params
COSIM_RTL  := rtl/lewstim_ctrl_cosim.sv
COSIM_LIB  := $(COSIM_DIR)/lewstim_ctrl_cosim.so

IVERILOG   := iverilog -g2012 -Wall -Wno-timescale
VVP        := vvp -n

.PHONY: all startup test pytest cosim ctrl-test ctrl-reset ctrl-bench lint layout extracted signoff clean

PYTHON     ?= python3
CONFIG     := signoff/lewstim.toml

# ------------------------------------------------------------------------------
# Main targets
# ------------------------------------------------------------------------------

all: startup

startup: cosim extracted
	signoff sim $(CONFIG) startup --corner tt --at ibias_scale=1.0

test: pytest ctrl-test lint cosim

# The tests bring their own venv, so a fresh clone needs only python3. CI puts
# its bin first on PATH, where sign-off's measurement scripts find numpy too.
TEST_VENV     := $(BUILD)/test/venv
TEST_PACKAGES := pytest==9.2.0 numpy==2.4.6

pytest: $(TEST_VENV)/.installed
	$(TEST_VENV)/bin/python -m pytest -q tests

$(TEST_VENV)/.installed:
	python3 -m venv $(TEST_VENV)
	$(TEST_VENV)/bin/pip install -q $(TEST_PACKAGES)
	touch $@

signoff: cosim extracted
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(DRAWN:%=$(GDS_DIR)/%.gds)

$(GDS_DIR)/%.gds: layout/%.py
	@mkdir -p $(GDS_DIR)
	$(PYTHON_EXE) $< $@

# Magic's netlists of the drawn cells, and the copies with parallel fingers
# merged that the channel's benches simulate.
extracted: layout
	signoff extract signoff/lewstim_sink.toml $(DRAWN)
	for cell in $(DRAWN); do \
	    $(PYTHON) benches/merge_fingers.py $(EXTRACTED)/$$cell.spice $(EXTRACTED)/$$cell.merged.spice || exit 1; \
	done

# ------------------------------------------------------------------------------
# d_cosim library
# ------------------------------------------------------------------------------

# vlnggen names its output after the first argument ending in .v, so with .sv
# sources it writes a bare ".so" that is renamed here. It also exits with
# status 0 when Verilator fails, hence the test for the file.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_RTL) $(CTRL_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module lewstim_ctrl_cosim \
	    $(abspath $(COSIM_RTL)) $(abspath $(CTRL_RTL)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: vlnggen built no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@
	@echo "cosim: $@"

# ------------------------------------------------------------------------------
# Icarus benches
# ------------------------------------------------------------------------------

$(TB_DIR)/ctrl_tb.vvp: tb/lewstim_ctrl_tb.sv $(CTRL_RTL) $(MODEL_SV)
	@mkdir -p $(TB_DIR)
	$(IVERILOG) -s lewstim_ctrl_tb -o $@ $^

$(TB_DIR)/ctrl_reset_tb.vvp: tb/lewstim_ctrl_reset_tb.sv $(CTRL_RTL)
	@mkdir -p $(TB_DIR)
	$(IVERILOG) -s lewstim_ctrl_reset_tb -o $@ $^

ctrl-test: $(TB_DIR)/ctrl_tb.vvp $(TB_DIR)/ctrl_reset_tb.vvp
	$(VVP) $(TB_DIR)/ctrl_tb.vvp +lewstim_params=$(MODEL_PARAMS) > $(TB_DIR)/ctrl_tb.log
	$(VVP) $(TB_DIR)/ctrl_reset_tb.vvp > $(TB_DIR)/ctrl_reset_tb.log
	@grep -h -E '^(FAIL|[a-z_]+ = )' $(TB_DIR)/ctrl_tb.log $(TB_DIR)/ctrl_reset_tb.log
	@grep -q '^failures = 0$$' $(TB_DIR)/ctrl_tb.log \
	    || { echo "ctrl-test: controller bench failed"; exit 1; }
	@grep -q '^unknown_outputs = 0$$' $(TB_DIR)/ctrl_reset_tb.log \
	    || { echo "ctrl-test: unknown outputs after reset"; exit 1; }
	@grep -q '^reset_value_errors = 0$$' $(TB_DIR)/ctrl_reset_tb.log \
	    || { echo "ctrl-test: wrong reset values"; exit 1; }

# Sign-off's controller benches run these with TB_DIR set to their own run
# folders, and judge the printed figures.
ctrl-reset: $(TB_DIR)/ctrl_reset_tb.vvp
	$(VVP) $< > $(TB_DIR)/ctrl_reset_tb.log
	@grep -E '^[a-z_]+ = ' $(TB_DIR)/ctrl_reset_tb.log

ctrl-bench: $(TB_DIR)/ctrl_tb.vvp
	$(VVP) $< +lewstim_params=$(MODEL_PARAMS) > $(TB_DIR)/ctrl_tb.log
	@grep -E '^FAIL' $(TB_DIR)/ctrl_tb.log >&2 || true
	@grep -E '^[a-z_]+ = ' $(TB_DIR)/ctrl_tb.log

# ------------------------------------------------------------------------------
# Lint and synthesis check
# ------------------------------------------------------------------------------

lint:
	@mkdir -p $(LINT_DIR)
	verilator --lint-only -Wall $(CTRL_RTL)
	verilator --lint-only -Wall --top-module lewstim_ctrl_cosim $(COSIM_RTL) $(CTRL_RTL)
	yosys -q -l $(LINT_DIR)/yosys.log \
	    -p "read_slang $(CTRL_RTL); synth -top lewstim_ctrl; tee -q -o $(LINT_DIR)/ctrl_stat.txt stat"
	@grep -E '^ +[0-9]+ +(cells|\$$_)' $(LINT_DIR)/ctrl_stat.txt

# ------------------------------------------------------------------------------
# Controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_WORK ?= $(BUILD)/flow
CTRL_GDS   = $(FLOW_WORK)/results/ihp-sg13g2/lewstim_ctrl/base/6_final.gds

.PHONY: ctrl-flow ctrl-picture

# Sign-off's ctrl_flow bench runs this with FLOW_WORK set to its run folder.
ctrl-flow:
	flow/run.sh $(FLOW_WORK)

ctrl-picture:
	$(PYTHON_EXE) flow/picture.py $(CTRL_GDS) doc/layout_ctrl.png

# ------------------------------------------------------------------------------
# Channel model, outside CI
# ------------------------------------------------------------------------------

# model-params reruns the model bench at tt and copies its parameter file
# into model/, where the controller testbench reads it.
#
# model-mc calibrates the model 1000 times with mismatch drawn from the
# 30-sample rows trim, dnl and calsearch at tt. Those rows run once into
# MC_ROWS, two simulations at a time, which takes about an hour of CPU; a
# folder that already holds their values.csv is used as it is.
MC_DIR     := $(BUILD)/model_mc
MC_ROWS    ?= $(MC_DIR)/rows
MC_PARAMS  := model/lewstim_tt.params
MC_DRAWS   := 1000
MC_SEED    := 20241
MC_BENCHES := trim dnl calsearch

.PHONY: model-params model-mc

model-params: extracted
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(BUILD)/model_params
	cp $(BUILD)/model_params/spec/model/tt/lewstim_tt.params $(MC_PARAMS)

model-mc: $(MC_BENCHES:%=$(MC_ROWS)/%/spec/values.csv)
	$(PYTHON) benches/model/model_mc.py --params $(MC_PARAMS) --rows $(MC_ROWS) --out $(MC_DIR) \
	    --draws $(MC_DRAWS) --seed $(MC_SEED)

$(MC_ROWS)/%/spec/values.csv:
	@mkdir -p $(MC_DIR)
	$(MAKE) extracted
	signoff sim $(CONFIG) $* --corner tt --samples 30 -j 2 --out $(MC_ROWS)/$* > $(MC_ROWS).$*.log 2>&1 \
	    || { tail -5 $(MC_ROWS).$*.log; echo "model-mc: $* rows failed"; exit 1; }

# ------------------------------------------------------------------------------
# Clean
# ------------------------------------------------------------------------------

# Only this file's products are removed, since build/ also holds run folders.
clean:
	rm -rf $(COSIM_DIR) $(TB_DIR) $(LINT_DIR) $(GDS_DIR) $(EXTRACTED)

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------

# Each block's shortest bench once at every crossing corner, one run at a
# time, trim at the nominal bias only and without mismatch samples. The
# recorded table is on the schematics; an empty CROSS_NETLIST takes the drawn
# layouts where there are any. A run that fails still leaves its log,
# and the table shows it.
CROSS_CONFIG  := crossings/lewstim_crossings.toml
CROSS_DIR     := $(BUILD)/crossings
CROSSINGS     := ff_hot_low ss_hot_bcs ff_cold_wcs
CROSS_BENCHES := trim compliance stability hbridge_timing offstate levelup_power comparator_decide
CROSS_NETLIST := --schematic

.PHONY: crossings

crossings:
	@mkdir -p $(CROSS_DIR)
	@for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	    echo "crossings: $$bench at $$corner"; \
	    at=; [ $$bench = trim ] && at="--at ibias_scale=1.0"; \
	    signoff sim $(CROSS_CONFIG) $$bench --corner $$corner $$at $(CROSS_NETLIST) --samples 0 -j 1 --out $(CROSS_DIR)/$$bench.$$corner \
	        > $(CROSS_DIR)/$$bench.$$corner.log 2>&1 || echo "crossings: $$bench at $$corner stopped"; \
	done; done
	$(PYTHON) crossings/table.py $(CROSS_DIR) $(CROSS_DIR)/table.md; status=$$?; cat $(CROSS_DIR)/table.md; exit $$status

# ------------------------------------------------------------------------------
# Datasheet plots, outside CI
# ------------------------------------------------------------------------------

# Each plot run goes to its own folder, one thread a simulation and two
# simulations at a time: the startup run beside the three short ones. The
# DNL plot reads the 30 dnl samples that model-mc keeps among its rows.
# matplotlib comes from PyPI into a venv of its own.
PLOTS_CONFIG  := plots/lewstim_plots.toml
PLOTS_DIR     := $(BUILD)/plots
PLOTS_VENV    := $(PLOTS_DIR)/venv
PLOTS_RUNS    := startup trim load_sweep noise
MATPLOTLIB    := matplotlib==3.11.2

PLOTS_ARGS_startup    := startup_trace --corner tt --at ibias_scale=1.0
PLOTS_ARGS_trim       := trim --corner tt --at ibias_scale=0.9,1.0,1.1 --samples 0
PLOTS_ARGS_load_sweep := load_sweep --corner tt,slow --at vdd=3.0
PLOTS_ARGS_noise      := comparator_noise --corner tt

.PHONY: plots $(PLOTS_RUNS:%=plots-run-%)

plots: cosim extracted model-mc $(PLOTS_VENV)/.installed
	@mkdir -p $(PLOTS_DIR)
	$(MAKE) -j 2 $(PLOTS_RUNS:%=plots-run-%)
	$(PYTHON_EXE) plots/plots.py layouts $(GDS_DIR) doc
	$(PLOTS_VENV)/bin/python plots/plots.py draw $(PLOTS_DIR) $(MC_ROWS)/dnl $(MC_DIR)/cal_error.csv doc

$(PLOTS_RUNS:%=plots-run-%): plots-run-%:
	@echo "plots: $* run"
	@signoff sim $(PLOTS_CONFIG) $(PLOTS_ARGS_$*) -j 1 --out $(PLOTS_DIR)/$* > $(PLOTS_DIR)/$*.log 2>&1 \
	    || { tail -5 $(PLOTS_DIR)/$*.log; echo "plots: $* run failed"; exit 1; }

$(PLOTS_VENV)/.installed:
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install -q $(MATPLOTLIB)
	touch $@

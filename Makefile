# ------------------------------------------------------------------------------
# Makefile    Build, test and bench targets of lewstim
# ------------------------------------------------------------------------------

BUILD      := build
COSIM_DIR  := $(BUILD)/cosim
TB_DIR     := $(BUILD)/tb
LINT_DIR   := $(BUILD)/lint

CTRL_RTL   := rtl/lewstim_ctrl.sv
COSIM_RTL  := rtl/lewstim_ctrl_cosim.sv
COSIM_LIB  := $(COSIM_DIR)/lewstim_ctrl_cosim.so

IVERILOG   := iverilog -g2012 -Wall -Wno-timescale
VVP        := vvp -n

.PHONY: all startup test pytest cosim ctrl-test ctrl-reset lint signoff clean

PYTHON     ?= python3
CONFIG     := signoff/lewstim.toml

# ------------------------------------------------------------------------------
# Main targets
# ------------------------------------------------------------------------------

all: startup

startup: cosim
	signoff sim $(CONFIG) startup --corner tt --at ibias_scale=1.0

test: pytest ctrl-test lint cosim

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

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

$(TB_DIR)/ctrl_tb.vvp: tb/lewstim_ctrl_tb.sv $(CTRL_RTL)
	@mkdir -p $(TB_DIR)
	$(IVERILOG) -s lewstim_ctrl_tb -o $@ $^

$(TB_DIR)/ctrl_reset_tb.vvp: tb/lewstim_ctrl_reset_tb.sv $(CTRL_RTL)
	@mkdir -p $(TB_DIR)
	$(IVERILOG) -s lewstim_ctrl_reset_tb -o $@ $^

ctrl-test: $(TB_DIR)/ctrl_tb.vvp $(TB_DIR)/ctrl_reset_tb.vvp
	$(VVP) $(TB_DIR)/ctrl_tb.vvp > $(TB_DIR)/ctrl_tb.log
	$(VVP) $(TB_DIR)/ctrl_reset_tb.vvp > $(TB_DIR)/ctrl_reset_tb.log
	@grep -h -E '^(FAIL|[a-z_]+ = )' $(TB_DIR)/ctrl_tb.log $(TB_DIR)/ctrl_reset_tb.log
	@grep -q '^failures = 0$$' $(TB_DIR)/ctrl_tb.log \
	    || { echo "ctrl-test: controller bench failed"; exit 1; }
	@grep -q '^unknown_outputs = 0$$' $(TB_DIR)/ctrl_reset_tb.log \
	    || { echo "ctrl-test: unknown outputs after reset"; exit 1; }
	@grep -q '^reset_value_errors = 0$$' $(TB_DIR)/ctrl_reset_tb.log \
	    || { echo "ctrl-test: wrong reset values"; exit 1; }

# Sign-off's reset bench runs this with TB_DIR set to its own run folder.
ctrl-reset: $(TB_DIR)/ctrl_reset_tb.vvp
	$(VVP) $< > $(TB_DIR)/ctrl_reset_tb.log
	@grep -E '^[a-z_]+ = ' $(TB_DIR)/ctrl_reset_tb.log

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
# Clean
# ------------------------------------------------------------------------------

# Only this file's products are removed, since build/ also holds run folders.
clean:
	rm -rf $(COSIM_DIR) $(TB_DIR) $(LINT_DIR)

# RTL testbenches

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(HERE)/../..)
BUILD := $(ROOT)/build/rtl
RTL := $(ROOT)/rtl/mash11.sv

IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys

# A bench passes only on a zero exit and a final count with no failure
RESULT := '^[0-9]+ passed, 0 failed$$'

.PHONY: all icarus verilator lint reset synth clean

all: icarus verilator reset synth

# Icarus
icarus: $(RTL) $(HERE)/mash11_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $(BUILD)/mash11_tb.vvp $(RTL) $(HERE)/mash11_tb.sv
	$(VVP) -n $(BUILD)/mash11_tb.vvp | tee $(BUILD)/icarus.log
	@grep -Eq $(RESULT) $(BUILD)/icarus.log

# Verilator lint of the design alone
lint: $(RTL)
	$(VERILATOR) --lint-only -Wall $(RTL)

# Verilator
verilator: lint $(RTL) $(HERE)/mash11_tb.sv
	@mkdir -p $(BUILD)
	$(VERILATOR) --binary -j 0 --top-module mash11_tb -Mdir $(BUILD)/verilator \
	    -o mash11_tb $(RTL) $(HERE)/mash11_tb.sv > $(BUILD)/verilator_build.log
	$(BUILD)/verilator/mash11_tb | tee $(BUILD)/verilator.log
	@grep -Eq $(RESULT) $(BUILD)/verilator.log

# Icarus reset test
reset: $(RTL) $(HERE)/mash11_reset_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $(BUILD)/mash11_reset_tb.vvp $(RTL) $(HERE)/mash11_reset_tb.sv
	$(VVP) -n $(BUILD)/mash11_reset_tb.vvp | tee $(BUILD)/reset.log
	@grep -Eq $(RESULT) $(BUILD)/reset.log

# Yosys synthesis check
synth: $(RTL)
	@mkdir -p $(BUILD)
	$(YOSYS) -l $(BUILD)/synth.log -q \
	    -p 'read_slang $(RTL); synth -top mash11; check -assert; tee -o $(BUILD)/synth_stat.txt stat'
	@grep -q 'Found and reported 0 problems' $(BUILD)/synth.log
	@! grep -q '\$$_DLATCH' $(BUILD)/synth_stat.txt
	@grep -E 'cells$$' $(BUILD)/synth_stat.txt | head -1 | sed 's/^ */synth: /'

clean:
	rm -rf $(BUILD)

# RTL testbenches

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(HERE)/../..)
BUILD := $(ROOT)/build/rtl
RTL := $(ROOT)/rtl/mash11.sv
LOGIC_RTL := $(addprefix $(ROOT)/rtl/,mash11.sv sync_bits.sv sync_reset.sv counter.sv refwatch.sv regs.sv \
    sequencer.sv delmash_logic.sv)

PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
VERILATOR_JOBS ?= 0
YOSYS ?= yosys

# Self-checking unit testbenches, each run in Icarus and in Verilator
BENCHES := mash11 counter refwatch regs sequencer

# A bench passes only on a zero exit and a final count with no failure
RESULT := '^[0-9]+ passed, 0 failed$$'

.PHONY: all icarus verilator lint reset synth synth_mash11 synth_logic clean

all: icarus verilator reset synth

# Icarus
icarus: $(addprefix $(BUILD)/icarus_,$(addsuffix .log,$(BENCHES)))

$(BUILD)/icarus_%.log: $(HERE)/%_tb.sv $(LOGIC_RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s $*_tb -o $(BUILD)/$*_tb.vvp $(LOGIC_RTL) $< 2>&1 \
	    | { grep -v 'sorry: constant selects in always_\* processes' || true; }
	$(VVP) -n $(BUILD)/$*_tb.vvp | tee $@.tmp
	@grep -Eq $(RESULT) $@.tmp
	@mv $@.tmp $@

# Verilator lint of the modulator alone and of the whole logic
lint: $(LOGIC_RTL)
	$(VERILATOR) --lint-only -Wall $(RTL)
	$(VERILATOR) --lint-only -Wall --top-module delmash_logic $(LOGIC_RTL)

# Verilator
# The testbenches compute clock delays at run time, which Verilator reports
# as ZERODLY, so that warning is off for the testbench builds only.
verilator: lint $(addprefix $(BUILD)/verilator_,$(addsuffix .log,$(BENCHES)))

$(BUILD)/verilator_%.log: $(HERE)/%_tb.sv $(LOGIC_RTL)
	@mkdir -p $(BUILD)
	$(VERILATOR) --binary -j $(VERILATOR_JOBS) -Wno-ZERODLY --top-module $*_tb -Mdir $(BUILD)/verilator_$* \
	    -o $*_tb $(LOGIC_RTL) $< > $(BUILD)/verilator_$*_build.log
	$(BUILD)/verilator_$*/$*_tb | tee $@.tmp
	@grep -Eq $(RESULT) $@.tmp
	@mv $@.tmp $@

# Icarus reset tests
reset: $(BUILD)/reset_mash11.log $(BUILD)/reset_delmash_logic.log

$(BUILD)/reset_%.log: $(HERE)/%_reset_tb.sv $(LOGIC_RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s $*_reset_tb -o $(BUILD)/$*_reset_tb.vvp $(LOGIC_RTL) $< 2>&1 \
	    | { grep -v 'sorry: constant selects in always_\* processes' || true; }
	$(VVP) -n $(BUILD)/$*_reset_tb.vvp | tee $@.tmp
	@grep -Eq $(RESULT) $@.tmp
	@mv $@.tmp $@

# Yosys synthesis checks
synth: synth_mash11 synth_logic

synth_mash11: $(RTL)
	@mkdir -p $(BUILD)
	$(YOSYS) -l $(BUILD)/synth.log -q \
	    -p 'read_slang $(RTL); synth -top mash11; check -assert; tee -o $(BUILD)/synth_stat.txt stat'
	@grep -q 'Found and reported 0 problems' $(BUILD)/synth.log
	@! grep -q '\$$_DLATCH' $(BUILD)/synth_stat.txt
	@grep -E 'cells$$' $(BUILD)/synth_stat.txt | head -1 | sed 's/^ */synth: /'

# Map the whole logic to sky130_fd_sc_hd and fail on any latch
# The lpflow cells are kept out, as in the flow, because dfflibmap would
# otherwise map a latch to lpflow_inputisolatch.
SYNTH_LOGIC := read_liberty -lib $(LIBERTY); read_slang $(LOGIC_RTL); synth -top delmash_logic; \
    dfflibmap -liberty $(LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*; abc -liberty $(LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*; \
    opt_clean; check -assert; tee -o $(BUILD)/synth_logic_stat.txt stat -liberty $(LIBERTY)

synth_logic: $(LOGIC_RTL)
	@mkdir -p $(BUILD)
	@test -f $(LIBERTY) || { echo "missing liberty $(LIBERTY)"; exit 1; }
	$(YOSYS) -l $(BUILD)/synth_logic.log -q -p '$(SYNTH_LOGIC)'
	@grep -q 'Found and reported 0 problems' $(BUILD)/synth_logic.log
	@! grep -Eiq '\$$_DLATCH|sky130_fd_sc_hd__dl[xr]|latch' $(BUILD)/synth_logic_stat.txt
	@grep -Eq 'sky130_fd_sc_hd__df' $(BUILD)/synth_logic_stat.txt
	@grep -E 'cells$$' $(BUILD)/synth_logic_stat.txt | head -1 | sed 's/^ *\([0-9]*\).*/synth_logic: cells = \1/'

clean:
	rm -rf $(BUILD)

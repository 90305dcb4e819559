# delmash build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/delmash.toml

SCHEMATICS := $(wildcard circuits/*.sch)
NETLISTS := $(patsubst circuits/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all deps netlist layout loop model sweep logic cases test rtl signoff plots clean cosim flow top crossings

all: netlist layout

# Python packages the scripts import
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Netlist each leaf cell
netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: circuits/%.sch $(wildcard circuits/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o build/netlist -N $*.spice $<
	@test -s $@

# Draw the ring's layout with Magic; the GDS stays in build/
layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	@rm -f $@
	RING_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl < /dev/null > build/layout/ring.log 2>&1 \
	    || { cat build/layout/ring.log; exit 1; }
	@test -s $@ || { cat build/layout/ring.log; echo "no GDS written"; exit 1; }

# Run the transistor loop at the typical corner
loop: deps netlist layout
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Run the loop model over the words at the typical corner
model: deps netlist layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Run the model bench over words 6.00 to 12.00 in steps of 0.1 at tt, ss and ff, outside CI for its
# CPU time, and record every word in doc/word_sweep.md. signoff sim passes the environment on to the
# bench, which takes the results file from DELMASH_MODEL_SWEEP and measures the blocks through
# SIGNOFF_HEADER and SIGNOFF_NETLIST as in CI. DELMASH_MODEL_WORDS="6.0 9.0" limits the words.
sweep: deps netlist layout
	@status=0; for corner in tt ss ff; do \
	    DELMASH_MODEL_SWEEP=$(CURDIR)/doc/word_sweep.md $(SIGNOFF) sim $(CONFIG) model --corner $$corner \
	        || status=1; \
	done; exit $$status

# Run the logic bench around the loop model
logic: deps netlist
	$(SIGNOFF) sim $(CONFIG) logic

# Run the logic through the stock OpenROAD flow on sky130hd
flow:
	$(SIGNOFF) sim $(CONFIG) flow

# Write the typical model parameters that the logic bench reads
cases: deps netlist layout
	DELMASH_MODEL_CASES=$(CURDIR)/tests/cases/model_tt.params $(SIGNOFF) sim $(CONFIG) model --corner tt

# Compile the logic for the top bench, which runs it in ngspice as d_cosim
# iverilog's "sorry: constant selects" notes on the sequencer are expected and left out of the output.
cosim: build/cosim/delmash_cosim.vvp

build/cosim/delmash_cosim.vvp: benches/delmash_cosim.sv $(wildcard rtl/*.sv)
	@mkdir -p build/cosim
	iverilog -g2012 -s delmash_cosim -o $@ $(wildcard rtl/*.sv) benches/delmash_cosim.sv \
	    2> build/cosim/iverilog.log || { cat build/cosim/iverilog.log; rm -f $@; exit 1; }
	@grep -v 'sorry: constant selects' build/cosim/iverilog.log || true

# Run the top level with its logic on transistors at tt, about 75 CPU minutes
top: deps netlist layout cosim
	$(SIGNOFF) sim signoff/delmash_top.toml top --corner tt

# Run each block's shortest bench, the model and the noise bench at the crossings, and the passives against
# the transistors, outside CI for their CPU time (about 40 CPU minutes a crossing); writes doc/crossings.md
crossings: deps netlist layout cosim
	$(PYTHON) benches/crossings.py

# Unit tests and the RTL benches
test: deps netlist
	$(PYTHON) -m pytest -q tests

rtl:
	$(MAKE) -C tests/rtl

# Plots of the tuning curves, the lock transient and the phase noise at tt, and the ring's layout
plots: deps netlist layout
	$(SIGNOFF) sim $(CONFIG) tuning --corner tt
	$(PYTHON) benches/plot_tuning.py build/signoff/delmash.sim.tuning/spec/tuning/tt \
	    --name "signoff sim signoff/delmash.toml tuning --corner tt, extracted ring"
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/delmash.sim.loop/spec/loop/tt/loop.txt \
	    --run "signoff sim signoff/delmash.toml loop --corner tt, extracted ring"
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/ring.gds doc/ring_layout.png
	$(SIGNOFF) sim $(CONFIG) noise --corner tt
	$(PYTHON) benches/plot_noise.py build/signoff/delmash.sim.noise/spec/noise/tt/noise_spectra.txt \
	    --run "signoff sim signoff/delmash.toml noise --corner tt, extracted ring, other blocks schematics"

# The whole sign-off
signoff: deps netlist layout cosim
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/delmash_top.toml
	$(SIGNOFF) run signoff/delmash_ring.toml

clean:
	rm -rf build

# delmash build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/delmash.toml

SCHEMATICS := $(wildcard circuits/*.sch)
NETLISTS := $(patsubst circuits/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all deps netlist loop model logic cases test rtl signoff plots clean

all: netlist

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

# Run the transistor loop at the typical corner
loop: deps netlist
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Run the loop model over the words at the typical corner
model: deps netlist
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Run the logic bench around the loop model
logic: deps netlist
	$(SIGNOFF) sim $(CONFIG) logic

# Write the typical model parameters that the logic bench reads
cases: deps netlist
	DELMASH_MODEL_CASES=$(CURDIR)/tests/cases/model_tt.params $(SIGNOFF) sim $(CONFIG) model --corner tt

# Unit tests and the RTL benches
test: deps netlist
	$(PYTHON) -m pytest -q tests

rtl:
	$(MAKE) -C tests/rtl

# Plots of the tuning curves and the lock transient at tt
plots: deps netlist
	$(SIGNOFF) sim $(CONFIG) tuning --corner tt
	$(PYTHON) benches/plot_tuning.py build/signoff/delmash.sim.tuning/spec/tuning/tt \
	    --name "signoff sim signoff/delmash.toml tuning --corner tt, schematic"
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/delmash.sim.loop/spec/loop/tt/loop.txt \
	    --run "signoff sim signoff/delmash.toml loop --corner tt, schematic"

# The whole sign-off
signoff: deps netlist
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

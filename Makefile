# Staquo build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
VENV := .venv
CORES ?= 8

# Run the benches with the project's own Python packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Sign-off run folders that hold the plots
RUNS := build/signoff/staquo/spec
PLOTS := osc:tuning.png loop:lock_transient.png

# Crossing corners: the shortest bench of each block and the closed loop, once at each corner;
# the loop comes first because it takes about 45 minutes a corner
CROSSING_CORNERS := ss_cold ff_hot ss_lowrc ff_highrc
CROSSING_BENCHES := loop bias osc div pump hold quad $(if $(shell grep -s '^name = "buf"' signoff/staquo.toml),buf)
CROSSING_JOBS ?= 4

.PHONY: all deps netlist sim test unit signoff plots crossings clean

all: netlist

# Netlist each leaf schematic as a subcircuit
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

netlist: $(NETLISTS)

# Python packages the benches import, in a virtual environment of the clone's own
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

deps: $(VENV)/.installed

# Closed loop at typical, with its plot in the run folder
# signoff sim also lists the rows that the loop bench does not feed yet as not measured, and exits 1 for
# them, so the target's status is the bench's own: 0 when it ran and printed its figures.
SIM_OUT := build/sim
sim: deps netlist
	@mkdir -p $(SIM_OUT)
	signoff sim signoff/staquo.toml loop --corner tt --out $(SIM_OUT) | tee $(SIM_OUT).log; \
	    grep -Eq '^loop tt: [a-z_0-9]+=' $(SIM_OUT).log || { echo "the loop bench did not run to its figures"; exit 1; }; \
	    echo "the loop bench ran; the rows above are judged by make test"

# Measurement code tests
unit: deps
	python3 -m pytest -q tests

# Whole sign-off on every configuration, then the open items
signoff: deps netlist
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; signoff run $$config -j $(CORES) || status=1; \
	done; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: deps netlist unit signoff

# Copy the plots of the last sign-off run into doc/
plots:
	@for pair in $(PLOTS); do \
	    source=$(RUNS)/$${pair%%:*}/tt/$${pair#*:}; \
	    [ -f $$source ] || { echo "no $$source: run make test first"; exit 1; }; \
	    cp $$source doc/$${pair#*:} && echo "copied $$source to doc/$${pair#*:}"; \
	done

# Each block's shortest bench at the crossing corners, several at once, outside CI
crossings: deps netlist
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo "$$bench $$corner"; done; done | \
	xargs -P $(CROSSING_JOBS) -L 1 bash -c 'out=build/crossings/$$0.$$1; echo "start $$0 at $$1"; \
	    if signoff sim benches/crossings.toml $$0 --corner $$1 --samples 2 -j 1 --out $$out.run > $$out.log 2>&1; \
	    then echo "done $$0 at $$1"; else echo "FAILED $$0 at $$1, see $$out.log"; exit 1; fi' || status=1; \
	echo "Crossing runs are in build/crossings/"; exit $$status

clean:
	rm -rf build

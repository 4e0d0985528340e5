# Staquo build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

.PHONY: all deps netlist sim test unit signoff clean

all: netlist

# Netlist each leaf schematic as a subcircuit
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

netlist: $(NETLISTS)

# Python packages the benches import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Closed loop at typical, with its plot
sim: deps netlist
	signoff sim signoff/staquo.toml loop --corner tt

# Measurement code tests
unit:
	$(PYTHON) -m pytest -q tests

# Whole sign-off on every configuration, then the open items
signoff: netlist
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    echo "signoff run $$config"; signoff run $$config -j 8 || status=1; \
	done; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: deps netlist unit signoff

clean:
	rm -rf build

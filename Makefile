# Lecuro build: netlists from the xschem sources, tests, the main loop run and sign-off
SHELL := /bin/bash
PYTHON ?= python3
XSCHEM ?= xschem
CORNER ?= tt_0p70v_25c
CELLS := bias refbuf mixer filter fineamp cdac ring tspc2 counter wincmp dcc dutydet driver
BUILT := $(wildcard $(CELLS:%=cells/%.sch))
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(BUILT))

.PHONY: all netlists test loop signoff clean

all: netlists

netlists: $(NETLISTS)

# An empty HOME has no .xschem folder, and xschem then can exit 1 with no netlist.
build/xschem/%.spice: cells/%.sch $(wildcard xschem/symbols/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\*\*\.subckt $*\b' $@ || { cat $@.log; echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

LOOP_RUN := build/signoff/lecuro.sim.loop/spec/loop/$(CORNER)

loop: netlists
	signoff sim signoff/lecuro.toml loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN) doc/plots/lock_transient.png

signoff: netlists
	signoff run signoff/lecuro.toml

clean:
	rm -rf build

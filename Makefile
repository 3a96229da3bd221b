# Rebeq build and checks

SHELL := /bin/bash
CELLS := bias lna s2d osc_core quench envdet comparator
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEM_RC)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= /usr/bin/python3
CORNER ?= tt_1p20V_25C

.PHONY: all netlists symbols receive bench check test signoff clean

all: netlists

netlists: $(NETLISTS)

# top_is_subckt keeps the .subckt line live; undo_type memory lets parallel runs start together
build/xschem/%.spice: xschem/%.sch | build/xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/xschem:
	mkdir -p $@ $(HOME)/.xschem

# symbols are generated from the schematics and committed
symbols:
	mkdir -p $(HOME)/.xschem
	for cell in $(CELLS); do \
	  (cd xschem && $(XSCHEM) --tcl 'set undo_type memory' --command 'xschem make_symbol' $$cell.sch) || exit 1; \
	done

# one bench at one corner while designing
bench: netlists
	signoff sim signoff/rebeq.toml $(BENCH) --corner $(CORNER)

receive: netlists
	signoff sim signoff/rebeq.toml receive --corner tt_1p20V_25C

# pytest comes from Debian's python3-pytest, which .ci/run installs
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: netlists
	signoff run signoff/rebeq.toml

# what CI runs: unit tests of the measurement scripts, then the whole sign-off
check: test netlists
	status=0; signoff run signoff/rebeq.toml || status=$$?; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

clean:
	rm -rf build

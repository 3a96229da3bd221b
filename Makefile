# Rebeq build and checks

SHELL := /bin/bash
CELLS := bias lna s2d osc_core quench envdet comparator
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEM_RC)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= /usr/bin/python3
CORNER ?= tt_1p20V_25C

.PHONY: all netlists symbols layout plots-layout receive bench check test signoff clean
.PHONY: sequencer-netlist sequencer-bench sequencer-flow plots ci-two-cores schematic-compare

all: netlists

netlists: $(NETLISTS) sequencer-netlist

# top_is_subckt keeps the .subckt line live; undo_type memory lets parallel runs start together
build/xschem/%.spice: xschem/%.sch | build/xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/xschem:
	mkdir -p $@ $(HOME)/.xschem

# WAKE-UP SEQUENCER
# The netlist of kit cells is synthesised from the RTL on every call.
sequencer-netlist:
	flow/netlist.sh build/sequencer

sequencer-bench:
	tb/run.sh all build/sequencer/tb

sequencer-flow:
	flow/run.sh

# drawn oscillator core, from the kit's device generators
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/osc_core.gds build/layout/osc_core.merged.spice

build/layout/osc_core.gds: layout/osc_core.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/osc_core.tcl > osc_core.log 2>&1
	@test -s $@ || { echo "magic wrote no layout for osc_core, see build/layout/osc_core.log"; exit 1; }

# the benches simulate this folded netlist, see signoff/rebeq.toml
build/layout/osc_core.merged.spice: build/layout/osc_core.gds layout/extract.tcl layout/merge_fingers.py
	rm -f $@ build/layout/osc_core.flat.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/extract.tcl > extract.log 2>&1
	@test -s build/layout/osc_core.flat.spice || { echo "magic wrote no extraction, see build/layout/extract.log"; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/osc_core.flat.spice $@

plots-layout: doc/plots/osc_core_layout.png

# datasheet curves and row table from the last make check, with Debian's
# matplotlib; RUN names that run in doc/rows.rst
RUN ?= the last make check
plots:
	$(PYTHON) doc/plots/datasheet.py build/signoff/rebeq/spec doc/plots
	$(PYTHON) doc/plots/rows.py build/signoff/rebeq/spec/values.csv "$(RUN)" doc/rows.rst \
	  signoff/rebeq.toml signoff/rebeq.limits.toml

doc/plots/osc_core_layout.png: build/layout/osc_core.gds doc/plots/layout.py
	$(PYTHON_EXE) doc/plots/layout.py $< $@

# SCHEMATIC COMPARISON
# Netlists every cell at COMPARE_BASE and in the work tree and compares them
# with netgen and line by line, one result line per cell.
COMPARE_BASE ?= 313fc4e

schematic-compare:
	flow/schematic_compare.sh $(COMPARE_BASE) $(CELLS)

# symbols are generated from the schematics and committed
symbols:
	mkdir -p $(HOME)/.xschem
	for cell in $(CELLS); do \
	  (cd xschem && $(XSCHEM) --tcl 'set undo_type memory' --command 'xschem make_symbol' $$cell.sch) || exit 1; \
	done

# one bench at one corner while designing
bench: netlists layout
	signoff sim signoff/rebeq.toml $(BENCH) --corner $(CORNER)

receive: netlists layout
	signoff sim signoff/rebeq.toml receive --corner tt_1p20V_25C

# pytest comes from Debian's python3-pytest, which .ci/run installs
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

CONFIGS := $(filter-out signoff/%.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_ALL := status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done

signoff: netlists layout
	$(SIGNOFF_ALL); exit $$status

# what CI runs: unit tests of the measurement scripts, then the whole sign-off
# of every configuration in signoff/
check: test netlists layout
	$(SIGNOFF_ALL); echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# TWO-CORE RUN
# Wall time of the whole sign-off on two cores, for CI on a small machine.
ci-two-cores: netlists layout
	@start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do taskset -c 0,1 signoff run $$config -j 2 || status=1; done; \
	echo "two-core wall time: $$(( $$(date +%s) - start )) s"; exit $$status

# REVIEW SWEEPS AND CORNER CROSSINGS
# Each point is one signoff sim run in a folder of its own, so make -j 2 runs
# two at a time. Points rerun on every call, so that they see the circuits as
# they are, and a failed run is recorded in the results under doc/runs.
SWEEPS := sweep-pulse sweep-ripple sweep-patterns sweep-bank-mismatch sweep-tuning-step crossings sweep-interferer
SWEEP_LOGS := build/work/sweeps-logs

.PHONY: sweeps $(SWEEPS) FORCE

# -k, so that a sweep that does not hold leaves the others running
sweeps:
	$(MAKE) -k $(SWEEPS)

# the point lists come from sweeps/sweeps.py, and only when a sweep is asked for
ifneq ($(filter sweeps $(SWEEPS),$(MAKECMDGOALS)),)
define sweep_rule
$(1): $$(patsubst %,$$(SWEEP_LOGS)/%.log,$$(shell $$(PYTHON) sweeps/sweeps.py points $(1)))
	$$(PYTHON) sweeps/sweeps.py report $(1)
endef
$(foreach sweep,$(SWEEPS),$(eval $(call sweep_rule,$(sweep))))
endif

# SWEEP_SCHEMATIC=1 simulates the schematics where a layout exists
$(SWEEP_LOGS)/%.log: FORCE | netlists layout
	SWEEPS_SCHEMATIC=$(SWEEP_SCHEMATIC) $(PYTHON) sweeps/sweeps.py run $*

FORCE:

# POWER AT THE CORNERS AND CROSSINGS
# The short receive deck runs a one and a zero over two whole periods, with
# the trim and bank code that it finds itself, and prints the average power.
POWER_LOG := doc/runs/power-crossings.txt
POWER_CORNERS := tt_1p20V_25C ss_1p08V_105C ss_1p08V_m40C ff_1p32V_m40C \
  ss_1p32V_m40C ff_1p08V_105C ff_1p32V_105C ss_1p08V_105C_rcbcs ff_1p32V_m40C_rcwcs

.PHONY: power-crossings
power-crossings: netlists layout
	@for corner in $(POWER_CORNERS); do \
	  signoff sim sweeps/sweeps.toml receive_short --corner $$corner --at whole=1 \
	    --out build/work/power-$$corner > build/work/power-$$corner.log 2>&1 & \
	done; wait; \
	{ echo "make power-crossings at commit $$(git rev-parse --short HEAD), short receive deck, one and zero, transistors with the core extracted"; \
	  for corner in $(POWER_CORNERS); do \
	    echo "$$corner: $$(cat build/work/power-$$corner/spec/receive_short/*/run.log 2>/dev/null | grep -o '^\(power_mw\|bits_correct\|trim_code\) = [^ ]*' | tr '\n' ' ')"; \
	  done; } | tee $(POWER_LOG)

# EN DROP
# A 5 ns en drop inside the first quench window, with a one in every
# period: data must stay low while ready is low.
EN_DROP_LOG := doc/runs/en-drop.txt

.PHONY: en-drop
en-drop: netlists layout
	@{ echo "make en-drop at commit $$(git rev-parse --short HEAD), tt_1p20V_25C, transistors with the core extracted"; \
	  if signoff sim sweeps/wakeup.toml en_drop --corner tt_1p20V_25C --out build/work/en-drop > build/work/en-drop.log 2>&1; then \
	    grep -o '\(data_low_ready_mv\|ready_again_ns\|data_again_ns\|trim_code\|bank_code\)=[^,]*' build/work/en-drop.log; \
	  else echo "run failed, see build/work/en-drop.log"; fi; } | tee $(EN_DROP_LOG)

# EXTRACTION VIEWS
# The core alone on its coils at code 32, pair off, in the folded view that
# the benches simulate and in Magic's flat view of lone fingers.
VIEWS_LOG := doc/runs/extraction-views.txt

.PHONY: extraction-views
extraction-views: layout
	@{ echo "make extraction-views at commit $$(git rev-parse --short HEAD), tt_1p20V_25C, core alone on 1 nH coils, code 32, pair off"; \
	  for view in merged flat; do \
	    signoff sim sweeps/views.toml core_views --corner tt_1p20V_25C -D view=$$view --out build/work/views-$$view \
	      > build/work/views-$$view.log 2>&1 || { echo "$$view: run failed, see build/work/views-$$view.log"; continue; }; \
	    echo "$$view: $$(grep -o 'resonance_mhz=[0-9.e+-]*' build/work/views-$$view.log | head -1) MHz"; \
	  done; } | tee $(VIEWS_LOG)

clean:
	rm -rf build

# MODEL AGAINST TRANSISTORS
# A model fit, a 32-bit zero run and an 8-bit run at the model's sensitivity
# input, each corner in a folder of its own, so make -j 4 runs both corners
# at once. The sensitivity run takes its input from the fit at its corner.
# Runs are recorded with their CPU time, failures too, and the reports are
# written by meas/zero_run.py.
MODEL_CHECK_CORNERS := ff_1p32V_m40C ss_1p08V_105C
MODEL_CHECK_LOGS := build/work/model-check-logs
MODEL_CHECK_TIME := /usr/bin/time -a -f "exit: %x\nuser_seconds: %U\nsystem_seconds: %S\nwall_seconds: %e"

.PHONY: model-zeros model-sensitivity

model-zeros: $(MODEL_CHECK_CORNERS:%=$(MODEL_CHECK_LOGS)/fit-%.log) $(MODEL_CHECK_CORNERS:%=$(MODEL_CHECK_LOGS)/zeros-%.log)
	$(PYTHON) meas/zero_run.py report zeros $(MODEL_CHECK_CORNERS)

model-sensitivity: $(MODEL_CHECK_CORNERS:%=$(MODEL_CHECK_LOGS)/sensitivity-%.log)
	$(PYTHON) meas/zero_run.py report sensitivity $(MODEL_CHECK_CORNERS)

$(MODEL_CHECK_LOGS)/fit-%.log: FORCE | netlists layout
	mkdir -p $(MODEL_CHECK_LOGS)
	command="signoff sim signoff/rebeq.toml model --corner $* --out build/work/model-fit-$*"; \
	echo "command: $$command" > $@; $(MODEL_CHECK_TIME) -o $@ $$command >> $@ 2>&1 || true

$(MODEL_CHECK_LOGS)/zeros-%.log: FORCE | netlists layout
	mkdir -p $(MODEL_CHECK_LOGS)
	command="signoff sim sweeps/model_check.toml zero_run --corner $* --out build/work/model-zeros-$*"; \
	echo "command: $$command" > $@; $(MODEL_CHECK_TIME) -o $@ $$command >> $@ 2>&1 || true

$(MODEL_CHECK_LOGS)/sensitivity-%.log: $(MODEL_CHECK_LOGS)/fit-%.log
	peak=$$($(PYTHON) meas/zero_run.py peak $*) || { echo "command: none, the fit at $* gave no sensitivity" > $@; exit 0; }; \
	command="signoff sim sweeps/model_check.toml sensitivity_run --corner $* --at peak=$$peak --out build/work/model-sensitivity-$*"; \
	echo "command: $$command" > $@; $(MODEL_CHECK_TIME) -o $@ $$command >> $@ 2>&1 || true

SHELL := /bin/bash
CELLS := lna_core lna_bias mixer_gm
BENCHES := gain noise s11 compression power startup whole rollett powerdown
CONFIG := signoff/amethyst_gate.toml
STRONG_CONFIG := signoff/amethyst_gate_strong.toml
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := lna_core lna_bias

# xschem wants a .xschem folder in HOME, so it gets one of its own
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x \
	--rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

MODEL := build/model/amethyst_gate.osdi

.PHONY: all netlists model benches test tcltest signoff sweep layout crossings extraction kitrules kitrules-test picture clean model-sweeps plots results-table tolerances strong-grid strong-check switchback

all: netlists layout model benches

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

model: $(MODEL)

$(MODEL): model/amethyst_gate.va
	@mkdir -p build/model
	openvaf $< -o $@

benches: netlists layout model
	@for run in $(BENCHES:%=$(CONFIG):%) $(STRONG_CONFIG):strong; do \
	  config=$${run%:*}; bench=$${run#*:}; \
	  signoff sim $$config $$bench --corner tt > build/sim_$$bench.log 2>&1 || { cat build/sim_$$bench.log; exit 1; }; \
	  grep -E "^($$bench tt:|row )" build/sim_$$bench.log; \
	done

test: netlists model tcltest kitrules-test kitrules signoff
	@echo "signoff/pending:"
	@cat signoff/pending

tcltest:
	tclsh tests/all.tcl

# the strong configuration runs after the others, alone, with one thread to
# each of its corners. All four at once put some fifty ngspice runs on eight
# cores, and a six-minute compression run passed signoff's 30-minute time-out
STRONG_CORNERS := $(shell grep -c '^\[\[corner\]\]' $(STRONG_CONFIG))

signoff: netlists layout model
	@run() { \
	  config=$$1; shift; name=$$(basename $$config .toml); \
	  echo "signoff run $$config$${*:+ $$*}, logged in build/signoff_$$name.log"; \
	  ( TIMEFORMAT="$$config took %R s wall, %U s user and %S s system processor time"; \
	    time signoff run "$$@" $$config ) > build/signoff_$$name.log 2>&1; \
	}; \
	pids=""; names=""; status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(STRONG_CONFIG)) continue ;; esac; \
	  names="$$names $$(basename $$config .toml)"; \
	  run $$config & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	names="$$names $$(basename $(STRONG_CONFIG) .toml)"; \
	( export STRONG_THREADS=1; run $(STRONG_CONFIG) -j $(STRONG_CORNERS) ) || status=1; \
	for name in $$names; do echo; cat build/signoff_$$name.log; done; \
	exit $$status

# a leftover .mag would be read back, so the folder starts empty
layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for cell in $(DRAWN); do \
	  ( cd build/layout && magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    $(CURDIR)/layout/$$cell.tcl < /dev/null > magic_$$cell.log 2>&1 ); \
	  test -s build/layout/$$cell.gds || { tail -20 build/layout/magic_$$cell.log; exit 1; }; \
	  python3 layout/resistor_marks.py build/layout/$$cell.gds || exit 1; \
	done

sweep: netlists
	tclsh sweep/fingers.tcl doc/finger_sweep.rst

kitrules: layout
	@for cell in $(DRAWN); do python3 layout/kit_rules.py build/layout/$$cell.gds --cell $$cell || exit 1; done

kitrules-test:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

clean:
	rm -rf build

# simulations at once, and mismatch samples at the grid's point of least
# M1 current (SAMPLES=0 leaves them out)
crossings tolerances: JOBS ?= 6
SAMPLES ?= 16

crossings: netlists layout
	tclsh sweep/crossings.tcl doc/crossings.rst $(JOBS) $(SAMPLES)

tolerances: netlists layout
	tclsh sweep/tolerances.tcl doc/tolerances.rst $(JOBS)

# two points at a time, because each point's bench runs its staircases on
# threads of its own; POINTS and COILS narrow a trial run (POINTS="ff_hv_cold"
# COILS="ld_low")
strong-grid: JOBS ?= 2
strong-grid: netlists layout
	tclsh sweep/strong_grid.tcl doc/strong_grid.rst sweep/strong_worst.toml $(JOBS) "$(POINTS)" "$(COILS)"

extraction: netlists layout
	tclsh sweep/extraction.tcl doc/extraction.rst

# the largest input at which lg may fall, at every corner of the strong
# configuration, about 15 minutes
switchback: JOBS ?= 5
switchback: netlists layout
	tclsh sweep/switchback.tcl doc/switchback.rst $(JOBS) "$(CORNERS)"

# the strong bench's binding high-gain hold and mode change against runs
# long enough to need no preset, about 20 minutes; CORE=schematic runs the
# core's schematic in place of its extraction
CORNER ?= ss_bcs_hv_cold_ld_low
CORE ?= extracted
strong-check: netlists layout
	tclsh sweep/strong_check.tcl doc/strong_check.rst $(CORNER) $(CORE)

model-sweeps: netlists layout model
	tclsh sweep/model_sweeps.tcl doc/model_sweeps.rst

# the sweep writes run.txt after its curves, so the plots take a finished
# run and only start one where none is left
plots: build/sweeps/run.txt
	python3 doc/plots.py

build/sweeps/run.txt:
	$(MAKE) model-sweeps

# the results tables of the datasheet and README from a finished signoff run
RUN ?= build/signoff/amethyst_gate
results-table:
	tclsh sweep/results_table.tcl $(RUN) doc/datasheet.rst README.md

picture: layout
	klayout -zz -r layout/picture.py

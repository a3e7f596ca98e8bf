# Insera build and checks

SHELL := /bin/bash
.DELETE_ON_ERROR:
export TMPDIR ?= /tmp

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
XSCHEM_RC := xschem/xschemrc

include rtl/rtl.mk

.PHONY: all tools netlists layout func plots layout_plots crossings wake_light_grid events seq_flow seq_sim timing unit signoff test clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUTS)))
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: netlists layout rtl func

# TOOLS
tools:
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "make: PDK_ROOT must point at a folder holding sky130A"; exit 1; }
	@for tool in xschem ngspice magic iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH"; exit 1; }; done
	@mkdir -p $${HOME:-/tmp}/.xschem

# NETLISTS
netlists: tools $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc | build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ || { echo "make: xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

build/xschem build/layout:
	mkdir -p $@

# LAYOUT
# One Magic script a drawn block; each writes build/layout/CELL.gds.
layout: tools $(GDS)

build/layout/%.gds: layout/%.tcl | build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "make: magic wrote no GDS for $*"; tail -n 20 build/layout/$*.log; exit 1; }

# WHOLE CIRCUIT AT TT
func: netlists rtl
	signoff sim signoff/insera.toml func --corner tt

# LIGHT WAKE-UP GRID
# wake_light at 10 uA, 100 uA and 1 mA, at 3.8 and 5.5 V and at -40 and 125 C, with typical, slow
# and fast transistors (the three corners and the crossings ss_rc_low and ff_rc_high, each at those
# four inputs and temperatures), outside CI, into doc/wake_light_grid.txt. Misses are kept there; a
# run that signoff cannot finish stops the target.
WAKE_LIGHT_CORNERS := tt,ss_cold,ff_hot,ss_rc_low,ff_rc_high
WAKE_LIGHT_LOADS := 1e-5 1e-4 1e-3
WAKE_LIGHT_JOBS ?= 7

wake_light_grid: netlists layout rtl
	rm -rf build/wake_light_grid && mkdir -p build/wake_light_grid
	for load in $(WAKE_LIGHT_LOADS); do \
	  log=build/wake_light_grid/$$load.txt; \
	  signoff sim benches/crossings/insera.toml wake_light --corner $(WAKE_LIGHT_CORNERS) \
	    --at vdd=3.8,5.5 --at temp=-40,125 --at iload=$$load -j $(WAKE_LIGHT_JOBS) --out build/wake_light_grid/$$load >$$log 2>&1; \
	  status=$$?; if [ $$status -eq 1 ]; then echo "A row missed (exit status 1)." >>$$log; \
	  elif [ $$status -ne 0 ]; then echo "ERROR: signoff sim ended with status $$status" >>$$log; fi; \
	done
	{ echo "Written by make wake_light_grid: signoff sim wake_light with benches/crossings/insera.toml,"; \
	  echo "corners $(WAKE_LIGHT_CORNERS), each at VIN 3.8 and 5.5 V and -40 and 125 C. Every line that"; \
	  echo "signoff printed is kept, misses too."; \
	  for load in $(WAKE_LIGHT_LOADS); do echo; echo "== iload $$load"; grep -v '^Not a sign-off' build/wake_light_grid/$$load.txt; done; } >doc/wake_light_grid.txt
	! grep -q '^ERROR' doc/wake_light_grid.txt

# DATASHEET PLOTS
# The PNG files in doc/ are made by doc/plots.py from these runs.
plots: netlists layout rtl
	signoff sim signoff/insera.toml wake --corner tt --samples 0 --out build/plots/wake
	signoff sim signoff/insera.toml load_step --corner tt --samples 0 --out build/plots/load_step
	signoff sim signoff/insera.toml loop_heavy --corner tt --samples 0 --at iload=5e-4,3e-3,1e-2 --out build/plots/loop_heavy
	signoff sim signoff/insera.toml loop_light --corner tt --samples 0 --at iload=1e-5,1e-4,1e-3 --out build/plots/loop_light
	signoff sim signoff/insera.toml line --corner tt --samples 0 --out build/plots/line
	signoff sim signoff/insera.toml psrr --corner tt --samples 0 --out build/plots/psrr
	signoff sim signoff/insera.toml dropout --corner ss_cold --samples 0 --out build/plots/dropout
	python3 doc/plots.py

# TIMING DIAGRAM
# doc/timing.png is made by doc/timing_diagram.py from this run of the real-number model.
TIMING_SOURCES := doc/timing_tb.sv rtl/insera_seq.sv rtl/insera_ldo_model.sv

timing:
	@command -v iverilog >/dev/null || { echo "make: iverilog is not on PATH"; exit 1; }
	mkdir -p build/timing
	iverilog -g2012 -Wall -s timing_tb -o build/timing/timing_tb.vvp $(TIMING_SOURCES)
	vvp -n build/timing/timing_tb.vvp +trace=build/timing/trace.txt
	python3 doc/timing_diagram.py

# The layout PNG files in doc/ are made by doc/layout_plots.py, which needs the klayout module.
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
layout_plots: layout
	$(PYTHON_KLAYOUT) doc/layout_plots.py doc

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI. Rows missed
# there (signoff sim exits with 1) are kept in doc/crossings.txt with the rest. A run that signoff
# cannot finish (any other status) stops the target.
CROSSING_CORNERS := ss_cold_5v5 ff_hot_3v8 ss_rc_low ff_rc_high tt_cold tt_hot
CROSSING_BENCHES := insera:start insera:bias_out insera:dropout insera:loop_light insera:loop_heavy \
  insera:wake insera:pgcomp_check insera:pgcomp_start insera:ls_check insera:seq_smoke \
  insera_ea:ea_offset insera_buf:buf_drop insera_cc:cc_value insera_div:div_ratio
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(bench):$(corner)))

crossings: netlists layout rtl
	rm -rf build/crossings && mkdir -p build/crossings
	echo $(CROSSING_RUNS) | tr ' ' '\n' | xargs -P 6 -I RUN sh -c 'set -- $$(echo RUN | tr : " "); \
	  log=build/crossings/$$1.$$2.$$3.txt; \
	  signoff sim benches/crossings/$$1.toml $$2 --corner $$3 --samples 0 --out build/crossings/$$1.$$2.$$3 >$$log 2>&1; \
	  status=$$?; if [ $$status -eq 1 ]; then echo "A row missed (exit status 1)." >>$$log; \
	  elif [ $$status -ne 0 ]; then echo "ERROR: signoff sim ended with status $$status" >>$$log; fi'
	{ echo "Written by make crossings: signoff sim, one bench at one corner a run, with the corners of"; \
	  echo "benches/crossings/corners.toml. Every line that signoff printed is kept, misses too."; \
	  for run in $(CROSSING_RUNS); do echo; echo "== $$run"; grep -v '^Not a sign-off' build/crossings/$$(echo $$run | tr : .).txt; done; } >doc/crossings.txt
	! grep -q '^ERROR' doc/crossings.txt

# SUPPLY EVENTS
# The sag bench over its wider grid (sag depth, recharge time, range) at the three corners, outside
# CI. Every line that signoff prints goes into doc/events.txt, misses too. A run that signoff cannot
# finish (a status other than 0 or 1) stops the target.
EVENT_CORNERS := --corner tt,ss_cold,ff_hot --samples 0 -j 4

events: netlists layout rtl
	rm -rf build/events && mkdir -p build/events
	signoff sim signoff/insera.toml sag $(EVENT_CORNERS) --at vsag=3.0,3.2,3.35 --at trec=0.2u,0.5u,10u \
	  --at heavy=0,1 --out build/events/sag >build/events/sag.txt 2>&1; echo $$? >build/events/sag.status
	signoff sim signoff/insera.toml en_before_vin $(EVENT_CORNERS) --at tedge=0.2u,0.5u \
	  --out build/events/en_before_vin >build/events/en_before_vin.txt 2>&1; echo $$? >build/events/en_before_vin.status
	{ echo "Written by make events on commit $$(git describe --always --dirty): signoff sim of the sag"; \
	  echo "bench at tt, ss_cold and ff_hot over sags to"; \
	  echo "3.0, 3.2 and 3.35 V, recharges in 0.2, 0.5 and 10 us and both ranges, and of en_before_vin"; \
	  echo "with VIN edges of 0.2 and 0.5 us. Every line that signoff printed is kept, misses too."; \
	  for run in sag en_before_vin; do echo; echo "== $$run"; grep -v '^Not a sign-off' build/events/$$run.txt; done; } >doc/events.txt
	@for run in sag en_before_vin; do test $$(cat build/events/$$run.status) -le 1 || \
	  { echo "make: signoff sim of $$run ended with status $$(cat build/events/$$run.status)"; exit 1; }; done

# SEQUENCER FLOW
# The stock OpenROAD flow on insera_seq at the slow and fast corners, outside signoff, into build/seq_flow.
seq_flow:
	bash benches/seq_flow.sh

# SEQUENCER BENCH
# The testbench around the model and the reset test, outside signoff, into build/seq_sim.
seq_sim:
	mkdir -p build
	set -o pipefail; bash benches/seq_sim.sh | tee build/seq_sim.log
	@grep -q '^failures = 0$$' build/seq_sim.log && grep -q '^unknown_outputs = 0$$' build/seq_sim.log

# OWN MEASUREMENT CODE
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# SIGN-OFF
# Every configuration is run whole, the drawn blocks' beside the regulator's, whose longest benches
# leave cores idle at their end. SIGNOFF OPEN passes here, because its failures are all on the
# pending list, which is printed; SIGNOFF FAIL and ERROR stop the build.
signoff: netlists layout rtl
	@for config in $(CONFIGS); do \
	  signoff run $$config >build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; cat $$log; \
	  case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^\s*$$' signoff/pending; exit $$status

test: tools unit seq_tb signoff

clean:
	rm -rf build

# Insera build and checks

SHELL := /bin/bash
.DELETE_ON_ERROR:
export TMPDIR ?= /tmp

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
XSCHEM_RC := xschem/xschemrc

include rtl/rtl.mk

.PHONY: all tools netlists func plots unit signoff test clean

CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))

all: netlists rtl func

# TOOLS
tools:
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "make: PDK_ROOT must point at a folder holding sky130A"; exit 1; }
	@for tool in xschem ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH"; exit 1; }; done
	@mkdir -p $${HOME:-/tmp}/.xschem

# NETLISTS
netlists: tools $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc | build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ || { echo "make: xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

build/xschem:
	mkdir -p $@

# WHOLE CIRCUIT AT TT
func: netlists rtl
	signoff sim signoff/insera.toml func --corner tt

# DATASHEET PLOTS
# The PNG files in doc/ are made by doc/plots.py from these runs.
plots: netlists rtl
	signoff sim signoff/insera.toml wake --corner tt --samples 0 --out build/plots/wake
	signoff sim signoff/insera.toml load_step --corner tt --samples 0 --out build/plots/load_step
	signoff sim signoff/insera.toml loop_heavy --corner tt --samples 0 --at iload=5e-4,3e-3,1e-2 --out build/plots/loop_heavy
	python3 doc/plots.py

# OWN MEASUREMENT CODE
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# SIGN-OFF
# Every configuration is run whole. SIGNOFF OPEN passes here, because its failures are all on the
# pending list, which is printed; SIGNOFF FAIL and ERROR stop the build.
signoff: netlists rtl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^\s*$$' signoff/pending; exit $$status

test: tools unit seq_tb signoff

clean:
	rm -rf build

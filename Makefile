# Insera build and checks

SHELL := /bin/bash
export TMPDIR ?= /tmp

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
XSCHEM_RC := xschem/xschemrc

include rtl/rtl.mk

.PHONY: all tools netlists rtl func test clean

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

clean:
	rm -rf build

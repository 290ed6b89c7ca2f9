# micro-sieve build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.cir)))
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all cells netlists clean
.DELETE_ON_ERROR:

all: netlists

# SCHEMATICS
cells: $(SCHEMATICS)

xschem/%.sch xschem/%.sym: cells/%.cir tools/schgen.py
	$(PYTHON) tools/schgen.py $< xschem

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

clean:
	rm -rf build

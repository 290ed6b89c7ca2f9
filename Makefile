# micro-sieve build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/micro_sieve.toml

CELLS := $(basename $(notdir $(wildcard cells/*.cir)))
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MODEL := model/ladder.py model/noise.py model/budget.py
INTEGRATORS := $(foreach k,1 2 3 4,spice/int$(k).spice)
PROBES := $(foreach k,2 3 4,build/pm/int$(k)_probe.spice)
RTL := rtl/sar_cal.sv rtl/sar_cal_cosim.sv

.PHONY: all setup cells netlists integrators rtl layout int1-merge-check budget test pytest signoff main crossings clean
.DELETE_ON_ERROR:
.SECONDARY: $(SCHEMATICS) $(SCHEMATICS:.sch=.sym)

STEP_GUIDES := $(foreach kind,tone strobe quiet window tone_from,benches/time_steps_$(kind).inc)

all: netlists integrators $(PROBES) rtl layout $(STEP_GUIDES)

# PYTHON PACKAGES
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# SCHEMATICS
cells: $(SCHEMATICS)

cells/trim_dac.cir: tools/dacgen.py
	$(PYTHON) tools/dacgen.py >$@

benches/time_steps_%.inc: tools/stepgen.py
	$(PYTHON) tools/stepgen.py $* >$@

xschem/%.sch xschem/%.sym: cells/%.cir tools/schgen.py
	$(PYTHON) tools/schgen.py $< xschem

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# INTEGRATORS FROM THE MODEL'S CAPACITOR SET
integrators: $(INTEGRATORS)

$(INTEGRATORS) &: tools/intgen.py $(MODEL)
	$(PYTHON) tools/intgen.py spice

$(PROBES) &: tools/intgen.py $(MODEL)
	$(PYTHON) tools/intgen.py --probe build/pm

# CALIBRATION LOGIC FOR CO-SIMULATION
rtl: build/rtl/sar_cal.vvp

build/rtl/sar_cal.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# NOISE PRE-ANALYSIS
budget: setup
	$(PYTHON) model/budget.py | tee doc/noise_budget.txt

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# Both configurations run even when one fails, and the worse exit status is kept. int1's own
# configuration (about 2 minutes) runs beside the whole IP's (over 100), in the background,
# and its report follows.
signoff: all
	@mkdir -p build
	@rm -f build/signoff_int1.log build/signoff_int1.status
	@echo "$(SIGNOFF) run signoff/int1.toml (beside the next run; report below)"; \
	( $(SIGNOFF) run signoff/int1.toml >build/signoff_int1.log 2>&1; echo $$? >build/signoff_int1.status ) & \
	status=0; \
	echo "$(SIGNOFF) run $(CONFIG)"; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	wait; \
	echo "$(SIGNOFF) run signoff/int1.toml"; \
	cat build/signoff_int1.log; \
	code=$$(cat build/signoff_int1.status 2>/dev/null || echo 1); \
	[ "$$code" -gt "$$status" ] && status=$$code; \
	exit $$status

# BLOCK BENCHES AT THE CROSSINGS
crossings: setup all
	$(PYTHON) tools/crossings.py

# THE WHOLE FILTER AT THE TYPICAL CORNER
main: setup all
	$(SIGNOFF) sim $(CONFIG) response --corner tt
	$(PYTHON) tools/plot_response.py build/signoff/micro_sieve.sim.response/spec/response/tt/response.data build/main_tt.png

# LAYOUT OF INT1
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/int1.gds build/layout/int1_drawn.spice build/layout/int1_extracted.spice

# Magic reads commands from stdin after a script error, so stdin is closed and the GDS checked.
build/layout/int1.gds: layout/int1.tcl cells/ota_fc.cir cells/sw_tg.cir spice/int1.spice
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl >build/layout/int1.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no GDS for int1 (see build/layout/int1.log)"; exit 1; }

build/layout/int1_drawn.spice: tools/intgen.py $(MODEL) cells/ota_fc.cir cells/sw_tg.cir
	$(PYTHON) tools/intgen.py --drawn build/layout

# The project's own extraction: capacitance only, as signoff's, with parallel fingers merged and
# the shorted dummies left out.
build/layout/int1_extracted.spice: build/layout/int1.gds build/layout/int1_drawn.spice layout/int1_extract.tcl tools/int1_extract.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1_extract.tcl >build/layout/int1_extract.log 2>&1 </dev/null \
	    || { echo "magic failed to extract int1 (see build/layout/int1_extract.log)"; exit 1; }
	$(PYTHON) tools/int1_extract.py build/layout/extract/int1_fingers.spice build/layout/extract/int1_merged.spice \
	    build/layout/int1_drawn.spice $@

# Merged fingers against signoff's own extraction, outside CI: about two minutes on three cores
int1-merge-check: layout
	@mkdir -p build/int1_merge
	$(PYTHON) tools/int1_merge_check.py >build/int1_merge/report.md
	@cat build/int1_merge/report.md

doc/int1_layout.png: build/layout/int1.gds tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/int1.gds $@

clean:
	rm -rf build

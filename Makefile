SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)/python
export PYTHON_EXE := $(CURDIR)/$(PYTHON)

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/autoscip_cosim.vvp
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: tone speed crossings tolerance thd-mismatch layout build netlist cosim search capacitors stimulus check-generated test clean

tone: build
	$(SIGNOFF) sim signoff/autoscip.toml tone --corner tt

build: netlist cosim layout

# PYTHON PACKAGES
# The bench post scripts run as python3 from PATH, which is this environment.
$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy==2.4.6 pytest==9.2.0 klayout==0.30.12
	@touch $@

# LEAF NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "netlist of $* has no subcircuit"; exit 1; }

# LOOP LAYOUT
# The drawn loop is compared with its schematics less the estimated wire loads, which
# extraction replaces.
LOOP_SCHEMATICS := $(addprefix build/layout/schematic/,loop.spice ota_int.spice ota_int2.spice tgate.spice tgate_wide.spice)

layout: build/layout/loop.gds $(LOOP_SCHEMATICS)

build/layout/loop.gds: layout/loop.tcl layout/png.py spice/capacitors.spice $(VENV)/ready
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/loop.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON) layout/png.py $@ build/layout/loop.png 700

build/layout/schematic/loop.spice: spice/loop.spice
	@mkdir -p $(dir $@)
	sed '/^cw_/d' $< >$@

build/layout/schematic/%.spice: build/netlist/%.spice
	@mkdir -p $(dir $@)
	sed '/^C1[0-3] /d' $< >$@

# CONTROLLER FOR D_COSIM
cosim: $(COSIM)

# The wrapper comes first: its 1 ps time unit is inherited by the controller, which has no
# delays and no timescale of its own, so that inheritance warning is switched off.
$(COSIM): benches/cosim/autoscip_cosim.sv rtl/autoscip_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# SOLVER COST
# The tone deck cut to 24 us at tt. To measure a change, run this target in two clones side by
# side, the old one and the new, so that both see the same load.
speed: build
	$(SIGNOFF) sim benches/speed/speed.toml tone_cut --corner tt --out build/speed

# SOLVER TOLERANCES
# About 2.5 times the CPU of the tone bench; compare its figures with those of `make tone`.
tolerance: build
	$(SIGNOFF) sim benches/tolerance.toml tone --corner tt --out build/tolerance

# THD AFTER CALIBRATION WITH MISMATCH
# Five samples at slow on five cores, about an hour; the results go in doc/thd-mismatch.rst.
thd-mismatch: build
	$(SIGNOFF) sim benches/thd_mismatch.toml tone_cal --corner slow --samples 5 -j 5 --out build/thd-mismatch

# CROSSINGS
BLOCK_BENCHES := stability overlap trim noise ota_int ota_int_hold ota_buf bias comparator level_shift tgate accumulator

# The shifters run even when a row of the ranges is missed, and the target then fails.
crossings: build
	$(SIGNOFF) sim benches/crossings.toml $(BLOCK_BENCHES) --corner ss_hot,ff_low_hot,ff_cold,tt_wcs,tt_bcs -j 3 --out build/crossings/ranges; \
	ranges=$$?; \
	$(SIGNOFF) sim benches/crossings.toml level_shift --corner sf_cold,fs_cold -j 2 --out build/crossings/shifters && exit $$ranges

# OFFSET SEARCH AGAINST A COMPARATOR MODEL
search: build/search/search.vvp
	vvp -n $<

build/search/search.vvp: benches/search.sv rtl/autoscip_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# GENERATED SOURCES
capacitors: $(VENV)/ready
	$(PYTHON) -m autoscip.design --spice spice/capacitors.spice

stimulus: $(VENV)/ready
	$(PYTHON) -m autoscip.stimulus tone tests/cases/tone_dac.inc
	$(PYTHON) -m autoscip.stimulus stopband tests/cases/stopband_dac.inc
	$(PYTHON) -m autoscip.stimulus tone_cal tests/cases/tone_cal_dac.inc

# CI
test: build
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build

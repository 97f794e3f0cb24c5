SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)/python

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/autoscip_cosim.vvp
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: tone build netlist cosim capacitors stimulus check-generated test clean

tone: build
	$(SIGNOFF) sim signoff/autoscip.toml tone --corner tt

build: netlist cosim $(VENV)/ready

# PYTHON PACKAGES
# The bench post scripts run as python3 from PATH, which is this environment.
$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy==2.4.6 pytest==9.2.0
	@touch $@

# LEAF NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "netlist of $* has no subcircuit"; exit 1; }

# CONTROLLER FOR D_COSIM
cosim: $(COSIM)

# The wrapper comes first: its 10 ns time unit is inherited by the controller, which has no
# delays and no timescale of its own, so that inheritance warning is switched off.
$(COSIM): benches/cosim/autoscip_cosim.sv rtl/autoscip_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# GENERATED SOURCES
capacitors: $(VENV)/ready
	$(PYTHON) -m autoscip.design --spice spice/capacitors.spice

stimulus: $(VENV)/ready
	$(PYTHON) -m autoscip.stimulus tone tests/cases/tone_dac.inc
	$(PYTHON) -m autoscip.stimulus stopband tests/cases/stopband_dac.inc
	$(PYTHON) -m autoscip.stimulus ramp tests/cases/ramp_dac.inc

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

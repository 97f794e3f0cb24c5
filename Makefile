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

.PHONY: tone speed crossings tolerance thd-mismatch model-records plots logic flow controller-power layout build netlist cosim search capacitors stimulus nominal test clean

tone: build controller-power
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

# CONTROLLER BENCHES
# Each bench comes first on its command line, so that its 1 ps unit reaches the controller and
# the model, which have no timescale of their own.
LOGIC := build/logic

logic: $(LOGIC)/autoscip_tb.vvp $(LOGIC)/reset_tb.vvp
	vvp -n $(LOGIC)/autoscip_tb.vvp +model_params=tests/cases/model_nominal.txt +activity=$(LOGIC)/activity.vcd >$(LOGIC)/autoscip_tb.log 2>&1 || { cat $(LOGIC)/autoscip_tb.log; echo "autoscip_tb did not run to its end"; exit 1; }
	@grep -v '^VCD info' $(LOGIC)/autoscip_tb.log
	@grep -q '^failures = [0-9][0-9]*$$' $(LOGIC)/autoscip_tb.log || { echo "autoscip_tb printed no failures figure"; exit 1; }
	vvp -n $(LOGIC)/reset_tb.vvp >$(LOGIC)/reset_tb.log 2>&1 || { cat $(LOGIC)/reset_tb.log; echo "reset_tb did not run to its end"; exit 1; }
	@cat $(LOGIC)/reset_tb.log
	@grep -q '^unknown_outputs = [0-9][0-9]*$$' $(LOGIC)/reset_tb.log || { echo "reset_tb printed no unknown_outputs figure"; exit 1; }

$(LOGIC)/autoscip_tb.vvp: benches/logic/autoscip_tb.sv rtl/autoscip_ctrl.sv rtl/autoscip_model.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

$(LOGIC)/reset_tb.vvp: benches/logic/reset_tb.sv rtl/autoscip_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# CONTROLLER FLOW
# Every flow run starts from nothing, so the final files depend on all that the run reads.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/autoscip_ctrl/base
FLOW_FINAL := $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.spef $(FLOW_RESULTS)/6_final.sdc

flow: $(FLOW_FINAL)

$(FLOW_FINAL) &: rtl/autoscip_ctrl.sv flow/config.mk flow/constraint.sdc flow/run.sh
	@mkdir -p build/flow
	flow/run.sh >build/flow/run.log 2>&1 || { tail -30 build/flow/run.log; echo "the controller flow failed (build/flow/run.log)"; exit 1; }

# The power report takes its activity from the controller bench in normal operation.
controller-power: build/controller/power_uw.txt

$(LOGIC)/activity.vcd: $(LOGIC)/autoscip_tb.vvp tests/cases/model_nominal.txt
	$(MAKE) -s logic

build/controller/power_uw.txt: $(FLOW_FINAL) $(LOGIC)/activity.vcd flow/power.tcl
	@mkdir -p build/controller
	rm -f $@
	openroad -exit -no_init -no_splash flow/power.tcl >build/controller/power.log 2>&1 || { tail -20 build/controller/power.log; exit 1; }
	@test -s $@ || { tail -20 build/controller/power.log; echo "no $@"; exit 1; }

# MODEL RECORDS
# The blocks at each corner, nominal and over ten mismatch samples, then the model's records
# that are too long for transistors (about 25 minutes on eight cores); results in doc/records/
# and doc/model-records.rst.
model-records: build
	$(SIGNOFF) sim benches/model_records.toml blocks --corner tt,slow,fast -j 3 --out build/model-records/nominal
	$(SIGNOFF) sim benches/model_records.toml blocks --corner tt,slow,fast --samples 10 -j 8 --out build/model-records/mismatch
	$(PYTHON) -m autoscip.records build/model-records doc/records

# DATASHEET CURVES
# From the model's records and a whole `make test` run; PLOT_RUN names that run's folder.
PLOT_RUN ?= build/signoff/autoscip
$(VENV)/plots: $(VENV)/ready
	$(VENV)/bin/pip install -q matplotlib==3.10.8
	@touch $@

plots: $(VENV)/plots
	$(PYTHON) doc/plots.py --records doc/records --values $(PLOT_RUN)/spec/values.csv \
		--tone $(PLOT_RUN)/spec/tone/tt --calibrate $(PLOT_RUN)/spec/calibrate/tt_sample_1 --out doc

# GENERATED SOURCES
capacitors: $(VENV)/ready
	$(PYTHON) -m autoscip.design --spice spice/capacitors.spice

stimulus: $(VENV)/ready
	$(PYTHON) -m autoscip.stimulus tone tests/cases/tone_dac.inc
	$(PYTHON) -m autoscip.stimulus stopband tests/cases/stopband_dac.inc
	$(PYTHON) -m autoscip.stimulus tone_cal tests/cases/tone_cal_dac.inc

nominal: $(VENV)/ready
	$(PYTHON) -m autoscip.model nominal --output tests/cases/model_nominal.txt

# CI
test: build logic controller-power
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build

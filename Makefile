#======================================================================
# Makefile  dill-boost benches, tests and sign-off
#======================================================================

CONFIG  := signoff/dill_boost.toml
SIM     := signoff sim $(CONFIG)
BENCHES := model accuracy dropout psrr startup short powerup loop regulate quiescent loadstep
CORNERS := tt,ss_cold,ss_hot,ff_hot

# The kit's magicrc reads PDK_ROOT from the environment.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

#----------------------------------------------------------------------
# Python environment
#----------------------------------------------------------------------
# The measurements, the model and the tests run from build/venv, which
# every command below makes first. The benches' post-processing and the
# model bench run "python3" from PATH, so the venv goes first on it.
BASE_PYTHON ?= python3
VENV        := build/venv
PACKAGES    := numpy scipy matplotlib pytest
PYTHON      := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV)/ready:
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir $(PACKAGES)
	@touch $@

venv: $(VENV)/ready

.PHONY: venv typical check test signoff blocks crossings psrr-transient loadsteps ripple psrr-curve \
        loop-noload quiescent-line stopped-clock powerup-offset mismatch short-startup \
        model-plots datasheet datasheet-check layout layout-plots clean

#----------------------------------------------------------------------
# Whole regulator at the typical corner
#----------------------------------------------------------------------
# The longest runs (the model bench, accuracy, dropout) are listed first,
# so that they start first.
typical: venv layout
	$(SIM) $(BENCHES) --corner tt --samples 0 --out build/typical
	@cat build/typical/spec/table.md

#----------------------------------------------------------------------
# Tests and sign-off
#----------------------------------------------------------------------
check: test signoff datasheet-check

test: venv
	$(PYTHON) -m pytest -q tests

# Three runs at a time: on this machine's eight cores the shared memory
# system adds to every run's CPU time (accuracy at tt: 104 s alone, 115 s
# four at a time, 139 s eight at a time), and the CPU budget is 150 minutes.
SIGNOFF_JOBS ?= 3

# the whole regulator, then each drawn block alone
SIGNOFF_CONFIGS := $(CONFIG) signoff/error_amp.toml signoff/feedback_divider.toml

signoff: venv layout
	@start=$$(date +%s); status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	    signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- signoff runs took $$(( $$(date +%s) - start )) s"; \
	exit $$status

# The datasheet, its plots and the README's results table are generated
# from the sign-off run; the check fails when a committed figure moved.
datasheet: venv
	$(PYTHON) -m measure.datasheet

datasheet-check: venv
	$(PYTHON) -m measure.datasheet --check

#----------------------------------------------------------------------
# Layout, drawn by Magic in batch into build/layout
#----------------------------------------------------------------------
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := error_amp feedback_divider

layout: $(DRAWN:%=build/layout/%.mag) build/layout/error_amp.merged.spice

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 </dev/null || (tail -20 build/layout/$*.log; exit 1)
	@test -f $@ || (tail -20 build/layout/$*.log; echo "layout: $< wrote no $@"; exit 1)
	@grep -i "drc" build/layout/$*.log | tail -n 1

# Magic gives each finger of a transistor its own instance, which more
# than doubled the regulator's simulation time; the merged netlist has one
# instance a device and every parasitic capacitor.
build/layout/error_amp.merged.spice: build/layout/error_amp.mag layout/merge_fingers.py $(VENV)/ready
	signoff extract -D own_netlist= --out build/layout/extract signoff/error_amp.toml error_amp \
	    > build/layout/error_amp.extract.log 2>&1 || (tail -5 build/layout/error_amp.extract.log; exit 1)
	$(PYTHON) layout/merge_fingers.py build/extracted/error_amp.spice $@

# Pictures in doc/ from the GDS that signoff extract writes; KLayout's
# Python module comes with the system's python3.
KLAYOUT_PYTHON ?= /usr/bin/python3

layout-plots: venv layout
	signoff extract --out build/layout/extract signoff/feedback_divider.toml feedback_divider
	for cell in $(DRAWN); do \
	    $(KLAYOUT_PYTHON) layout/render.py build/extracted/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

#----------------------------------------------------------------------
# Block benches, recorded in the design notes
#----------------------------------------------------------------------
# The amplifier's bench reads its devices' operating points, which only
# the schematic's device names give.
blocks: venv layout
	$(SIM) clock_gen --corner $(CORNERS) --out build/blocks/clock_gen
	$(SIM) charge_pump --corner $(CORNERS) --out build/blocks/charge_pump
	$(SIM) pump_ready --corner $(CORNERS) --out build/blocks/pump_ready
	$(SIM) error_amp --schematic --corner $(CORNERS) --out build/blocks/error_amp
	$(SIM) feedback_divider --corner $(CORNERS) --out build/blocks/feedback_divider
	$(SIM) sense --corner $(CORNERS) --out build/blocks/sense
	$(SIM) current_limit --corner $(CORNERS) --out build/blocks/current_limit

# Each block's shortest bench at the crossings of the specification's
# ranges that the four corners leave out
crossings: venv layout
	signoff sim benches/crossings.toml clock_gen charge_pump pump_ready error_amp feedback_divider \
	    --corner ss_cold_low_rc,ff_hot_high_rc,ff_cold,ss_hot_high_vin --out build/crossings

#----------------------------------------------------------------------
# Longer records
#----------------------------------------------------------------------
psrr-transient: venv layout
	$(SIM) psrr_transient --corner $(CORNERS) --at high_range=0,1 --out build/psrr_transient

loadsteps: venv layout
	$(SIM) loadstep --corner $(CORNERS) --at high_range=0,1 --out build/loadsteps
	$(PYTHON) -m measure.records loadsteps

# 40 clock periods at 50 mA
ripple: venv layout
	$(SIM) ripple --corner $(CORNERS) --at high_range=0,1 --out build/ripple
	$(PYTHON) -m measure.records ripple

# Held-clock curves with the model beside them, and running-clock points.
# A 1 kHz running point needs 1 ms of the running pump, about 4 CPU-hours
# a run, and is not taken.
psrr-curve: venv layout
	$(SIM) psrr_curve --corner $(CORNERS) --at high_range=0,1 --out build/psrr_curve
	$(SIM) model --corner $(CORNERS) --at high_range=0,1 --out build/psrr_curve_model
	$(SIM) psrr_transient --corner tt,ss_hot --at high_range=0,1 --at tone=10k,100k \
	    --out build/psrr_running
	$(PYTHON) -m measure.records psrr-curve

loop-noload: venv layout
	$(SIM) loop --corner $(CORNERS) --at load_ma=0 --at high_range=0,1 --out build/loop_noload

quiescent-line: venv layout
	$(SIM) quiescent --corner tt --at high_range=0,1 --at vdd=1.65,1.8,1.98 --out build/quiescent_line

stopped-clock: venv layout
	$(SIM) stopped_clock --corner $(CORNERS) --at high_range=0,1 --out build/stopped_clock

# the input offset at three sigma, from the accuracy mismatch rows
powerup-offset: venv layout
	$(SIM) powerup_offset --corner $(CORNERS) --at high_range=0,1 --at loaded=0 \
	    --at vref_offset=-5m,5m --out build/powerup_offset

# enable with the output shorted from the start
short-startup: venv layout
	$(SIM) short_startup --corner $(CORNERS) --at high_range=0,1 --out build/short_startup

# PSRR also at its worst corner and range
mismatch: venv layout
	$(SIM) loop --corner tt --at high_range=0,1 --at load_ma=0.1 --samples 24 --out build/mismatch_loop
	$(SIM) psrr --corner tt --at high_range=0,1 --samples 24 --out build/mismatch_psrr
	$(SIM) psrr --corner ss_hot --at high_range=1 --samples 24 --out build/mismatch_psrr_ss_hot

#----------------------------------------------------------------------
# Model plots, generated into doc/
#----------------------------------------------------------------------
model-plots: venv layout
	$(SIM) model --corner tt --at high_range=0,1 --out build/model_plots
	$(PYTHON) -m model.plots build/model_plots/spec/model

clean:
	rm -rf build

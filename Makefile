#======================================================================
# Makefile  dill-boost benches, tests and sign-off
#======================================================================

CONFIG  := signoff/dill_boost.toml
SIM     := signoff sim $(CONFIG)
BENCHES := regulate accuracy dropout psrr loop startup powerup quiescent loadstep model
CORNERS := tt,ss_cold,ss_hot,ff_hot
PYTHON  ?= python3

.PHONY: typical check test signoff blocks crossings psrr-transient loadsteps \
        loop-noload quiescent-line stopped-clock powerup-offset mismatch \
        model-plots layout clean

#----------------------------------------------------------------------
# Whole regulator at the typical corner
#----------------------------------------------------------------------
typical:
	$(SIM) $(BENCHES) --corner tt --samples 0

#----------------------------------------------------------------------
# Tests and sign-off
#----------------------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Four runs at a time: with eight on this machine's eight cores the shared
# memory system added a third to every run's CPU time (accuracy at tt: 104 s
# alone, 115 s four at a time, 139 s eight at a time).
SIGNOFF_JOBS ?= 4

signoff:
	@start=$$(date +%s); \
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- signoff run took $$(( $$(date +%s) - start )) s"; \
	exit $$status

#----------------------------------------------------------------------
# Layout, drawn by Magic in batch
#----------------------------------------------------------------------
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/feedback_divider.mag

build/layout/feedback_divider.mag: layout/feedback_divider.tcl
	mkdir -p build/layout
	$(MAGIC) layout/feedback_divider.tcl </dev/null

#----------------------------------------------------------------------
# Block benches, recorded in the design notes
#----------------------------------------------------------------------
blocks:
	$(SIM) clock_gen --corner $(CORNERS) --out build/blocks/clock_gen
	$(SIM) charge_pump --corner $(CORNERS) --out build/blocks/charge_pump
	$(SIM) pump_ready --corner $(CORNERS) --out build/blocks/pump_ready
	$(SIM) error_amp --corner $(CORNERS) --out build/blocks/error_amp
	$(SIM) feedback_divider --corner $(CORNERS) --out build/blocks/feedback_divider

# Each block's shortest bench at the crossings of the specification's
# ranges that the four corners leave out
crossings:
	signoff sim benches/crossings.toml clock_gen charge_pump pump_ready error_amp feedback_divider \
	    --corner ss_cold_low_rc,ff_hot_high_rc,ff_cold,ss_hot_high_vin --out build/crossings

#----------------------------------------------------------------------
# Longer records
#----------------------------------------------------------------------
psrr-transient:
	$(SIM) psrr_transient --corner $(CORNERS) --at high_range=0,1 --out build/psrr_transient

loadsteps:
	$(SIM) loadstep --corner $(CORNERS) --out build/loadsteps

loop-noload:
	$(SIM) loop --corner $(CORNERS) --at load_ma=0 --at high_range=0,1 --out build/loop_noload

quiescent-line:
	$(SIM) quiescent --corner tt --at high_range=0,1 --at vdd=1.65,1.8,1.98 --out build/quiescent_line

stopped-clock:
	$(SIM) stopped_clock --corner $(CORNERS) --at high_range=0,1 --out build/stopped_clock

# the input offset at three sigma, from the accuracy mismatch rows
powerup-offset:
	$(SIM) powerup_offset --corner $(CORNERS) --at high_range=0,1 --at loaded=0 \
	    --at vref_offset=-5m,5m --out build/powerup_offset

mismatch:
	$(SIM) loop --corner tt --at high_range=0,1 --at load_ma=0.1 --samples 24 --out build/mismatch_loop
	$(SIM) psrr --corner tt --at high_range=0,1 --samples 24 --out build/mismatch_psrr

#----------------------------------------------------------------------
# Layout, built into build/layout
#----------------------------------------------------------------------
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/error_amp.mag

build/layout/error_amp.mag: layout/error_amp.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/error_amp.tcl > build/layout/error_amp.log 2>&1 || (tail -20 build/layout/error_amp.log; exit 1)
	@grep "DRC rule kinds" build/layout/error_amp.log

#----------------------------------------------------------------------
# Model plots, generated into doc/
#----------------------------------------------------------------------
model-plots:
	$(SIM) model --corner tt --at high_range=0,1 --out build/model_plots
	$(PYTHON) -m model.plots build/model_plots/spec/model

clean:
	rm -rf build

#======================================================================
# Makefile  dill-boost benches, tests and sign-off
#======================================================================

CONFIG  := signoff/dill_boost.toml
SIM     := signoff sim $(CONFIG)
BENCHES := regulate accuracy dropout psrr loop startup quiescent loadstep
PYTHON  ?= python3

.PHONY: typical check test signoff blocks psrr-transient loadsteps loop-noload clean

#----------------------------------------------------------------------
# Whole regulator at the typical corner
#----------------------------------------------------------------------
typical:
	$(SIM) $(BENCHES) --corner tt

#----------------------------------------------------------------------
# Tests and sign-off
#----------------------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@start=$$(date +%s); \
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- signoff run took $$(( $$(date +%s) - start )) s"; \
	exit $$status

#----------------------------------------------------------------------
# Block benches, recorded in the design notes
#----------------------------------------------------------------------
blocks:
	$(SIM) clock_gen --corner tt,ss_cold,ff_hot --out build/blocks/clock_gen
	$(SIM) charge_pump --corner tt,ss_cold,ff_hot --out build/blocks/charge_pump
	$(SIM) error_amp --corner tt,ss_cold,ff_hot --out build/blocks/error_amp
	$(SIM) feedback_divider --corner tt,ss_cold,ff_hot --out build/blocks/feedback_divider

#----------------------------------------------------------------------
# Longer records
#----------------------------------------------------------------------
psrr-transient:
	$(SIM) psrr_transient --corner tt --at high_range=0,1 --out build/psrr_transient

loadsteps:
	$(SIM) loadstep --corner tt,ss_cold,ss_hot,ff_hot --out build/loadsteps

clean:
	rm -rf build

loop-noload:
	$(SIM) loop --corner tt,ss_cold,ss_hot,ff_hot --at load_ma=0 --at high_range=0,1 --out build/loop_noload

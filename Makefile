# ==============================================================================
# Makefile  Benches, tests and sign-off of the VDIBA biquad
# ==============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/biquad.toml
PYTHON  ?= python3

# Benches of the whole filter at the typical corner, in the results table
MAIN_BENCHES := lp_ac lp_tran thd noise offset power stability startup \
                startup_slow startup_signal headroom qfg bulk modes dac_currents

.PHONY: main test pytest signoff pending clean

# ------------------------------------------------------------------------------
# Main job: every bench at tt, then one results table
# ------------------------------------------------------------------------------
main:
	@set -e; for bench in $(MAIN_BENCHES); do \
	    echo "== $$bench"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt; \
	done
	@echo; echo "Results at tt, schematic (signoff sim, one run a bench)"
	@for bench in $(MAIN_BENCHES); do \
	    table=build/signoff/biquad.sim.$$bench/spec/table.md; \
	    if [ -s $$table ]; then echo; echo "$$bench"; tail -n +3 $$table; fi; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

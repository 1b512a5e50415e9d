# ==============================================================================
# Makefile  Benches, layout, tests and sign-off of the VDIBA biquad
# ==============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/biquad.toml
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

# Benches of the whole filter at the typical corner, in the results table
MAIN_BENCHES := lp_ac lp_tran thd noise offset power stability startup \
                startup_slow startup_signal headroom qfg bulk modes dac_currents \
                mirror_loop

LAYOUTS := capbank vdiba

.PHONY: main layout crossings offset200 thd20 overload10 model_records test pytest signoff pending clean

# ------------------------------------------------------------------------------
# Main job: every bench at tt, several at once, then one results table
# ------------------------------------------------------------------------------
# signoff sim exits 1 on a missed row, so its status is not used. A bench
# fails the job only where it left no table or a row that it did not measure.
main: layout
	@mkdir -p build/main
	@printf '%s\n' $(MAIN_BENCHES) | xargs -P $(JOBS) -I{} sh -c \
	    '$(SIGNOFF) sim $(CONFIG) {} --corner tt > build/main/{}.log 2>&1; echo "== {} done"'
	@echo; echo "Results at tt (signoff sim, one run a bench; the netlist of each row is in its Status)"
	@status=0; for bench in $(MAIN_BENCHES); do \
	    table=build/signoff/biquad.sim.$$bench/spec/table.md; \
	    echo; echo "$$bench"; \
	    if [ ! -s $$table ]; then \
	        echo "  no table: the run failed, see build/main/$$bench.log"; status=1; continue; \
	    fi; \
	    tail -n +3 $$table | sed 's/missed on/MISSED on/'; \
	    if grep -q 'not measured' $$table; then \
	        echo "  a row was not measured, see build/main/$$bench.log"; status=1; \
	    fi; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Layout of the drawn blocks, and the kit rules measured on each
# ------------------------------------------------------------------------------
layout:
	@for block in $(LAYOUTS); do \
	    $(PYTHON) layout/$$block.py || exit 1; \
	    $(PYTHON) layout/kit_rules.py build/gds/$$block.gds || exit 1; \
	done

# ------------------------------------------------------------------------------
# Records too long for CI, committed under doc/
# ------------------------------------------------------------------------------
crossings: layout
	$(PYTHON) scripts/crossings.py

offset200:
	$(PYTHON) scripts/record.py offset200

thd20:
	$(PYTHON) scripts/record.py thd20

# The overload bench at ss_cold over 10 ms, both rails, on the drawn blocks
overload10: layout
	$(PYTHON) scripts/record.py overload10

# The model bench at every corner, one run at a time
model_records: layout
	$(PYTHON) -m model.records

# ------------------------------------------------------------------------------
# Datasheet from the sign-off values
# ------------------------------------------------------------------------------
# VALUES is a folder of what signoff run left for biquad, vdiba and capbank.
# Sign-off runs the power bench at code 8 alone, so it is swept over code here,
# and the figures of each Q setting at tt, code 8, come from a sweep over qset.
# signoff sim exits 1 on a missed row, and the generator checks the sweep.
# PYTHON needs matplotlib and KLayout's module for the plots.
VALUES         ?= build/signoff
POWER_SWEEP    := build/datasheet/power_code
SETTINGS_SWEEP := build/datasheet/q_settings

.PHONY: datasheet
datasheet: layout
	@mkdir -p build/datasheet
	-$(SIGNOFF) sim $(CONFIG) power --corner tt -j $(JOBS) --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 \
	    --out $(POWER_SWEEP) > build/datasheet/power_code.log 2>&1
	-$(SIGNOFF) sim $(CONFIG) lp_ac noise thd power --corner tt -j $(JOBS) --at qset=0,1,2,3 \
	    --out $(SETTINGS_SWEEP) > build/datasheet/q_settings.log 2>&1
	$(PYTHON) scripts/datasheet.py --values $(VALUES) --sweep $(POWER_SWEEP) --settings $(SETTINGS_SWEEP)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The blocks' own sign-off runs beside the filter's, and its report follows
signoff:
	@mkdir -p build/logs; rm -f build/logs/*.rc; \
	for block in $(LAYOUTS); do \
	    ( $(SIGNOFF) run signoff/$$block.toml > build/logs/$$block.log 2>&1; echo $$? > build/logs/$$block.rc ) & \
	done; \
	$(SIGNOFF) run $(CONFIG); status=$$?; wait; \
	for block in $(LAYOUTS); do \
	    cat build/logs/$$block.log; \
	    [ "$$(cat build/logs/$$block.rc 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

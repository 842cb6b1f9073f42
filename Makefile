# ============================================================================
# Makefile    Korlith set-up, main pulse, tests and sweeps
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PULSE   := build/signoff/korlith.sim.pulse/spec/pulse/typical
REVIEW  := tau_line branch powerup trigger dac_step dac_dc trigger_input

.PHONY: deps tables taps pulse test review clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ==== Design tables and DAC taps, generated and committed =====================
tables: deps
	$(PYTHON) -m korlith.tables
	$(PYTHON) -m korlith.line_sweep

taps:
	$(PYTHON) -m korlith.dac_taps --sweep tables/tau_vw_typical.csv --write circuits/trim_dac.sp

# ==== Main job: the pulse at the typical corner ===============================
pulse: deps
	$(SIGNOFF) sim signoff/korlith.toml pulse --corner typical
	$(PYTHON) -m korlith.plots $(PULSE)/antenna.txt doc/figures

# ==== Tests: product code, then every sign-off configuration ==================
test: deps
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "==== signoff/pending ===="; cat signoff/pending; exit $$status

# ==== Review testbenches at one corner, results kept in runs/ =================
CORNER ?= typical
review:
	@mkdir -p runs
	@for bench in $(REVIEW); do \
	  echo "==== $$bench at $(CORNER)"; \
	  $(SIGNOFF) sim signoff/korlith.toml $$bench --corner $(CORNER) 2>&1 | tee runs/review_$${bench}_$(CORNER).txt; \
	done

clean:
	rm -rf build

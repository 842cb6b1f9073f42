# ============================================================================
# Makefile    Korlith set-up, main pulse, tests and sweeps
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODEL   := build/model
PULSE   := $(MODEL)/typical/spec/trim/typical
REVIEW  := pulse branch powerup trigger dac_step dac_dc trigger_input
CROSSING_BENCHES := trigger_input dac_step line branch bridge
CROSSING_CORNERS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives

.PHONY: deps tables taps layout layout-figure figures pulse logic-params spectra yield test review crossings chain-trim \
        drift split-crossings skewed-crossings crossing-trims mismatch-split clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ==== Design tables and DAC taps, generated and committed =====================
tables: layout
	$(PYTHON) -m korlith.tables
	$(SIGNOFF) extract signoff/korlith.toml delay_line -j 2 --out build/extract
	$(PYTHON) -m korlith.line_sweep --netlist build/extracted/delay_line.spice

taps:
	$(PYTHON) -m korlith.dac_taps --sweep tables/tau_vw_typical.csv --write circuits/trim_dac.sp

# ==== Drawn delay line, built from source =====================================
layout: deps
	$(PYTHON) layout/delay_line.py build/gds/delay_line.gds

layout-figure: layout
	$(PYTHON) layout/delay_line_plot.py build/gds/delay_line.gds doc/figures/delay_line_layout.png

# Datasheet plots from the last signoff run of the macro
figures: layout-figure
	$(PYTHON) -m korlith.figures build/signoff/korlith/spec doc/figures

# ==== Main job: the pulse at the typical corner ===============================
# The trim testbench picks the code by the model's search and fires the whole
# circuit there, so its capture is the trimmed pulse.
pulse: layout
	@# rows still in signoff/pending miss at typical, so a miss does not stop
	@# the plots; a run that wrote no capture still fails in korlith.plots
	-$(SIGNOFF) sim signoff/korlith.toml trim --corner typical -j 1 --out $(MODEL)/typical
	$(PYTHON) -m korlith.plots $(PULSE)/pulse/antenna.txt doc/figures \
	  --label "extracted line, typical, code $$(sed -n 's/^code = //p' $(PULSE)/command.log)"

# ==== Model: long spectra and trim yield, results kept in runs/ ===============
# Each corner's trim testbench run leaves the model parameters that both use.
MODEL_CORNERS := typical slow_cold slow_hot fast_hot fast_cold
MODEL_PARAMETERS := $(foreach corner,$(MODEL_CORNERS),$(MODEL)/$(corner)/spec/trim/$(corner)/model_params.txt)

$(MODEL)/%/model_params.txt: | layout
	-$(SIGNOFF) sim signoff/korlith.toml trim --corner $(lastword $(subst /, ,$*)) -j 1 \
	  --out $(MODEL)/$(lastword $(subst /, ,$*))
	@test -f $@ || { echo "trim testbench wrote no $@"; exit 1; }

# The logic testbench drives the model with the parameters of the typical
# trim run, kept in tests/cases/ so that it needs no transistor run
logic-params: $(MODEL)/typical/spec/trim/typical/model_params.txt
	cp $< tests/cases/model_typical.txt

spectra: $(MODEL_PARAMETERS)
	@mkdir -p runs
	$(PYTHON) -m korlith.model_runs spectra --runs $(MODEL) --out runs/spectra.txt

yield: $(MODEL_PARAMETERS)
	@mkdir -p runs
	$(PYTHON) -m korlith.model_runs yield --runs $(MODEL) --out runs/yield.txt

# ==== Tests: product code, then every sign-off configuration ==================
# The configurations run side by side, so the drawn line's DRC and LVS fill
# the cores that the macro's last testbenches leave idle.
test: layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "==== signoff/pending ===="; cat signoff/pending; exit $$status

# ==== Review testbenches at one corner, results kept in runs/ =================
CORNER ?= typical
review:
	@mkdir -p runs
	@for bench in $(REVIEW); do \
	  echo "==== $$bench at $(CORNER)"; \
	  $(SIGNOFF) sim signoff/korlith.toml $$bench --corner $(CORNER) 2>&1 | tee runs/review_$${bench}_$(CORNER).txt; \
	done

# ==== Crossing corners, once outside CI, results kept in runs/ ================
crossings:
	@mkdir -p runs
	@for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    echo "==== $$bench at $$corner"; \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner -j 2 --out build/crossings/$$bench.$$corner 2>&1; \
	  done; \
	done | tee runs/crossings.txt

# ==== Chain trim in the whole circuit, results kept in runs/ ==================
chain-trim: layout
	$(PYTHON) -m korlith.chain_trim --rounds 4

# ==== Drift, split supplies, skewed process and supply against temperature ===
# Each run leaves its output in build/cross/BENCH.CORNER.log, so corners can
# run in parallel makes (with -o layout, so the GDS is not rewritten under a
# running extraction); the records in runs/ are written from those logs. The
# split corners default to the datasheet's 4 mV split; the 60, 20 and 10 mV
# ones of benches/crossings.toml are run by giving SPLIT_CORNERS or
# TRIM_CORNERS.
CROSS          := build/cross
DRIFT_TRIM     := $(CROSS)/trim.typical/spec/trim/typical/command.log
DRIFT_CORNERS  := typical drift_low_supply drift_high_supply drift_cold drift_hot
SPLIT_CORNERS  := typical_drive_high_4mv typical_drive_low_4mv slow_hot_split_4mv slow_cold_split_4mv
SPLIT_BENCHES  := pulse powerup
SKEWED_CORNERS := skewed_sf skewed_fs
SKEWED_BENCHES := pulse branch
SUPPLY_TEMPERATURE_CORNERS := fast_hot_low fast_cold_low slow_cold_high slow_hot_high \
  typical_cold_low typical_hot_low typical_cold_high typical_hot_high
TRIM_CORNERS   := $(SPLIT_CORNERS) $(SKEWED_CORNERS) $(SUPPLY_TEMPERATURE_CORNERS)

# A run that is void or judged no row leaves status at 1, after every corner
# has run.
cross_sim = $(SIGNOFF) sim $(1) $(2) --corner $(3) -j 1 --out $(CROSS)/$(2).$(3) $(4) \
  > $(CROSS)/$(2).$(3).log 2>&1; cat $(CROSS)/$(2).$(3).log; \
  if ! grep -q "^row .*, \(met\|missed\) " $(CROSS)/$(2).$(3).log \
     || grep -q "not measured" $(CROSS)/$(2).$(3).log; then \
    echo "$(2) at $(3) is void or incomplete"; status=1; fi

$(DRIFT_TRIM): | layout
	@mkdir -p $(CROSS)
	-$(SIGNOFF) sim signoff/korlith.toml trim --corner typical -j 1 --out $(CROSS)/trim.typical
	@test -f $@ || { echo "trim testbench wrote no $@"; exit 1; }

# The code is the one that the typical trim run picked, unless CODE is given.
drift: $(DRIFT_TRIM)
	@status=0; code=$${CODE:-$$(sed -n 's/^code = //p' $(DRIFT_TRIM))}; \
	test -n "$$code" || { echo "no code in $(DRIFT_TRIM)"; exit 1; }; \
	echo "==== code $$code"; \
	for corner in $(DRIFT_CORNERS); do \
	  $(call cross_sim,benches/drift.toml,drift,$$corner,--at code=$$code); \
	done; exit $$status

split-crossings: layout
	@mkdir -p $(CROSS)
	@status=0; for corner in $(SPLIT_CORNERS); do for bench in $(SPLIT_BENCHES); do \
	  $(call cross_sim,benches/crossings.toml,$$bench,$$corner); \
	done; done; exit $$status

skewed-crossings: layout
	@mkdir -p $(CROSS)
	@status=0; for corner in $(SKEWED_CORNERS); do for bench in $(SKEWED_BENCHES); do \
	  $(call cross_sim,benches/crossings.toml,$$bench,$$corner); \
	done; done; exit $$status

# About 10 minutes per corner
crossing-trims: layout
	@mkdir -p $(CROSS)
	@status=0; for corner in $(TRIM_CORNERS); do \
	  $(call cross_sim,benches/crossings.toml,trim,$$corner); \
	done; exit $$status

# ==== Mismatch split of the extracted line, results kept in runs/ =============
# tau_mc and its copies with the threshold or the length and width sigmas at
# 1e-18, over the same 30 seeds
MISMATCH_BENCHES := tau_mc tau_mc_threshold tau_mc_geometry

mismatch-split: layout
	@mkdir -p $(CROSS)
	@status=0; for bench in $(MISMATCH_BENCHES); do \
	  $(call cross_sim,benches/mismatch_split.toml,$$bench,typical,--samples 30); \
	done; exit $$status

clean:
	rm -rf build

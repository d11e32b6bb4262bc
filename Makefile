CONFIG := signoff/ilmrefbuffer.toml
CORNER ?= tt
VENV := build/venv
READY := $(VENV)/.ready
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

SYSTEM_BENCHES := settle steady_load stability static idle startup trim model
MODEL_CORNERS := tt ss_3v0_m40 ss_3v6_m40 ss_3v0_105 ff_3v6_105
MODEL_RUNS := $(MODEL_CORNERS:%=model-%)
SIGNOFF_RUN ?= build/signoff/ilmrefbuffer
BLOCK_BENCHES := a1_loop a1_dc a1_slew a2_step a2_idle a2_loop bias_gen bias_startup trim_dac column_switch

.PHONY: all test unit signoff pending cases layout crossings booster-seeds model-tables plots $(MODEL_RUNS) $(SYSTEM_BENCHES) \
  $(BLOCK_BENCHES)

CROSSINGS := ff_3v0_105 ff_3v6_m40 ss_3v0_m40_bcs ff_3v6_105_wcs
CROSSING_BENCHES := static idle a1_loop a1_slew a2_idle a2_step bias_startup trim_dac column_switch
CROSSING_STABILITY := ff_3v6_m40

BOOSTER_SEEDS ?= 30
BOOSTER_SEED_CORNERS := tt ss_3v6_m40
BOOSTER_SEED_JOBS ?= 2

all: $(SYSTEM_BENCHES)

$(READY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# one testbench at one corner without mismatch, e.g. make settle CORNER=ss_3v6_m40
$(SYSTEM_BENCHES) $(BLOCK_BENCHES): $(READY) layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# what CI runs
test: unit signoff pending

unit: $(READY)
	python -m pytest -q tests

# the drawn core's own configuration first, since every testbench runs its extraction
signoff: $(READY) layout
	signoff run signoff/buffer_core.toml
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the corners that CI does not run, and trim codes 0 and 31; results go to build/crossings/
crossings: $(READY) layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    --out build/crossings/$$corner 2>&1 | tee build/crossings/$$corner.txt; \
	done
	for corner in $(CROSSING_STABILITY); do \
	  signoff sim benches/crossings.toml stability --corner $$corner --samples 0 \
	    --out build/crossings/stability_$$corner 2>&1 | tee build/crossings/stability_$$corner.txt; \
	done
	for code in 0 31; do \
	  signoff sim $(CONFIG) static stability --corner tt --samples 0 --at trim_code=$$code \
	    --out build/crossings/code$$code 2>&1 | tee build/crossings/code$$code.txt; \
	done

# A2's 10 uA stability cases over mismatch seeds, into doc/tables/booster_seeds.csv and
# doc/booster_seeds.md; not part of CI, and about half an hour a corner on two cores
# signoff sim exits non-zero when a seed misses the phase margin row, so its status is not
# checked here. The table step fails instead if any seed left no complete case list.
booster-seeds: $(READY) layout
	for corner in $(BOOSTER_SEED_CORNERS); do \
	  STABILITY_CASES=a2_10u signoff sim $(CONFIG) stability --corner $$corner \
	    --samples $(BOOSTER_SEEDS) -j $(BOOSTER_SEED_JOBS) --out build/booster_seeds/$$corner \
	    > build/booster_seeds_$$corner.txt 2>&1 || true; \
	done
	python benches/stability_figures.py --seeds build/booster_seeds $(BOOSTER_SEEDS) $(BOOSTER_SEED_CORNERS)

# the model testbench at every corner into build/model/, then the datasheet's model tables in
# doc/tables/; make -j5 model-tables runs the corners side by side
model-tables: $(MODEL_RUNS)
	python benches/model_tables.py build/model

$(MODEL_RUNS): model-%: $(READY) layout
	signoff sim $(CONFIG) model --corner $* --samples 0 --out build/model/$*

# the datasheet's plots in doc/plots/, from a signoff run, the model runs and doc/tables/, e.g.
# make plots SIGNOFF_RUN=/tmp/ci/build/signoff/ilmrefbuffer
plots: $(READY)
	python doc/make_plots.py $(SIGNOFF_RUN) build/model

cases: $(READY)
	python tests/cases/make_trim_cases.py

# the drawn core, build/layout/buffer_core.gds, from the circuit files as they stand
# The kit's PCell library writes each preprocessed PCell module to the temporary folder under
# a fixed name and deletes it after loading, so two layout runs at once (the planted faults are
# built side by side) can delete each other's file. Each copy of the project gets its own folder.
layout:
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/buffer_core.py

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

.PHONY: all test unit signoff pending cases layout crossings model-tables plots $(MODEL_RUNS) $(SYSTEM_BENCHES) $(BLOCK_BENCHES)

CROSSINGS := ff_3v0_105 ff_3v6_m40 ss_3v0_m40_bcs ff_3v6_105_wcs
CROSSING_BENCHES := static idle a1_loop a1_slew a2_idle a2_step bias_startup trim_dac column_switch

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
	for code in 0 31; do \
	  signoff sim $(CONFIG) static stability --corner tt --samples 0 --at trim_code=$$code \
	    --out build/crossings/code$$code 2>&1 | tee build/crossings/code$$code.txt; \
	done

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

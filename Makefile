# ----------------------------------------------------------------------------
# Makefile   Benches, tests and sign-off of cirque-excite
# ----------------------------------------------------------------------------

CONFIG  := signoff/cirque_excite.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS    := $(CONFIGS:signoff/%.toml=run-%)

.PHONY: main test pytest signoff pending runs $(RUNS) generated crossing mismatch plots model-codes model-frequency trim-yield leadoff layout picture

# main bench at typical
.DEFAULT_GOAL := main

main:
	signoff sim $(CONFIG) function --corner typical

# trim and measurement tests beside every configuration whole
# The short runs go beside the models configuration's, and their output
# comes a line at a time, so a long run is never silent.
test: pending layout
	@$(MAKE) -f $(firstword $(MAKEFILE_LIST)) --no-print-directory -j 3 --output-sync=line pytest runs

pytest:
	python3 -m pytest -q tests

signoff: pending layout
	@$(MAKE) -f $(firstword $(MAKEFILE_LIST)) --no-print-directory -j 2 --output-sync=line runs

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# one configuration a target, run-cirque_excite and run-excite_core
runs: $(RUNS)

$(RUNS): run-%:
	signoff run signoff/$*.toml

# drawn core, GDS and picture under build/layout
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/excite_core.py

# committed picture of the drawn core
picture: layout
	cp build/layout/excite_core.png doc/excite_core_layout.png

# generated bench files, committed with their generators
generated:
	tclsh benches/loop_top.tcl
	tclsh benches/cole_fit.tcl > benches/cole_load.sp

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/design_review.rst, doc/plots and doc/records
# ----------------------------------------------------------------------------

JOBS ?= 5

# every crossing corner, table in build/crossing
crossing:
	tclsh crossing/crossing.tcl $(JOBS)

# 100 samples at typical and slow_cold, table in build/mismatch
mismatch:
	tclsh crossing/mismatch.tcl $(JOBS)

# datasheet curves and their figures in doc/plots, three simulations at a time
# PLOTS=impedance (or another curve's name) draws that curve alone
PLOTS ?=

plots:
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 plots/plots.py $(PLOTS)

# model records in doc/records, three model runs at a time
model-codes:
	tclsh records/model_records.tcl codes

model-frequency:
	tclsh records/model_records.tcl frequency

trim-yield:
	tclsh records/model_records.tcl yield

# hold through 30 ms of lead-off and the reconnection, typical, run folder in build/leadoff
leadoff: layout
	signoff sim $(CONFIG) leadoff --corner typical --out build/leadoff

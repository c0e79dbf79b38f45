SIGNOFF ?= signoff
CONFIG := signoff/zarva_ladder.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_PACKAGES := numpy scipy pytest klayout matplotlib

# Benches' post scripts run as python3 from PATH, so the project's own
# environment comes first for every recipe, signoff's included.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv generated test signoff macro crossings ramp-100us selft bench-times datasheet clean

all: venv rtl generated

include rtl/Makefile.inc
include layout/Makefile.inc
include flow/Makefile.inc
include zarva_ladder/Makefile.inc

venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

# The committed netlists are written again here; sign-off compares the two.
generated: venv
	mkdir -p build/generated
	$(PYTHON) cells/gen_npn_array.py build/generated/npn_array.spice
	$(PYTHON) benches/model/gen_mismatch.py build/generated/mismatch.sp

test: all rtl-test
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once; each log is printed whole when its run ends.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_LOGS := build/signoff-logs

signoff: all
	mkdir -p $(SIGNOFF_LOGS)
	$(MAKE) --no-print-directory --output-sync=target -k -j $(words $(SIGNOFF_CONFIGS)) \
	    $(SIGNOFF_CONFIGS:signoff/%.toml=signoff-run-%)

signoff-run-%:
	status=0; $(SIGNOFF) run signoff/$*.toml > $(SIGNOFF_LOGS)/$*.log 2>&1 || status=$$?; \
	echo "=== signoff run signoff/$*.toml (exit $$status)"; cat $(SIGNOFF_LOGS)/$*.log; exit $$status

macro: all
	$(SIGNOFF) sim $(CONFIG) function wake step active --corner tt

# Each block's shortest bench at the corner crossings, outside CI; the table
# goes to build/crossings/results.rst and is recorded in doc/crossings.rst.
crossings: all
	$(PYTHON) benches/run_crossings.py --jobs $(shell nproc)

# The whole macro on a 100 us VDD ramp at the three corners, outside CI; recorded in
# doc/crossings.rst.
ramp-100us: all
	$(SIGNOFF) sim $(CONFIG) supply_ramp --at ramp=100u --corner tt,slow,fast --out build/ramp_100us

# The unary bench at tt with the npn13G2 self-heating node on and off, outside CI;
# recorded in doc/crossings.rst.
selft: all
	$(PYTHON) benches/run_selft.py

# CPU time of each bench at tt, from the run folders of the last `make signoff`;
# recorded in doc/bench_times.rst.
bench-times: venv
	$(PYTHON) benches/time_benches.py build/signoff/zarva_ladder --corner tt

# The datasheet's tables and curves from the run folder of `make signoff`, written
# into doc/. Name the run, for example
# make datasheet DATASHEET_RUN_NAME="clean-clone CI run of 1234abc".
# A curve whose vectors the run lacks fails the target; DATASHEET_FLAGS="--leave-out
# drift" leaves it out, and the datasheet then says so.
DATASHEET_RUN ?= build/signoff/zarva_ladder
DATASHEET_RUN_NAME ?=
DATASHEET_FLAGS ?=

datasheet: venv
	$(PYTHON) doc/datasheet.py $(DATASHEET_RUN) --name "$(DATASHEET_RUN_NAME)" $(DATASHEET_FLAGS)

clean:
	rm -rf build

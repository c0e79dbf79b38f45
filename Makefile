SIGNOFF ?= signoff
CONFIG := signoff/zarva_ladder.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_PACKAGES := numpy scipy pytest klayout

# Benches' post scripts run as python3 from PATH, so the project's own
# environment comes first for every recipe, signoff's included.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv generated test signoff macro crossings selft bench-times clean

all: venv rtl generated

include rtl/Makefile.inc
include layout/Makefile.inc

venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

# The committed netlists are written again here; sign-off compares the two.
generated: venv
	mkdir -p build/generated
	$(PYTHON) cells/gen_npn_array.py build/generated/npn_array.spice

test: all rtl-test
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

macro: all
	$(SIGNOFF) sim $(CONFIG) function wake step active --corner tt

# Each block's shortest bench at the corner crossings, outside CI; the table
# goes to build/crossings/results.rst and is recorded in doc/crossings.rst.
crossings: all
	$(PYTHON) benches/run_crossings.py --jobs $(shell nproc)

# The unary bench at tt with the npn13G2 self-heating node on and off, outside CI;
# recorded in doc/crossings.rst.
selft: all
	$(PYTHON) benches/run_selft.py

# CPU time of each bench at tt, from the run folders of the last `make signoff`;
# recorded in doc/bench_times.rst.
bench-times: venv
	$(PYTHON) benches/time_benches.py build/signoff/zarva_ladder --corner tt

clean:
	rm -rf build

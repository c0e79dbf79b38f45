SIGNOFF ?= signoff
CONFIG := signoff/zarva_ladder.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_PACKAGES := numpy scipy pytest klayout

# Benches' post scripts run as python3 from PATH, so the project's own
# environment comes first for every recipe, signoff's included.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv generated test signoff macro clean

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
	$(PYTHON) benches/gen_dnl_walk.py build/generated/dnl.sp

test: all rtl-test
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

macro: all
	$(SIGNOFF) sim $(CONFIG) function wake step active --corner tt

clean:
	rm -rf build

#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

# Every run starts empty, so nothing is left from an older RTL or constraint.
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

# The stock flow runs serially: a -j or -k handed down from an outer make (the
# project's signoff target runs its configurations in parallel) makes its
# Makefile ask for 2_1_floorplan.sdc and 5_1_grt.sdc before the steps that write
# them, and it stops with "No rule to make target".
unset MAKEFLAGS MFLAGS MAKELEVEL

if ! make -j1 -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=3 > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

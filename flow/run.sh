#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

# Every run starts empty, so nothing is left from an older RTL or constraint.
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=3 > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

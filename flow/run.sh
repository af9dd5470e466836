#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/orfs}")

# yosys's abc hangs with a long TMPDIR and no TERM
export TMPDIR=/tmp
export NUM_CORES="${NUM_CORES:-$(nproc)}"

# the flow's make runs in FLOW_HOME, so a relative WORK_HOME would land there
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish

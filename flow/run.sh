#!/usr/bin/env bash
# ============================================================================
# run.sh : OpenROAD flow of rx_logic in a work folder
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
targets=("${@:2}")
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The routed database, its parasitics and the final report, without the GDS
# merge, which only the layout plot reads (target gds)
[ ${#targets[@]} -gt 0 ] || targets=("$work/logs/asap7/rx_logic/base/6_report.log")

: "${FLOW_HOME:?FLOW_HOME is not set}"

# Two threads, whatever the machine. In CI the flow runs beside single-thread
# simulations that keep most cores busy, and more threads than free cores
# only wait on each other at every parallel step.
num_cores=2

# OpenMP workers sleep when idle, where libgomp would spin
export OMP_WAIT_POLICY=PASSIVE

# ABC hangs with TERM unset or a long TMPDIR
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$num_cores" \
    "${targets[@]}"

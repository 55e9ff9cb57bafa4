#!/usr/bin/env bash
# ============================================================================
# run.sh : OpenROAD flow of rx_logic in a work folder
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
targets=("${@:2}")
[ ${#targets[@]} -gt 0 ] || targets=(finish)
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${NUM_CORES:=8}"

# ABC hangs with TERM unset or a long TMPDIR
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$NUM_CORES" \
    "${targets[@]}"

#!/usr/bin/env bash
# ==============================================================================
# run.sh  Logic through the stock flow, then its figures
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# The stock flow keeps its own results between runs, so the work folder is
# emptied first and every run starts from the RTL.
rm -rf "$work"
mkdir -p "$work"

status=0
(
    cd "$work"
    TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
) >"$work/flow.log" 2>&1 || status=$?

if [ "$status" -ne 0 ]; then
    echo "flow failed with exit $status, see $work/flow.log" >&2
    tail -n 30 "$work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
cd "$root"
exec python3 -m ashmap.flow "$work"

#!/usr/bin/env bash
# ORFS on the loop logic, all output under WORK_FOLDER
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

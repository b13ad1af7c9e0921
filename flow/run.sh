#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh  OpenROAD flow on trim_control, RTL to finished layout
# ----------------------------------------------------------------------
# Usage: flow/run.sh [WORK]   (default $SIGNOFF_DIR, else build/flow)
set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$flow/../build/flow}}")
: "${FLOW_HOME:?FLOW_HOME is not set}"

# fresh run in the work folder
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"

start=$(date +%s)
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" finish > flow.log 2>&1 || {
    tail -n 40 flow.log >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
}
echo "flow finished in $(( $(date +%s) - start )) s, results in $work"

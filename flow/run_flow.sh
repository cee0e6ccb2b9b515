#!/usr/bin/env bash
# usage: flow/run_flow.sh [WORK_DIR [TARGET...]], default build/flow and finish
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
work="$(realpath -m "${1:-$here/../build/flow}")"
shift || true
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# ORFS writes into its working folder (the extractor's scratch file), so it runs from WORK_DIR
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 "${@:-finish}"

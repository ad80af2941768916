#!/usr/bin/env bash
# the stock OpenROAD flow on sky130hd for rtl/, its work folders under build/flow/
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "no flow under $FLOW_HOME"; exit 1; }

# yosys-abc hangs where TERM is dumb and TMPDIR is long
export TMPDIR=/tmp
rm -rf "$work"
mkdir -p "$work"
cd "$work"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="${FLOW_CORES:-2}")
"${flow[@]}" finish
"${flow[@]}" run RUN_SCRIPT="$root/flow/corners.tcl" RUN_LOG_NAME_STEM=6_corners

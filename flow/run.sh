#!/usr/bin/env bash
# jampll_ctrl through the stock OpenROAD flow
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
WORK=${FLOW_WORK:-$ROOT/build/flow}
CORES=${NUM_CORES:-2}

# yosys-abc writes its scratch files under TMPDIR
export TMPDIR=/tmp
export PDK_ROOT

orfs() {
  make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$WORK" \
    RESULTS_DIR="$WORK/results" LOG_DIR="$WORK/logs" REPORTS_DIR="$WORK/reports" \
    OBJECTS_DIR="$WORK/objects" NUM_CORES="$CORES" "$@"
}

# run single flow targets on the present run (flow/run.sh floorplan)
if [ $# -gt 0 ]; then
  orfs "$@"
  exit
fi

# start clean, so every report comes from this run
rm -rf "$WORK"
mkdir -p "$WORK"
echo "flow: jampll_ctrl on sky130hd into $WORK, NUM_CORES=$CORES"
orfs finish
echo "flow: power at the flow's end"
RESULTS_DIR="$WORK/results" openroad -no_init -no_splash -exit -threads "$CORES" "$ROOT/flow/power.tcl" \
  > "$WORK/reports/7_power.rpt" 2>&1 || { tail -20 "$WORK/reports/7_power.rpt"; exit 1; }
echo "flow: done"

#!/usr/bin/env bash
# Qualifier through the stock ORFS flow on ihp-sg13g2, into build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Every run starts from an empty folder, so no earlier report can pass for this run's
rm -rf "$work"
mkdir -p "$work"

# make runs from the work folder, because the final report writes a scratch file into the current one
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish

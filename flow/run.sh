#!/usr/bin/env bash
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

root=$PWD
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work/final"

# FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow: the stock flow failed, see $work/flow.log" >&2; exit 1; }

# SIGN-OFF REPORTS
RESULTS_DIR=$work/results/ihp-sg13g2/lk_trim/base REPORT_DIR=$work/final SDC_FILE=$root/flow/constraint.sdc \
  openroad -exit -no_init -no_splash -threads 2 "$root/flow/report.tcl" > "$work/final/report.log" 2>&1 \
  || { tail -n 40 "$work/final/report.log" >&2; echo "flow: the report script failed" >&2; exit 1; }

#!/bin/sh
# -----------------------------------------------------------------------------
# run_flow.sh  Controller through the stock ORFS flow, then timed
# -----------------------------------------------------------------------------

set -eu

root=$(pwd)
work=build/flow
results=$work/results/sky130hd/control/base
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd
python=${PYTHON:-python3}

# Corners and periods in ns
# Setup is judged at the slow corners, hold at all eight.
slow="ss_n40C_1v60:10 ss_100C_1v60:10 ss_n40C_1v44:20 ss_100C_1v40:20"
fast="ff_n40C_1v95:10 ff_100C_1v95:10 ff_n40C_1v56:20 ff_100C_1v65:20"

fail() {
  tail -n 30 "$1" >&2
  echo "run_flow: $2, see $1" >&2
  exit 1
}

# Flow, from scratch
# The stock flow runs its steps one after another, also when the project's
# own make runs with several jobs.
rm -rf "$work"
mkdir -p "$work/timing"
(
  cd "$work"
  TMPDIR=/tmp MAKEFLAGS= MFLAGS= make -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" NUM_CORES=2 \
    CDL_FILE="$kit/spice/sky130_fd_sc_hd.spice" \
    finish "$root/$results/6_final.cdl"
) > "$work/flow.log" 2>&1 || fail "$work/flow.log" "the flow failed"

# Timing, one corner a session
for entry in $slow $fast; do
  corner=${entry%:*}
  CONTROL_CORNER=$corner CONTROL_PERIOD=${entry#*:} CONTROL_RESULTS=$results \
  CONTROL_SDC=$root/flow/control.sdc \
    openroad -exit -no_init -threads 1 flow/timing.tcl > "$work/timing/$corner.rpt" 2>&1 \
    || fail "$work/timing/$corner.rpt" "timing at $corner failed"
done

# Figures
reports() {
  for entry in "$@"; do printf '%s ' "$work/timing/${entry%:*}.rpt"; done
}
"$python" scripts/flow_figures.py \
  --route-metrics "$work/logs/sky130hd/control/base/5_2_route.json" \
  --drc-report "$work/reports/sky130hd/control/base/5_route_drc.rpt" \
  --slow $(reports $slow) --fast $(reports $fast)

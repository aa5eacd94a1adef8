#!/bin/sh
# The IP's logic through the stock OpenROAD flow on sky130hd, then its slack at each Liberty corner
set -eu

# Folders
test -f rtl/errand_logic.sv || { echo "error: run from the project's root" >&2; exit 1; }
: "${FLOW_HOME:?is not set}"
: "${PDK_ROOT:?is not set}"
root=$(pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  run=$SIGNOFF_DIR
else
  run=build/flow
  rm -rf "$run"
fi
mkdir -p "$run"
run=$(cd "$run" && pwd)
design=errand_logic
results=$run/results/sky130hd/$design/base
logs=$run/logs/sky130hd/$design/base
reports=$run/reports/sky130hd/$design/base

# Tools read and write no settings outside the run
export HOME="$run/home"
mkdir -p "$HOME"

# Stock flow
# Run from the run folder, so that nothing lands in FLOW_HOME or the project.
flow() {
  (cd "$run" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" FLOW_VARIANT=base NUM_CORES=2 "$@")
}
if ! flow finish > "$run/flow.log" 2>&1; then
  tail -n 40 "$run/flow.log" >&2
  echo "error: the stock flow failed, see $run/flow.log" >&2
  exit 1
fi

# Slack at each corner, one Liberty corner a session
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libs=$(flow "print-$key" | sed -n "s/^$key: //p")
  [ -n "$libs" ] || { echo "error: the flow names no $key" >&2; exit 1; }
  if ! RESULTS_DIR="$results" CORNER_LIB_FILES="$libs" SDC_FILE="$root/flow/constraint.sdc" \
      CORNER_REPORT="$reports/6_final_sta_$corner.rpt" \
      openroad -exit -no_init -no_splash -threads 1 -log "$logs/6_final_sta_$corner.log" \
      flow/corner_slack.tcl > /dev/null 2>&1; then
    tail -n 20 "$logs/6_final_sta_$corner.log" >&2
    echo "error: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# Figures
python3 flow/flow_figures.py "$logs/5_2_route.log" \
  "$reports/6_final_sta_slow.rpt" "$reports/6_final_sta_fast.rpt"

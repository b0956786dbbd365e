#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
command -v openroad >/dev/null || { echo "error: openroad is not installed" >&2; exit 1; }

# Keep an outer make's flags and variables out of the stock flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work/slack"
cd "$work"

# Run synthesis to the final report
echo "flow: stock flow in $work"
start=$SECONDS
if ! "${orfs[@]}" finish > flow.log 2>&1; then
  tail -30 flow.log >&2
  echo "error: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: routed in $(( SECONDS - start )) s"

# Look up the flow's folders and corner libraries
setting() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
export RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES SLACK_DIR=$work/slack
RESULTS_DIR=$(setting RESULTS_DIR)
SLOW_LIB_FILES=$(setting SLOW_LIB_FILES)
FAST_LIB_FILES=$(setting FAST_LIB_FILES)
route_log=$(setting LOG_DIR)/5_2_route.log

# Report setup and hold at each corner on the final block
echo "flow: timing the slow and fast corners"
if ! openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" > slack.log 2>&1; then
  tail -20 slack.log >&2
  echo "error: the slack reports failed, see $work/slack.log" >&2
  exit 1
fi

# Print the figures
cd "$root"
python3 -m flow.report "$route_log" "$SLACK_DIR"

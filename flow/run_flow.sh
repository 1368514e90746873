#!/usr/bin/env bash
# tulse_cal through the stock OpenROAD flow for sky130hd, then its figures at the slow and fast corners
set -euo pipefail

root=$(pwd)
work=$root/build/flow
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" TULSE_ROOT="$root" NUM_CORES="${FLOW_CORES:-2}")
design=sky130hd/tulse_cal/base

rm -rf "$work"
mkdir -p "$work"

# synthesis to the routed, filled database
start=$(date +%s)
if ! "${orfs[@]}" >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# slack at each corner and antennas, in the flow's own environment
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/report_corners.tcl" RUN_LOG_NAME_STEM=7_corners \
     >"$work/corners.log" 2>&1; then
  echo "flow: the corner report failed, see $work/corners.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s with ${FLOW_CORES:-2} threads"

python3 "$root/flow/flow_figures.py" --reports "$work/reports/$design" --logs "$work/logs/$design"

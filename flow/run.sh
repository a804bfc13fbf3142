#!/bin/sh
# Stock OpenROAD flow for the TAMIS controller
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
test -f "$FLOW_HOME/Makefile" || { echo "flow: no Makefile in $FLOW_HOME"; exit 1; }

# Start from an empty run, because the flow's make does not follow the include or the configuration
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/timing_*
cd "$work"

# Run the flow from synthesis to the final database
# A parallel make above this script hands down its job server, and the flow's make then races
# past its floorplan; the flow runs serially with its own NUM_CORES.
unset MAKEFLAGS MFLAGS MAKELEVEL
echo "flow: ORFS from $FLOW_HOME in $work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish

# Time the final database one corner at a time, and check its antennas
results=$work/results/ihp-sg13g2/tamis_ctrl/base
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  CORNER=$corner RESULTS=$results REPORT=$work/timing_$corner.rpt \
    openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
      tail -20 "$work/timing_$corner.log"; echo "flow: timing at the $corner corner failed"; exit 1; }
done
echo "flow: done"

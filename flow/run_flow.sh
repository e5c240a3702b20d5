#!/usr/bin/env bash
# Refresh controller through the stock OpenROAD flow, RTL to final report, in build/flow
# Arguments go to make as extra variables (VERILOG_FILES=...)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# The flow's make runs from the work folder, because some steps write into their current folder
rm -rf "$work"
mkdir -p "$work/tcl"
cd "$work"

# Tracks on the cells' 0.48 x 0.42 grid
cat > tcl/make_tracks.tcl <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

cat > tcl/fastroute.tcl <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# Port budgets move to the built tree before setup and hold repair
cat > tcl/post_cts.tcl <<'EOF'
set ::clock_tree_built 1
source $::env(SEMKEEP_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# Worst slack of each corner, added to the finish report in the flow's own layout
cat > tcl/corner_slacks.tcl <<'EOF'
set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
foreach corner $::env(CORNERS) {
  puts $report "\n=========================================================================="
  puts $report "finish worst_slack corner $corner"
  puts $report "--------------------------------------------------------------------------"
  foreach side {max min} {
    puts $report [format "worst slack %s %.4f" $side [worst_slack -scene $corner -$side]]
  }
}
close $report
EOF

status=0
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 "$@" finish > flow.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 flow.log
  echo "error: the flow failed (exit $status), see $work/flow.log"
  exit 1
fi
echo "flow done: $work"

#!/usr/bin/env bash
# rufous_tick_logic through the stock ORFS, then timed at the kit's slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
tcl=$work/tcl
results=$work/results/ihp-sg13g2/rufous_tick_logic/base
stdcell_lib=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

test -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" || { echo "no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
test -f "$root/flow/constraints.sdc" || { echo "flow/constraints.sdc is missing" >&2; exit 1; }
for tool in make openroad yosys python3; do
  command -v "$tool" > /dev/null || { echo "$tool not found" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$tcl"

# tracks on the cells' grid
cat > "$tcl/tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

cat > "$tcl/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5
EOF

# hold repair after the tree, with the SDC read again so that port budgets see the built tree
cat > "$tcl/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
read_sdc $::env(RUFOUS_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper -hold
detailed_placement
check_placement -verbose
EOF

# One corner a session, so that generated clocks never mix the corners' latencies.
cat > "$tcl/timing.tcl" <<'EOF'
set corner $::env(TIMING_CORNER)
read_liberty $::env(TIMING_LIB)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(RUFOUS_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

set report $::env(WORK)/timing_$corner.rpt
set outputs [get_ports {band[*] code[*]}]
if { $corner eq "typical" } {
  # power and cells, typical library, no derate
  set cells 0
  set area 0.0
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if { [$master getType] eq "CORE_SPACER" } {
      continue
    }
    incr cells
    set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
  }
  set report $::env(WORK)/power_typical.rpt
  set file [open $report w]
  puts $file "cell count $cells"
  puts $file [format "cell area %.3f um2" $area]
  close $file
  report_power -digits 6 >> $report
  exit
}

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set file [open $report w]
puts $file "corner $corner"
puts $file "setup worst slack [sta::format_time [sta::worst_slack_cmd max] 4] ns"
puts $file "hold worst slack [sta::format_time [sta::worst_slack_cmd min] 4] ns"
puts $file "setup failing endpoints [sta::endpoint_violation_count max]"
puts $file "hold failing endpoints [sta::endpoint_violation_count min]"
close $file

set fields {-fields {slew cap input_pins fanout} -digits 3 -format full_clock_expanded}
foreach {title options} [list \
  "worst setup paths" {-path_delay max -group_path_count 5} \
  "worst hold paths" {-path_delay min -group_path_count 5} \
  "band and code outputs, setup" [list -path_delay max -to $outputs -group_path_count 3] \
  "band and code outputs, hold" [list -path_delay min -to $outputs -group_path_count 3]] {
  set file [open $report a]
  puts $file "\n==== $title ===="
  close $file
  report_checks {*}$options {*}$fields >> $report
}
EOF

# stock flow, one thread unless NUM_CORES says otherwise
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}"

for file in 6_final.odb 6_final.spef; do
  test -s "$results/$file" || { echo "the flow wrote no $file" >&2; exit 1; }
done

# own timing, one corner a session
export WORK=$work RESULTS=$results RUFOUS_SDC=$root/flow/constraints.sdc
for corner in slow fast typical; do
  case $corner in
    slow) lib=$stdcell_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$stdcell_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typical) lib=$stdcell_lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  TIMING_CORNER=$corner TIMING_LIB=$lib openroad -exit -no_init -threads 1 "$tcl/timing.tcl" \
    > "$work/timing_$corner.log" 2>&1 || { tail -20 "$work/timing_$corner.log" >&2; exit 1; }
done

cd "$root"
PYTHONPATH=. python3 -m measure.flow "$work"

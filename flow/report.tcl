# Routed sequencer report

# Load the routed design at both corners
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

# Read the constraints as after the tree, then the extracted parasitics
set ::clock_tree_built 1
source $::env(SEQ_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

set report_dir $::env(SEQ_REPORT_DIR)
set out [open $report_dir/routed.rpt w]

# Record what is left unconstrained
check_setup -verbose > $report_dir/check_setup.rpt

# Judge each corner
foreach corner $::env(CORNERS) {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts $out [format "slack %s setup %.4f" $corner $setup]
  puts $out [format "slack %s hold %.4f" $corner $hold]
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $report_dir/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $report_dir/hold_$corner.rpt
}

# Count antenna violations
set antennas [check_antennas -report_file $report_dir/antennas.rpt]
puts $out "antenna_violations $antennas"

# Count signal nets with pins but no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts $out "unrouted_nets $unrouted"

# Sum the area of the logic, leaving out fill and other physical-only cells
set area 0.0
set units [[ord::get_db_block] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts $out [format "cell_area_um2 %.2f" $area]

set die [[ord::get_db_block] getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $units / $units}]
puts $out [format "die_area_um2 %.2f" $die_area]

close $out

# Routed rx_core at the one Liberty corner named in RX_CORNER, loaded alone, because a generated
# clock's latency mixes the corners of one session.
set corner $::env(RX_CORNER)
set report_folder $::env(RX_TIMING_DIR)

# DESIGN
source $::env(PLATFORM_DIR)/liberty_suppressions.tcl
set libraries $::env([string toupper $corner]_LIB_FILES)
foreach library $libraries {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(RX_SDC_FILE)
set_propagated_clock [all_clocks]

# PARASITICS
# The flow's own layer estimate on the placed wires, capacitance and resistance per layer.
source $::env(PLATFORM_DIR)/setRC.tcl
estimate_parasitics -placement

# CONSTRAINTS AS READ
write_sdc -no_timestamp $report_folder/constraints_$corner.sdc

# REPORTS
puts "timing corner $corner: [llength $libraries] Liberty files"
report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_check_types -max_slew -max_capacitance -violators
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 \
  > $report_folder/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 \
  > $report_folder/hold_$corner.rpt

if {$corner eq "slow"} {
  check_antennas -report_file $report_folder/antennas.rpt
  report_design_area
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set microns [$block getDbUnitsPerMicron]
  puts [format "core area %.2f um2" [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]
  set logic_cells 0
  foreach instance [$block getInsts] {
    if {![regexp {^(FILLER|DECAP|TAPCELL)} [[$instance getMaster] getName]]} { incr logic_cells }
  }
  puts "logic cells $logic_cells"
}

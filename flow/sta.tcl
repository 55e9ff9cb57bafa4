# ============================================================================
# sta.tcl : routed timing of rx_logic at one Liberty corner
# ============================================================================

foreach library $::env(RX_STA_LIBS) {
  read_liberty $library
}
read_db $::env(RX_STA_ODB)

set ::clock_tree_built 1
read_sdc $::env(RX_STA_SDC)
read_spef $::env(RX_STA_SPEF)

# Derate of the reported slacks, set here whatever the SDC holds
set_timing_derate -early [expr {1.0 - $::env(RX_STA_DERATE_PCT) / 100.0}]
set_timing_derate -late [expr {1.0 + $::env(RX_STA_DERATE_PCT) / 100.0}]

# Constraints as timed
write_sdc -no_timestamp $::env(RX_STA_WRITE_SDC)

puts "==== units"
report_units

puts "==== checks"
check_setup -verbose

puts "==== setup"
report_checks -path_delay max -fields {slew cap} -digits 3
report_worst_slack -max -digits 3

puts "==== hold"
report_checks -path_delay min -fields {slew cap} -digits 3
report_worst_slack -min -digits 3

puts "==== design"
report_design_area
set logic_cells 0
set physical_cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] in {CORE_SPACER CORE_WELLTAP}} {
    incr physical_cells
  } else {
    incr logic_cells
  }
}
puts "instances logic $logic_cells"
puts "instances physical $physical_cells"
puts "==== end"

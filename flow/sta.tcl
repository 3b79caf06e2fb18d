foreach name {STA_LIBERTY STA_ODB STA_SDC STA_RCX} {
  if { ![info exists ::env($name)] || [llength $::env($name)] == 0 } {
    error "sta.tcl: $name is unset"
  }
  foreach file $::env($name) {
    if { ![file readable $file] } {
      error "sta.tcl: $name names $file, which cannot be read"
    }
  }
}

# DESIGN
foreach file $::env(STA_LIBERTY) {
  read_liberty $file
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX)
write_spef routed.spef
read_spef routed.spef
report_parasitic_annotation -report_unannotated > annotation.rpt

# SLACK
set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -format slack_only -digits 4 > setup.rpt
report_checks -path_delay min -format slack_only -digits 4 > hold.rpt
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 4 > paths.rpt
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout} -digits 4 >> paths.rpt

set results $::env(FLOW_RESULTS)

proc figure {name value} {
  puts [format "%s = %s" $name $value]
}

# LAYOUT CHECKS
if {$::env(FLOW_CHECK) eq "layout"} {
  read_db $results/6_final.odb
  drt::check_drc -output_file $::env(FLOW_REPORTS)/final_drc.rpt -marker_name final_drc
  set category [[ord::get_db_block] findMarkerCategory final_drc]
  if {$category eq "NULL"} {
    error "check_drc left no marker category"
  }
  figure drc_violations [$category getMarkerCount]
  figure antenna_violations [check_antennas -report_file $::env(FLOW_REPORTS)/final_antennas.rpt]
  exit
}

# LOAD ONE CORNER
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

sta::with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found 0 unannotated drivers} $annotation]} {
  error "nets without parasitics after read_spef: $annotation"
}
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked paths"
}

# SLACK
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
figure setup_slack_ns [format %.4f [sta::worst_slack -max]]
figure hold_slack_ns [format %.4f [sta::worst_slack -min]]

# ELECTRICAL
# Run report_check_types before the fanout count, which crashes (signal 11) in a session where no
# fanout check has been reported yet.
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure slew_violations [sta::max_slew_violation_count]
figure capacitance_violations [sta::max_capacitance_violation_count]
figure fanout_violations [sta::max_fanout_violation_count]

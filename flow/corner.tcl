set results $::env(RESULTS_DIR)

read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(DOLQUIETREF_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics again: a load that the SDC sets after them is timed wrongly until then.
read_spef $results/6_final.spef

# constraints complete
with_output_to_variable setup_issues { check_setup -verbose }
if { $setup_issues ne "" } {
  puts $setup_issues
  error "the constraints leave paths unchecked"
}

# paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

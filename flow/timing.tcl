# ----------------------------------------------------------------------
# timing.tcl    Routed controller's slack at one corner
# ----------------------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(BRASA_ROOT)/flow/brasa_sar.sdc
set_propagated_clock [all_clocks]

puts "corner $::env(TIMING_CORNER) [file tail $::env(TIMING_LIBERTY)]"

# constraints as read
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Timing of the routed block at one corner

# Load the block and the corner's Liberty
read_db $::env(XO_TRIM_ODB)
read_liberty $::env(XO_TRIM_LIB)

# Extract with the corner's RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(XO_TRIM_RULES)
write_spef $::env(XO_TRIM_SPEF)
read_spef $::env(XO_TRIM_SPEF)

# Read the constraints with the tree built
set ::clock_tree_built 1
source $::env(XO_TRIM_SDC)

# Write the report
set report $::env(XO_TRIM_REPORT)
set channel [open $report w]
puts $channel "corner $::env(XO_TRIM_CORNER) [file tail $::env(XO_TRIM_LIB)] [file tail $::env(XO_TRIM_RULES)]"
close $channel
check_setup -verbose >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap fanout} >> $report
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap fanout} >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# Routed controller timing at one corner

# Load the corner's Liberty and the routed design
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_DB)

# Read the constraints with the tree built, then the wiring
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
read_spef $::env(REPORT_DIR)/sar_ctrl.spef

# Write the constraints back as the timer holds them
set corner_dir $::env(REPORT_DIR)/$::env(CORNER)
file mkdir $corner_dir
write_sdc -no_timestamp $corner_dir/applied.sdc

# Report the worst slacks
with_output_to_variable units { report_units }
set figures [open $corner_dir/slack.txt w]
puts $figures [string trimright $units]
close $figures
report_worst_slack -max -digits 4 >> $corner_dir/slack.txt
report_worst_slack -min -digits 4 >> $corner_dir/slack.txt

# Keep the worst paths for reading
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -digits 3 > $corner_dir/paths.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $corner_dir/electrical.txt

# One corner a session, because a second corner in the same session can mix clock latencies.
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)

# The SPEF is read again after the SDC, whose set_load is timed wrongly until then.
read_spef $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# PATHS
report_units
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 4

# ELECTRICAL
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# ANTENNAS
check_antennas

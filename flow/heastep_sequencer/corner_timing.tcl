# env: CORNER_LIB (Liberty), RESULTS (the flow's results folder)
read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design heastep_sequencer

set ::clock_tree_built 1
read_sdc flow/heastep_sequencer/constraint.sdc
read_spef $::env(RESULTS)/6_final.spef

puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# the earliest STEP change against its own hold requirement
puts "== step hold"
report_checks -path_delay min -to [get_ports {STEP[*]}] -digits 4

# The delay for the co-simulation model is the nominal one, so the derates are removed.
unset_timing_derate
puts "== clock to output"
report_checks -path_delay max -to [all_outputs] -digits 4
puts "== end"

# worst setup and hold slack of the routed hak24e_ctrl at one Liberty corner, 5% derate
set results $::env(CTRL_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CTRL_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[llength [all_clocks]] != 1} {
  puts "ERROR: expected one clock, found [llength [all_clocks]]"
  exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "endpoints = [llength [sta::endpoints]]"
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"

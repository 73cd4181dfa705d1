# Timing of the routed logic at one corner

foreach library $::env(LIBERTY) {
  read_liberty $library
}
read_verilog $::env(NETLIST)
link_design umbraslicer_cal
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_cmd_units -time ns

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4
report_check_types -violators
puts "corner $::env(CORNER)"
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"

# Final timing at one corner

set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
set corner $::env(CORNER)
set results $::env(RESULTS)
set report $::env(REPORT)

# Load one corner's Liberty with the routed database and its extracted parasitics
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Write the constraints as the timer holds them, derates included
write_sdc [file rootname $report].sdc

# Report the worst paths and slacks, then the antennas
set out [open $report w]
puts $out "corner $corner"
close $out
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
check_antennas -report_file [file rootname $report].antenna

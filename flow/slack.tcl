# tk_ctrl timing at one Liberty corner, on the routed block

read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# worst setup and hold slack, recovery and removal included
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Liberty's slew and capacitance limits; the hd Liberty sets no fanout limit
puts "electrical violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]"
report_check_types -max_slew -max_capacitance -violators

# antennas on the routed wires
check_antennas

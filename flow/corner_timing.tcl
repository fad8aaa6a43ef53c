# DESIGN
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# CONSTRAINT CHECK
# An unclocked register or an unconstrained endpoint would drop out of the worst slack,
# so any problem that check_setup finds fails the run.
set constraints_clean [check_setup -verbose]

# SLACK
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_tns -digits 4

# ANTENNAS
set antennas [check_antennas -verbose]

# RESULTS
# Written last, so a run that stops early leaves no result file.
set stream [open $::env(RESULT_FILE) w]
puts $stream "constraint_problems = [expr {!$constraints_clean}]"
puts $stream "setup_slack_ns = [format %.4f $setup_slack]"
puts $stream "hold_slack_ns = [format %.4f $hold_slack]"
puts $stream "antenna_violations = $antennas"
close $stream

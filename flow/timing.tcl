# LOAD
read_db $::env(FUKAT_ODB)
foreach path $::env(FUKAT_LIBERTY) {
    read_liberty $path
}
read_spef $::env(FUKAT_SPEF)

# CONSTRAINTS
# The SDC sets the port loads, and OpenSTA times a load set after the SPEF wrongly until the SPEF is read again.
source $::env(FUKAT_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FUKAT_SPEF)

# PATHS
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# FIGURES
puts "## constraints"
check_setup -verbose
puts "## electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "## slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "## end"

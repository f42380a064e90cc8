read_liberty $::env(TIMING_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# REPORTS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# check_setup returns 1 when it finds no unconstrained endpoint, unclocked register,
# missing input delay or loop.
puts "timing setup = [format %.3f [sta::worst_slack -max]]"
puts "timing hold = [format %.3f [sta::worst_slack -min]]"
puts "timing constraint_problems = [expr {[check_setup -verbose] ? 0 : 1}]"

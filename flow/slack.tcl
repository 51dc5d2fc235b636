# one corner a session, so that no latency of the other corner mixes in
set corner $::env(FLOW_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

read_liberty $platform/lib/[dict get $libraries $corner]
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(HAMSTIM_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose -unconstrained_endpoints
report_checks -path_delay min_max -format full_clock_expanded -digits 4

# ----------------------------------------------------------------------------
# corner_sta.tcl   Routed logic timed at one Liberty corner
# ----------------------------------------------------------------------------

# One Liberty per run, so that generated clock latencies do not mix
# corners.
read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FLOW_SPEF)

puts "== check_setup"
check_setup -verbose

puts "== report_checks"
report_checks -path_delay min_max -group_path_count 1 -digits 4

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators

# The gate-level bench simulates the shortest register paths from this list
puts "== hold_paths"
report_checks -path_delay min -group_path_count 5 -endpoint_path_count 1 -digits 4

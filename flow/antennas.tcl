# ----------------------------------------------------------------------------
# antennas.tcl   Antenna check of the routed logic
# ----------------------------------------------------------------------------

read_db $::env(FLOW_ODB)

puts "== check_antennas"
check_antennas -verbose

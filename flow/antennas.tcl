# antenna check of the final layout

read_db $::env(TIMING_ODB)
puts "antenna_violations = [check_antennas -verbose]"

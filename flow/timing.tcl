# Final timing of one corner, in a session of its own.
read_db $::env(LUZAR_ODB)
read_liberty $::env(LUZAR_LIB)
set ::clock_tree_built 1
read_sdc $::env(LUZAR_SDC)
read_spef $::env(LUZAR_SPEF)

puts "LUZAR BEGIN setup"
report_checks -path_delay max -format end -group_path_count 5 -endpoint_path_count 1 -digits 3
puts "LUZAR END setup"

puts "LUZAR BEGIN hold"
report_checks -path_delay min -format end -group_path_count 5 -endpoint_path_count 1 -digits 3
puts "LUZAR END hold"

puts "LUZAR BEGIN limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "LUZAR END limits"

puts "LUZAR BEGIN antennas"
check_antennas
puts "LUZAR END antennas"

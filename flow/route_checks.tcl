# Routing DRC and antenna violations of the final database

read_db $::env(WOOMIX_ODB)

set antenna_nets [check_antennas -report_file $::env(WOOMIX_ANTENNA_REPORT)]
puts "antenna violations $antenna_nets"

drt::check_drc -output_file $::env(WOOMIX_DRC_REPORT)
puts "drc report written"

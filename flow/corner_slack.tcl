# one corner alone, as sign-off loads it
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(CORNER_SPEF)

set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the SDC's loads came after the extraction, which OpenSTA only honours once the SPEF is read again
read_spef $::env(CORNER_SPEF)

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded -digits 4

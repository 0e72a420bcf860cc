# routed logic at one corner

foreach library $::env(LIB_FILES) {
    read_liberty $library
}
read_db $::env(ODB_FILE)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF_FILE)

puts "corner $::env(CORNER_NAME)"
report_units
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# worst paths, for the reader
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

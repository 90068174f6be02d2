# The routed search at one corner: extraction scaled to the corner, then worst slacks
foreach name {ODB LIBERTY SDC RC_RULES RC_SCALE SPEF} {
  if { ![info exists ::env($name)] } { error "timing.tcl: $name is not set" }
}
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RC_RULES)
set scale $::env(RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(SPEF)
read_spef $::env(SPEF)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# cendel_cal routed timing at one corner

foreach name {ROUTED_ODB CORNER CORNER_LIB CENDEL_SDC RCX_RULES RC_SCALE SPEF_OUT} {
    if {![info exists ::env($name)]} { error "routed_timing.tcl needs $name" }
}

# load the routed block at this corner
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(CENDEL_SDC)
set_propagated_clock [all_clocks]

# count nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"

# check antennas on the final wires
check_antennas

# Extract with the flow's nominal rules, then scale to max RC at slow and min RC at fast, because the
# rules hold a single nominal corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_SCALE) -cc_factor $::env(RC_SCALE) -gndc_factor $::env(RC_SCALE)
write_spef $::env(SPEF_OUT)
read_spef $::env(SPEF_OUT)

# report the constraints as read and the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# print the worst slacks
puts "corner $::env(CORNER)"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

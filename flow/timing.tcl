# One corner of the routed controller, with parasitics extracted at that corner

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# The tree's dummy loads drive no net, so only a driver with a net must be annotated.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
if {![regexp {Found \d+ unannotated drivers} $annotation] || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
    error "parasitic annotation report not understood"
}
foreach line [split $annotation \n] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    if {[[get_pins $name] net] ne "NULL"} { error "$name drives a net without parasitics" }
}

# constraints
sta::with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
    puts $problems
    error "check_setup reports problems"
}

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

# A worst slack beyond 1e29 means no path was timed, which must not pass as a figure.
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::worst_slack_cmd $side]
    if {$slack > 1e29} { error "no $side paths timed" }
    puts [format "%s = %.4f" $name [sta::time_sta_ui $slack]]
}

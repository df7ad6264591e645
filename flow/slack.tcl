set corner  $::env(SLACK_CORNER)
set out     $::env(SLACK_DIR)
set figures $out/$corner.figures
file delete -force $figures

# DESIGN AND LIBRARY
read_db $::env(SLACK_ODB)
read_liberty $::env(SLACK_LIB)

# PARASITICS
# The constraints measure the tree's mean arrival, so the SPEF comes first.
# A load set after it is timed wrongly, so it is read once more.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

set ::clock_tree_built 1
read_sdc $::env(SLACK_SDC)
read_spef $out/$corner.spef
set ::sta_recovery_removal_checks_enabled 1

# CHECKS
if {![check_setup -verbose]} {
    error "check_setup is not clean at the $corner corner"
}
foreach side {max min} {
    if {![llength [find_timing_paths -path_group asynchronous -path_delay $side]]} {
        error "no recovery or removal check at the $corner corner"
    }
}
set capture [get_cells -hierarchical *cmp_held*]
if {[llength $capture] != 1} {
    error "no single cmp capture flop"
}
if {![llength [find_timing_paths -from $capture -path_delay max]]} {
    error "the half-cycle path from the cmp capture flop is not timed"
}

# REPORTS
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
    -format full_clock_expanded > $out/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
    -format full_clock_expanded > $out/hold_$corner.rpt

# FIGURES
# Worst slack over every path group, so recovery counts with setup and
# removal with hold.
set stream [open $figures w]
foreach {name side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
        error "no $name slack at the $corner corner"
    }
    puts $stream [format "%s_slack_%s_ns = %.4f" $name $corner $slack]
}
close $stream

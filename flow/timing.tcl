# ---------------------------------------------------------------------------
# timing.tcl : routed decimator timed at one corner
# ---------------------------------------------------------------------------
set corner $::env(FIGLIN_CORNER)
set out    $::env(FIGLIN_OUT)
set spef   $out/routed_$corner.spef

proc fail {message} {
    puts stderr "timing $::corner: $message"
    exit 1
}

proc slack_ns {min_max} {
    set slack [sta::worst_slack_cmd $min_max]
    if {abs($slack) > 1e-3} { fail "no constrained $min_max path" }
    return [format %.4f [sta::time_sta_ui $slack]]
}

# ---------------------------------------------------------------------------
# Design and parasitics
# ---------------------------------------------------------------------------
read_liberty $::env(FIGLIN_LIB)
read_db      $::env(FIGLIN_ODB)

# The platform has one set of extraction rules, at nominal RC, so both
# corners are timed with the same parasitics.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FIGLIN_RCX)
write_spef $spef

# The SPEF is read again after the SDC, because a load set after the
# parasitics is otherwise timed with the earlier load.
set ::clock_tree_built 1
read_sdc  $::env(FIGLIN_SDC)
read_spef $spef

set_propagated_clock [all_clocks]

# Sign-off derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
if {![check_setup -verbose]} { fail "check_setup is not clean" }
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set path_options {-group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}}
report_checks -path_delay max {*}$path_options > $out/paths_${corner}_max.rpt
report_checks -path_delay min {*}$path_options > $out/paths_${corner}_min.rpt

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
set block  [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set core   [$block getCoreArea]
set cells  0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}

set figures [open $out/timing_$corner.txt w]
puts $figures "setup_slack_ns = [slack_ns max]"
puts $figures "hold_slack_ns = [slack_ns min]"
puts $figures "cell_count = $cells"
puts $figures "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"
close $figures

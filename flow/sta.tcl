# ==========================================================================
# sta.tcl  Corner timing of the routed ninrow_trim
# ==========================================================================
# One corner a run, with only its own Liberty loaded. Inputs come from
# NINROW_ODB, NINROW_SDC, NINROW_LIB and NINROW_RCX, and the reports go to
# the folder NINROW_REPORTS.
foreach name {NINROW_ODB NINROW_SDC NINROW_LIB NINROW_RCX NINROW_REPORTS} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts stderr "sta.tcl: $name is not set or does not exist"
        exit 1
    }
}
set reports $::env(NINROW_REPORTS)

# --------------------------------------------------------------------------
# Design and parasitics
# --------------------------------------------------------------------------
read_db      $::env(NINROW_ODB)
read_liberty $::env(NINROW_LIB)

# Extracted again with the corner's own rules, in place of the typical SPEF
# that the flow writes.
extract_parasitics -ext_model_file $::env(NINROW_RCX)

set ::clock_tree_built 1
read_sdc $::env(NINROW_SDC)

# --------------------------------------------------------------------------
# Reports
# --------------------------------------------------------------------------
# The period and derate are read back from the SDC as it was applied.
set constraints [open $reports/constraints.rpt w]
puts $constraints "period_ns [get_property [get_clocks clk] period]"
puts $constraints "derate_early [expr {1.0 - $::derate}]"
puts $constraints "derate_late [expr {1.0 + $::derate}]"
close $constraints

check_setup -verbose > $reports/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 > $reports/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0

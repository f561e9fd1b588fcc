source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# set again here, so the figures keep the derate whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner $::env(CORNERS) {
    set report $::env(REPORTS_DIR)/slack_$corner.rpt
    set file [open $report w]
    foreach side {max min} {
        puts $file "worst slack $side [format %.4f [worst_slack -$side -corner $corner]]"
    }
    close $file
    foreach side {max min} {
        report_checks -path_delay $side -scenes $corner -format full_clock_expanded -digits 4 >> $report
    }
}

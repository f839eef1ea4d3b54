# FINAL DATABASE
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc [file dirname [info script]]/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# SLACK
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
    # OpenSTA reports INF where no path is timed, which must not read as a pass.
    if {abs($slack) > 1e6} {
        error "no timed path, worst slack $slack"
    }
}
puts [format "slack_ns = %.3f" [expr {min($setup, $hold)}]]

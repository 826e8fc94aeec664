foreach name {RESULTS SLOW_LIB FAST_LIB SDC} {
    if {![info exists ::env($name)]} { error "slack.tcl: $name is not set" }
}

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# a slack beyond a microsecond means that no path was timed
foreach corner {slow fast} {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    foreach value [list $setup $hold] {
        if {![string is double -strict $value] || abs($value) > 1000} {
            error "slack.tcl: no timed path at $corner ($value)"
        }
    }
    puts [format "slack %s setup %.4f hold %.4f" $corner $setup $hold]
}

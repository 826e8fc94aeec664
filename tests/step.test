package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas step.tcl]
set cases [file join $root build tests cases]
exec tclsh [file join $root tests cases make_cases.tcl] $cases
proc figs {name} { step::measure [rawfile::read [file join $::cases $name]] }

# the falling side at half the rising one's slope leaves the CM 95 mV high when the rising side
# arrives: (1.28 + 0.9 - 0.19) / 2 - 0.9
test step-known-1 {slopes, their ratio and the CM they kick} -body {
    set f [figs step_good.raw]
    list [dict get $f slew_up_v_per_us] [dict get $f slew_dn_v_per_us] [dict get $f slew_ratio] [dict get $f cm_kick_mv]
} -result {100.0 50.0 0.500 95.00}

test step-known-2 {a CM kick in P2 counts, a bump in a gap tick does not} -body {
    set f [figs step_kick.raw]
    list [dict get $f slew_ratio] [dict get $f cm_kick_mv]
} -result {1.000 40.00}

test step-worst-1 {slowest edge found first in one order and last in the other} -body {
    list [dict get [figs step_good.raw] slew_dn_v_per_us] [dict get [figs step_rev.raw] slew_dn_v_per_us]
} -result {50.0 50.0}

test step-flat-1 {an output that does not move is refused} -body {
    figs step_flat.raw
} -returnCodes error -match glob -result {*output moved only*}

test step-bad-1 {a truncated raw file is refused} -body {
    set f [open [file join $cases step_good.raw] rb]; set d [read $f]; close $f
    set f [open [file join $cases step_trunc.raw] wb]; puts -nonewline $f [string range $d 0 end-200]; close $f
    figs step_trunc.raw
} -returnCodes error -match glob -result {*truncated*}

cleanupTests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model run.tcl]
set cases [file join $root build tests cases]
exec tclsh [file join $root tests cases make_cases.tcl] $cases

proc core {name} { model::core_measure [rawfile::read [file join $::cases $name]] 10e6 }
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# the summing nodes settle by 3 mV (p) and 1 mV (n) after every sample, so a share read without
# the warm-up conversion's reference would be 0.64
test core-share-1 {share of the input step at the summing nodes, each side} -body {
    set f [core core_good.raw]
    list [format %.5f [dict get $f share_p]] [format %.5f [dict get $f share_n]]
} -result {0.60000 0.60000}

test core-share-2 {C_p from the share: 627 fF of units at a share of 0.6 is 418 fF} -body {
    set f [core core_good.raw]
    near [model::cpar 627e-15 [dict get $f share_p]] 418e-15 0.1e-15
} -result 1

test core-share-3 {half the share reads as half, and C_p then grows 3.5 times} -body {
    set good [model::cpar 627e-15 [dict get [core core_good.raw] share_p]]
    set half [model::cpar 627e-15 [dict get [core core_half.raw] share_p]]
    list [format %.4f [dict get [core core_half.raw] share_p]] [format %.2f [expr {$half / $good}]]
} -result {0.3000 3.50}

test core-share-4 {summing nodes that move against the input give a negative share, which cpar refuses} -body {
    set f [core core_swapped.raw]
    list [format %.4f [dict get $f share_p]] [catch {model::cpar 627e-15 [dict get $f share_p]}]
} -result {-0.6000 1}

test core-residue-1 {zero conversion, the seven residues and V_ref} -body {
    set f [core core_good.raw]
    set want {-0.7566 -0.1582 -0.1567 0.1630 0.1639 0.1625 0.7631}
    set ok [near [dict get $f zero] 0.003 1e-7]
    foreach r [dict get $f res] w $want { if {![near $r $w 1e-7]} { set ok 0 } }
    list $ok [llength [dict get $f res]] [format %.4f [dict get $f vref]]
} -result {1 7 0.8000}

test core-slew-1 {the steepest conversion is found first in the run and last} -body {
    list [format %.2f [expr {[dict get [core core_good.raw] slew] / 1e6}]] \
        [format %.2f [expr {[dict get [core core_last.raw] slew] / 1e6}]]
} -result {250.00 250.00}

test core-bad-1 {a truncated raw file fails} -body {
    core core_trunc.raw
} -returnCodes error -match glob -result {*binary data truncated*}

test core-bad-2 {text over the middle of the data fails} -body {
    core core_garbled.raw
} -returnCodes error -match glob -result {*time runs back*}

test core-bad-3 {a NaN in the data fails} -body {
    core core_nan.raw
} -returnCodes error -match glob -result {*not a finite number*}

test core-bad-4 {a run that stopped early, with a header that matches its points, fails} -body {
    core core_short.raw
} -returnCodes error -match glob -result {*6 conversions in the core run, 8 needed*}

cleanupTests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas residue.tcl]
set cases [file join $root build tests cases]
exec tclsh [file join $root tests cases make_cases.tcl] $cases

proc figs {name} {
    return [residue::measure [rawfile::read [file join $::cases $name]]]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# known answer
test residue-known-1 {exact MCS residue with known errors: worst is 1.2 mV, offset removed} -body {
    set f [figs good.raw]
    list [near [dict get $f residue_err_mv] 1.2 1e-3] [near [dict get $f offset_mv] 5.0 1e-3] \
         [dict get $f code_errors] [near [dict get $f latch_delay_ns] 6.55 1e-3] \
         [near [dict get $f power_mw] 1.93 1e-3]
} -result {1 1 0 1 1}

test residue-known-2 {the same run written in binary gives the same figures} -body {
    set a [figs good.raw]
    set b [figs good_bin.raw]
    list [near [dict get $a residue_err_mv] [dict get $b residue_err_mv] 1e-6] \
         [near [dict get $a power_mw] [dict get $b power_mw] 1e-6]
} -result {1 1}

test residue-known-3 {each conversion's error and code are reported} -body {
    set f [figs good.raw]
    list [dict get $f err1_mv] [dict get $f err4_mv] [dict get $f d0] [dict get $f d6]
} -result {-1.200 0.900 0 6}

test residue-known-4 {injection spikes at the sampling and read edges do not enter the figures} -body {
    set f [figs glitch.raw]
    list [dict get $f residue_err_mv] [dict get $f offset_mv] [dict get $f vin0_v]
} -result {1.2000 5.000 -0.7900}

test residue-table-1 {the table has one line a conversion and the figures} -body {
    set lines [split [residue::table [figs good.raw]] \n]
    list [llength $lines] [string match {*-1.200*} [lindex $lines 2]] [lindex $lines 8]
} -result {14 1 {residue_err_mv = 1.2000}}

# wrong slope or sign fails
test residue-slope-1 {a residue of twice the input slope fails} -body {
    expr {[dict get [figs double_slope.raw] residue_err_mv] > 3.0}
} -result 1

test residue-sign-1 {a residue of the wrong sign fails} -body {
    expr {[dict get [figs swapped_sign.raw] residue_err_mv] > 3.0}
} -result 1

test residue-code-1 {a conversion coded one too high counts as a code error} -body {
    dict get [figs code_error.raw] code_errors
} -result 1

# worst picks, both orders
test worst-1 {worst residue error found first in one order and last in the other} -body {
    list [dict get [figs good.raw] residue_err_mv] [dict get [figs reversed.raw] residue_err_mv]
} -result {1.2000 1.2000}

test worst-2 {worst LATCH delay, rising and falling sequences} -body {
    list [dict get [figs skew_up.raw] latch_delay_ns] [dict get [figs skew_down.raw] latch_delay_ns]
} -result {6.7000 6.7000}

test worst-cm-1 {worst output CM excursion, both orders, warm-up ignored} -body {
    list [dict get [figs cm_bump.raw] cm_excursion_mv] [dict get [figs cm_bump_rev.raw] cm_excursion_mv] \
         [dict get [figs good.raw] cm_excursion_mv]
} -result {85.000 85.000 0.000}

test worst-3 {worst about the mean, both orders} -body {
    set a [residue::worst_about_mean {0.5 -2.5 1.0 1.0}]
    set b [residue::worst_about_mean {1.0 1.0 -2.5 0.5}]
    list [format %.3f [lindex $a 0]] [lindex $a 1] [format %.3f [lindex $b 0]] [lindex $b 1]
} -result {2.500 1 2.500 2}

test worst-4 {worst absolute value, both orders, sign ignored} -body {
    list [residue::worst_abs {0.1 -0.7 0.3}] [residue::worst_abs {0.3 -0.7 0.1}]
} -result {0.7 0.7}

test code-1 {ideal code at the thresholds +-Vref/8, 3/8, 5/8} -body {
    lmap v {-0.79 -0.51 -0.49 -0.11 -0.09 0.09 0.11 0.29 0.31 0.49 0.51 0.79} { residue::ideal_code $v 0.8 }
} -result {0 0 1 2 3 3 4 4 5 5 6 6}

# damaged input
foreach {n file pat} {
    1 trunc.raw {*truncated*}
    2 trunc_bin.raw {*truncated*}
    3 garbled.raw {*unparsed header line*}
    4 garbled_value.raw {*not a number*}
} {
    test raw-bad-$n "$file is refused" -body {
        rawfile::read [file join $cases $file]
    } -returnCodes error -match glob -result $pat
}

test raw-bad-5 {a missing file is refused} -body {
    rawfile::read [file join $cases no_such.raw]
} -returnCodes error -match glob -result {*no such readable file*}

test raw-bad-6 {the measurement exits non-zero and prints no figure on a damaged file} -body {
    set rc [catch {exec tclsh [file join $root meas residue.tcl] [file join $cases trunc.raw]} out]
    list $rc [string match {*residue_err_mv =*} $out]
} -result {1 0}

test raw-bad-7 {a run with fewer than seven conversions is refused} -body {
    set r [rawfile::read [file join $cases good.raw]]
    set t [rawfile::time $r]
    # keep the first 40% of the points: only four conversions remain
    set n [expr {int([llength $t] * 0.4)}]
    set columns {}
    foreach c [dict get $r columns] { lappend columns [lrange $c 0 $n] }
    dict set r columns $columns
    dict set r points [expr {$n + 1}]
    residue::measure $r
} -returnCodes error -match glob -result {*conversions found*}

cleanupTests

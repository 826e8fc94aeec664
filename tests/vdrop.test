package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas vdrop.tcl]
set cases [file join $root build tests cases]
exec tclsh [file join $root tests cases make_cases.tcl] $cases
proc figs {name} { vdrop::measure [rawfile::read [file join $::cases $name]] }

test vdrop-known-1 {V_drop of Vref plus known errors: worst 1.4 mV, each step reported} -body {
    set f [figs vdrop_good.raw]
    list [dict get $f err_max_mv] [dict get $f vdrop1_mv] [dict get $f err1_mv]
} -result {1.4000 799.200 -0.8000}

test vdrop-worst-1 {worst boundary found in both orders} -body {
    list [dict get [figs vdrop_good.raw] err_max_mv] [dict get [figs vdrop_reversed.raw] err_max_mv]
} -result {1.4000 1.4000}

test vdrop-slope-1 {a DAC step of twice Vref fails the row (max 3 mV)} -body {
    expr {[dict get [figs vdrop_double.raw] err_max_mv] > 3.0}
} -result 1

test vdrop-sign-1 {a residue of the wrong sign fails the row} -body {
    expr {[dict get [figs vdrop_swapped.raw] err_max_mv] > 3.0}
} -result 1

test vdrop-steps-1 {the step arithmetic on a hand-made pair list} -body {
    lassign [vdrop::steps {0.5 -0.3 0.5 -0.3 0.5 -0.3 0.5 -0.3 0.5 -0.3 0.5 -0.301} \
                          {0.8 0.8 0.8 0.8 0.8 0.8 0.8 0.8 0.8 0.8 0.8 0.8}] vd er
    format %.4f [expr {[lindex $er 5] * 1e3}]
} -result 1.0000

test vdrop-bad-1 {too few conversions is an error} -body {
    vdrop::steps {0.5 -0.3} {0.8 0.8}
} -returnCodes error -match glob -result {*need 12 conversions*}

test vdrop-bad-2 {a truncated raw file fails with no figure} -body {
    set rc [catch {exec tclsh [file join $root meas vdrop.tcl] [file join $cases trunc.raw]} out]
    list $rc [string match {*err_max_mv =*} $out]
} -result {1 0}

cleanupTests

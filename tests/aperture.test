package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas aperture.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# 12 conversions; the mdac samples at p1e + dm, the flash at p1e + df, its gates holding -0.3 of it
proc synth {dm df {gain 1.0} {sign 1} {vref 0.8}} {
    set tk 6.25e-9
    set tc [expr {16 * $tk}]
    set f [expr {5.0 / (12 * $tc)}]
    set amp 0.79
    set pi [expr {acos(-1)}]
    set names {time vsrc voutp voutn vrp vrn p1e p2e d0 d1 d2 vdd held hld}
    foreach n $names { set c($n) {} }
    set vout 0.0
    set vf 0.0
    set code 3
    # 25 points a tick; an edge's own point sits at half the supply, so it crosses there exactly
    for {set i 0} {$i <= 15 * 400} {incr i} {
        set t [expr {$i * $tk / 25.0}]
        set j [expr {$i % 400}]
        set ts [expr {($i / 400) * $tc + 6 * $tk}]
        if {$j == 150} {
            set vm [expr {$amp * sin(2 * $pi * $f * ($ts + $dm))}]
            set vf [expr {$amp * sin(2 * $pi * $f * ($ts + $df))}]
            set code [residue::ideal_code $vf $vref]
            set vout [expr {$sign * $gain * (4.0 * $vm - ($code - 3) * $vref)}]
        }
        lappend c(time) $t
        lappend c(vsrc) [expr {$amp * sin(2 * $pi * $f * $t)}]
        lappend c(voutp) [expr {0.9 + $vout / 2}]
        lappend c(voutn) [expr {0.9 - $vout / 2}]
        lappend c(vrp) [expr {0.9 + $vref / 2}]
        lappend c(vrn) [expr {0.9 - $vref / 2}]
        lappend c(p1e) [expr {$j < 150 ? 1.8 : ($j == 150 ? 0.9 : 0.0)}]
        lappend c(p2e) [expr {$j > 200 && $j < 350 ? 1.8 : ($j == 350 ? 0.9 : 0.0)}]
        foreach b {d0 d1 d2} w {1 2 4} { lappend c($b) [expr {($code & $w) ? 1.8 : 0.0}] }
        lappend c(vdd) 1.8
        lappend c(hld) [expr {$j > 155 && $j < 375 ? 1.8 : ($j == 155 ? 0.9 : 0.0)}]
        lappend c(held) [expr {$j > 155 && $j < 375 ? -0.3 * $vf + 0.05 : 0.0}]
    }
    set columns {}
    foreach n $names { lappend columns $c($n) }
    return [dict create plotname synthetic names $names points [llength $c(time)] columns $columns]
}

test aperture-known-1 {delays of -0.5 ns (mdac) and +0.3 ns (flash) are found; skew is their difference} -body {
    set f [aperture::measure [synth -0.5e-9 0.3e-9]]
    list [near [dict get $f mdac_aperture_ns] -0.5 0.02] [near [dict get $f flash_aperture_ns] 0.3 0.02] \
         [near [dict get $f effective_skew_ns] 0.8 0.03] [dict get $f residue_outside]
} -result {1 1 1 0}

test aperture-known-2 {a delay of the other sign comes out with its sign} -body {
    set f [aperture::measure [synth 0.5e-9 -0.3e-9]]
    list [near [dict get $f mdac_aperture_ns] 0.5 0.02] [near [dict get $f effective_skew_ns] -0.8 0.03]
} -result {1 1}

test aperture-gain-1 {a residue of twice the slope shows as gain 2, not as delay} -body {
    set f [aperture::measure [synth -0.5e-9 0.0 2.0]]
    list [near [dict get $f mdac_gain] 2.0 0.01] [near [dict get $f mdac_aperture_ns] -0.5 0.02] \
         [expr {[dict get $f residue_outside] > 0}]
} -result {1 1 1}

test aperture-sign-1 {a residue of the wrong sign fits a negative gain} -body {
    expr {[dict get [aperture::measure [synth 0.0 0.0 1.0 -1]] mdac_gain] < 0}
} -result 1

test aperture-fit-1 {a known delay from a clean sine, exact to 1 ps} -body {
    proc ::sine {t} { expr {0.79 * sin(2 * acos(-1) * 4.1667e6 * $t)} }
    set times {}
    set y {}
    for {set i 0} {$i < 12} {incr i} {
        set t [expr {$i * 100e-9 + 37.5e-9}]
        lappend times $t
        lappend y [expr {0.5 * [::sine [expr {$t - 0.7e-9}]] + 0.01}]
    }
    lassign [aperture::fit_delay ::sine $times 1.0 [lrepeat 12 0.0] $y] d g o e
    list [near $d -0.7e-9 1e-12] [near $g 0.5 1e-4] [near $o 0.01 1e-5]
} -result {1 1 1}

test aperture-worst-1 {worst fit error found in both orders} -body {
    proc ::line {t} { expr {$t * 1e7} }
    set times {0 1e-8 2e-8 3e-8 4e-8}
    set a [lindex [aperture::fit_delay ::line $times 1.0 {0 0 0 0 0} {0 0.1 0.2 0.3 0.45}] 3]
    set b [lindex [aperture::fit_delay ::line $times 1.0 {0 0 0 0 0} {0.45 0.3 0.2 0.1 0}] 3]
    list [near $a $b 1e-9] [expr {$a > 0.01}]
} -result {1 1}

test aperture-bad-1 {a run without the held sample is refused} -body {
    set r [synth 0.0 0.0]
    dict set r names [lreplace [dict get $r names] 12 12 other]
    aperture::measure $r
} -returnCodes error -match glob -result {*no vector 'held'*}

test aperture-bad-2 {a run of fewer than twelve conversions is refused} -body {
    set r [synth 0.0 0.0]
    set n [expr {[dict get $r points] / 2}]
    set columns {}
    foreach c [dict get $r columns] { lappend columns [lrange $c 0 $n] }
    dict set r columns $columns
    dict set r points [expr {$n + 1}]
    aperture::measure $r
} -returnCodes error -match glob -result {*conversions found*}

test aperture-bad-3 {the measurement exits non-zero on a missing file} -body {
    catch {exec tclsh [file join $root meas aperture.tcl] [file join $root build no_such.raw]} out
} -result 1

cleanupTests

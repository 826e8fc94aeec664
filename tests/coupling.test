package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas coupling.tcl]
set cases [file join $root tests cases]
proc netlist {} {
    set f [open [file join $::cases coupling_core.spice]]
    set t [read $f]
    close $f
    return $t
}
proc figs {text} { coupling::measure $text }

# P1E: +1e-16 - 1e-16 from itself, -(3.7e-16 - 0) - (0 - 3.6e-16) from its inverters = -0.01 fF;
# P1: its inverter -(2e-18 - 0) and itself (1e-18 - 5e-18) = -0.006 fF
test coupling-known-1 {per-phase differential coupling, inverted nets counted negative} -body {
    set f [figs [netlist]]
    list [dict get $f coupling_diff_max_ff] [dict get $f worst_net] [dict get $f coupling_side_max_ff] \
         [dict get $f clocked_nets] [dict get $f clocked_nets_uncoupled]
} -result {0.01000 P1E 0.37000 16 11}

test coupling-known-2 {scale suffixes, lower-case names and trailing comments read alike} -body {
    set t [string map {{XP 3.7e-16} {xp 0.37f} {XN VSS 3.0e-14} {xn VSS 30f $ **FLOATING}} [netlist]]
    set f [figs $t]
    list [dict get $f coupling_diff_max_ff] [dict get $f worst_net]
} -result {0.01000 P1E}

# P2 reaches XP only through a floating strip FL: 0.1 fF x 0.1 fF / 0.4 fF = 0.025 fF
test coupling-float-1 {coupling through floating metal counts in series} -body {
    set t [string map {{.ends core} "Cw20 P2 FL 1.0e-16\nCw21 FL XP 1.0e-16\nCw22 FL VSS 2.0e-16\n.ends core"} [netlist]]
    set f [figs $t]
    list [dict get $f coupling_diff_max_ff] [dict get $f worst_net]
} -result {0.02500 P2}

test coupling-worst-1 {worst phase found in both orders} -body {
    set t [string map {3.6e-16 3.65e-16 1.0e-18 1.3e-17} [netlist]]
    set a [figs $t]
    set t2 [string map {P1E PX P1 P1E PX P1} $t]
    set b [figs $t2]
    list [dict get $a worst_net] [dict get $a coupling_diff_max_ff] [dict get $b worst_net] [dict get $b coupling_diff_max_ff]
} -result {P1 0.00600 P1E 0.00600}

test coupling-sign-1 {an inverter net on the wrong side doubles instead of cancelling} -body {
    dict get [figs [string map {{Cw3 XN xtn_enb} {Cw3 XP xtn_enb}} [netlist]]] coupling_diff_max_ff
} -result 0.73000

test coupling-bad-1 {a capacitor line with no value is refused} -body {
    figs [string map {{Cw5 P1 XN 5.0e-18} {Cw5 P1 XN 5.0x-18}} [netlist]]
} -returnCodes error -match glob -result {*unparsed capacitor line*}

test coupling-bad-2 {a netlist with no coupling to a summing node is refused} -body {
    figs [regsub -all -line {^Cw.*XN.*$} [netlist] {}]
} -returnCodes error -match glob -result {*no capacitor on XN*}

test coupling-bad-3 {a missing netlist fails the command} -body {
    catch {exec tclsh [file join $root meas coupling.tcl] [file join $cases no_such.spice]} out
} -result 1

cleanupTests

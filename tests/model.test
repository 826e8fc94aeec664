package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model run.tcl]
set work [file join $root build tests model]
file mkdir $work

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# known answer of the charge equations: +1% on C2p, ideal OTA, no C_p, Vref = 0.8 V
set kat [modelmeas::figures [exec sh -c "cd '$work' && iverilog -g2012 -o kat.vvp \
    '$root/model/pincas_pkg.sv' '$root/model/mcs_stage.sv' '$root/model/model_bench.sv' && vvp -n kat.vvp +mode=known"]]

test model-kat-1 {V_Y = V_CM: C2's boundaries move by 4.0 mV, the other four not at all} -body {
    set ok 1
    foreach b {0 1 2 3 4 5} want {4.0 0 0 0 0 4.0} {
        if {![near [dict get $kat kat_vcm_b${b}_mv] $want 0.05]} { set ok 0 }
    }
    set ok
} -result 1

test model-kat-2 {V_Y = V_rp: 7.0 and 1.0 mV where C2 switches, 1.0 mV at the others, each with its sign} -body {
    set ok 1
    foreach b {0 1 2 3 4 5} want {7.0 -1.0 -1.0 1.0 1.0 1.0} {
        if {![near [dict get $kat kat_vrp_b${b}_mv] $want 0.05]} { set ok 0 }
    }
    set ok
} -result 1

test model-kat-3 {a held summing node (factor 2 on the first boundary) would fail} -body {
    list [near 14.0 [dict get $kat kat_vrp_b0_mv] 0.05] [near 3.5 [dict get $kat kat_vrp_b0_mv] 0.05]
} -result {0 0}

test model-dnl-1 {a code twice as wide reads +1, a missing one -1 and counts} -body {
    lassign [modelmeas::dnl {0 0 0 0 1 1 1 1 2 2 2 2 2 2 2 2 3 3 3 3 5 5 5 5 6 6 6 6 7} 4 8] d m
    list [format %.3f $d] $m
} -result {1.000 1}

test model-dnl-2 {a step back of 3 codes leaves the code before it 5 LSB wide, early or late in the ramp} -body {
    set up {0 0 1 1 2 2 3 3 4 4 5 5 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11}
    set a [lindex [modelmeas::dnl $up 2 12] 0]
    set b [lindex [modelmeas::dnl {0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 6 6 7 7 8 8 9 9 10 10 11} 2 12] 0]
    list [format %.3f $a] [format %.3f $b]
} -result {4.000 4.000}

test model-dnl-4 {a ramp short of the top code fails, whichever code it stops at} -body {
    list [catch {modelmeas::dnl {0 0 1 1 2 2} 2 8}] [catch {modelmeas::dnl {1 1 2 2 3 3 4 4 5 5 6 6 7 7} 2 8}]
} -result {1 1}

test model-dnl-3 {a garbled ramp fails} -body {
    modelmeas::dnl {0 1 x 3 4} 1
} -returnCodes error -match glob -result {*bad code*}

test model-sigma-1 {sample sigma of a known list} -body {
    format %.4f [modelmeas::sigma {1 2 3 4 5}]
} -result 1.5811

test model-sigma-2 {pooled sigma leaves out each column's own mean} -body {
    format %.4f [modelmeas::sigma_pooled {1 10 2 20 3 30} 2]
} -result 7.1063

test model-sigma-3 {a table that does not fill its rows fails} -body {
    modelmeas::sigma_pooled {1 2 3 4 5} 2
} -returnCodes error -match glob -result {*do not fill*}

test model-ratio-1 {the equation's ratio gives 0 %, its inverse and a factor 2 fail the 5 % row} -body {
    set eq [modelmeas::ratio_eq 1.3 0.5 0.9]
    list [format %.3f [modelmeas::ratio_err_pct $eq 1.0 $eq]] \
        [expr {[modelmeas::ratio_err_pct 1.0 $eq $eq] > 5}] \
        [expr {[modelmeas::ratio_err_pct [expr {2 * $eq}] 1.0 $eq] > 5}]
} -result {0.000 1 1}

test model-ratio-2 {eq. 10 at V_Y = V_rp: 1.1726 at the design's references, and V_CM moves it} -body {
    list [format %.4f [modelmeas::ratio_eq 1.3 0.5 0.9]] [format %.4f [modelmeas::ratio_eq 1.3 0.5 0.8]] \
        [format %.4f [modelmeas::ratio_eq 1.4 0.6 1.0]] [format %.4f [modelmeas::ratio_eq 1.3 0.5 1.3]]
} -result {1.1726 1.2593 1.1726 1.0000}

test model-ratio-3 {references out of order or not numbers fail} -body {
    list [catch {modelmeas::ratio_eq 0.5 1.3 0.9}] [catch {modelmeas::ratio_eq 1.3 0.5 x}]
} -result {1 1}

test model-agree-1 {worst difference after each side's own zero, in both orders} -body {
    set a [modelmeas::agreement {-0.76 0.0 0.76} {-0.7612 0.0005 0.7605} 0.0 0.0005]
    set b [modelmeas::agreement {0.76 0.0 -0.76} {0.7605 0.0005 -0.7612} 0.0 0.0005]
    list [format %.4f [expr {$a * 1e3}]] [format %.4f [expr {$b * 1e3}]]
} -result {1.7000 1.7000}

test model-agree-2 {a residue of the wrong sign fails the 1.5 mV row} -body {
    expr {[modelmeas::agreement {-0.76 0.76} {0.76 -0.76} 0 0] > 1.5e-3}
} -result 1

test model-agree-3 {unequal lists fail} -body {
    modelmeas::agreement {1 2} {1} 0 0
} -returnCodes error -match glob -result {*model residues*}

test model-figures-1 {figures from a log, and a missing or garbled one fails} -body {
    set f [modelmeas::figures "x\na_dc_db = 78.5\nugf_mhz = 52.1\n"]
    list [dict get $f a_dc_db] [catch {modelmeas::figures "a_dc_db = 7x" {a_dc_db}}] \
        [catch {modelmeas::figures "ugf_mhz = 52" {a_dc_db}}] [catch {modelmeas::figures "" {pm_deg}}]
} -result {78.5 1 1 1}

test model-table-1 {a truncated or garbled table fails} -body {
    set p [file join $work bad.txt]
    set f [open $p w]; puts $f "1.0e-3 2.0e-3 nan"; close $f
    set e [file join $work empty.txt]
    close [open $e w]
    list [catch {modelmeas::read_table $p}] [catch {modelmeas::read_table $e}] [catch {modelmeas::read_table [file join $work none.txt]}]
} -result {1 1 1}

test model-sndr-1 {a sine with a tone 40 dB down reads 40 dB; twice the tone reads 34 dB} -body {
    set pi [expr {acos(-1)}]
    foreach s {0.01 0.02} {
        set y {}
        for {set k 0} {$k < 1024} {incr k} {
            lappend y [expr {512 + 400 * sin(2 * $pi * 31 * $k / 1024.0) + 400 * $s * sin(2 * $pi * 97 * $k / 1024.0)}]
        }
        lappend out [format %.2f [modelmeas::sndr_db $y 31]]
    }
    set out
} -result {40.00 33.98}

# the model's own runs go to the work folder
set env(SIGNOFF_DIR) $work

test model-ideal-1 {with the references alone the model is ideal: 4 V_in - k V_ref at the seven inputs} -body {
    set f [modelmeas::figures [model::vvp agree +vrp=1.3 +vrn=0.5 +vcm=0.9 +fs=10e6]]
    set ok [near [dict get $f model_zero_v] 0 1e-6]
    foreach i {0 1 2 3 4 5 6} want {-0.76 -0.16 -0.16 0.16 0.16 0.16 0.76} {
        if {![near [dict get $f model_res${i}_v] $want 1e-6]} { set ok 0 }
    }
    set ok
} -result 1

# ideal blocks, every trip error at 40 mV: the end codes hold the worst residue at any skew, and
# only the conversions whose code the skew changed show it
set trips {+trip0=0.04 +trip1=0.04 +trip2=0.04 +trip3=0.04 +trip4=0.04 +trip5=0.04}

test model-sine-1 {no skew changes no code} -body {
    set f [modelmeas::figures [model::vvp sine +skew=0 {*}$trips]]
    list [dict get $f sine_worst_residue_v] [dict get $f sine_changed] [dict get $f sine_changed_worst_v] \
        [dict get $f sine_changed_margin_v]
} -result {0.7840 0 0.0000 0.8000}

test model-sine-2 {-0.254 ns and 2 ns: the same worst residue, but not the same among the changed codes} -body {
    set a [modelmeas::figures [model::vvp sine +skew=-0.254e-9 {*}$trips]]
    set b [modelmeas::figures [model::vvp sine +skew=2e-9 {*}$trips]]
    list [dict get $a sine_worst_residue_v] [dict get $a sine_changed_worst_v] [dict get $a sine_changed_margin_v] \
        [dict get $b sine_worst_residue_v] [dict get $b sine_changed_worst_v] [dict get $b sine_changed_margin_v]
} -result {0.7840 0.5828 0.2172 0.7840 0.7560 0.0440}

test model-cpar-1 {C_p from the step's share at the summing node} -body {
    list [format %.1f [expr {[model::cpar 600e-15 0.8] * 1e15}]] [catch {model::cpar 600e-15 1.2}]
} -result {150.0 1}

# a small extracted core: units by their switches, wiring between plates summed
set net [file join $work core.spice]
set f [open $net w]
puts $f {.subckt mdac_core VINP VINN VOUTP VOUTN P2 SELH1 SELH2 SELH3 VSS
X1 XP b1 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X2 XP b2 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X3 XP b3 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X4 b4 XP sky130_fd_pr__cap_mim_m3_1 l=9.0 w=9.0
X5 XN c1 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X6 XN c2 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X7 XN c3 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X8 XN c4 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X9 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X10 b1 P2 VOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X11 b3 SELH1 VRP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X12 VRP SELH2 b2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X13 b4 SELH3 VRP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X14 c1 P2 VOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X15 c2 SELH1 VRN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X16 c3 SELH2 VRN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X17 c4 SELH3 VRN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
C1 b3 XP 7.1f
C2 XP b3 0.2f
C3 b3 VSS 3f
.ends}
close $f
set model::env(NETLIST) $net

test model-units-1 {units named by their switches, with their sizes and no wiring added} -body {
    set u [model::units]
    list [lindex [dict get $u p,2 devices] 0 3] [lindex [dict get $u p,3 devices] 0 3] \
        [lindex [dict get $u p,4 devices] 0 0] [dict keys [dict get $u p,2]]
} -result {b3 b2 9.0 devices}

test model-units-2 {a unit with no switch fails} -body {
    set f [open $net r]; set t [read $f]; close $f
    set g [open [file join $work core2.spice] w]
    puts $g [string map {"X13 b4 SELH3" "X13 b9 SELH3"} $t]
    close $g
    set model::env(NETLIST) [file join $work core2.spice]
    model::units
} -returnCodes error -match glob -result {*no switch names the unit on b4*}

cleanupTests

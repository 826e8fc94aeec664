source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] residue.tcl]

namespace eval vdrop {
    variable nbound 6
}

# v_drop = vout(code b) - vout(code b + 1) at one input, ideally vrp - vrn: {vdrops errs}
proc vdrop::steps {vouts vrefs} {
    variable nbound
    if {[llength $vouts] != 2 * $nbound || [llength $vrefs] != 2 * $nbound} {
        return -code error "vdrop: need [expr {2 * $nbound}] conversions, have [llength $vouts]"
    }
    set vd {}
    set er {}
    for {set b 0} {$b < $nbound} {incr b} {
        set a [lindex $vouts [expr {2 * $b}]]
        set c [lindex $vouts [expr {2 * $b + 1}]]
        set vref [expr {([lindex $vrefs [expr {2 * $b}]] + [lindex $vrefs [expr {2 * $b + 1}]]) / 2.0}]
        lappend vd [expr {$a - $c}]
        lappend er [expr {$a - $c - $vref}]
    }
    return [list $vd $er]
}

proc vdrop::measure {r} {
    variable nbound
    set t [rawfile::time $r]
    foreach n {voutp voutn vrp vrn p2e vdd} { set v($n) [rawfile::vec $r $n] }
    set half [expr {[lindex $v(vdd) 0] / 2.0}]
    set tr_all [residue::crossings $t $v(p2e) $half fall]
    set need [expr {2 * $nbound}]
    if {[llength $tr_all] < $need} {
        return -code error "vdrop: [llength $tr_all] conversions found, $need needed"
    }
    set vouts {}
    set vrefs {}
    foreach tr [lrange $tr_all end-[expr {$need - 1}] end] {
        lappend vouts [expr {[residue::mean_before $t $v(voutp) $tr] - [residue::mean_before $t $v(voutn) $tr]}]
        lappend vrefs [expr {[residue::mean_before $t $v(vrp) $tr] - [residue::mean_before $t $v(vrn) $tr]}]
    }
    lassign [steps $vouts $vrefs] vd er
    set out [dict create]
    for {set b 0} {$b < $nbound} {incr b} {
        dict set out vdrop${b}_mv [format %.3f [expr {[lindex $vd $b] * 1e3}]]
        dict set out err${b}_mv [format %.4f [expr {[lindex $er $b] * 1e3}]]
    }
    dict set out err_max_mv [format %.4f [expr {[residue::worst_abs $er] * 1e3}]]
    return $out
}

proc vdrop::main {argv} {
    set path [rawfile::path_arg $argv vdrop.raw]
    if {[catch {measure [rawfile::read $path]} res]} {
        puts stderr "vdrop: $res"
        exit 1
    }
    dict for {k val} $res { puts "$k = $val" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vdrop::main $::argv
}

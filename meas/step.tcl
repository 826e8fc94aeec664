source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] residue.tcl]

namespace eval step {
    variable nstep 4
}

# first crossing between t0 and t1
proc step::cross {t vals level t0 t1} {
    set pt ""; set pv ""
    foreach tx $t v $vals {
        if {$tx < $t0} continue
        if {$tx > $t1} break
        if {$pt ne "" && (($pv - $level) * ($v - $level) <= 0) && $v != $pv} {
            return [expr {$pt + ($level - $pv) * ($tx - $pt) / ($v - $pv)}]
        }
        set pt $tx; set pv $v
    }
    return -code error "step: no crossing of $level between t=$t0 and t=$t1"
}

# value held just before tx
proc step::before {t vals tx} { residue::mean_before $t $vals $tx }

# steepest 0.5 ns slope in the move's direction, V/us; starts 0.3 ns after ta to skip the
# switches' feedthrough
proc step::slew {t vals ta tb} {
    set v0 [before $t $vals $ta]
    set v1 [before $t $vals $tb]
    set dv [expr {$v1 - $v0}]
    if {abs($dv) < 0.1} { return -code error "step: output moved only [format %.3f $dv] V" }
    set dir [expr {$dv > 0 ? 1.0 : -1.0}]
    set best 0.0
    for {set x [expr {$ta + 0.3e-9}]} {$x + 0.5e-9 <= $tb} {set x [expr {$x + 0.1e-9}]} {
        set s [expr {$dir * ([residue::at $t $vals [expr {$x + 0.5e-9}]] - [residue::at $t $vals $x]) / 0.5e-9}]
        if {$s > $best} { set best $s }
    }
    return [expr {$best * 1e-6}]
}

proc step::measure {r} {
    variable nstep
    set t [rawfile::time $r]
    foreach n {voutp voutn vcms p2} { set v($n) [rawfile::vec $r $n] }
    set half [expr {[tcl::mathfunc::max {*}$v(p2)] / 2.0}]
    set rises {}; set falls {}
    set pv [lindex $v(p2) 0]
    foreach tx $t x $v(p2) {
        if {$pv < $half && $x >= $half} { lappend rises $tx }
        if {$pv >= $half && $x < $half} { lappend falls $tx }
        set pv $x
    }
    if {[llength $rises] < $nstep || [llength $falls] < $nstep} {
        return -code error "step: [llength $rises] amplify phases found, $nstep needed"
    }
    set rises [lrange $rises end-[expr {$nstep - 1}] end]
    set falls [lrange $falls end-[expr {$nstep - 1}] end]
    set up {}; set dn {}; set kick 0.0
    foreach ta $rises tb $falls {
        if {$tb < $ta} { return -code error "step: amplify phase ends before it starts" }
        foreach o {voutp voutn} {
            set s [slew $t $v($o) $ta $tb]
            if {[before $t $v($o) $tb] > [before $t $v($o) $ta]} { lappend up $s } else { lappend dn $s }
        }
        foreach tx $t a $v(voutp) b $v(voutn) c $v(vcms) {
            if {$tx < $ta || $tx > $tb} continue
            set e [expr {abs(($a + $b) / 2.0 - $c)}]
            if {$e > $kick} { set kick $e }
        }
    }
    if {[llength $up] != $nstep || [llength $dn] != $nstep} {
        return -code error "step: [llength $up] rising and [llength $dn] falling outputs, $nstep each needed"
    }
    set su [tcl::mathfunc::min {*}$up]
    set sd [tcl::mathfunc::min {*}$dn]
    return [dict create slew_up_v_per_us [format %.1f $su] slew_dn_v_per_us [format %.1f $sd] \
                slew_ratio [format %.3f [expr {$sd / $su}]] cm_kick_mv [format %.2f [expr {1e3 * $kick}]]]
}

proc step::main {argv} {
    set path [rawfile::path_arg $argv step.raw]
    if {[catch {measure [rawfile::read $path]} res]} {
        puts stderr "step: $res"
        exit 1
    }
    dict for {k val} $res { puts "$k = $val" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    step::main $::argv
}

source [file join [file dirname [info script]] residue.tcl]

namespace eval aperture {
    variable nconv 12
    variable vrange 0.8
}

# least squares, normal equations
proc aperture::lsq {rows y} {
    set n [llength [lindex $rows 0]]
    if {[llength $rows] < $n + 1} { return -code error "aperture: [llength $rows] points for $n unknowns" }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} { set a($i,$j) 0.0 }
    }
    foreach r $rows yi $y {
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $r $i] * [lindex $r $j]}]
            }
            set a($i,$n) [expr {$a($i,$n) + [lindex $r $i] * $yi}]
        }
    }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set i [expr {$c + 1}]} {$i < $n} {incr i} {
            if {abs($a($i,$c)) > abs($a($p,$c))} { set p $i }
        }
        if {abs($a($p,$c)) < 1e-30} { return -code error "aperture: singular fit" }
        for {set j 0} {$j <= $n} {incr j} {
            set tmp $a($c,$j); set a($c,$j) $a($p,$j); set a($p,$j) $tmp
        }
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $c} continue
            set f [expr {$a($i,$c) / $a($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} { set a($i,$j) [expr {$a($i,$j) - $f * $a($c,$j)}] }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {$a($i,$n) / $a($i,$i)}] }
    return $x
}

# fit y = g (w vin(t + d) - base) + offset: {d g offset worst_error}
proc aperture::fit_delay {vin times w base y} {
    set d 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set rows {}
        foreach t $times b $base {
            set v [$vin [expr {$t + $d}]]
            set slope [expr {([$vin [expr {$t + $d + 0.05e-9}]] - [$vin [expr {$t + $d - 0.05e-9}]]) / 0.1e-9}]
            lappend rows [list [expr {$w * $v - $b}] 1.0 [expr {$w * $slope}]]
        }
        lassign [lsq $rows $y] g offset h
        if {$g == 0} { return -code error "aperture: zero gain in the fit" }
        set d [expr {$d + $h / $g}]
    }
    set errs {}
    foreach t $times b $base yi $y {
        lappend errs [expr {$yi - ($g * ($w * [$vin [expr {$t + $d}]] - $b) + $offset)}]
    }
    return [list $d $g $offset [residue::worst_abs $errs]]
}

proc aperture::measure {r} {
    variable nconv
    variable vrange
    set t [rawfile::time $r]
    foreach n {vsrc voutp voutn vrp vrn p1e p2e d0 d1 d2 vdd held hld} {
        set v($n) [rawfile::vec $r $n]
    }
    set half [expr {[lindex $v(vdd) 0] / 2.0}]
    set tp1e [residue::crossings $t $v(p1e) $half fall]
    set tp2e [residue::crossings $t $v(p2e) $half fall]
    set thld [residue::crossings $t $v(hld) $half rise]
    if {[llength $tp2e] < $nconv} { return -code error "aperture: [llength $tp2e] conversions found, $nconv needed" }
    set ::aperture::src_t $t
    set ::aperture::src_v $v(vsrc)
    set times {}
    set mbase {}
    set vouts {}
    set held {}
    foreach tr [lrange $tp2e end-[expr {$nconv - 1}] end] {
        set ts ""
        foreach x $tp1e { if {$x < $tr} { set ts $x } }
        if {$ts eq ""} { return -code error "aperture: no p1e fall before t=$tr" }
        set th ""
        foreach x $thld { if {$x > $ts} { set th $x; break } }
        if {$th eq "" || $th + 4e-9 > $tr} { return -code error "aperture: no flash hold window after t=$ts" }
        set vref [expr {[residue::mean_before $t $v(vrp) $tr] - [residue::mean_before $t $v(vrn) $tr]}]
        set d 0
        foreach b {d0 d1 d2} wt {1 2 4} { if {[residue::at $t $v($b) $tr] > $half} { incr d $wt } }
        lappend times $ts
        lappend mbase [expr {($d - 3) * $vref}]
        lappend vouts [expr {[residue::mean_before $t $v(voutp) $tr] - [residue::mean_before $t $v(voutn) $tr]}]
        # flash sample, 1 to 4 ns after hld
        lappend held [residue::mean_before $t $v(held) [expr {$th + 4e-9}] 0 3e-9]
    }
    lassign [fit_delay ::aperture::source $times 4.0 $mbase $vouts] dm gm om em
    set zeros [lrepeat [llength $times] 0.0]
    lassign [fit_delay ::aperture::source $times 1.0 $zeros $held] df gf of ef
    set out [dict create]
    dict set out mdac_aperture_ns [format %.4f [expr {$dm * 1e9}]]
    dict set out flash_aperture_ns [format %.4f [expr {$df * 1e9}]]
    dict set out effective_skew_ns [format %.4f [expr {($df - $dm) * 1e9}]]
    dict set out mdac_fit_err_mv [format %.3f [expr {$em * 1e3}]]
    dict set out flash_fit_err_mv [format %.3f [expr {$ef * 1e3}]]
    dict set out mdac_gain [format %.5f $gm]
    set worst [residue::worst_abs $vouts]
    set outside 0
    foreach x $vouts { if {abs($x) > $vrange} { incr outside } }
    dict set out residue_max_v [format %.4f $worst]
    dict set out residue_outside $outside
    return $out
}

proc aperture::source {tx} {
    return [residue::at $::aperture::src_t $::aperture::src_v $tx]
}

proc aperture::main {argv} {
    set path [rawfile::path_arg $argv aperture.raw]
    if {[catch {measure [rawfile::read $path]} res]} {
        puts stderr "aperture: $res"
        exit 1
    }
    dict for {k val} $res { puts "$k = $val" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    aperture::main $::argv
}

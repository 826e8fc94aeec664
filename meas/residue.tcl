source [file join [file dirname [info script]] rawfile.tcl]

namespace eval residue {
    variable conversions 7
}

# crossing times, rise or fall, interpolated
proc residue::crossings {t values level direction} {
    set out {}
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex $values [expr {$i - 1}]]
        set b [lindex $values $i]
        if {($direction eq "rise" && $a < $level && $b >= $level) || ($direction eq "fall" && $a > $level && $b <= $level)} {
            set ta [lindex $t [expr {$i - 1}]]
            set tb [lindex $t $i]
            lappend out [expr {$ta + ($level - $a) * ($tb - $ta) / ($b - $a)}]
        }
    }
    return $out
}

# value at tx, interpolated
proc residue::at {t values tx} {
    set n [llength $t]
    if {$tx < [lindex $t 0] || $tx > [lindex $t end]} {
        return -code error "residue: time $tx outside the run"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $tx} { set low $middle } else { set high $middle }
    }
    set ta [lindex $t $low]
    set tb [lindex $t $high]
    set a [lindex $values $low]
    set b [lindex $values $high]
    if {$tb == $ta} { return $b }
    return [expr {$a + ($b - $a) * ($tx - $ta) / ($tb - $ta)}]
}

# mean over [tx - before - width, tx - before]. Values are read just ahead of an edge because at
# the crossing itself the switch's charge injection is in flight (1 to 2 mV glitches).
proc residue::mean_before {t values tx {before 0.5e-9} {width 1.0e-9}} {
    set t1 [expr {$tx - $before}]
    set t0 [expr {$t1 - $width}]
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        return -code error "residue: window before t=$tx outside the run"
    }
    set n 20
    set sum 0.0
    for {set i 0} {$i <= $n} {incr i} {
        set weight [expr {($i == 0 || $i == $n) ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * [at $t $values [expr {$t0 + $i * $width / $n}]]}]
    }
    return [expr {$sum / $n}]
}

# code of a differential input, thresholds at m vref / 8
proc residue::ideal_code {vin vref} {
    set d 0
    foreach m {-5 -3 -1 1 3 5} {
        if {$vin > $m * $vref / 8.0} { incr d }
    }
    return $d
}

# residue error, volts
proc residue::error_v {vin vout d vref} {
    set k [expr {$d - 3}]
    return [expr {$vout - (4.0 * $vin - $k * $vref)}]
}

# worst |x - mean|, its index (first on a tie) and the mean
proc residue::worst_about_mean {xs} {
    if {[llength $xs] == 0} { return -code error "residue: no values" }
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set worst -1.0
    set index -1
    set i 0
    foreach x $xs {
        set deviation [expr {abs($x - $mean)}]
        if {$deviation > $worst} { set worst $deviation; set index $i }
        incr i
    }
    return [list $worst $index $mean]
}

# worst |x|
proc residue::worst_abs {xs} {
    if {[llength $xs] == 0} { return -code error "residue: no values" }
    set worst -1.0
    foreach x $xs { if {abs($x) > $worst} { set worst [expr {abs($x)}] } }
    return $worst
}

# mean of sum(-v i) over [t0, t1], trapezoidal
proc residue::mean_power {t pairs t0 t1} {
    if {$t1 <= $t0} { return -code error "residue: empty power window" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} { return -code error "residue: power window outside the run" }
    set power {}
    set n [llength $t]
    for {set i 0} {$i < $n} {incr i} {
        set p 0.0
        foreach {voltage current} $pairs { set p [expr {$p - [lindex $voltage $i] * [lindex $current $i]}] }
        lappend power $p
    }
    set energy 0.0
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $t [expr {$i - 1}]]
        set tb [lindex $t $i]
        if {$tb <= $t0 || $ta >= $t1 || $tb == $ta} continue
        set pa [lindex $power [expr {$i - 1}]]
        set pb [lindex $power $i]
        set from [expr {max($ta, $t0)}]
        set to [expr {min($tb, $t1)}]
        set power_from [expr {$pa + ($pb - $pa) * ($from - $ta) / ($tb - $ta)}]
        set power_to [expr {$pa + ($pb - $pa) * ($to - $ta) / ($tb - $ta)}]
        set energy [expr {$energy + 0.5 * ($power_from + $power_to) * ($to - $from)}]
    }
    return [expr {$energy / ($t1 - $t0)}]
}

# worst output cm error from t0 to t1
proc residue::cm_excursion {t vp vn vcm t0 t1} {
    set worst -1.0
    foreach tx $t a $vp b $vn c $vcm {
        if {$tx < $t0 || $tx > $t1} continue
        set error [expr {abs(($a + $b) / 2.0 - $c)}]
        if {$error > $worst} { set worst $error }
    }
    if {$worst < 0} { return -code error "residue: no sample between t=$t0 and t=$t1" }
    return $worst
}

# figures of one run, as a dict
proc residue::measure {r} {
    variable conversions
    set t [rawfile::time $r]
    foreach n {vinp vinn voutp voutn vrp vrn p1e latch p2e d0 d1 d2 vdd ivdd vrps ivrp vrns ivrn vcms ivcm vib iib} {
        set v($n) [rawfile::vec $r $n]
    }
    # logic threshold
    set half [expr {[lindex $v(vdd) 0] / 2.0}]
    set sample_times [crossings $t $v(p1e) $half fall]
    set read_times [crossings $t $v(p2e) $half fall]
    set latch_times [crossings $t $v(latch) $half rise]
    if {[llength $read_times] < $conversions} {
        return -code error "residue: [llength $read_times] conversions found, $conversions needed"
    }
    set out [dict create]

    # output cm of every conversion, warm-up included
    set i 0
    foreach read $read_times {
        set cm [expr {([mean_before $t $v(voutp) $read] + [mean_before $t $v(voutn) $read]) / 2.0}]
        dict set out cm_conv${i}_v [format %.4f $cm]
        incr i
    }

    set errors {}
    set delays {}
    set code_errors 0
    set seen {}
    set reads [lrange $read_times end-[expr {$conversions - 1}] end]
    set j 0
    foreach read $reads {
        # sampling instant: last p1e fall before the read
        set sample ""
        foreach x $sample_times { if {$x < $read} { set sample $x } }
        if {$sample eq ""} { return -code error "residue: no sampling instant before t=$read" }
        set latch ""
        foreach x $latch_times { if {$x > $sample - 5e-9 && $x < $read} { set latch $x; break } }
        if {$latch eq ""} { return -code error "residue: no LATCH edge near the sample at t=$sample" }
        lappend delays [expr {($latch - $sample) * 1e9}]
        set vin [expr {[mean_before $t $v(vinp) $sample] - [mean_before $t $v(vinn) $sample]}]
        set vout [expr {[mean_before $t $v(voutp) $read] - [mean_before $t $v(voutn) $read]}]
        set vref [expr {[mean_before $t $v(vrp) $read] - [mean_before $t $v(vrn) $read]}]
        set d 0
        foreach bit {d0 d1 d2} weight {1 2 4} {
            if {[at $t $v($bit) $read] > $half} { incr d $weight }
        }
        set want [ideal_code $vin $vref]
        if {$d != $want} { incr code_errors }
        lappend seen $want
        lappend errors [error_v $vin $vout $d $vref]
        dict set out vin${j}_v [format %.4f $vin]
        dict set out d${j} $d
        dict set out cm${j}_v [format %.4f [expr {([mean_before $t $v(voutp) $read] + [mean_before $t $v(voutn) $read]) / 2.0}]]
        incr j
    }
    if {[lsort -integer $seen] ne {0 1 2 3 4 5 6}} {
        return -code error "residue: the inputs do not cover the seven codes once each (codes $seen)"
    }
    lassign [worst_about_mean $errors] worst - mean
    set j 0
    foreach error $errors {
        dict set out err${j}_mv [format %.3f [expr {($error - $mean) * 1e3}]]
        incr j
    }
    dict set out offset_mv [format %.3f [expr {$mean * 1e3}]]
    dict set out residue_err_mv [format %.4f [expr {$worst * 1e3}]]
    dict set out code_errors $code_errors
    dict set out latch_delay_ns [format %.4f [worst_abs $delays]]

    # power and cm over whole conversions, gap ticks included
    set period [expr {([lindex $reads end] - [lindex $reads 0]) / double($conversions - 1)}]
    set from [expr {[lindex $reads 0] - $period}]
    dict set out cm_excursion_mv [format %.3f [expr {1e3 * [cm_excursion $t $v(voutp) $v(voutn) $v(vcms) $from [lindex $reads end]]}]]
    set power [mean_power $t [list $v(vdd) $v(ivdd) $v(vrps) $v(ivrp) $v(vrns) $v(ivrn) $v(vcms) $v(ivcm) $v(vib) $v(iib)] \
        $from [lindex $reads end]]
    dict set out power_mw [format %.4f [expr {$power * 1e3}]]
    return $out
}

# table of the seven conversions
proc residue::table {res} {
    set lines [list [format "%-4s %9s %3s %10s %8s" conv vin_V D err_mV cm_V]]
    for {set j 0} {[dict exists $res d$j]} {incr j} {
        lappend lines [format "%-4d %9s %3s %10s %8s" $j [dict get $res vin${j}_v] [dict get $res d$j] \
                           [dict get $res err${j}_mv] [dict get $res cm${j}_v]]
    }
    foreach k {residue_err_mv offset_mv code_errors latch_delay_ns cm_excursion_mv power_mw} {
        lappend lines "$k = [dict get $res $k]"
    }
    return [join $lines \n]
}

proc residue::main {argv} {
    set table 0
    if {[lindex $argv 0] eq "--table"} {
        set table 1
        set argv [lrange $argv 1 end]
    }
    set path [rawfile::path_arg $argv stage.raw]
    if {[catch {measure [rawfile::read $path]} res]} {
        puts stderr "residue: $res"
        exit 1
    }
    if {$table} {
        puts [table $res]
    } else {
        dict for {k val} $res { puts "$k = $val" }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    residue::main $::argv
}

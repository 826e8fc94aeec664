namespace eval modelmeas {}

proc modelmeas::number {x what} {
    if {![string is double -strict $x] || [string tolower $x] in {nan -nan inf -inf}} {
        return -code error "model: $what is not a number: '$x'"
    }
    return $x
}

# "name = number" lines of a log, the last of each name
proc modelmeas::figures {text {need {}}} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> k v]} {
            dict set out $k $v
        }
    }
    foreach k $need {
        if {![dict exists $out $k]} { return -code error "model: no figure $k" }
        number [dict get $out $k] $k
    }
    return $out
}

# numbers of a whitespace-separated table, as one flat list
proc modelmeas::read_table {path} {
    if {![file readable $path]} { return -code error "model: no file $path" }
    set f [open $path r]
    set data [read $f]
    close $f
    set out {}
    foreach x $data { lappend out [number $x "a value of $path"] }
    if {[llength $out] == 0} { return -code error "model: $path is empty" }
    return $out
}

proc modelmeas::sigma {xs} {
    set n [llength $xs]
    if {$n < 2} { return -code error "model: a sigma needs two values or more" }
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    return [expr {sqrt($s / ($n - 1))}]
}

# sigma about each column's own mean, pooled over the columns: a boundary's systematic error
# is no part of the spread
proc modelmeas::sigma_pooled {values ncol} {
    set n [llength $values]
    if {$ncol < 1 || $n % $ncol != 0 || $n / $ncol < 2} {
        return -code error "model: $n values do not fill rows of $ncol"
    }
    set v 0.0
    for {set c 0} {$c < $ncol} {incr c} {
        set col {}
        for {set i $c} {$i < $n} {incr i $ncol} { lappend col [lindex $values $i] }
        set v [expr {$v + [sigma $col] ** 2}]
    }
    return [expr {sqrt($v / $ncol)}]
}

# sigma(V_drop) at V_Y = V_rp over sigma(V_drop) at V_Y = V_CM, eq. 10 of the mismatch analysis
proc modelmeas::ratio_eq {vrp vrn vcm} {
    foreach x [list $vrp $vrn $vcm] { number $x "a reference" }
    if {$vrp <= $vrn} { return -code error "model: V_rp $vrp is not above V_rn $vrn" }
    return [expr {sqrt(1.0 + 1.5 * (($vrp - $vcm) / ($vrp - $vrn)) ** 2)}]
}

# |sigma_rp / sigma_cm - ratio| / ratio in %
proc modelmeas::ratio_err_pct {sigma_rp sigma_cm ratio} {
    if {$sigma_cm <= 0} { return -code error "model: sigma at V_CM is not positive" }
    if {$ratio <= 0} { return -code error "model: reference ratio $ratio is not positive" }
    return [expr {100.0 * abs($sigma_rp / $sigma_cm - $ratio) / $ratio}]
}

# worst |DNL| and missing codes of a uniform ramp, per_lsb samples an LSB, end codes left out.
# A code's width runs from the first sample at or above it to the first at or above the next.
# A histogram would read a stage that steps back at a boundary as +1, however far back it steps.
proc modelmeas::dnl {codes per_lsb {ncodes 1024}} {
    if {$per_lsb <= 0} { return -code error "model: $per_lsb samples an LSB" }
    set top -1
    foreach c $codes {
        if {![string is integer -strict $c] || $c < 0} { return -code error "model: bad code '$c'" }
        if {$c > $top} { set top $c }
    }
    # a ramp that misses either end code would hide missing codes there
    if {[lindex $codes 0] != 0 || $top != $ncodes - 1} {
        return -code error "model: the ramp runs from code [lindex $codes 0] to $top, not 0 to [expr {$ncodes - 1}]"
    }
    set first [lrepeat [expr {$top + 1}] -1]
    set seen [lrepeat [expr {$top + 1}] 0]
    set i 0
    set high -1
    foreach c $codes {
        lset seen $c 1
        while {$high < $c} {
            incr high
            lset first $high $i
        }
        incr i
    }
    set worst 0.0
    set missing 0
    for {set k 1} {$k < $top} {incr k} {
        set d [expr {([lindex $first [expr {$k + 1}]] - [lindex $first $k]) / double($per_lsb) - 1.0}]
        if {abs($d) > $worst} { set worst [expr {abs($d)}] }
        if {![lindex $seen $k]} { incr missing }
    }
    return [list $worst $missing]
}

# worst |model - core|, each side less its own zero-input conversion
proc modelmeas::agreement {model core model_zero core_zero} {
    if {[llength $model] != [llength $core] || [llength $model] == 0} {
        return -code error "model: [llength $model] model residues against [llength $core] of the core"
    }
    set worst -1.0
    foreach m $model c $core {
        set e [expr {abs(($m - $model_zero) - ($c - $core_zero))}]
        if {$e > $worst} { set worst $e }
    }
    return $worst
}

# SNDR of a coherent record by a three-parameter sine fit at a known number of cycles
proc modelmeas::sndr_db {codes cycles} {
    set n [llength $codes]
    if {$n < 16 || $cycles <= 0 || $cycles >= $n / 2} { return -code error "model: bad record ($n points, $cycles cycles)" }
    set pi [expr {acos(-1)}]
    set a 0.0
    set b 0.0
    set m [expr {[tcl::mathop::+ {*}$codes] / double($n)}]
    set k 0
    foreach y $codes {
        set w [expr {2.0 * $pi * $cycles * $k / $n}]
        set a [expr {$a + ($y - $m) * cos($w)}]
        set b [expr {$b + ($y - $m) * sin($w)}]
        incr k
    }
    set a [expr {2.0 * $a / $n}]
    set b [expr {2.0 * $b / $n}]
    set err 0.0
    set k 0
    foreach y $codes {
        set w [expr {2.0 * $pi * $cycles * $k / $n}]
        set err [expr {$err + ($y - $m - $a * cos($w) - $b * sin($w)) ** 2}]
        incr k
    }
    set ps [expr {($a * $a + $b * $b) / 2.0}]
    set pn [expr {$err / $n}]
    if {$pn <= 0} { return -code error "model: no noise or distortion in the record" }
    return [expr {10.0 * log10($ps / $pn)}]
}

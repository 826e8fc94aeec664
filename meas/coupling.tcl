namespace eval coupling {
    variable phases {P1 P1E P2 RST SELH1 SELH2 SELH3 SELM1 SELM2 SELM3 SELL1 SELL2 SELL3}
    variable rails {VDD VSS}
}

# spice number with its suffix
proc coupling::number {x} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string is double -strict $x]} { return $x }
    if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpfa])[a-z]*$} $x -> v s] && [string is double -strict $v]} {
        return [expr {$v * [dict get $scale [string tolower $s]]}]
    }
    return -code error "coupling: not a number: $x"
}

# devices {d g s} and capacitors {a b farad} of a flat netlist
proc coupling::parse {text} {
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l]} {
            if {[llength $lines] == 0} { return -code error "coupling: continuation line first" }
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set mos {}
    set caps {}
    set ports {}
    foreach l $lines {
        regsub {\$.*} $l {} l
        set w [regexp -all -inline {\S+} [string toupper $l]]
        if {[lindex $w 0] eq ".SUBCKT"} { set ports [lrange $w 2 end] }
        if {[llength $w] == 0 || [string match {[*.]*} [lindex $w 0]]} continue
        switch -glob -- [string tolower [lindex $w 0]] {
            c* {
                if {[llength $w] < 4 || [catch {number [lindex $w 3]} f]} {
                    return -code error "coupling: unparsed capacitor line: $l"
                }
                lappend caps [list [lindex $w 1] [lindex $w 2] $f]
            }
            x* {
                if {[llength $w] >= 6 && [string match *FET* [lindex $w 5]]} {
                    lappend mos [lrange $w 1 4]
                }
            }
        }
    }
    return [list $mos $caps $ports]
}

# floating metal taken out: a net that reaches x only through floating f gets
# c(a,f) c(f,x) / c(f) in series
proc coupling::unfloat {mos caps ports} {
    set fixed [dict create]
    foreach p $ports { dict set fixed $p 1 }
    foreach m $mos { foreach n $m { dict set fixed $n 1 } }
    set direct {}
    set onf [dict create]
    foreach cap $caps {
        lassign $cap a b f
        set fa [expr {![dict exists $fixed $a]}]
        set fb [expr {![dict exists $fixed $b]}]
        if {!$fa && !$fb} { lappend direct $cap; continue }
        if {$fa && $fb} continue
        if {$fa} { dict lappend onf $a [list $b $f] } else { dict lappend onf $b [list $a $f] }
    }
    dict for {net list} $onf {
        set total 0.0
        foreach e $list { set total [expr {$total + [lindex $e 1]}] }
        foreach e1 $list {
            foreach e2 $list {
                lassign $e1 a f1
                lassign $e2 b f2
                if {$a < $b} { lappend direct [list $a $b [expr {$f1 * $f2 / $total}]] }
            }
        }
    }
    return $direct
}

# clocked nets: the phase each follows and its polarity
proc coupling::clocked {mos} {
    variable phases
    variable rails
    set pol [dict create]
    foreach p $phases { dict set pol $p [list $p 1] }
    set grown 1
    while {$grown} {
        set grown 0
        foreach m $mos {
            lassign $m d g s
            if {![dict exists $pol $g]} continue
            foreach {a b} [list $d $s $s $d] {
                if {$b in $rails && $a ni $rails && ![dict exists $pol $a]} {
                    lassign [dict get $pol $g] root sign
                    dict set pol $a [list $root [expr {-$sign}]]
                    set grown 1
                }
            }
        }
    }
    return $pol
}

# per phase, sum(sign (c(net, xp) - c(net, xn))) over the nets that switch with it, inverted
# nets negative
proc coupling::measure {text} {
    lassign [parse $text] mos caps ports
    if {[llength $mos] == 0} { return -code error "coupling: no transistor in the netlist" }
    set caps [unfloat $mos $caps $ports]
    set pol [clocked $mos]
    set c [dict create]
    set seen {}
    foreach cap $caps {
        lassign $cap a b f
        foreach {x o} [list $a $b $b $a] {
            if {$x in {XP XN}} {
                dict set c $o,$x [expr {[dict exists $c $o,$x] ? [dict get $c $o,$x] + $f : $f}]
                lappend seen $x
            }
        }
    }
    foreach x {XP XN} {
        if {$x ni $seen} { return -code error "coupling: no capacitor on $x: not an extracted netlist" }
    }
    set byphase [dict create]
    set side 0.0
    set none 0
    foreach n [lsort [dict keys $pol]] {
        lassign [dict get $pol $n] root sign
        set p [expr {[dict exists $c $n,XP] ? [dict get $c $n,XP] : 0.0}]
        set q [expr {[dict exists $c $n,XN] ? [dict get $c $n,XN] : 0.0}]
        if {![dict exists $c $n,XP] && ![dict exists $c $n,XN]} { incr none }
        set acc [expr {[dict exists $byphase $root] ? [dict get $byphase $root] : 0.0}]
        dict set byphase $root [expr {$acc + $sign * ($p - $q)}]
        set side [expr {max($side, $p, $q)}]
    }
    set diff 0.0
    set worst ""
    dict for {root d} $byphase {
        if {abs($d) >= $diff} { set diff [expr {abs($d)}]; set worst $root }
    }
    return [dict create coupling_diff_max_ff [format %.5f [expr {$diff * 1e15}]] \
                coupling_side_max_ff [format %.5f [expr {$side * 1e15}]] \
                clocked_nets [dict size $pol] clocked_nets_uncoupled $none worst_net $worst]
}

proc coupling::main {argv} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : ""}]}]
    if {$path eq "" || ![file readable $path]} {
        puts stderr "coupling: no readable netlist ($path)"
        exit 1
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {[catch {measure $text} res]} {
        puts stderr "coupling: $res"
        exit 1
    }
    puts "worst phase: [dict get $res worst_net]"
    dict unset res worst_net
    dict for {k v} $res { puts "$k = $v" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    coupling::main $::argv
}

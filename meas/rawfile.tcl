namespace eval rawfile {
    namespace export read readall names vec time points plotname
}

proc rawfile::Fail {path msg} {
    return -code error "rawfile: $path: $msg"
}

proc rawfile::readall {path} {
    if {![file readable $path]} { Fail $path "no such readable file" }
    set f [open $path rb]
    set data [::read $f]
    close $f
    set plots {}
    set pos 0
    set len [string length $data]
    while {$pos < $len} {
        # skip blank space between plots
        while {$pos < $len && [string is space [string index $data $pos]]} { incr pos }
        if {$pos >= $len} break
        lassign [ReadPlot $path $data $pos] plot pos
        lappend plots $plot
    }
    if {[llength $plots] == 0} { Fail $path "no plot in file" }
    return $plots
}

proc rawfile::read {path} {
    return [lindex [readall $path] 0]
}

# one plot from byte pos: {plot nextpos}
proc rawfile::ReadPlot {path data pos} {
    set known {Title Date Plotname Flags {No. Variables} {No. Points} Command Option Offset}
    set hdr [dict create]
    set nvars -1
    set npts -1
    set names {}
    while 1 {
        set eol [string first "\n" $data $pos]
        if {$eol < 0} { Fail $path "header ends before the data" }
        set line [string trimright [string range $data $pos [expr {$eol - 1}]] "\r"]
        set pos [expr {$eol + 1}]
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key val]} {
            Fail $path "unparsed header line: $line"
        }
        set key [string trim $key]
        switch -- $key {
            Variables {
                if {$nvars < 1} { Fail $path "Variables before a valid 'No. Variables'" }
                for {set i 0} {$i < $nvars} {incr i} {
                    set eol [string first "\n" $data $pos]
                    if {$eol < 0} { Fail $path "variable list cut short" }
                    set vline [string trim [string range $data $pos [expr {$eol - 1}]]]
                    set pos [expr {$eol + 1}]
                    if {[llength $vline] < 3 || [lindex $vline 0] != $i} {
                        Fail $path "bad variable line: $vline"
                    }
                    lappend names [string tolower [lindex $vline 1]]
                }
            }
            Binary - Values {
                set mode [expr {$key eq "Binary" ? "binary" : "ascii"}]
                break
            }
            default {
                if {[lsearch -exact $known $key] < 0} { Fail $path "unknown header key: $key" }
                dict set hdr $key [string trim $val]
                if {$key eq "No. Variables"} {
                    if {![string is integer -strict [string trim $val]]} { Fail $path "bad variable count" }
                    set nvars [string trim $val]
                }
                if {$key eq "No. Points"} {
                    if {![string is integer -strict [string trim $val]]} { Fail $path "bad point count" }
                    set npts [string trim $val]
                }
            }
        }
    }
    foreach k {Plotname Flags} {
        if {![dict exists $hdr $k]} { Fail $path "header has no $k" }
    }
    if {$nvars < 1 || $npts < 1} { Fail $path "no variables or no points" }
    if {[llength $names] != $nvars} { Fail $path "variable list missing" }
    set complex [expr {[string first complex [dict get $hdr Flags]] >= 0}]
    set w [expr {$complex ? 2 : 1}]
    set cols {}
    for {set i 0} {$i < $nvars} {incr i} { lappend cols {} }
    if {$mode eq "binary"} {
        set nbytes [expr {8 * $w * $nvars * $npts}]
        if {$pos + $nbytes > [string length $data]} {
            Fail $path "binary data truncated: [expr {[string length $data] - $pos}] of $nbytes bytes"
        }
        binary scan $data @${pos}q[expr {$w * $nvars * $npts}] vals
        set pos [expr {$pos + $nbytes}]
        set k 0
        for {set p 0} {$p < $npts} {incr p} {
            for {set i 0} {$i < $nvars} {incr i} {
                lset cols $i end+1 [lindex $vals $k]
                incr k $w
            }
        }
    } else {
        for {set p 0} {$p < $npts} {incr p} {
            for {set i 0} {$i < $nvars} {incr i} {
                # blank lines separate points in ngspice's ASCII form
                while {$pos < [string length $data] && [string is space [string index $data $pos]]} { incr pos }
                if {$pos >= [string length $data]} { Fail $path "ASCII data truncated at point $p" }
                set eol [string first "\n" $data $pos]
                if {$eol < 0} { set eol [string length $data] }
                set vline [string trim [string range $data $pos [expr {$eol - 1}]]]
                set pos [expr {$eol + 1}]
                if {$i == 0} {
                    if {[llength $vline] != 2 || [lindex $vline 0] != $p} {
                        Fail $path "bad data line at point $p: $vline"
                    }
                    set v [lindex $vline 1]
                } else {
                    set v $vline
                }
                if {$complex} { set v [lindex [split $v ,] 0] }
                if {![string is double -strict $v]} { Fail $path "not a number at point $p: $v" }
                lset cols $i end+1 $v
            }
        }
    }
    set plot [dict create plotname [dict get $hdr Plotname] names $names npts $npts cols $cols]
    return [list $plot $pos]
}

proc rawfile::names {r} { return [dict get $r names] }
proc rawfile::points {r} { return [dict get $r npts] }
proc rawfile::plotname {r} { return [dict get $r plotname] }
proc rawfile::vec {r name} {
    set i [lsearch -exact [dict get $r names] [string tolower $name]]
    if {$i < 0} { set i [lsearch -exact [dict get $r names] "v([string tolower $name])"] }
    if {$i < 0} { set i [lsearch -exact [dict get $r names] "i([string tolower $name])"] }
    if {$i < 0} { return -code error "rawfile: no vector '$name' (have: [dict get $r names])" }
    return [lindex [dict get $r cols] $i]
}
proc rawfile::time {r} { return [lindex [dict get $r cols] 0] }

proc rawfile::path_arg {argv name} {
    if {[llength $argv] > 0} { return [lindex $argv 0] }
    if {[info exists ::env(SIGNOFF_DIR)]} { return [file join $::env(SIGNOFF_DIR) $name] }
    return $name
}

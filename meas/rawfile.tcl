namespace eval rawfile {
    namespace export read readall names vec time points plotname
}

proc rawfile::Fail {path message} {
    return -code error "rawfile: $path: $message"
}

proc rawfile::readall {path} {
    if {![file readable $path]} { Fail $path "no such readable file" }
    set f [open $path rb]
    set data [::read $f]
    close $f
    set plots {}
    set position 0
    set length [string length $data]
    while {$position < $length} {
        # skip blank space between plots
        while {$position < $length && [string is space [string index $data $position]]} { incr position }
        if {$position >= $length} break
        lassign [ReadPlot $path $data $position] plot position
        lappend plots $plot
    }
    if {[llength $plots] == 0} { Fail $path "no plot in file" }
    return $plots
}

proc rawfile::read {path} {
    return [lindex [readall $path] 0]
}

# one plot from byte position: {plot next_position}
proc rawfile::ReadPlot {path data position} {
    set known {Title Date Plotname Flags {No. Variables} {No. Points} Command Option Offset}
    set header [dict create]
    set variable_count -1
    set point_count -1
    set names {}
    while 1 {
        set line_end [string first "\n" $data $position]
        if {$line_end < 0} { Fail $path "header ends before the data" }
        set line [string trimright [string range $data $position [expr {$line_end - 1}]] "\r"]
        set position [expr {$line_end + 1}]
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            Fail $path "unparsed header line: $line"
        }
        set key [string trim $key]
        switch -- $key {
            Variables {
                if {$variable_count < 1} { Fail $path "Variables before a valid 'No. Variables'" }
                for {set i 0} {$i < $variable_count} {incr i} {
                    set line_end [string first "\n" $data $position]
                    if {$line_end < 0} { Fail $path "variable list cut short" }
                    set variable_line [string trim [string range $data $position [expr {$line_end - 1}]]]
                    set position [expr {$line_end + 1}]
                    if {[llength $variable_line] < 3 || [lindex $variable_line 0] != $i} {
                        Fail $path "bad variable line: $variable_line"
                    }
                    lappend names [string tolower [lindex $variable_line 1]]
                }
            }
            Binary - Values {
                set mode [expr {$key eq "Binary" ? "binary" : "ascii"}]
                break
            }
            default {
                if {[lsearch -exact $known $key] < 0} { Fail $path "unknown header key: $key" }
                dict set header $key [string trim $value]
                if {$key eq "No. Variables"} {
                    if {![string is integer -strict [string trim $value]]} { Fail $path "bad variable count" }
                    set variable_count [string trim $value]
                }
                if {$key eq "No. Points"} {
                    if {![string is integer -strict [string trim $value]]} { Fail $path "bad point count" }
                    set point_count [string trim $value]
                }
            }
        }
    }
    foreach k {Plotname Flags} {
        if {![dict exists $header $k]} { Fail $path "header has no $k" }
    }
    if {$variable_count < 1 || $point_count < 1} { Fail $path "no variables or no points" }
    if {[llength $names] != $variable_count} { Fail $path "variable list missing" }
    set complex [expr {[string first complex [dict get $header Flags]] >= 0}]
    set width [expr {$complex ? 2 : 1}]
    set columns {}
    for {set i 0} {$i < $variable_count} {incr i} { lappend columns {} }
    if {$mode eq "binary"} {
        set byte_count [expr {8 * $width * $variable_count * $point_count}]
        if {$position + $byte_count > [string length $data]} {
            Fail $path "binary data truncated: [expr {[string length $data] - $position}] of $byte_count bytes"
        }
        binary scan $data @${position}q[expr {$width * $variable_count * $point_count}] values
        set position [expr {$position + $byte_count}]
        # NaN and Inf are the only numbers that scan with an n
        set bad [lsearch -nocase -glob $values *n*]
        if {$bad >= 0} {
            Fail $path "not a finite number at point [expr {$bad / ($width * $variable_count)}]: [lindex $values $bad]"
        }
        set k 0
        for {set p 0} {$p < $point_count} {incr p} {
            for {set i 0} {$i < $variable_count} {incr i} {
                lset columns $i end+1 [lindex $values $k]
                incr k $width
            }
        }
    } else {
        for {set p 0} {$p < $point_count} {incr p} {
            for {set i 0} {$i < $variable_count} {incr i} {
                # blank lines separate points in ngspice's ASCII form
                while {$position < [string length $data] && [string is space [string index $data $position]]} { incr position }
                if {$position >= [string length $data]} { Fail $path "ASCII data truncated at point $p" }
                set line_end [string first "\n" $data $position]
                if {$line_end < 0} { set line_end [string length $data] }
                set value_line [string trim [string range $data $position [expr {$line_end - 1}]]]
                set position [expr {$line_end + 1}]
                if {$i == 0} {
                    if {[llength $value_line] != 2 || [lindex $value_line 0] != $p} {
                        Fail $path "bad data line at point $p: $value_line"
                    }
                    set value [lindex $value_line 1]
                } else {
                    set value $value_line
                }
                if {$complex} { set value [lindex [split $value ,] 0] }
                if {![string is double -strict $value]} { Fail $path "not a number at point $p: $value" }
                if {[string match -nocase *n* $value]} { Fail $path "not a finite number at point $p: $value" }
                lset columns $i end+1 $value
            }
        }
    }
    # a transient's time never runs back; data overwritten in a binary file mostly makes it
    if {[lindex $names 0] eq "time"} {
        set last -Inf
        set p 0
        foreach x [lindex $columns 0] {
            if {$x < $last} { Fail $path "time runs back at point $p" }
            set last $x
            incr p
        }
    }
    set plot [dict create plotname [dict get $header Plotname] names $names points $point_count columns $columns]
    return [list $plot $position]
}

proc rawfile::names {r} { return [dict get $r names] }
proc rawfile::points {r} { return [dict get $r points] }
proc rawfile::plotname {r} { return [dict get $r plotname] }
proc rawfile::vec {r name} {
    set i [lsearch -exact [dict get $r names] [string tolower $name]]
    if {$i < 0} { set i [lsearch -exact [dict get $r names] "v([string tolower $name])"] }
    if {$i < 0} { set i [lsearch -exact [dict get $r names] "i([string tolower $name])"] }
    if {$i < 0} { return -code error "rawfile: no vector '$name' (have: [dict get $r names])" }
    return [lindex [dict get $r columns] $i]
}
proc rawfile::time {r} { return [lindex [dict get $r columns] 0] }

proc rawfile::path_arg {argv name} {
    if {[llength $argv] > 0} { return [lindex $argv 0] }
    if {[info exists ::env(SIGNOFF_DIR)]} { return [file join $::env(SIGNOFF_DIR) $name] }
    return $name
}

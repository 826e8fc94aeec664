# magic extracts each mim unit's plate overlap again as wiring, which the kit's device model
# already holds, so the capacitor between a mim device's two terminals is dropped
if {[llength $argv] != 1 || ![file readable [lindex $argv 0]]} {
    puts stderr "usage: tclsh scripts/pex_mim.tcl EXTRACTED.spice"
    exit 1
}
set path [lindex $argv 0]
set f [open $path r]
set lines [split [read $f] \n]
close $f

set pairs [dict create]
foreach line $lines {
    set w [regexp -all -inline {\S+} $line]
    if {[string match -nocase x* [lindex $w 0]] && [string match -nocase *cap_mim_m3_1 [lindex $w 3]]} {
        lassign $w - a b
        if {$a ne $b} { dict set pairs [lsort [list $a $b]] 1 }
    }
}

set out {}
set dropped 0
set total 0.0
set units {a 1e-3 f 1.0 p 1e3}
foreach line $lines {
    set w [regexp -all -inline {\S+} $line]
    if {[string match -nocase c* [lindex $w 0]] && [llength $w] == 4
        && [dict exists $pairs [lsort [lrange $w 1 2]]]} {
        if {![regexp -nocase {^([0-9.eE+-]+)([afp])$} [lindex $w 3] -> x s]} {
            puts stderr "pex_mim: capacitance '[lindex $w 3]' in '$line'"
            exit 1
        }
        set total [expr {$total + $x * [dict get $units [string tolower $s]]}]
        incr dropped
        continue
    }
    lappend out $line
}
set f [open $path w]
puts -nonewline $f [join $out \n]
close $f
puts "pex_mim: $path: [dict size $pairs] mim plate pairs, $dropped capacitors dropped, [format %.3f $total] fF"

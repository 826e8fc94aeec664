# a run's deck is written as it starts and its log (or post.log) as it ends
if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
    puts stderr "usage: tclsh scripts/run_times.tcl SPEC_FOLDER"
    exit 1
}
set root [lindex $argv 0]
puts [format "%-10s %5s %9s %9s %10s" bench runs min_s max_s total_s]
foreach bdir [lsort [glob -nocomplain -type d -directory $root *]] {
    set times {}
    foreach rdir [glob -nocomplain -type d -directory $bdir *] {
        set deck [file join $rdir run.sp]
        if {![file exists $deck]} continue
        set end [file mtime [file join $rdir run.log]]
        if {[file exists [file join $rdir post.log]]} { set end [file mtime [file join $rdir post.log]] }
        lappend times [expr {$end - [file mtime $deck]}]
    }
    if {[llength $times] == 0} continue
    set times [lsort -integer $times]
    puts [format "%-10s %5d %9d %9d %10d" [file tail $bdir] [llength $times] [lindex $times 0] \
              [lindex $times end] [tcl::mathop::+ {*}$times]]
}

namespace eval runtimes {}

# seconds of every run of every bench in a spec folder. A run's deck (run.sp) or a command's
# header and cells are written as it starts, and its log (run.log, command.log, post.log) as it
# ends. Each run is one thread, so the seconds add up to one-thread seconds.
proc runtimes::collect {spec} {
    if {![file isdirectory $spec]} { return -code error "run_times: no folder $spec" }
    set out [dict create]
    foreach bench_folder [lsort [glob -nocomplain -type d -directory $spec *]] {
        set seconds {}
        foreach run_folder [lsort [glob -nocomplain -type d -directory $bench_folder *]] {
            set start {}
            foreach name {run.sp header.spice cells.spice} {
                set path [file join $run_folder $name]
                if {[file exists $path]} { lappend start [file mtime $path] }
            }
            set end {}
            foreach name {run.log command.log post.log} {
                set path [file join $run_folder $name]
                if {[file exists $path]} { lappend end [file mtime $path] }
            }
            if {[llength $start] == 0 || [llength $end] == 0} continue
            lappend seconds [expr {[tcl::mathfunc::max {*}$end] - [tcl::mathfunc::min {*}$start]}]
        }
        if {[llength $seconds] > 0} { dict set out [file tail $bench_folder] $seconds }
    }
    return $out
}

# {bench runs least greatest total} for each bench
proc runtimes::summary {times} {
    set rows {}
    dict for {bench seconds} $times {
        set sorted [lsort -integer $seconds]
        lappend rows [list $bench [llength $sorted] [lindex $sorted 0] [lindex $sorted end] [tcl::mathop::+ {*}$sorted]]
    }
    return $rows
}

proc runtimes::total {times} {
    set total 0
    dict for {bench seconds} $times { incr total [tcl::mathop::+ {*}$seconds] }
    return $total
}

proc runtimes::main {argv} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh scripts/run_times.tcl SPEC_FOLDER ..."
        exit 1
    }
    set all_runs 0
    set all_total 0
    foreach folder $argv {
        if {![file isdirectory $folder]} {
            puts stderr "run_times: no folder $folder"
            exit 1
        }
        set times [collect $folder]
        puts "== $folder"
        puts [format "%-14s %5s %9s %9s %10s" bench runs min_s max_s total_s]
        set runs 0
        foreach row [summary $times] {
            puts [format "%-14s %5d %9d %9d %10d" {*}$row]
            incr runs [lindex $row 1]
        }
        puts [format "%-14s %5d %9s %9s %10d" total $runs "" "" [total $times]]
        incr all_runs $runs
        incr all_total [total $times]
    }
    if {[llength $argv] > 1} {
        puts [format "all runs: %d, one-thread seconds: %d" $all_runs $all_total]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    runtimes::main $::argv
}

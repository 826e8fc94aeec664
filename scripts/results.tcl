set here [file dirname [file normalize [info script]]]
source [file join $here run_times.tcl]

namespace eval results {
    variable root [file dirname $::here]
    # what each bench of signoff/pincas.toml simulates; signoff labels every row of a models
    # configuration "schematic", or "configured" for a command, since it has no layout of its own
    variable sources {
        stage {whole stage, core and flash extracted}
        vdrop {core extracted}
        step {core extracted}
        ota_stab {OTA and CMFB extracted, array schematic}
        flash {flash extracted}
        model_budget {model, block parameters from the extracted blocks}
        agree {model against the extracted core}
        model_sndr {model, noise from .noise (an estimate)}
        ctrl_bench {RTL}
        ctrl_reset {RTL}
        ctrl_flow {routed netlist}
    }
}

proc results::Fail {message} {
    return -code error "results: $message"
}

# one CSV line; fields may be quoted, with "" for a quote
proc results::SplitCsv {line} {
    set fields {}
    set field ""
    set quoted 0
    set n [string length $line]
    for {set i 0} {$i < $n} {incr i} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} { append field "\""; incr i } else { set quoted 0 }
            } else {
                append field $c
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
    }
    if {$quoted} { Fail "unclosed quote in: $line" }
    lappend fields $field
    return $fields
}

# spec/values.csv of a run: {row where value unit netlist} for each line, in the file's order
proc results::read_values {path} {
    if {![file readable $path]} { Fail "no values file $path" }
    set f [open $path r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set header [SplitCsv [string trimright [lindex $lines 0] \r]]
    if {$header ne {row where value unit netlist}} { Fail "$path: header is '[join $header ,]', not row,where,value,unit,netlist" }
    set out {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} continue
        set fields [SplitCsv $line]
        if {[llength $fields] != 5} { Fail "$path line $number: [llength $fields] fields, 5 expected" }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} { Fail "$path line $number: no row or no place" }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            Fail "$path line $number: value '$value' is not a finite number"
        }
        lappend out [list $row $where $value $unit $netlist]
    }
    if {[llength $out] == 0} { Fail "$path holds no values" }
    return $out
}

# the [[spec]] rows of a configuration, those of its includes first as signoff orders them:
# name -> {name min max unit stretch}. Only plain "key = value" lines are read, which is all that
# a row's bar needs.
proc results::read_limits {config {root ""} {seen {}}} {
    if {$root eq ""} { set root $::results::root }
    set full [expr {[file pathtype $config] eq "relative" ? [file join $root $config] : $config}]
    if {![file readable $full]} { Fail "no configuration $full" }
    if {$full in $seen} { Fail "$full includes itself" }
    lappend seen $full
    set f [open $full r]
    set text [read $f]
    close $f
    set out [dict create]
    set own [dict create]
    set row ""
    set section ""
    foreach line [concat [split $text \n] {[end]}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?} $line -> section]} {
            if {$row ne ""} {
                if {[dict get $row name] eq ""} { Fail "a \[\[spec\]\] of $full has no name" }
                dict set own [dict get $row name] $row
            }
            set row [expr {$section eq "spec" && [string match {\[\[*} $line] ? [dict create name "" figure "" min "" max "" unit "" stretch 0] : ""}]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} continue
        regsub {\s+#.*$} $value "" value
        if {$section eq "" && $key eq "include"} {
            foreach x [regexp -all -inline {"[^"]*"} $value] {
                set out [dict merge $out [read_limits [string trim $x \"] $root $seen]]
            }
            continue
        }
        if {$row eq ""} continue
        switch -- $key {
            name - unit - figure { dict set row $key [string trim $value \"] }
            min - max {
                if {![string is double -strict $value]} { Fail "$full: $key = $value is not a number" }
                dict set row $key $value
            }
            stretch { dict set row stretch [expr {$value eq "true"}] }
        }
    }
    return [dict merge $out $own]
}

proc results::number {x} {
    return [format %.5g $x]
}

proc results::limit_text {limit} {
    set parts {}
    if {[dict get $limit min] ne ""} { lappend parts "at least [number [dict get $limit min]]" }
    if {[dict get $limit max] ne ""} { lappend parts "at most [number [dict get $limit max]]" }
    set text [join $parts " and "]
    if {$text eq ""} { set text "none" }
    if {[dict get $limit stretch]} { append text " (stretch)" }
    return $text
}

# how far a value lies inside its bar; the least is the worst, and the first of equals counts
proc results::margin {limit value} {
    set margins {}
    if {[dict get $limit min] ne ""} { lappend margins [expr {$value - [dict get $limit min]}] }
    if {[dict get $limit max] ne ""} { lappend margins [expr {[dict get $limit max] - $value}] }
    if {[llength $margins] == 0} { return 0.0 }
    return [tcl::mathfunc::min {*}$margins]
}

# one summary a row of the configuration, in its order: {name limit worst where least greatest
# unit netlist}
proc results::summarise {values limits} {
    set order {}
    foreach v $values {
        lassign $v row where value unit netlist
        if {![dict exists $limits $row]} { Fail "row $row has no \[\[spec\]\] in its configuration" }
        if {$row ni $order} { lappend order $row }
        lappend found($row) [list $where $value $unit $netlist]
    }
    set out {}
    dict for {row limit} $limits {
        if {$row ni $order} {
            lappend out [list $row [limit_text $limit] "not measured" "" "" "" [dict get $limit unit] ""]
            continue
        }
        set worst ""
        set least ""
        set greatest ""
        set units {}
        set netlists {}
        foreach entry $found($row) {
            lassign $entry where value unit netlist
            set m [margin $limit $value]
            if {$worst eq "" || $m < $worst_margin} { set worst $value; set worst_where $where; set worst_margin $m }
            if {$least eq "" || $value < $least} { set least $value }
            if {$greatest eq "" || $value > $greatest} { set greatest $value }
            if {$unit ni $units} { lappend units $unit }
            set bench [lindex [split [dict get $limit figure] .] 0]
            if {$netlist in {schematic configured} && [dict exists $::results::sources $bench]} {
                set netlist [dict get $::results::sources $bench]
            }
            if {$netlist ni $netlists} { lappend netlists $netlist }
        }
        set unit [join $units ", "]
        if {$unit eq ""} { set unit [dict get $limit unit] }
        lappend out [list $row [limit_text $limit] [number $worst] $worst_where [number $least] [number $greatest] \
            $unit [join $netlists ", "]]
    }
    return $out
}

proc results::ci_seconds {log} {
    if {![file readable $log]} { Fail "no CI log $log" }
    set f [open $log r]
    set text [read $f]
    close $f
    set found [regexp -all -inline -line {^== CI time: ([0-9]+) s$} $text]
    if {[llength $found] == 0} { Fail "$log has no line '== CI time: N s'" }
    return [lindex $found end]
}

proc results::commit {} {
    if {[catch {exec git rev-parse --short HEAD} sha]} { Fail "no commit given, and git found none here: $sha" }
    return $sha
}

proc results::table {header rows} {
    set lines [list "| [join $header " | "] |" "|[string repeat ---| [llength $header]]"]
    foreach r $rows { lappend lines "| [join $r " | "] |" }
    return [join $lines \n]
}

# doc/results.md as text
proc results::document {run configs commit ci_seconds {root ""}} {
    if {$root eq ""} { set root $::results::root }
    set text "# Results\n\n"
    append text "This page is generated by scripts/results.tcl from the signoff run of commit $commit, "
    append text "whose CI took $ci_seconds s. It is rewritten by `make results`, never by hand.\n"
    set time_rows {}
    set total 0
    set runs 0
    foreach config $configs {
        set spec [file join $run $config spec]
        set values [read_values [file join $spec values.csv]]
        set limits [read_limits [file join signoff $config.toml] $root]
        append text "\n## $config\n\n"
        append text [table {row limit worst where least greatest unit netlist} [summarise $values $limits]]
        append text \n
        set times [runtimes::collect $spec]
        if {[dict size $times] == 0} { Fail "no run folders in $spec" }
        foreach r [runtimes::summary $times] {
            lappend time_rows [linsert $r 0 $config]
            incr runs [lindex $r 1]
        }
        incr total [runtimes::total $times]
    }
    append text "\n## Run time\n\n"
    append text "Each run is one ngspice thread (a model bench also runs Icarus), so the seconds of the "
    append text "runs add up to one-thread seconds. They are read from the run folders' file times.\n\n"
    append text [table {configuration bench runs "least (s)" "greatest (s)" "total (s)"} $time_rows]
    append text "\n\nAll $runs runs took $total one-thread seconds.\n"
    return $text
}

proc results::main {argv} {
    set run build/signoff
    set log ""
    set commit ""
    set out doc/results.md
    set root $::results::root
    set configs {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv a]
        switch -- $a {
            --run { set argv [lassign $argv run] }
            --ci-log { set argv [lassign $argv log] }
            --commit { set argv [lassign $argv commit] }
            --out { set argv [lassign $argv out] }
            --root { set argv [lassign $argv root] }
            default {
                if {[string match -* $a]} { Fail "unknown option $a" }
                lappend configs $a
            }
        }
    }
    if {$log eq "" || [llength $configs] == 0} {
        Fail "usage: tclsh scripts/results.tcl --ci-log LOG \[--run build/signoff\] \[--commit SHA\] \[--out doc/results.md\] \[--root .\] CONFIG..."
    }
    if {$commit eq ""} { set commit [commit] }
    set text [document $run $configs $commit [ci_seconds $log] $root]
    set f [open $out w]
    puts -nonewline $f $text
    close $f
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {results::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}

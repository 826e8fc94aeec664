proc die {msg} { puts stderr "ctrl_spice: $msg"; exit 1 }

if {[llength $argv] != 2} { die "usage: tclsh ctrl_spice.tcl GATES.v OUT.spice" }
lassign $argv vfile ofile
if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set kitrel sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set kitfile [file join $::env(PDK_ROOT) $kitrel]

# subckt ports and their verilog bits
set ports {
    CLK clk  RST_N rst_n
    CMP0 cmp[0] CMP1 cmp[1] CMP2 cmp[2] CMP3 cmp[3] CMP4 cmp[4] CMP5 cmp[5]
    P1 p1  P1E p1e  LATCH latch  RST rst  P2 p2  P2E p2e
    SELH1 sel_hi[1] SELH2 sel_hi[2] SELH3 sel_hi[3]
    SELM1 sel_mid[1] SELM2 sel_mid[2] SELM3 sel_mid[3]
    SELL1 sel_lo[1] SELL2 sel_lo[2] SELL3 sel_lo[3]
    D0 d[0] D1 d[1] D2 d[2]
    P1_OUT p1_out  P2_OUT p2_out  P2E_OUT p2e_out
}
set supply {VPWR VDD VPB VDD VGND VSS VNB VSS}
# pins a cell may leave open: outputs only
set open_ok {Q Q_N X Y HI LO COUT SUM}

# kit pin order: .subckt lines with their + continuations
if {[catch {open $kitfile r} fh]} { die "cannot read the kit's cell SPICE ($kitrel under PDK_ROOT)" }
set pins [dict create]
set cur {}
while {[gets $fh line] >= 0} {
    if {[string match "+*" $line] && $cur ne ""} {
        append cur " " [string range $line 1 end]
        continue
    }
    if {$cur ne ""} { dict set pins [lindex $cur 1] [lrange $cur 2 end]; set cur {} }
    if {[regexp -nocase {^\.subckt\s} $line]} { set cur [regexp -all -inline {\S+} $line] }
}
if {$cur ne ""} { dict set pins [lindex $cur 1] [lrange $cur 2 end] }
close $fh
if {[dict size $pins] == 0} { die "no .subckt line in the kit's cell SPICE" }

# gate-level verilog
if {[catch {open $vfile r} fh]} { die "cannot read $vfile" }
set text [read $fh]
close $fh
regsub -all {/\*.*?\*/} $text " " text
regsub -all {//[^\n]*} $text " " text

# identifier, plain or escaped, with an optional bit select
set id {(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\s*\d+\s*\])?}

# net to its key: "\cmp[0] " -> cmp[0]
proc key {n} {
    set n [string trim $n]
    if {[string index $n 0] eq "\\"} { set n [string range $n 1 end] }
    return [string map {" " ""} $n]
}

set spname [dict create]   ;# key -> SPICE net name
set used [dict create]     ;# lower-case SPICE name -> key (SPICE is case-insensitive)
proc claim {k s} {
    global spname used
    set l [string tolower $s]
    if {[dict exists $used $l] && [dict get $used $l] ne $k} {
        die "nets '$k' and '[dict get $used $l]' both become '$s'"
    }
    dict set used $l $k
    dict set spname $k $s
}
foreach {s v} $ports { claim $v $s }
foreach s {VDD VSS} { claim "<$s>" $s }
proc net {n} {
    global spname
    set k [key $n]
    if {![dict exists $spname $k]} {
        # brackets and escapes to a plain name: cnt[2] -> n_cnt_2, _012_ -> n__012_
        regsub -all {[^A-Za-z0-9_]} [string map {[ _ ] {}} $k] _ s
        claim $k n_$s
    }
    return [dict get $spname $k]
}

# instance name to a spice name
proc net_inst {i} {
    regsub -all {[^A-Za-z0-9_]} [key $i] _ s
    return $s
}

set module ""
set vports {}
set xlines {}
set cells [dict create]
foreach stmt [split $text ";"] {
    set s [string trim $stmt]
    regsub -all {\s+} $s " " s
    if {$s eq ""} continue
    if {[regexp {^endmodule\s*(.*)$} $s -> rest]} {
        if {$module eq ""} { die "endmodule before module" }
        set s [string trim $rest]
        set module "<done>"
        if {$s eq ""} continue
    }
    if {[regexp {^module (\S+?) ?\((.*)\)$} $s -> m plist]} {
        if {$module ne ""} { die "more than one module (the netlist must be flat)" }
        set module $m
        foreach p [split $plist ","] { lappend vports [key $p] }
        continue
    }
    if {$module eq "" || $module eq "<done>"} { die "statement outside the module: '$s'" }
    if {[regexp {^(input|output|inout|wire)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*(.*)$} $s -> kind rng names]} {
        if {$kind ne "wire" && $rng ne ""} { die "vector port '$names': split the ports (splitnets -ports)" }
        continue
    }
    if {[regexp "^(\\S+) ($id) ?\\((.*)\\)$" $s -> cell inst conns]} {
        if {![dict exists $pins $cell]} { die "cell '$cell' is not in the kit's cell SPICE" }
        set conn [dict create]
        foreach c [split $conns ","] {
            set c [string trim $c]
            if {[regexp {^\.([A-Za-z0-9_]+) ?\( ?\)$} $c]} continue
            if {![regexp "^\\.(\[A-Za-z0-9_\]+) ?\\( ?($id) ?\\)$" $c -> pin n]} {
                die "instance [key $inst]: cannot parse connection '$c'"
            }
            if {$pin ni [dict get $pins $cell]} { die "instance [key $inst]: $cell has no pin $pin" }
            if {[dict exists $conn $pin]} { die "instance [key $inst]: pin $pin connected twice" }
            dict set conn $pin [net $n]
        }
        set line "X[net_inst $inst]"
        foreach p [dict get $pins $cell] {
            if {[dict exists $supply $p]} {
                append line " " [dict get $supply $p]
            } elseif {[dict exists $conn $p]} {
                append line " " [dict get $conn $p]
            } elseif {$p in $open_ok} {
                append line " " [net "nc_[key $inst]_$p"]
            } else {
                die "instance [key $inst]: input pin $p of $cell is not connected"
            }
        }
        lappend xlines "$line $cell"
        dict incr cells $cell
        continue
    }
    die "cannot parse statement: '[string range $s 0 119]'"
}
if {$module ne "<done>"} { die "no complete module in $vfile" }
if {[llength $xlines] == 0} { die "no cell instance in $vfile" }

# ports match both ways
set want [dict values $ports]
foreach p $vports { if {$p ni $want} { die "module port '$p' is not a subcircuit port" } }
foreach p $want { if {$p ni $vports} { die "subcircuit port for '$p' missing in the module" } }

# write
set out "* pincas_ctrl: the stage controller as sky130_fd_sc_hd cells.\n"
append out "* Generated by scripts/ctrl_spice.tcl from [file tail $vfile] (Yosys, scripts/synth_ctrl.tcl); do not edit.\n"
append out "* Cell pin order from \$PDK_ROOT/$kitrel, which the deck includes.\n"
set ncell 0
foreach c [lsort [dict keys $cells]] {
    append out [format "*   %-30s %3d\n" $c [dict get $cells $c]]
    incr ncell [dict get $cells $c]
}
append out "*   cells: $ncell\n"
set hdr ".subckt pincas_ctrl"
set sports {}
foreach {s v} $ports { lappend sports $s }
lappend sports VDD VSS
set ln $hdr
foreach p $sports {
    if {[string length $ln] + [string length $p] > 100} { append out "$ln\n"; set ln "+" }
    append ln " $p"
}
append out "$ln\n"
foreach l $xlines { append out "$l\n" }
append out ".ends pincas_ctrl\n"

file mkdir [file dirname $ofile]
set tmp $ofile.tmp
set fh [open $tmp w]
puts -nonewline $fh $out
close $fh
file rename -force $tmp $ofile

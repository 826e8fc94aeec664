# make_cases.tcl: writes the synthetic stage and vdrop raw files that tests/residue.test and
# tests/vdrop.test read. The raw files are generated, not committed: each test file runs
#   tclsh tests/cases/make_cases.tcl OUTDIR
# first (OUTDIR defaults to build/tests/cases), and each file's Title line says it came from here. The waveforms are piecewise linear with 0.1 ns edges, shaped as the
# stage bench's: 16 ticks of 6.25 ns a conversion, P1E high in ticks 0-5, LATCH in tick 6
# (plus a skew), P2E in ticks 8-13, D set at edge 7, the input stepping during P2.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set here [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root build tests cases]}]
file mkdir $here
set tick 6.25e-9
set per [expr {16 * $tick}]
set edge 0.1e-9
set vdd 1.8
set vrp 1.3
set vrn 0.5
set nwarm 4
set vins {-0.79 -0.44 -0.24 0.04 0.24 0.44 0.79}

proc code_of {vin vref} {
    set d 0
    foreach m {-5 -3 -1 1 3 5} { if {$vin > $m * $vref / 8.0} { incr d } }
    return $d
}

# A signal is a list of breakpoints {t v ...}; step appends a 0.1 ns ramp to a new value at t.
proc step {sigvar t v} {
    upvar $sigvar s
    set last [lindex $s end]
    lappend s $t $last [expr {$t + $::edge}] $v
}

proc value_at {s t} {
    set pt [lindex $s 0]; set pv [lindex $s 1]
    if {$t <= $pt} { return $pv }
    foreach {bt bv} [lrange $s 2 end] {
        if {$t <= $bt} {
            if {$bt == $pt} { return $bv }
            return [expr {$pv + ($bv - $pv) * ($t - $pt) / ($bt - $pt)}]
        }
        set pt $bt; set pv $bv
    }
    return $pv
}

# opts: gain (on the ideal residue), sign, offset (V), errs (V, one a measured conversion),
#       skews (ns, one a conversion), dwrong {index code}, format ascii|binary
proc make_case {name title opts} {
    global tick per vdd vrp vrn nwarm vins here
    array set o {gain 1.0 sign 1 offset 0.005 errs {0 0 0 0 0 0 0} skews {} dwrong {} format ascii glitch 0}
    array set o $opts
    set vref [expr {$vrp - $vrn}]
    set n [expr {$nwarm + [llength $vins]}]
    foreach s {p1e latch p2e d0 d1 d2 vinp vinn voutp voutn} { set sig($s) [list 0.0 0.0] }
    set sig(p1e) [list 0.0 $vdd]
    set sig(vinp) [list 0.0 [expr {0.9 + [lindex $vins 0] / 2.0}]]
    set sig(vinn) [list 0.0 [expr {0.9 - [lindex $vins 0] / 2.0}]]
    set sig(voutp) [list 0.0 0.9]
    set sig(voutn) [list 0.0 0.9]
    for {set c 0} {$c < $n} {incr c} {
        set t0 [expr {$c * $per}]
        set m [expr {$c - $nwarm}]
        set vin [lindex $vins [expr {$m < 0 ? 0 : $m}]]
        set sk 0.3
        if {$m >= 0 && [llength $o(skews)] > 0} { set sk [lindex $o(skews) $m] }
        if {$c > 0} { step sig(p1e) $t0 $vdd }
        step sig(p1e) [expr {$t0 + 6 * $tick}] 0.0
        step sig(latch) [expr {$t0 + 6 * $tick + $sk * 1e-9}] $vdd
        step sig(latch) [expr {$t0 + 7 * $tick + $sk * 1e-9}] 0.0
        set d [code_of $vin $vref]
        if {$m >= 0 && [llength $o(dwrong)] == 2 && [lindex $o(dwrong) 0] == $m} { set d [lindex $o(dwrong) 1] }
        foreach b {d0 d1 d2} w {1 2 4} { step sig($b) [expr {$t0 + 7 * $tick}] [expr {($d & $w) ? $vdd : 0.0}] }
        step sig(p2e) [expr {$t0 + 8 * $tick}] $vdd
        step sig(p2e) [expr {$t0 + 14 * $tick}] 0.0
        set k [expr {$d - 3}]
        set e [expr {$m >= 0 ? [lindex $o(errs) $m] : 0.0}]
        set vout [expr {$o(sign) * $o(gain) * (4.0 * $vin - $k * $vref) + $o(offset) + $e}]
        if {$o(gain) != 1.0} { set vout [expr {$o(sign) * ($o(gain) * 4.0 * $vin - $k * $vref) + $o(offset) + $e}] }
        step sig(voutp) [expr {$t0 + 9 * $tick}] [expr {0.9 + $vout / 2.0}]
        step sig(voutn) [expr {$t0 + 9 * $tick}] [expr {0.9 - $vout / 2.0}]
        if {$o(glitch) != 0} {
            # a switch's charge-injection spike on the output, centred on the P2E crossing and
            # on the input pins at the P1E crossing, 0.3 ns wide
            foreach {sname tc} [list voutp [expr {$t0 + 14 * $tick + 0.05e-9}] vinp [expr {$t0 + 6 * $tick + 0.05e-9}]] {
                set base [lindex $sig($sname) end]
                lappend sig($sname) [expr {$tc - 0.15e-9}] $base $tc [expr {$base + $o(glitch)}] [expr {$tc + 0.15e-9}] $base
            }
        }
        # the next conversion's input arrives during P2 of this one
        set nvin [lindex $vins [expr {$m + 1 < 0 ? 0 : ($m + 1 >= [llength $vins] ? [llength $vins] - 1 : $m + 1)}]]
        step sig(vinp) [expr {$t0 + 10 * $tick}] [expr {0.9 + $nvin / 2.0}]
        step sig(vinn) [expr {$t0 + 10 * $tick}] [expr {0.9 - $nvin / 2.0}]
    }
    set tend [expr {$n * $per}]
    set times [list 0.0 $tend]
    foreach s [array names sig] { foreach {bt bv} $sig($s) { lappend times $bt } }
    set times [lsort -real -unique $times]
    # constant supplies: VDD 1 mA and VRP 0.1 mA drawn, the others none, so power = 1.93 mW
    set names {time vinp vinn voutp voutn vrp vrn p1e latch p2e d0 d1 d2 vdd ivdd vrps ivrp vrns ivrn vcms ivcm vib iib}
    set rows {}
    foreach t $times {
        set row [list $t]
        foreach s {vinp vinn voutp voutn} { lappend row [value_at $sig($s) $t] }
        lappend row $vrp $vrn
        foreach s {p1e latch p2e d0 d1 d2} { lappend row [value_at $sig($s) $t] }
        lappend row $vdd -1e-3 $vrp -1e-4 $vrn 0.0 0.9 0.0 $vdd 0.0
        lappend rows $row
    }
    set f [open [file join $here $name] wb]
    puts $f "Title: $title (generated by tests/cases/make_cases.tcl)"
    puts $f "Date: synthetic"
    puts $f "Plotname: Transient Analysis"
    puts $f "Flags: real"
    puts $f "No. Variables: [llength $names]"
    puts $f "No. Points: [llength $rows]"
    puts $f "Variables:"
    set i 0
    foreach nm $names {
        puts $f "\t$i\t$nm\t[expr {$i == 0 ? "time" : ([string match i* $nm] ? "current" : "voltage")}]"
        incr i
    }
    if {$o(format) eq "binary"} {
        puts -nonewline $f "Binary:\n"
        foreach row $rows { puts -nonewline $f [binary format q* $row] }
    } else {
        puts $f "Values:"
        set p 0
        foreach row $rows {
            puts $f " $p\t[format %.10e [lindex $row 0]]"
            foreach v [lrange $row 1 end] { puts $f "\t[format %.10e $v]" }
            puts $f ""
            incr p
        }
    }
    close $f
}

# errors of the seven conversions (V); their mean is 0, the worst is -1.2 mV at the second
set errs {0.0004 -0.0012 0.0003 0.0 0.0009 -0.0005 0.0001}
make_case good.raw "exact MCS residue, 5 mV common offset, known errors" [list errs $errs]
make_case good_bin.raw "the same, binary" [list errs $errs format binary]
make_case glitch.raw "known errors with 5 mV injection spikes at the P1E and P2E crossings" [list errs $errs glitch 0.005]
make_case reversed.raw "known errors in the reverse order" [list errs [lreverse $errs]]
make_case double_slope.raw "residue of twice the slope on the input" {gain 2.0}
make_case swapped_sign.raw "residue of the wrong sign" {sign -1}
make_case code_error.raw "input 0.04 V coded as 4" {dwrong {3 4}}
make_case skew_up.raw "LATCH after P1E by 0.1 .. 0.45 ns, rising" {skews {0.1 0.15 0.2 0.25 0.3 0.35 0.45}}
make_case skew_down.raw "LATCH after P1E by 0.45 .. 0.1 ns, falling" {skews {0.45 0.35 0.3 0.25 0.2 0.15 0.1}}

# damaged copies of good.raw and good_bin.raw
foreach {src dst cut} {good.raw trunc.raw 2000 good_bin.raw trunc_bin.raw 2000} {
    set f [open [file join $here $src] rb]; set data [read $f]; close $f
    set f [open [file join $here $dst] wb]
    puts -nonewline $f [string range $data 0 end-$cut]
    close $f
}
set f [open [file join $here good.raw] rb]; set data [read $f]; close $f
set f [open [file join $here garbled.raw] wb]
puts -nonewline $f [string map {"No. Points:" "No. Pnts ;"} $data]
close $f
set f [open [file join $here garbled_value.raw] wb]
puts -nonewline $f [regsub {\t1\.3000000000e\+00} $data "\t1.3e+0x"]
close $f

# --- vdrop bench: two warm-up conversions, then codes b and b+1 at each boundary b ----------
# opts: dstep (V, the DAC step, ideally Vref), sign, deltas (V, one a boundary), format
proc make_vdrop_case {name title opts} {
    global tick per vdd vrp vrn here
    array set o {dstep 0.8 sign 1 deltas {0 0 0 0 0 0}}
    array set o $opts
    set vref [expr {$vrp - $vrn}]
    set seq {}
    lappend seq {0 -0.5 0} {0 -0.5 0}
    for {set b 0} {$b < 6} {incr b} {
        set vin [expr {(2 * $b - 5) * $vref / 8.0}]
        lappend seq [list $b $vin 0] [list [expr {$b + 1}] $vin [lindex $o(deltas) $b]]
    }
    foreach s {p2e voutp voutn} { set sig($s) [list 0.0 0.0] }
    set sig(voutp) [list 0.0 0.9]
    set sig(voutn) [list 0.0 0.9]
    set c 0
    foreach cv $seq {
        lassign $cv d vin delta
        set t0 [expr {$c * $per}]
        set k [expr {$d - 3}]
        # the second conversion of a pair lands lower by dstep + delta
        set vout [expr {$o(sign) * (4.0 * $vin - $k * $o(dstep)) - $delta + 0.003}]
        step sig(p2e) [expr {$t0 + 8 * $tick}] $vdd
        step sig(p2e) [expr {$t0 + 14 * $tick}] 0.0
        step sig(voutp) [expr {$t0 + 9 * $tick}] [expr {0.9 + $vout / 2.0}]
        step sig(voutn) [expr {$t0 + 9 * $tick}] [expr {0.9 - $vout / 2.0}]
        incr c
    }
    set tend [expr {$c * $per}]
    set times [list 0.0 $tend]
    foreach s [array names sig] { foreach {bt bv} $sig($s) { lappend times $bt } }
    set times [lsort -real -unique $times]
    set names {time voutp voutn vrp vrn p2e vdd}
    set f [open [file join $here $name] wb]
    puts $f "Title: $title (generated by tests/cases/make_cases.tcl)"
    puts $f "Date: synthetic"
    puts $f "Plotname: Transient Analysis"
    puts $f "Flags: real"
    puts $f "No. Variables: [llength $names]"
    puts $f "No. Points: [llength $times]"
    puts $f "Variables:"
    set i 0
    foreach nm $names { puts $f "\t$i\t$nm\t[expr {$i == 0 ? "time" : "voltage"}]"; incr i }
    puts $f "Values:"
    set p 0
    foreach t $times {
        puts $f " $p\t[format %.10e $t]"
        foreach v [list [value_at $sig(voutp) $t] [value_at $sig(voutn) $t] $vrp $vrn [value_at $sig(p2e) $t] $vdd] {
            puts $f "\t[format %.10e $v]"
        }
        puts $f ""
        incr p
    }
    close $f
}

set deltas {0.0003 -0.0008 0.0001 0.0014 -0.0002 0.0005}
make_vdrop_case vdrop_good.raw "V_drop = Vref plus known errors, worst 1.4 mV at boundary 3" [list deltas $deltas]
make_vdrop_case vdrop_reversed.raw "the same errors in the reverse order" [list deltas [lreverse $deltas]]
make_vdrop_case vdrop_double.raw "DAC step twice Vref" {dstep 1.6}
make_vdrop_case vdrop_swapped.raw "residue of the wrong sign" {sign -1}

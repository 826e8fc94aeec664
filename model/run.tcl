set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas residue.tcl]
source [file join $root meas model.tcl]

namespace eval model {
    variable root $::root
    variable env
    array set env {}
}

proc model::setenv {} {
    variable env
    foreach k {DIR HEADER NETLIST CORNER VRP VRN VCM FS} {
        if {![info exists ::env(SIGNOFF_$k)] || $::env(SIGNOFF_$k) eq ""} {
            return -code error "model: SIGNOFF_$k is not set"
        }
        set env($k) $::env(SIGNOFF_$k)
    }
    file mkdir $env(DIR)
    set f [open [file join $env(DIR) .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $f
}

# one deck in SIGNOFF_DIR, the corner's header and the cells ahead of its body
proc model::ngspice {name title body need {header ""}} {
    variable env
    variable root
    if {$header eq ""} { set header $env(HEADER) }
    set deck [file join $env(DIR) $name.sp]
    set f [open $deck w]
    puts $f $title
    puts $f ".include $header"
    puts $f ".include $env(NETLIST)"
    puts $f [string map [list {$ROOT} $root] $body]
    close $f
    set log [file join $env(DIR) $name.log]
    set t [clock milliseconds]
    set rc [catch {exec -ignorestderr sh -c "cd '$env(DIR)' && ngspice -b '$name.sp' -o '$name.log'" 2>@1} out]
    set text ""
    if {[file readable $log]} {
        set f [open $log r]
        set text [read $f]
        close $f
    }
    puts "${name}_run_s = [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]]"
    if {$rc} { return -code error "model: ngspice $name failed: $out" }
    if {[regexp -line {^.*(simulation\(s\) aborted|Error:|error on line).*$} $text line]} {
        return -code error "model: ngspice $name: $line"
    }
    modelmeas::figures $text $need
    return $text
}

# title line and body of a deck of the project
proc model::deckfile {path} {
    variable root
    set f [open [file join $root $path] r]
    set text [read $f]
    close $f
    set nl [string first \n $text]
    return [list [string range $text 0 [expr {$nl - 1}]] [string range $text [expr {$nl + 1}] end]]
}

# the extracted array's units, each named by the switch on its bottom net (P2 to the output is
# C1, SELHj is C(j+1)); the extraction holds no capacitor between a unit's own plates, since
# the kit's device model has them
proc model::units {} {
    variable env
    set f [open $env(NETLIST) r]
    set text [read $f]
    close $f
    set text [string map [list "\n+" " "] $text]
    set in 0
    set caps {}
    set mos {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+mdac_core\s} $line]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} break
        set w [regexp -all -inline {\S+} $line]
        switch -regexp -- [string tolower [lindex $w 0]] {
            {^x} {
                if {[string match -nocase *cap_mim_m3_1* [lindex $w 3]]} {
                    lappend caps $w
                } elseif {[string match -nocase *fet* [lindex $w 5]]} {
                    lappend mos [lrange $w 1 3]
                }
            }
        }
    }
    set units [dict create]
    foreach c $caps {
        lassign $c - a b
        if {$a in {XP XN}} { set top $a; set bot $b } elseif {$b in {XP XN}} { set top $b; set bot $a } else continue
        set side [expr {$top eq "XP" ? "p" : "n"}]
        set out [expr {$top eq "XP" ? "VOUTP" : "VOUTN"}]
        set unit ""
        foreach m $mos {
            lassign $m d g s
            if {$d ne $bot && $s ne $bot} continue
            set other [expr {$d eq $bot ? $s : $d}]
            if {$g eq "P2" && $other eq $out} { set unit 1 }
            if {[regexp {^SELH([123])$} $g -> j]} { set unit [expr {$j + 1}] }
        }
        if {$unit eq ""} { return -code error "model: no switch names the unit on $bot" }
        regexp {w=([0-9.eE+-]+)} $c -> wv
        regexp {l=([0-9.eE+-]+)} $c -> lv
        dict lappend units $side,$unit [list $wv $lv $top $bot]
    }
    foreach side {p n} {
        foreach u {1 2 3 4} {
            if {![dict exists $units $side,$u]} { return -code error "model: unit $u of side $side not found" }
        }
    }
    if {[dict size $units] != 8} { return -code error "model: [dict size $units] units found, 8 expected" }
    set out [dict create]
    dict for {k devs} $units {
        dict set out $k [dict create devices $devs]
    }
    return $out
}

proc model::Farads {v} {
    if {![regexp -nocase {^([0-9.eE+-]+)([afpnum]?)$} $v -> x s]} { return -code error "model: capacitance '$v'" }
    set mult [dict create "" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    return [expr {$x * [dict get $mult [string tolower $s]]}]
}

# each unit's devices at this corner, by a small-signal run
proc model::unit_caps {units} {
    set body ""
    set lets ""
    set names {}
    set i 0
    dict for {k u} $units {
        set j 0
        foreach dev [dict get $u devices] {
            lassign $dev w l
            append body "xc${i}_$j t${i}_$j 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\n"
            append body "vc${i}_$j t${i}_$j 0 dc 0 ac 1\n"
            incr j
        }
        set terms {}
        for {set m 0} {$m < $j} {incr m} { lappend terms "mag(i(vc${i}_$m))" }
        append lets "let cu$i = ([join $terms +])/(2*pi*1e6)\nprint cu$i\n"
        lappend names cu$i
        incr i
    }
    append body ".control\nac lin 1 1e6 1e6\n$lets.endc\n.end\n"
    set log [ngspice caps "model caps: the array's units at this corner" $body $names]
    set figs [modelmeas::figures $log $names]
    set out [dict create]
    set i 0
    dict for {k u} $units {
        dict set out $k [dict get $figs cu$i]
        incr i
    }
    return $out
}

# OTA on its own extraction in the amplify configuration (the ota_stab deck)
proc model::ota {} {
    lassign [deckfile benches/ota_stab.sp] title body
    set need {pm_deg ugf_mhz a_dc_db a_swing_db beta}
    set figs [modelmeas::figures [ngspice ota $title $body $need] $need]
    if {[dict get $figs pm_deg] < -900 || [dict get $figs a_swing_db] < -900 || [dict get $figs ugf_mhz] <= 0} {
        return -code error "model: the OTA deck found no bias point or loop ($figs)"
    }
    return $figs
}

# flash trip errors: the nominal circuit of the corner, then draws of the command's own seeds;
# a search that the bench fails (an undecided comparator, a trip at its range's edge) fails here
proc model::flash {seeds} {
    variable env
    lassign [deckfile benches/flash.sp] title body
    set trip_names {trip_err0_mv trip_err1_mv trip_err2_mv trip_err3_mv trip_err4_mv trip_err5_mv}
    set need [concat $trip_names trip_err_max_mv]
    set sets {}
    set headers [list ""]
    foreach s $seeds {
        set f [open $env(HEADER) r]
        set h [read $f]
        close $f
        if {![regsub -line {^\.param MC_MM_SWITCH=.*$} $h ".param MC_MM_SWITCH=1" h] ||
            ![regsub -line {^\.option seed=.*$} $h ".option seed=$s" h]} {
            return -code error "model: the corner's header has no mismatch switch or seed to set"
        }
        set path [file join $env(DIR) header_seed$s.spice]
        set f [open $path w]
        puts $f $h
        close $f
        lappend headers $path
    }
    set i 0
    foreach h $headers {
        set figs [modelmeas::figures [ngspice flash$i $title $body $need $h] $need]
        set trips [lmap k $trip_names {dict get $figs $k}]
        if {[dict get $figs trip_err_max_mv] >= 500} {
            return -code error "model: flash search failed (trip errors $trips mV)"
        }
        lappend sets $trips
        incr i
    }
    return $sets
}

# extracted core: residues, the step's share at the summing nodes, slew
proc model::core {} {
    variable env
    lassign [deckfile model/core.sp] title body
    ngspice core $title $body {}
    return [core_measure [rawfile::read [file join $env(DIR) core.raw]] $env(FS)]
}

proc model::core_measure {r fs} {
    set t [rawfile::time $r]
    foreach n {vinp vinn voutp voutn vrp vrn p1e p2e vdd xp xn} { set v($n) [rawfile::vec $r $n] }
    set half [expr {[lindex $v(vdd) 0] / 2.0}]
    set sample_times [residue::crossings $t $v(p1e) $half fall]
    set read_times [residue::crossings $t $v(p2e) $half fall]
    if {[llength $read_times] < 8} {
        return -code error "model: [llength $read_times] conversions in the core run, 8 needed"
    }
    set reads [lrange $read_times end-7 end]
    set tick [expr {1.0 / (16.0 * $fs)}]

    # residues, and the steepest 1 ns of each rise from the reset, which starts 6 ticks
    # before P2E falls
    set residues {}
    set slews {}
    foreach read $reads {
        lappend residues [expr {[residue::mean_before $t $v(voutp) $read] - [residue::mean_before $t $v(voutn) $read]}]
        set start [expr {$read - 6.0 * $tick}]
        set steepest 0.0
        for {set x $start} {$x < $start + 3.0 * $tick} {set x [expr {$x + 0.1e-9}]} {
            set early [expr {[residue::at $t $v(voutp) $x] - [residue::at $t $v(voutn) $x]}]
            set late [expr {[residue::at $t $v(voutp) [expr {$x + 1e-9}]] - [residue::at $t $v(voutn) [expr {$x + 1e-9}]]}]
            set steepest [expr {max($steepest, abs($late - $early) / 1e-9)}]
        }
        lappend slews $steepest
    }
    set zero_read [lindex $reads 0]
    set vref [expr {[residue::mean_before $t $v(vrp) $zero_read] - [residue::mean_before $t $v(vrn) $zero_read]}]

    # the zero conversion's sample and its step; the warm-up conversion before it has no step
    # and gives the top plates' own settling after P1E, which is taken out
    set samples {}
    foreach x $sample_times { if {$x < $zero_read} { lappend samples $x } }
    if {[llength $samples] < 2} { return -code error "model: no sample before the zero conversion" }
    foreach which {reference step} sample [lrange $samples end-1 end] {
        set from [expr {$sample + 0.12 * $tick}]
        set to [expr {$sample + 0.9 * $tick}]
        foreach n {vinp vinn xp xn} {
            set move($which,$n) [expr {[residue::at $t $v($n) $to] - [residue::at $t $v($n) $from]}]
        }
    }
    foreach n {vinp vinn xp xn} { set move($n) [expr {$move(step,$n) - $move(reference,$n)}] }
    if {abs($move(vinp)) < 0.01 || abs($move(vinn)) < 0.01} {
        return -code error "model: the input step of the zero conversion is missing ($move(vinp), $move(vinn))"
    }

    # each side's own share also holds the tail node's square-law move, which shifts the top
    # plates' CM, so the differential share sets C_p of both sides
    set share [expr {($move(xp) - $move(xn)) / ($move(vinp) - $move(vinn))}]
    return [dict create zero [lindex $residues 0] res [lrange $residues 1 end] vref $vref \
        share_p $share share_n $share slew [tcl::mathfunc::max {*}[lrange $slews 1 end]]]
}

# summing-node C_p from the share of the step that reaches the floating top plate
proc model::cpar {csum share} {
    if {$share <= 0.05 || $share >= 1.0} { return -code error "model: summing-node share $share" }
    return [expr {$csum * (1.0 / $share - 1.0)}]
}

proc model::vvp {mode args} {
    variable root
    set dir [pwd]
    if {[info exists ::env(SIGNOFF_DIR)]} { set dir $::env(SIGNOFF_DIR) }
    set sv [lmap f {pincas_pkg.sv mcs_stage.sv model_bench.sv} {file join $root model $f}]
    set img [file join $dir model.vvp]
    exec iverilog -g2012 -o $img {*}$sv
    set out [exec vvp -n $img +mode=$mode +dir=$dir {*}$args]
    return $out
}

# block parameters of this corner as the model's plusargs
proc model::blocks {} {
    variable env
    set units [units]
    set caps [unit_caps $units]
    set args [list +vrp=$env(VRP) +vrn=$env(VRN) +vcm=$env(VCM) +fs=$env(FS)]
    set csum(p) 0.0
    set csum(n) 0.0
    foreach k [lsort [dict keys $caps]] {
        set c [dict get $caps $k]
        lassign [split $k ,] side u
        lappend args +c$side$u=$c
        set csum($side) [expr {$csum($side) + $c}]
        puts "c${side}${u}_ff = [format %.3f [expr {$c * 1e15}]]"
    }
    lassign [lindex [dict get $units p,2 devices] 0] w l
    lappend args +w_unit=$w +l_unit=$l

    set o [ota]
    set a0 [expr {10 ** ([dict get $o a_dc_db] / 20.0)}]
    set asw [expr {10 ** ([dict get $o a_swing_db] / 20.0)}]
    set tau [expr {1.0 / (2.0 * acos(-1) * [dict get $o ugf_mhz] * 1e6)}]
    lappend args +a0=$a0 +a_swing=$asw +v_swing=0.76 +tau=$tau
    foreach k {a_dc_db a_swing_db ugf_mhz pm_deg} { puts "$k = [dict get $o $k]" }
    puts "tau_ns = [format %.3f [expr {$tau * 1e9}]]"

    set core [core]
    foreach side {p n} {
        set cp($side) [cpar $csum($side) [dict get $core share_$side]]
        lappend args +cpar_$side=$cp($side)
        puts "cpar_${side}_ff = [format %.2f [expr {$cp($side) * 1e15}]]"
    }
    lappend args +slew=[dict get $core slew]
    puts "slew_v_per_us = [format %.1f [expr {[dict get $core slew] / 1e6}]]"
    return [list $args $core]
}

proc model::trip_args {trips} {
    set out {}
    set i 0
    foreach t $trips { lappend out +trip$i=[expr {$t / 1000.0}]; incr i }
    return $out
}

proc model::budget {} {
    variable env
    setenv
    lassign [blocks] args core
    set sets [flash {101}]

    # 10,000 draws at both signal grounds, then a ramp for each set of trip errors
    set worst_dnl 0.0
    set worst_missing 0
    set worst_trip 0.0
    set i 0
    foreach trips $sets {
        foreach t $trips { set worst_trip [expr {max($worst_trip, abs($t))}] }
        set draws [expr {$i == 0 ? 10000 : 0}]
        vvp budget {*}$args {*}[trip_args $trips] +draws=$draws +per_lsb=32
        if {$i == 0} {
            foreach y {vcm vrp} { set sig($y) [modelmeas::sigma_pooled [modelmeas::read_table [file join $env(DIR) vdrop_$y.txt]] 6] }
        }
        lassign [modelmeas::dnl [modelmeas::read_table [file join $env(DIR) ramp_layout.txt]] 32] dnl missing
        set worst_dnl [expr {max($worst_dnl, $dnl)}]
        set worst_missing [expr {max($worst_missing, $missing)}]
        incr i
    }
    puts "trip_err_worst_mv = [format %.2f $worst_trip]"
    puts "sigma_vcm_mv = [format %.4f [expr {$sig(vcm) * 1e3}]]"
    puts "sigma_vrp_mv = [format %.4f [expr {$sig(vrp) * 1e3}]]"
    set ratio [modelmeas::ratio_eq $env(VRP) $env(VRN) $env(VCM)]
    puts "sigma_ratio = [format %.4f [expr {$sig(vrp) / $sig(vcm)}]]"
    puts "sigma_ratio_eq = [format %.4f $ratio]"
    puts "ratio_err_pct = [format %.3f [modelmeas::ratio_err_pct $sig(vrp) $sig(vcm) $ratio]]"
    puts "dnl_max_lsb = [format %.4f $worst_dnl]"
    puts "missing_codes = $worst_missing"
}

# each side is taken less its own conversion at zero input (code 3), which is not one of the
# seven. The ideal model (references and f_s alone) is printed beside it, to show how much the
# block parameters add.
proc model::agree {} {
    variable env
    setenv
    lassign [blocks] args core
    set need {model_zero_v}
    for {set i 0} {$i < 7} {incr i} { lappend need model_res${i}_v }
    set figs [modelmeas::figures [vvp agree {*}$args] $need]
    set ideal [modelmeas::figures [vvp agree +vrp=$env(VRP) +vrn=$env(VRN) +vcm=$env(VCM) +fs=$env(FS)] $need]
    set model [lmap i {0 1 2 3 4 5 6} {dict get $figs model_res${i}_v}]
    set ideal_model [lmap i {0 1 2 3 4 5 6} {dict get $ideal model_res${i}_v}]
    set corev [dict get $core res]
    set i 0
    foreach m $model c $corev {
        puts "res${i}_model_mv = [format %.3f [expr {($m - [dict get $figs model_zero_v]) * 1e3}]]"
        puts "res${i}_core_mv = [format %.3f [expr {($c - [dict get $core zero]) * 1e3}]]"
        incr i
    }
    puts "core_offset_mv = [format %.3f [expr {[dict get $core zero] * 1e3}]]"
    puts "err_ideal_mv = [format %.4f [expr {1e3 * [modelmeas::agreement $ideal_model $corev [dict get $ideal model_zero_v] [dict get $core zero]]}]]"
    puts "err_max_mv = [format %.4f [expr {1e3 * [modelmeas::agreement $model $corev [dict get $figs model_zero_v] [dict get $core zero]]}]]"
}

# noise estimates by .noise: the core held in its sampling phase, and the ota_stab deck's
# amplify configuration
proc model::noise {csum cpar} {
    lassign [deckfile model/noise.sp] title body
    set x [dict get [modelmeas::figures [ngspice noise_core $title $body {onoise_total}] {onoise_total}] onoise_total]
    lassign [deckfile benches/ota_stab.sp] title body
    set body [string range $body 0 [expr {[string first ".control" $body] - 1}]]
    append body ".control\nop\nnoise v(voutp, voutn) vinjp dec 20 1e3 1e11\nprint onoise_total\n.endc\n.end\n"
    set o [dict get [modelmeas::figures [ngspice noise_ota $title $body {onoise_total}] {onoise_total}] onoise_total]
    # the sampled charge of each side is (C_sum + C_p) times its top plate's noise
    return [list [expr {$x * ($csum + $cpar) / $csum}] $o]
}

proc model::sndr {} {
    variable env
    setenv
    lassign [blocks] args core
    set csum 0.0
    set cpar 0.0
    foreach a $args {
        if {[regexp {^\+cp[1-4]=(.*)$} $a -> c]} { set csum [expr {$csum + $c}] }
        if {[regexp {^\+cpar_p=(.*)$} $a -> c]} { set cpar $c }
    }
    lassign [noise $csum $cpar] nin nout
    puts "noise_in_uv = [format %.1f [expr {$nin * 1e6}]]"
    puts "noise_out_uv = [format %.1f [expr {$nout * 1e6}]]"
    set figs [modelmeas::figures [vvp sndr {*}$args +noise_in=$nin +noise_out=$nout] {sndr_cycles}]
    set codes [modelmeas::read_table [file join $env(DIR) codes.txt]]
    puts "estimate: kT/C and OTA noise from .noise runs, not from a periodic noise analysis"
    puts "sndr_db = [format %.2f [modelmeas::sndr_db $codes [dict get $figs sndr_cycles]]]"
}

# near-Nyquist full-scale sine through the model, ideal blocks unless plusargs of the model
# follow (+trip4=0.02, +a0=3000, ...)
proc model::sine {skew_ns args} {
    modelmeas::number $skew_ns "the skew"
    puts [vvp sine +skew=[expr {$skew_ns * 1e-9}] {*}$args]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set cmd [lindex $::argv 0]
    if {[catch {model::$cmd {*}[lrange $::argv 1 end]} msg]} {
        puts stderr "model $cmd: $msg"
        exit 1
    }
}

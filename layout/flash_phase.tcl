array set phase_grid {
    pitch 1.5 lane 0.75 step 0.6 strap 0.5 x_first 1.2 x_ring 0.265
}

# one finger a column, {gate {pmos w west east} {nmos w west east}} with {} for none;
# a strip's net goes on the lane beside it, halfway to the next column
proc phase_columns {} {
    return {
        {P1E   {2 VDD P1EB}     {1 VSS P1EB}}
        {P1EB  {1 VDD net1}     {0.5 VSS net1}}
        {net1  {1 VDD net2}     {0.5 VSS net2}}
        {net2  {1 VDD D4}       {0.5 VSS D4}}
        {D4    {1 VDD net3}     {0.5 VSS net3}}
        {net3  {1 VDD net4}     {0.5 VSS net4}}
        {net4  {1 VDD net5}     {0.5 VSS net5}}
        {net5  {1 VDD D8}       {0.5 VSS D8}}
        {HLDN  {1 VDD net6}     {1.5 VSS net8}}
        {D8    {1 net6 VDD}     {1.5 net8 net7}}
        {D4    {1 VDD net6}     {1.5 net7 net6}}
        {net6  {2 VDD TRK}      {2 VSS TRK}}
        {net6  {2 TRK VDD}      {}}
        {TRK   {2 VDD TRKB}     {2 VSS TRKB}}
        {TRK   {2 TRKB VDD}     {2 TRKB VSS}}
        {TRK   {2 VDD TRKB}     {}}
        {TRK   {2 TRKB VDD}     {}}
        {TRKB  {1 VDD TRKBN}    {0.5 VSS TRKBN}}
        {D4    {3 VDD net9}     {0.5 VSS net11}}
        {D8    {3 net9 net10}   {0.5 net11 VSS}}
        {TRKBN {3 net10 net11}  {0.5 VSS net11}}
        {net11 {1 VDD net12}    {0.5 VSS net12}}
        {net12 {2 VDD HLD}      {2 VSS HLD}}
        {net12 {2 HLD VDD}      {}}
        {HLD   {1 VDD HLDN}     {0.5 VSS HLDN}}
    }
}

# a generated finger: cell, diffusion span in y, contact strips and gate contact about its origin
proc phase_finger {kind w} {
    if {$kind eq "p"} {
        set cell [draw_gencell pfet_01v8 w $w l 0.15 nf 1 topc 0 botc 1 guard 0]
        set channel pmos
        set contact pdiffc
    } else {
        set cell [draw_gencell nfet_01v8 w $w l 0.15 nf 1 topc 1 botc 0 guard 0]
        set channel nmos
        set contact ndiffc
    }
    set geometry [draw_geometry $cell]
    lassign [lindex [dict get $geometry $channel] 0] - y1 - y2
    set strips [lsort -real -index 0 [dict get $geometry $contact]]
    set gate [lindex [dict get $geometry polycont] 0]
    return [list $cell $y1 $y2 $strips $gate]
}

proc phase_rail {kind} {
    return [expr {$kind eq "p" ? "VDD" : "VSS"}]
}

# channel tracks by the left-edge rule; spans {net {x1 x2}}, returns the count and net -> track
proc phase_tracks {spans gap} {
    set ends {}
    set result [dict create]
    foreach item [lsort -real -index {1 0} $spans] {
        lassign $item net span
        lassign $span x1 x2
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + $gap > $x1} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $k $x2
        }
        dict set result $net $k
    }
    return [list [llength $ends] $result]
}

proc flash_phase_cell {} {
    global phase_grid
    set columns [phase_columns]
    set count [llength $columns]

    # fingers, and the net each strip puts on its lane
    set finger [dict create]
    set lanes [dict create]
    set w_max [dict create p 0 n 0]
    for {set i 0} {$i < $count} {incr i} {
        set x($i) [expr {$phase_grid(x_first) + $i * $phase_grid(pitch)}]
        set x_lane($i) [expr {$x($i) + $phase_grid(lane)}]
        foreach kind {p n} spec [lrange [lindex $columns $i] 1 2] {
            if {$spec eq ""} continue
            lassign $spec w west east
            dict set finger $i $kind [concat [phase_finger $kind $w] [list $west $east]]
            dict set w_max $kind [expr {max([dict get $w_max $kind], $w)}]
            foreach net [list $west $east] lane [list [expr {$i - 1}] $i] {
                if {$net eq [phase_rail $kind]} continue
                if {[dict exists $lanes $lane $kind] && [dict get $lanes $lane $kind] ne $net} {
                    error "flash_phase: two nets on lane $lane"
                }
                dict set lanes $lane $kind $net
            }
        }
    }
    set x_east [expr {$x_lane([expr {$count - 1}]) + 0.65}]
    set width [expr {$x_east + $phase_grid(x_ring)}]

    # pins in the channel: gates, ports at the edges, and a riser on each lane whose net goes on
    set pins [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend pins [lindex $columns $i 0] $x($i)
    }
    dict lappend pins P1E 0
    foreach name {P1EB TRK TRKB HLD} {
        dict lappend pins $name $width
    }
    set places [dict create]
    dict for {lane rows} $lanes {
        dict for {kind net} $rows {
            dict set places $net $lane 1
        }
    }
    set risers {}
    dict for {lane rows} $lanes {
        set up {}
        dict for {kind net} $rows {
            if {[dict exists $pins $net] || [dict size [dict get $places $net]] > 1} {
                lappend risers [list $lane $kind]
                lappend up $net
                if {$x_lane($lane) ni [dict get $pins $net]} {
                    dict lappend pins $net $x_lane($lane)
                }
            }
        }
        if {[llength [lsort -unique $up]] > 1} {
            error "flash_phase: two risers on lane $lane"
        }
    }
    set spans {}
    dict for {net xs} $pins {
        if {[llength $xs] > 1} {
            lappend spans [list $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]]
        }
    }
    lassign [phase_tracks $spans 0.7] n_tracks track_of

    # heights from the vss strap up; the channel grows with the number of tracks, which
    # must all lie between the gate contacts
    set y_vss [expr {$phase_grid(strap) - 0.145}]
    set y_ntop [expr {$y_vss + 0.535 + [dict get $w_max n]}]
    set y_ptap [expr {$y_ntop + 0.775}]
    set gap [expr {max(0.95, ($n_tracks - 1) * $phase_grid(step) - 0.88)}]
    set y_ntap [expr {$y_ptap + $gap}]
    set y_pbot [expr {$y_ntap + 0.775}]
    set y_vdd [expr {$y_pbot + [dict get $w_max p] + 0.535}]
    set height [expr {$y_vdd + $phase_grid(strap) - 0.145}]
    set y_low [expr {$y_ntop + 0.335}]
    set y_high [expr {$y_pbot - 0.335}]
    set step [expr {$n_tracks > 1 ? ($y_high - $y_low) / ($n_tracks - 1) : 0}]

    draw_cell flash_phase

    # fingers, sources to their rails, other strips out to their lanes
    set stub [dict create]
    dict for {i kinds} $finger {
        dict for {kind f} $kinds {
            lassign $f cell y1 y2 strips gate west east
            set yo [expr {$kind eq "p" ? $y_pbot - $y1 : $y_ntop - $y2}]
            draw_place $cell [string toupper $kind]$i $x($i) $yo
            foreach strip $strips net [list $west $east] lane [list [expr {$i - 1}] $i] {
                lassign [lindex [draw_move [list $strip] $x($i) $yo] 0] sx1 sy1 sx2 sy2
                set mx1 [expr {$sx1 - 0.03}]
                set mx2 [expr {$sx2 + 0.03}]
                if {$net eq [phase_rail $kind]} {
                    if {$kind eq "p"} {
                        draw_paint metal1 $mx1 $sy2 $mx2 $y_vdd
                    } else {
                        draw_paint metal1 $mx1 $y_vss $mx2 $sy1
                    }
                    continue
                }
                set ys [expr {($sy1 + $sy2) / 2.0}]
                draw_paint metal1 [expr {min($mx1, $x_lane($lane) - 0.145)}] [expr {$ys - 0.15}] \
                    [expr {max($mx2, $x_lane($lane) + 0.145)}] [expr {$ys + 0.15}]
                dict set stub $lane $kind $ys
            }
            lassign [lindex [draw_move [list $gate] $x($i) $yo] 0] - gy1 - gy2
            set y_gate($i,$kind) [expr {$kind eq "p" ? $gy1 - 0.03 : $gy2 + 0.03}]
        }
    }

    # risers into the channel
    set y_bottom [expr {$y_low - 0.16}]
    set y_top [expr {$y_high + 0.16}]
    foreach riser $risers {
        lassign $riser lane kind
        set ys [dict get $stub $lane $kind]
        if {$kind eq "p"} {
            draw_vline metal1 $x_lane($lane) [expr {min($y_bottom, $ys - 0.15)}] [expr {$ys + 0.15}] 0.29
        } else {
            draw_vline metal1 $x_lane($lane) [expr {$ys - 0.15}] [expr {max($y_top, $ys + 0.15)}] 0.29
        }
    }

    # gates across the channel
    for {set i 0} {$i < $count} {incr i} {
        set y1 [expr {[info exists y_gate($i,n)] ? $y_gate($i,n) : $y_bottom}]
        set y2 [expr {[info exists y_gate($i,p)] ? $y_gate($i,p) : $y_top}]
        draw_vline metal1 $x($i) $y1 $y2 0.29
    }

    # channel tracks, a via on every pin
    set y_track [dict create]
    dict for {net k} $track_of {
        set y [expr {$y_low + $k * $step}]
        dict set y_track $net $y
        set xs [dict get $pins $net]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        draw_hline metal2 $y [expr {$x1 > 0 ? $x1 - 0.2 : 0}] [expr {$x2 < $width ? $x2 + 0.2 : $width}] 0.3
        foreach xp $xs {
            if {$xp > 0 && $xp < $width} {
                draw_via via1 $xp $y
            }
        }
    }

    # rings, metal1 on the outer sides only so that the channel crosses on metal1
    draw_ring p $phase_grid(x_ring) $y_vss $x_east $y_ptap {s e w}
    draw_ring n $phase_grid(x_ring) $y_ntap $x_east $y_vdd {n e w}
    draw_paint metal1 0 0 $width [expr {$y_vss + 0.145}]
    draw_paint metal1 0 [expr {$y_vdd - 0.145}] $width $height

    # ports
    set ports [dict create]
    set y [dict get $y_track P1E]
    dict set ports P1E [list metal2 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]]
    foreach name {P1EB TRK TRKB HLD} {
        set y [dict get $y_track $name]
        dict set ports $name [list metal2 [expr {$width - 0.5}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]]
    }
    dict set ports VDD [list metal1 [expr {$width - 1.0}] [expr {$y_vdd - 0.145}] $width $height]
    dict set ports VSS [list metal1 [expr {$width - 1.0}] 0 $width [expr {$y_vss + 0.145}]]
    return [draw_ports $ports {P1E P1EB TRK TRKB HLD VDD VSS} $width $height]
}

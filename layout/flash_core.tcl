set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here strongarm.tcl]
source [file join $here ladder.tcl]
source [file join $here flash_phase.tcl]

crashbackups stop
drc off

# floorplan: six comparators in a row at twice the ladder's pitch, each under its own tap; the
# phase generator west of the row at the P1E input, the ladder north over the tap bus
array set flash {
    pitch 12.0 x_row 45.0 y_phase 27.3 track_pitch 1.0 track_w 0.4 bus_gap 1.0 east_vss 200.0
}

proc flash_rect {pins name dx dy} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc flash_centre {pins name dx dy} {
    lassign [flash_rect $pins $name $dx $dy] - x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# a label on paint of the top cell over a subcell's pin
proc flash_label {pins pin dx dy name {index ""}} {
    draw_label $name {*}[flash_rect $pins $pin $dx $dy] $index
}

# comparator k samples the tap of its own threshold on REFP and the mirrored tap on REFN
proc flash_taps {} {
    return {
        0 {T3 T13} 1 {T5 T11} 2 {T7 T9} 3 {T9 T7} 4 {T11 T5} 5 {T13 T3}
    }
}

set comparator [strongarm_cell]
set ladder [ladder_cell $flash(pitch)]
set phase [flash_phase_cell]

draw_cell flash_core

# cells
set width_c [dict get $comparator width]
set height_c [dict get $comparator height]
set x_row $flash(x_row)
set x_ladder [expr {$x_row + $width_c / 2.0 - [lindex [flash_centre $ladder T3 0 0] 0]}]
set y_ladder [expr {$height_c + $flash(bus_gap) + 6 * $flash(track_pitch) + $flash(bus_gap)}]
for {set k 0} {$k < 6} {incr k} {
    draw_place strongarm xc$k [expr {$x_row + $k * $width_c}] 0
}
draw_place ladder xl $x_ladder $y_ladder
draw_place flash_phase xp 0 $flash(y_phase)
set x_east [expr {$x_row + 6 * $width_c}]

# tap bus: one metal4 track a tap, metal2 drops from the ladder, metal3 drops onto each
# comparator's reference pins
set y_track0 [expr {$height_c + $flash(bus_gap) + $flash(track_pitch) / 2.0}]
set track 0
foreach tap {T3 T5 T7 T9 T11 T13} {
    set y_t [expr {$y_track0 + $track * $flash(track_pitch)}]
    set xs {}
    lassign [flash_centre $ladder $tap $x_ladder $y_ladder] x_tap y_tap
    draw_vline metal2 $x_tap $y_t [expr {$y_tap + 0.25}] 0.3
    draw_stack $x_tap $y_t 2 4
    lappend xs $x_tap
    dict for {k refs} [flash_taps] {
        foreach ref {REFP REFN} t $refs {
            if {$t ne $tap} continue
            lassign [flash_rect $comparator $ref [expr {$x_row + $k * $width_c}] 0] - x1 y1 x2 y2
            set x_pin [expr {($x1 + $x2) / 2.0}]
            draw_paint metal3 $x1 $y1 $x2 $y_t
            draw_via via3 $x_pin $y_t
            lappend xs $x_pin
        }
    }
    set xs [lsort -real $xs]
    draw_hline metal4 $y_t [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $flash(track_w)
    incr track
}

# phases: from the generator's east edge up to the row's straps, one metal3 column each
set x_col [expr {[dict get $phase width] + 1.0}]
foreach net {P1EB HLD TRKB TRK} {
    lassign [flash_centre $phase $net 0 $flash(y_phase)] - y_out
    lassign [flash_centre $comparator $net $x_row 0] - y_strap
    draw_hline metal2 $y_out [expr {[dict get $phase width] - 0.2}] [expr {$x_col + 0.2}] 0.3
    draw_via via2 $x_col $y_out
    draw_vline metal3 $x_col $y_out $y_strap 0.3
    draw_via via2 $x_col $y_strap
    draw_hline metal2 $y_strap [expr {$x_col - 0.2}] [expr {$x_row + 0.2}] 0.32
    set x_col [expr {$x_col + 1.0}]
}

# latch from the west edge along the row
lassign [flash_centre $comparator LATCH $x_row 0] - y_latch
draw_hline metal2 $y_latch 0 [expr {$x_row + 0.2}] 0.32

# supplies: the generator's vdd strap at the row's height, its vss down to the row's rail, the
# ladder's ring down to the rail east of the row
lassign [flash_rect $comparator VDD $x_row 0] - - y1 - y2
draw_paint metal1 [expr {[dict get $phase width] - 0.2}] $y1 [expr {$x_row + 0.2}] $y2
lassign [flash_rect $comparator VSS $x_row 0] - - v1 - v2
set x_vss [expr {[dict get $phase width] - 0.6}]
draw_paint metal1 [expr {$x_vss - 0.25}] $v1 [expr {$x_vss + 0.25}] [expr {$flash(y_phase) + 0.3}]
draw_paint metal1 [expr {$x_vss - 0.25}] $v1 [expr {$x_row + 0.2}] $v2
draw_paint metal1 [expr {$x_east - 0.2}] $v1 [expr {$flash(east_vss) + 0.25}] $v2
draw_paint metal1 [expr {$flash(east_vss) - 0.25}] $v1 [expr {$flash(east_vss) + 0.25}] [expr {$y_ladder + 0.5}]

# ports, in the order of the schematic
set index 1
for {set k 0} {$k < 6} {incr k} {
    set dx [expr {$x_row + $k * $width_c}]
    flash_label $comparator INP $dx 0 VINP$k $index
    incr index
    flash_label $comparator INN $dx 0 VINN$k [expr {$index}]
    incr index
}
flash_label $ladder VRP $x_ladder $y_ladder VRP $index
incr index
flash_label $ladder VRN $x_ladder $y_ladder VRN $index
incr index
flash_label $phase P1E 0 $flash(y_phase) P1E $index
incr index
draw_label LATCH metal2 0 [expr {$y_latch - 0.16}] 0.5 [expr {$y_latch + 0.16}] $index
incr index
for {set k 0} {$k < 6} {incr k} {
    flash_label $comparator Q [expr {$x_row + $k * $width_c}] 0 CMP$k $index
    incr index
}
draw_label VDD metal1 $x_row $y1 [expr {$x_row + 0.5}] $y2 $index
incr index
draw_label VSS metal1 $x_row $v1 [expr {$x_row + 0.5}] $v2 $index

# nets the benches read
for {set k 0} {$k < 6} {incr k} {
    set dx [expr {$x_row + $k * $width_c}]
    foreach pin {QB OUTL OUTR GL GR} name [list CMPB$k OUTL$k OUTR$k GL$k GR$k] {
        flash_label $comparator $pin $dx 0 $name
    }
}
lassign [flash_rect $comparator HLD $x_row 0] - - h1 - h2
draw_label HLD metal2 $x_row $h1 [expr {$x_row + 0.5}] $h2
draw_done

load flash_core
cellname delete (UNNAMED)

# wait a second before writing: magic marks cells made in the current second as out of date
after 1000
writeall force
quit -noprompt

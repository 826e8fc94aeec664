# drawing procedures shared by the flash's cells; coordinates in um on magic's 5 nm grid
snap internal

proc draw_internal {v} {
    return [expr {int(round($v * 200.0))}]
}

# centres on a 10 nm grid, so both edges of a minimum cut land on the 5 nm grid
proc draw_grid {v} {
    return [expr {round($v * 100.0) / 100.0}]
}

proc draw_box {x1 y1 x2 y2} {
    box values [draw_internal [expr {min($x1, $x2)}]] [draw_internal [expr {min($y1, $y2)}]] \
        [draw_internal [expr {max($x1, $x2)}]] [draw_internal [expr {max($y1, $y2)}]]
}

proc draw_paint {layer x1 y1 x2 y2} {
    draw_box $x1 $y1 $x2 $y2
    paint $layer
}

# line of width w from one point to another, horizontal or vertical
proc draw_hline {layer y x1 x2 w} {
    draw_paint $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc draw_vline {layer x y1 y2 w} {
    draw_paint $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# a label on paint of the cell itself; a port when an index is given
proc draw_label {name layer x1 y1 x2 y2 {index ""}} {
    draw_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# one cut with its landing pads, centred on x y
proc draw_via {kind x y} {
    set x [draw_grid $x]
    set y [draw_grid $y]
    switch $kind {
        mcon { set c 0.17; set lower locali; set upper metal1; set pl 0.08; set pu 0.06 }
        via1 { set c 0.26; set lower metal1; set upper metal2; set pl 0.03; set pu 0.03 }
        via2 { set c 0.28; set lower metal2; set upper metal3; set pl 0.045; set pu 0.11 }
        via3 { set c 0.32; set lower metal3; set upper metal4; set pl 0.09; set pu 0.03 }
        via4 { set c 1.18; set lower metal4; set upper metal5; set pl 0.03; set pu 0.12 }
    }
    set h [expr {$c / 2.0}]
    draw_paint $lower [expr {$x - $h - $pl}] [expr {$y - $h - $pl}] [expr {$x + $h + $pl}] [expr {$y + $h + $pl}]
    draw_paint $upper [expr {$x - $h - $pu}] [expr {$y - $h - $pu}] [expr {$x + $h + $pu}] [expr {$y + $h + $pu}]
    draw_paint $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a contact area of any size (magic arrays the cuts), with its landing pads
proc draw_via_area {kind x1 y1 x2 y2} {
    switch $kind {
        mcon { set lower locali; set upper metal1; set pl 0.0; set pu 0.03 }
        via1 { set lower metal1; set upper metal2; set pl 0.03; set pu 0.03 }
        via2 { set lower metal2; set upper metal3; set pl 0.045; set pu 0.11 }
        via3 { set lower metal3; set upper metal4; set pl 0.09; set pu 0.03 }
        via4 { set lower metal4; set upper metal5; set pl 0.03; set pu 0.12 }
    }
    draw_paint $lower [expr {$x1 - $pl}] [expr {$y1 - $pl}] [expr {$x2 + $pl}] [expr {$y2 + $pl}]
    draw_paint $upper [expr {$x1 - $pu}] [expr {$y1 - $pu}] [expr {$x2 + $pu}] [expr {$y2 + $pu}]
    draw_paint $kind $x1 $y1 $x2 $y2
}

# cuts from metal index "from" up to "to" (0 is locali), centred on x y
proc draw_stack {x y from to} {
    set kinds {mcon via1 via2 via3 via4}
    for {set i $from} {$i < $to} {incr i} {
        draw_via [lindex $kinds $i] $x $y
    }
}

# kit device generators, one cell for each set of parameters
proc draw_gencell {device args} {
    global draw_cells
    set key [concat $device $args]
    if {![info exists draw_cells($key)]} {
        set draw_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return $draw_cells($key)
}

# paint of a generated cell, read back from its saved view, in um about the cell origin
proc draw_geometry {cell} {
    global draw_geom
    if {[info exists draw_geom($cell)]} {
        return $draw_geom($cell)
    }
    writeall force $cell
    set f [open $cell.mag]
    set scale 0.01
    set layer {}
    set geometry [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend geometry $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]
        }
    }
    close $f
    set draw_geom($cell) $geometry
    return $geometry
}

proc draw_move {rects dx dy} {
    return [lmap r $rects {lassign $r x1 y1 x2 y2; list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
        [expr {$x2 + $dx}] [expr {$y2 + $dy}]}]
}

# bounding box of some layers of a geometry, or of all its drawn layers
proc draw_extent {geometry {layers ""}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    if {$layers eq ""} { set layers [lsearch -all -inline -not [dict keys $geometry] checkpaint] }
    foreach layer $layers {
        if {![dict exists $geometry $layer]} continue
        foreach r [dict get $geometry $layer] {
            set x1 [expr {min($x1, [lindex $r 0])}]
            set y1 [expr {min($y1, [lindex $r 1])}]
            set x2 [expr {max($x2, [lindex $r 2])}]
            set y2 [expr {max($y2, [lindex $r 3])}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# place a cell with its origin at x y; orient as getcell takes it (0, 90, 180, 270, h, v ...)
proc draw_place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [draw_internal $x] [draw_internal $y]
    identify $name
}

# a generated mosfet with its origin at x y; returns its source/drain strips (west to east)
# and gate contacts, as li contact rectangles: a strip lies within the channel's height
proc draw_mos {name device x y args} {
    set cell [draw_gencell $device {*}$args]
    draw_place $cell $name $x $y
    set geometry [draw_geometry $cell]
    lassign [draw_extent $geometry {nmos pmos nmoslvt pmoslvt}] - c1 - c2
    set strips {}
    set gates {}
    foreach r [dict get $geometry viali] {
        lassign $r x1 y1 x2 y2
        set rect [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
        if {$y1 >= $c1 - 0.01 && $y2 <= $c2 + 0.01} {
            lappend strips $rect
        } else {
            lappend gates $rect
        }
    }
    return [list [lsort -real -index 0 $strips] [lsort -real -index 0 $gates]]
}

# label the ports in the given order and end the cell; returns the ports rounded to 1 nm, with
# the cell's width and height
proc draw_ports {ports names width height} {
    set index 1
    foreach name $names {
        draw_label $name {*}[dict get $ports $name] $index
        incr index
    }
    draw_done
    set out [dict map {name rect} $ports {
        lassign $rect layer
        concat $layer [lmap v [lrange $rect 1 end] {expr {round($v * 1000.0) / 1000.0}}]
    }]
    dict set out width [expr {round($width * 1000.0) / 1000.0}]
    dict set out height [expr {round($height * 1000.0) / 1000.0}]
    return $out
}

proc draw_mid {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# tap line: diffusion on the rectangle, contacts and metal1 along its length
proc draw_tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    draw_paint $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]]
        set li [list [expr {$x1 + 0.04}] [expr {$c - 0.085}] [expr {$x2 - 0.04}] [expr {$c + 0.085}]]
        set m1 [list [expr {$x1 + 0.06}] [expr {$c - 0.145}] [expr {$x2 - 0.06}] [expr {$c + 0.145}]]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]]
        set li [list [expr {$c - 0.085}] [expr {$y1 + 0.04}] [expr {$c + 0.085}] [expr {$y2 - 0.04}]]
        set m1 [list [expr {$c - 0.145}] [expr {$y1 + 0.06}] [expr {$c + 0.145}] [expr {$y2 - 0.06}]]
    }
    draw_paint locali {*}$li
    draw_paint $contact {*}$cut
    draw_paint mcon {*}$cut
    draw_paint metal1 {*}$m1
}

# tap ring of kind p or n (with its well) on the centre lines of the rectangle; metal1 on the
# sides listed in metal (n s e w), li alone elsewhere so that metal1 can cross
proc draw_ring {kind x1 y1 x2 y2 {metal {n s e w}}} {
    if {$kind eq "n"} {
        set e [expr {0.085 + 0.18}]
        draw_paint nwell [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    }
    draw_ring_side $kind h $y1 $x1 $x2 [expr {"s" in $metal}]
    draw_ring_side $kind h $y2 $x1 $x2 [expr {"n" in $metal}]
    draw_ring_side $kind v $x1 $y1 $y2 [expr {"w" in $metal}]
    draw_ring_side $kind v $x2 $y1 $y2 [expr {"e" in $metal}]
}

proc draw_ring_side {kind dir c a b metal} {
    set h 0.085
    set m 0.145
    set e 0.34
    if {$dir eq "h"} {
        set r [list [expr {$a - $h}] [expr {$c - $h}] [expr {$b + $h}] [expr {$c + $h}]]
        set inner [list [expr {$a + $e}] [expr {$c - $h}] [expr {$b - $e}] [expr {$c + $h}]]
        set rail [list [expr {$a - $m}] [expr {$c - $m}] [expr {$b + $m}] [expr {$c + $m}]]
    } else {
        set r [list [expr {$c - $h}] [expr {$a - $h}] [expr {$c + $h}] [expr {$b + $h}]]
        set inner [list [expr {$c - $h}] [expr {$a + $e}] [expr {$c + $h}] [expr {$b - $e}]]
        set rail [list [expr {$c - $m}] [expr {$a - $m}] [expr {$c + $m}] [expr {$b + $m}]]
    }
    draw_paint ${kind}subdiff {*}$r
    draw_paint locali {*}$r
    draw_paint ${kind}subdiffcont {*}$inner
    if {$metal} {
        draw_paint metal1 {*}$rail
        draw_paint mcon {*}$inner
    }
}

# start a new cell for drawing, and end it
proc draw_cell {cell} {
    cellname create $cell
    pushstack $cell
}

proc draw_done {} {
    popstack
}

# coordinates in um, on magic's internal grid of 5 nm
snap internal

proc front_internal {v} {
    return [expr {int(round($v * 200.0))}]
}

proc front_box {x1 y1 x2 y2} {
    box values [front_internal [expr {min($x1, $x2)}]] [front_internal [expr {min($y1, $y2)}]] \
        [front_internal [expr {max($x1, $x2)}]] [front_internal [expr {max($y1, $y2)}]]
}

proc front_paint {layer x1 y1 x2 y2} {
    front_box $x1 $y1 $x2 $y2
    paint $layer
}

proc front_port {name index layer x1 y1 x2 y2} {
    front_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# one cut with its landing pads, centred on x y
proc front_via {kind x y} {
    switch $kind {
        mcon { set c 0.17; set lower locali; set upper metal1; set pl 0.08; set pu 0.06 }
        via1 { set c 0.26; set lower metal1; set upper metal2; set pl 0.03; set pu 0.03 }
        via2 { set c 0.28; set lower metal2; set upper metal3; set pl 0.045; set pu 0.11 }
        via3 { set c 0.32; set lower metal3; set upper metal4; set pl 0.09; set pu 0.03 }
        via4 { set c 1.18; set lower metal4; set upper metal5; set pl 0.03; set pu 0.12 }
    }
    set h [expr {$c / 2.0}]
    front_paint $lower [expr {$x - $h - $pl}] [expr {$y - $h - $pl}] [expr {$x + $h + $pl}] [expr {$y + $h + $pl}]
    front_paint $upper [expr {$x - $h - $pu}] [expr {$y - $h - $pu}] [expr {$x + $h + $pu}] [expr {$y + $h + $pu}]
    front_paint $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# kit device generators, one cell for each set of parameters
proc front_gencell {device args} {
    global front_cells
    set key [concat $device $args]
    if {![info exists front_cells($key)]} {
        set front_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return $front_cells($key)
}

# paint of a generated cell, read back from its saved view, in um about the cell origin
proc front_geometry {cell} {
    global front_geom
    if {[info exists front_geom($cell)]} {
        return $front_geom($cell)
    }
    writeall force $cell
    set f [open $cell.mag]
    set layer {}
    set geometry [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend geometry $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $f
    set front_geom($cell) $geometry
    return $geometry
}

# place a cell with its origin at x y
proc front_place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [front_internal $x] [front_internal $y]
    identify $name
}

# a generated mosfet at x y; returns its source/drain strips (west to east) and gate contacts
proc front_mos {name device x y args} {
    set cell [front_gencell $device {*}$args]
    front_place $cell $name $x $y
    set geometry [front_geometry $cell]
    set strips {}
    set gates {}
    foreach r [dict get $geometry viali] {
        lassign $r x1 y1 x2 y2
        set rect [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
        if {$y2 - $y1 > 0.5} {
            lappend strips $rect
        } else {
            lappend gates $rect
        }
    }
    return [list [lsort -real -index 0 $strips] [lsort -real -index 0 $gates]]
}

proc front_mid {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# transmission gate with its own inverter, the inverter below the main devices, so that only
# the b strap faces the array (+y). The nmos is wn wide, the pmos 2 wn in two fingers. Names
# are the labels of a, b and en.
proc front_tg {cell wn names} {
    lassign $names name_a name_b name_en
    cellname create $cell
    pushstack $cell
    set h [expr {$wn / 2.0}]
    set xp 2.85
    set xpi [expr {$xp + 0.42}]
    set yi [expr {-($h + 4.2)}]

    lassign [front_mos mn nfet_01v8_lvt 0 0 w $wn l 0.15 nf 1 topc 0 botc 1] mn_s mn_g
    lassign [front_mos mp pfet_01v8_lvt $xp 0 w $wn l 0.35 nf 2 topc 0 botc 1] mp_s mp_g
    lassign [front_mos mni nfet_01v8 0 $yi w 1 l 0.15 nf 1 topc 1 botc 0] ni_s ni_g
    lassign [front_mos mpi pfet_01v8 $xpi $yi w 2 l 0.15 nf 1 topc 1 botc 0] pi_s pi_g
    set top [expr {$h + 0.92}]
    set bottom [expr {$yi - 1.92}]
    set left -1.4
    set right [expr {$xp + 1.85}]

    # b strap toward the array, a strap below it
    set yb [expr {$h - 0.3}]
    set ya [expr {-$h + 0.8}]
    front_paint metal2 [expr {$left + 0.2}] [expr {$yb - 0.2}] [expr {$right - 0.2}] [expr {$yb + 0.2}]
    front_paint metal2 [expr {$left + 0.2}] [expr {$ya - 0.2}] [expr {$right - 0.2}] [expr {$ya + 0.2}]
    foreach s [list [lindex $mn_s 1] [lindex $mp_s 0] [lindex $mp_s 2]] {
        front_via via1 [lindex [front_mid $s] 0] $yb
    }
    foreach s [list [lindex $mn_s 0] [lindex $mp_s 1]] {
        front_via via1 [lindex [front_mid $s] 0] $ya
    }

    # pmos gates from the inverter output
    lassign [lindex $mp_g 0] gx1 gy1
    lassign [lindex $mp_g 1] - - gx2 gy2
    front_paint metal1 [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
    set x_enb [lindex [front_mid [lindex $pi_s 0]] 0]
    set x_nl [lindex [front_mid [lindex $ni_s 0]] 0]
    set y_gate [lindex [front_mid [lindex $mp_g 0]] 1]
    lassign [lindex $ni_s 0] - ny1 - ny2
    lassign [lindex $pi_s 0] - py1 - py2
    set y_enb [expr {(max($ny1, $py1) + min($ny2, $py2)) / 2.0}]
    front_via via1 $x_nl $y_enb
    front_via via1 $x_enb $y_enb
    front_via via1 $x_enb $y_gate
    front_paint metal2 [expr {$x_nl - 0.15}] [expr {$y_enb - 0.15}] [expr {$x_enb + 0.15}] [expr {$y_enb + 0.15}]
    front_paint metal2 [expr {$x_enb - 0.15}] [expr {$y_enb - 0.15}] [expr {$x_enb + 0.15}] [expr {$y_gate + 0.15}]

    # en: nmos gate down to the inverter gates
    lassign [lindex $mn_g 0] nx1 - nx2 ny2
    lassign [lindex $pi_g 0] px1 py1 px2 py2
    front_paint metal1 [expr {$nx1 - 0.06}] [expr {$py1 - 0.03}] [expr {$nx2 + 0.06}] [expr {$ny2 + 0.03}]
    front_paint metal1 [expr {$nx1 - 0.06}] [expr {$py1 - 0.03}] [expr {$px2 + 0.06}] [expr {$py2 + 0.03}]
    lassign [lindex $ni_g 0] - iy1
    front_paint metal1 [expr {$nx1 - 0.06}] [expr {$iy1 - 0.03}] [expr {$nx2 + 0.06}] [expr {$py2 + 0.03}]
    set y_en [expr {($py1 + $py2) / 2.0}]
    front_via via1 1.5 $y_en
    front_via via2 1.5 $y_en
    front_paint metal3 1.25 [expr {$y_en - 0.25}] 1.75 [expr {$y_en + 0.25}]

    # supplies on the guard rings: vss on the west side, vdd on the east side
    front_paint metal1 -0.905 $bottom -0.675 $top
    front_paint mcon -0.875 [expr {-$h - 0.715}] -0.705 [expr {$h + 0.715}]
    front_paint mcon -0.875 [expr {$yi - 1.215}] -0.705 [expr {$yi + 1.215}]
    set xv1 [expr {$xp + 1.125}]
    set xv2 [expr {$xp + 1.295}]
    front_paint metal1 [expr {$xv1 - 0.03}] $bottom [expr {$xv2 + 0.03}] $top
    front_paint mcon $xv1 [expr {-$h - 0.74}] $xv2 [expr {$h + 0.74}]
    front_paint mcon $xv1 [expr {$yi - 1.74}] $xv2 [expr {$yi + 1.74}]

    # inverter sources along the bottom of their rings
    lassign [lindex $ni_s 1] sx1 sy1 sx2
    front_paint metal1 [expr {$sx1 - 0.03}] [expr {$yi - 1.245}] [expr {$sx2 + 0.03}] $sy1
    front_paint metal1 -0.905 [expr {$yi - 1.245}] [expr {$sx2 + 0.03}] [expr {$yi - 1.015}]
    front_paint mcon -0.705 [expr {$yi - 1.215}] [expr {$sx2 - 0.04}] [expr {$yi - 1.045}]
    lassign [lindex $pi_s 1] sx1 sy1 sx2
    front_paint metal1 [expr {$sx1 - 0.03}] [expr {$yi - 1.77}] [expr {$sx2 + 0.03}] $sy1
    front_paint metal1 [expr {$sx1 - 0.03}] [expr {$yi - 1.77}] [expr {$xv2 + 0.03}] [expr {$yi - 1.54}]
    front_paint mcon [expr {$sx1 + 0.04}] [expr {$yi - 1.74}] $xv1 [expr {$yi - 1.57}]

    # labels for the module alone
    front_port $name_a 1 metal2 0 [expr {$ya - 0.1}] 0.3 [expr {$ya + 0.1}]
    front_port $name_b 2 metal2 0 [expr {$yb - 0.1}] 0.3 [expr {$yb + 0.1}]
    front_port $name_en 3 metal1 0.5 [expr {$y_en - 0.1}] 0.7 [expr {$y_en + 0.1}]
    front_port VDD 4 metal1 $xv1 [expr {$bottom + 0.2}] $xv2 [expr {$bottom + 0.4}]
    front_port VSS 5 metal1 -0.87 [expr {$bottom + 0.2}] -0.71 [expr {$bottom + 0.4}]
    popstack
    return [list $left $bottom $right $top $ya $yb $y_en $yi]
}

# floorplan: a 1 x 8 core in a ring of dummies at the origin, the p-side switches in a bank to
# the south, the n-side ones in a mirrored bank to the north, bus to the west, the ota to the east
array set front {
    pitch_x 13.0 pitch_y 10.1 bank_y 20.5 entry -1.0 bar 16.0
    row_a -2.0 row_b -22.0 east 65.0 west -86.6
}

# heights of the rails in a bank, below its edge toward the array
array set front_rail {
    VCM -5.0 VINP -10.5 VINN -10.5 VRP -24.5 VRN -26.0
    P1 -16.6 P2 -17.6 SELM1 -18.6 SELM2 -19.6 SELM3 -20.6 P1E -21.6 RST -22.6
    SELH1 -31.6 SELH2 -32.6 SELH3 -33.6 SELL1 -34.6 SELL2 -35.6 SELL3 -36.6
    far -38.0
}

proc front_column {k} {
    global front
    return [expr {($k - 4.5) * $front(pitch_x)}]
}

proc front_slot {col} {
    return [front_column [expr {$col + 1}]]
}

# core row, west to east; each p unit and the n unit of the same index sit point-symmetric
# about the centre, and p units are drawn as is, n units turned 180 deg
proc front_core {} {
    return {P3 N4 N2 P1 N1 P2 P4 N3}
}

proc front_orient {k} {
    if {$k == 0} {
        return 180
    }
    if {$k == 9} {
        return 0
    }
    return [expr {[string index [lindex [front_core] [expr {$k - 1}]] 0] eq "P" ? 0 : 180}]
}

# the unit array; every unit sees the same surroundings: its own summing-node strip over its
# plate, shields in the column gaps, dummies on every side
proc front_array {} {
    global front
    set cap [front_gencell cap_mim_m3_1 w 8.5 l 8.5 nx 1 ny 1]
    set units {}
    for {set m 0} {$m < 3} {incr m} {
        for {set k 0} {$k < 10} {incr k} {
            set x [front_column $k]
            set y [expr {($m - 1) * $front(pitch_y)}]
            set orient [front_orient $k]
            if {$m == 1 && $k > 0 && $k < 9} {
                set name [lindex [front_core] [expr {$k - 1}]]
                front_place $cap c[string tolower $name] $x $y $orient
                lappend units [list $name $x $orient]
            } else {
                front_place $cap cd${k}_$m $x $y $orient
            }
        }
    }

    # dummies shorted under vss metal4, shields in every column gap of the core row
    set xa [expr {[front_column 9] + 5.18}]
    set y_in [expr {$front(pitch_y) - 4.05}]
    set y_out [expr {$front(pitch_y) + 4.45}]
    front_paint metal4 -$xa $y_in $xa $y_out
    front_paint metal4 -$xa -$y_in $xa -$y_out
    foreach k {0 9} {
        set x [front_column $k]
        front_paint metal4 [expr {$x - 5.18}] -$y_in [expr {$x + 5.18}] $y_in
    }
    for {set k 0} {$k < 9} {incr k} {
        set x [expr {[front_column $k] + $front(pitch_x) / 2.0}]
        front_paint metal4 [expr {$x - 0.3}] -$y_in [expr {$x + 0.3}] $y_in
    }

    # top plates: p strips north to the xp bar, n strips south to the xn bar, each on the
    # half of its unit away from the bottom-plate contact; the via4 sits just off the mim
    # contact, which magic does not let a via stack on
    set yb $front(bar)
    set x_west 1e9
    foreach u $units {
        lassign $u name x orient
        set s [expr {$orient == 0 ? 1 : -1}]
        set xs [expr {$x - $s * 2.73}]
        front_paint metal4 [expr {$xs - 0.62}] [expr {$s * 3.9}] [expr {$xs + 0.62}] [expr {$s * 5.0}]
        front_via via4 $xs [expr {$s * 5.0}]
        front_paint metal5 [expr {$xs - 0.8}] [expr {$s * 4.2}] [expr {$xs + 0.8}] [expr {$s * ($yb + 0.8)}]
        set x_west [expr {min($x_west, $xs - 0.8)}]
    }
    front_paint metal5 $x_west [expr {$yb - 0.8}] $front(east) [expr {$yb + 0.8}]
    front_paint metal5 $x_west [expr {-$yb - 0.8}] $front(east) [expr {-$yb + 0.8}]

    # bottom plates leave on metal2 under the dummies, p units to the south bank, n to the north;
    # where one passes under a bar a vss finger of the dummy plate lies between them
    set ye [expr {$front(bank_y) - $front(entry)}]
    foreach u $units {
        lassign $u name x orient
        set s [expr {$orient == 0 ? -1 : 1}]
        set xt [expr {$x - $s * 3.9}]
        front_via via2 $xt [expr {$s * 4.0}]
        front_paint metal2 [expr {$xt - 0.2}] [expr {$s * 4.0}] [expr {$xt + 0.2}] [expr {$s * $ye}]
        front_paint metal4 [expr {$xt - 0.8}] [expr {$s * $y_out}] [expr {$xt + 0.8}] [expr {$s * ($yb + 1.4)}]
    }
}

# one bank of switches, with modules {col side row kind rail clock}, spines {col tunnel_x rows}
# and rails {name x1 ?x2?}. The rail named far carries the output (VOUTP or VOUTN) along the
# outer edge.
proc front_bank {cell modules spines rails power} {
    global front front_rail front_module
    cellname create $cell
    pushstack $cell
    set rows {}
    foreach m $modules {
        lassign $m col side row kind rail clock
        set x_slot [front_slot $col]
        set ox [expr {$side eq "l" ? $x_slot - 4.7 : $x_slot + 1.4}]
        lassign $front_module($kind) left bottom right top ya yb y_en y_inv
        set oy [expr {$front(row_$row) - $top}]
        front_place $kind x[string map {- w} $col]$side$row $ox $oy

        # a to its rail, en from its clock line
        set ya [expr {$oy + $ya}]
        set y_en [expr {$oy + $y_en}]
        set xs [expr {$ox + ($rail eq "far" ? 0.5 : 1.5)}]
        front_via via2 $xs $ya
        front_paint metal3 [expr {$xs - 0.25}] $ya [expr {$xs + 0.25}] $front_rail($rail)
        front_via via3 $xs $front_rail($rail)
        set xe [expr {$ox + 1.5}]
        front_paint metal3 [expr {$xe - 0.25}] $y_en [expr {$xe + 0.25}] $front_rail($clock)
        front_via via3 $xe $front_rail($clock)
        foreach {n xn} [list $rail $xs $clock $xe] {
            if {![info exists last($n)] || $xn > $last($n)} {
                set last($n) $xn
            }
        }

        # supply straps down to the row's rails
        lassign $front_module([expr {$row eq "a" ? "tgate" : "tgate_half"}]) - - - ref_top - - - ref_inv
        set y_vss [expr {$front(row_$row) - $ref_top + $ref_inv - 1.675}]
        set y_vdd [expr {$y_vss + 0.75}]
        set y_low [expr {$y_vss - 0.225}]
        set yb_module [expr {$oy + $bottom}]
        if {$yb_module > $y_low} {
            front_paint metal1 [expr {$ox - 0.905}] $y_low [expr {$ox - 0.675}] $yb_module
            front_paint metal1 [expr {$ox + 3.945}] $y_low [expr {$ox + 4.175}] $yb_module
        }
        front_via via1 [expr {$ox - 0.79}] $y_vss
        front_via via1 [expr {$ox + 4.06}] $y_vdd
        dict set rows $row [list $y_vss $y_vdd]
    }

    # supply rails of each row
    lassign $power px1 px2
    dict for {row ys} $rows {
        lassign $ys y_vss y_vdd
        front_paint metal2 $px1 [expr {$y_vss - 0.225}] $px2 [expr {$y_vss + 0.225}]
        front_paint metal2 $px1 [expr {$y_vdd - 0.225}] $px2 [expr {$y_vdd + 0.225}]
    }

    # bottom plates: from the tunnel up to metal3, along to the slot centre, down the slot
    foreach s $spines {
        lassign $s col xt slot_rows
        set x_slot [front_slot $col]
        front_via via2 $xt $front(entry)
        front_paint metal3 [expr {min($xt, $x_slot) - 0.25}] [expr {$front(entry) - 0.25}] \
            [expr {max($xt, $x_slot) + 0.25}] [expr {$front(entry) + 0.25}]
        set y_end $front(entry)
        foreach row [split $slot_rows {}] {
            lassign $front_module([expr {$row eq "a" ? "tgate" : "tgate_half"}]) - - - top - yb
            set yb [expr {$front(row_$row) - $top + $yb}]
            front_paint metal2 [expr {$x_slot - 0.3}] [expr {$yb - 0.2}] [expr {$x_slot + 0.3}] [expr {$yb + 0.2}]
            front_via via2 $x_slot $yb
            set y_end $yb
        }
        front_paint metal3 [expr {$x_slot - 0.25}] $y_end [expr {$x_slot + 0.25}] $front(entry)
    }

    # rails, each up to its last user unless an end is given
    foreach r $rails {
        lassign $r name x1 x2
        if {$x2 eq ""} {
            set x2 [expr {$last($name) + 0.5}]
        }
        set y $front_rail($name)
        set w [expr {[regexp {^V|far} $name] ? 0.4 : 0.25}]
        front_paint metal4 $x1 [expr {$y - $w}] $x2 [expr {$y + $w}]
    }
    popstack
}

# mcs_front: array, sampling and feedback gates, dac switches, top-plate switches, output short
proc front_mcs {} {
    global front front_rail front_module
    set front_module(tgate) [front_tg tgate 10 {A B EN}]
    set front_module(tgate_half) [front_tg tgate_half 5 {A B EN}]
    set front_module(topsw) [front_tg topsw 6 {VCM X EN}]

    # bus lines west of the array, from east to west
    set bus {VOUTN VSS VDD VCM VRP VRN P1 P2 P1E SELM1 SELM2 SELM3 SELH1 SELH2 SELH3 SELL1 SELL2 SELL3}
    set x -65.0
    foreach n $bus {
        set bus_x($n) $x
        set x [expr {$x - 1.2}]
    }

    # rails, each from its bus line to its last user, vcm and the outputs on to the east edge
    set rails {}
    foreach n [lrange $bus 4 end] {
        lappend rails [list $n [expr {$bus_x($n) - 0.3}]]
    }
    lappend rails [list VCM [expr {$bus_x(VCM) - 0.3}] $front(east)]
    set power [list [expr {$bus_x(VDD) - 0.3}] $front(east)]

    # south bank: the p side, the xn switch, and the output short west of the bars
    set modules {
        {0 l a tgate VINP P1} {0 r a tgate VCM SELM2} {0 l b tgate_half VRP SELH2} {0 r b tgate_half VRN SELL2}
        {-1 l a tgate far RST}
        {3 l a tgate VINP P1} {3 r a tgate far P2}
        {5 l a tgate VINP P1} {5 r a tgate VCM SELM1} {5 l b tgate_half VRP SELH1} {5 r b tgate_half VRN SELL1}
        {6 l a tgate VINP P1} {6 r a tgate VCM SELM3} {6 l b tgate_half VRP SELH3} {6 r b tgate_half VRN SELL3}
        {8 l a topsw VCM P1E}
    }
    set spines {}
    foreach {col rows} {0 ab 3 a 5 ab 6 ab} {
        lappend spines [list $col [expr {[front_slot $col] + 3.9}] $rows]
    }
    set extra [list [list VINP $front(west)] [list RST $front(west)] \
        [list far [expr {[front_slot -1] - 4.5}] $front(east)]]
    front_bank front_bank_south $modules $spines [concat $rails $extra] $power

    # north bank: the n side and the xp switch
    set modules {
        {1 l a tgate VINN P1} {1 r a tgate VCM SELM3} {1 l b tgate_half VRN SELH3} {1 r b tgate_half VRP SELL3}
        {2 l a tgate VINN P1} {2 r a tgate VCM SELM1} {2 l b tgate_half VRN SELH1} {2 r b tgate_half VRP SELL1}
        {4 l a tgate VINN P1} {4 r a tgate far P2}
        {7 l a tgate VINN P1} {7 r a tgate VCM SELM2} {7 l b tgate_half VRN SELH2} {7 r b tgate_half VRP SELL2}
        {8 l a topsw VCM P1E}
    }
    set spines {}
    foreach {col rows} {1 ab 2 ab 4 a 7 ab} {
        lappend spines [list $col [expr {[front_slot $col] - 3.9}] $rows]
    }
    set extra [list [list VINN $front(west)] [list far [expr {$bus_x(VOUTN) - 0.3}] $front(east)]]
    front_bank front_bank_north $modules $spines [concat $rails $extra] $power

    cellname create mcs_front
    pushstack mcs_front
    front_place front_bank_south bank_south 0 -$front(bank_y)
    front_place front_bank_north bank_north 0 $front(bank_y) v
    front_array

    # bus: each line joins its rails in both banks
    set y_bank $front(bank_y)
    foreach n [lrange $bus 3 end] {
        set y1 [expr {-$y_bank + $front_rail($n)}]
        set y2 [expr {$y_bank - $front_rail($n)}]
        front_paint metal3 [expr {$bus_x($n) - 0.25}] $y1 [expr {$bus_x($n) + 0.25}] $y2
        front_via via3 $bus_x($n) $y1
        front_via via3 $bus_x($n) $y2
    }
    set supply {}
    foreach row {a b} {
        lassign $front_module([expr {$row eq "a" ? "tgate" : "tgate_half"}]) - - - top - - - yi
        set y_vss [expr {$front(row_$row) - $top + $yi - 1.675}]
        lappend supply [list [expr {-$y_bank + $y_vss}] [expr {-$y_bank + $y_vss + 0.75}]]
        lappend supply [list [expr {$y_bank - $y_vss}] [expr {$y_bank - $y_vss - 0.75}]]
    }
    foreach n {VSS VDD} i {0 1} {
        set x $bus_x($n)
        front_paint metal3 [expr {$x - 0.3}] [lindex $supply 2 $i] [expr {$x + 0.3}] [lindex $supply 3 $i]
        foreach s $supply {
            front_via via2 $x [lindex $s $i]
        }
    }

    # dummies to vss
    set x_dummy [expr {[front_column 0] - 5.18}]
    set y_dummy [expr {$front(pitch_y) + 3.0}]
    front_paint metal4 [expr {$bus_x(VSS) - 0.3}] [expr {$y_dummy - 0.4}] $x_dummy [expr {$y_dummy + 0.4}]
    front_via via3 $bus_x(VSS) $y_dummy

    # output short: its b side takes VOUTN from the north edge along the bus
    set x_rst [expr {[front_slot -1] - 4.7 + 1.1}]
    set y_rst [expr {-$y_bank + $front(row_a) - [lindex $front_module(tgate) 3] + [lindex $front_module(tgate) 5]}]
    set y_voutn [expr {$y_bank - $front_rail(far)}]
    front_paint metal3 [expr {$bus_x(VOUTN) - 0.25}] $y_rst [expr {$bus_x(VOUTN) + 0.25}] $y_voutn
    front_via via3 $bus_x(VOUTN) $y_voutn
    front_via via3 $bus_x(VOUTN) $y_rst
    front_paint metal4 $bus_x(VOUTN) [expr {$y_rst - 0.3}] $x_rst [expr {$y_rst + 0.3}]
    front_via via2 $x_rst $y_rst
    front_via via3 $x_rst $y_rst

    # top-plate switches at the east ends of the summing-node bars
    set x_top [expr {[front_slot 8] - 4.7 + 2.2}]
    set y_x $front(bar)
    set y_strap [expr {$y_bank - $front(row_a) + [lindex $front_module(topsw) 3] - [lindex $front_module(topsw) 5]}]
    foreach s {1 -1} {
        front_via via4 $x_top [expr {$s * $y_x}]
        front_paint metal4 [expr {$x_top - 0.3}] [expr {$s * $y_x}] [expr {$x_top + 0.3}] [expr {$s * $y_strap}]
        front_via via3 $x_top [expr {$s * $y_strap}]
        front_via via2 $x_top [expr {$s * $y_strap}]
    }

    # ports: the ota side on the east edge, the rest on the west edge
    set e $front(east)
    set w $front(west)
    set ports {}
    set y -12.0
    foreach n {VRP VRN P1 P1E P2 SELH1 SELH2 SELH3 SELM1 SELM2 SELM3 SELL1 SELL2 SELL3} {
        front_paint metal4 $w [expr {$y - 0.25}] $bus_x($n) [expr {$y + 0.25}]
        front_via via3 $bus_x($n) $y
        dict set ports $n [list metal4 $w [expr {$y - 0.25}] [expr {$w + 0.5}] [expr {$y + 0.25}]]
        set y [expr {$y + 1.8}]
    }
    foreach n {VINP RST VINN} y [list [expr {-$y_bank + $front_rail(VINP)}] \
            [expr {-$y_bank + $front_rail(RST)}] [expr {$y_bank - $front_rail(VINN)}]] {
        dict set ports $n [list metal4 $w [expr {$y - 0.25}] [expr {$w + 0.5}] [expr {$y + 0.25}]]
    }
    dict set ports XP [list metal5 [expr {$e - 1.6}] [expr {$y_x - 0.8}] $e [expr {$y_x + 0.8}]]
    dict set ports XN [list metal5 [expr {$e - 1.6}] [expr {-$y_x - 0.8}] $e [expr {-$y_x + 0.8}]]
    set y [expr {$y_bank - $front_rail(far)}]
    dict set ports VOUTP [list metal4 [expr {$e - 0.5}] [expr {-$y - 0.4}] $e [expr {-$y + 0.4}]]
    dict set ports VOUTN [list metal4 [expr {$e - 0.5}] [expr {$y - 0.4}] $e [expr {$y + 0.4}]]
    set y [expr {-$y_bank + $front_rail(VCM)}]
    dict set ports VCM [list metal4 [expr {$e - 0.5}] [expr {$y - 0.4}] $e [expr {$y + 0.4}]]
    lassign [lindex $supply 0] y_vss y_vdd
    dict set ports VDD [list metal2 [expr {$e - 0.5}] [expr {$y_vdd - 0.225}] $e [expr {$y_vdd + 0.225}]]
    dict set ports VSS [list metal2 [expr {$e - 0.5}] [expr {$y_vss - 0.225}] $e [expr {$y_vss + 0.225}]]
    set index 1
    foreach n {VINP VINN VOUTP VOUTN VRP VRN VCM P1 P1E RST P2 SELH1 SELH2 SELH3 SELM1 SELM2 SELM3
               SELL1 SELL2 SELL3 XP XN VDD VSS} {
        front_port $n $index {*}[dict get $ports $n]
        incr index
    }
    popstack
}

front_mcs
load mcs_front
cellname delete (UNNAMED)

# magic renews a timestamp only in a later second than the one it was set in, and otherwise
# reports the cells made in that second as out of date when it writes them
after 1000
writeall force
quit -noprompt

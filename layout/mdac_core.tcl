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

# transmission gate, its inverter below so that only the b strap faces the array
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

# floorplan: 1 x 8 core in a dummy ring, p switches south, n switches north, bus west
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

# unit array, every unit with the same surroundings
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

# one bank of switches: modules {col side row kind rail clock}, spines {col tunnel_x rows},
# rails {name x1 ?x2?}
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

# ota_fc

# strips (west to east) and gate contacts of a generated cell, in um about its origin
proc ota_geometry {cell} {
    global ota_geom
    if {[info exists ota_geom($cell)]} {
        return $ota_geom($cell)
    }
    writeall force $cell
    set f [open $cell.mag]
    set scale 0.01
    set layer {}
    set strips {}
    set gates {}
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {$layer eq "viali" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} \
            $line -> x1 y1 x2 y2]} {
            set r [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]
            if {[lindex $r 3] - [lindex $r 1] > 0.5} {
                lappend strips $r
            } else {
                lappend gates $r
            }
        }
    }
    close $f
    set ota_geom($cell) [list [lsort -real -index 0 $strips] [lsort -real -index 0 $gates]]
    return $ota_geom($cell)
}

proc ota_move {rects dx dy} {
    return [lmap r $rects {lassign $r x1 y1 x2 y2; list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
        [expr {$x2 + $dx}] [expr {$y2 + $dy}]}]
}

# generated unit: cell, strip centre height, extent {west south east north}
proc ota_unit {device args} {
    set cell [front_gencell $device guard 0 {*}$args]
    lassign [ota_geometry $cell] strips gates
    set y1 [lindex $strips 0 1]
    set y2 [lindex $strips 0 3]
    set yc [expr {($y1 + $y2) / 2.0}]
    set south [expr {$y1 - 0.06}]
    set north [expr {$y2 + 0.06}]
    foreach g $gates {
        set south [expr {min($south, [lindex $g 1] - 0.08)}]
        set north [expr {max($north, [lindex $g 3] + 0.08)}]
    }
    set west [expr {[lindex $strips 0 0] - 0.06}]
    set east [expr {[lindex $strips end 2] + 0.06}]
    return [list $cell $yc [list $west [expr {$south - $yc}] $east [expr {$north - $yc}]]]
}

# tap line: diffusion on the rectangle, contacts along its length
proc ota_tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    front_paint $diff $x1 $y1 $x2 $y2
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
    front_paint locali {*}$li
    front_paint $contact {*}$cut
    front_paint mcon {*}$cut
    front_paint metal1 {*}$m1
}

# rows of segments {unit pattern ?tapped?}, one letter a unit and - a dummy, in a tap ring;
# returns the ring {x1 y1 x2 y2} and rows {y units tap_y}, units {letter x strips gates}
proc ota_array {kind rows x_west anchor y} {
    set gap 0.3
    set space 0.3
    set tap 0.41
    set segment_gap 2.0

    # each row's width, the height of its tap line and of its strip centre over the ring's edge
    set width 0
    set layout {}
    set h 0
    foreach row $rows {
        set w [expr {-$segment_gap}]
        set south 0
        set north 0
        foreach segment $row {
            lassign $segment unit pattern tapped
            lassign [lindex $unit 2] west s east n
            set pitch [expr {$east - $west + ($tapped eq "" ? $gap : 2 * $space + $tap)}]
            set w [expr {$w + $segment_gap + ([string length $pattern] - 1) * $pitch + $east - $west}]
            set south [expr {min($south, $s)}]
            set north [expr {max($north, $n)}]
        }
        set width [expr {max($width, $w)}]
        set yc [expr {$h + $tap + $space - $south}]
        set h [expr {$yc + $north + $space}]
        lappend layout [list $w [expr {$yc - $tap - $space + $south}] $yc $h]
    }
    set h [expr {$h + $tap}]
    switch $anchor {
        south { set y1 $y }
        north { set y1 [expr {$y - $h}] }
        default { set y1 [expr {$y - [lindex $layout $anchor 2]}] }
    }
    set y2 [expr {$y1 + $h}]
    set x1 $x_west
    set x2 [expr {$x_west + $width + 2 * ($space + $tap)}]

    set result {}
    foreach row $rows geometry $layout {
        lassign $geometry w tap_y yc top
        set tap_y [expr {$y1 + $tap_y}]
        set yc [expr {$y1 + $yc}]
        ota_tap $kind $x1 $tap_y $x2 [expr {$tap_y + $tap}]
        set x [expr {$x1 + $tap + $space}]
        set units {}
        foreach segment $row {
            lassign $segment unit pattern tapped
            lassign $unit cell y_strip extent
            lassign $extent west - east
            set pitch [expr {$east - $west + ($tapped eq "" ? $gap : 2 * $space + $tap)}]
            lassign [ota_geometry $cell] strips gates
            set n 0
            foreach letter [split $pattern {}] {
                set xo [expr {$x - $west}]
                set yo [expr {$yc - $y_strip}]
                front_place $cell [ota_name] $xo $yo
                lappend units [list $letter $xo [ota_move $strips $xo $yo] [ota_move $gates $xo $yo]]
                set x [expr {$x + $pitch}]
                if {$tapped ne "" && [incr n] < [string length $pattern]} {
                    set xt [expr {$x - $space - $tap}]
                    ota_tap $kind $xt $tap_y [expr {$xt + $tap}] [expr {$y1 + $top + $tap}]
                }
            }
            set x [expr {$x - $pitch + $east - $west + $segment_gap}]
        }
        lappend result [list $yc $units $tap_y]
    }

    # ring
    ota_tap $kind $x1 [expr {$y2 - $tap}] $x2 $y2
    ota_tap $kind $x1 $y1 [expr {$x1 + $tap}] $y2
    ota_tap $kind [expr {$x2 - $tap}] $y1 $x2 $y2
    if {$kind eq "n"} {
        front_paint nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] \
            [expr {$y2 + 0.18}]
    }
    return [list [list $x1 $y1 $x2 $y2] $result]
}

proc ota_name {} {
    global ota_count
    return d[incr ota_count]
}

# metal2 bus over a row, a via1 on every strip of its net
proc ota_bus {units nets net y1 y2 xa xb} {
    front_paint metal2 $xa $y1 $xb $y2
    foreach u $units {
        lassign $u letter x strips
        if {![dict exists $nets $letter]} {
            continue
        }
        foreach s $strips n [dict get $nets $letter] {
            if {$n ne $net} {
                continue
            }
            set xc [expr {([lindex $s 0] + [lindex $s 2]) / 2.0}]
            front_paint metal1 [expr {$xc - 0.16}] $y1 [expr {$xc + 0.16}] $y2
            front_paint via1 [expr {$xc - 0.13}] [expr {$y1 + 0.03}] [expr {$xc + 0.13}] \
                [expr {$y2 - 0.03}]
        }
    }
}

# gate contacts of the given letters on one side, to a metal2 bus: {y1 y2}
proc ota_gates {units letters side {xa ""} {xb ""}} {
    set bus {}
    foreach u $units {
        lassign $u letter x strips gates
        if {[string first $letter $letters] < 0} {
            continue
        }
        set yc [expr {([lindex $strips 0 1] + [lindex $strips 0 3]) / 2.0}]
        set pads {}
        foreach g $gates {
            if {([lindex $g 1] > $yc) == ($side eq "n")} {
                lappend pads $g
            }
        }
        set gx1 [expr {[lindex $pads 0 0] - 0.06}]
        set gx2 [expr {[lindex $pads end 2] + 0.06}]
        if {$gx2 - $gx1 < 0.32} {
            set c [expr {($gx1 + $gx2) / 2.0}]
            set gx1 [expr {$c - 0.16}]
            set gx2 [expr {$c + 0.16}]
        }
        if {$side eq "n"} {
            set v [lindex $pads 0 1]
            set bus [list [expr {$v - 0.03}] [expr {$v + 0.47}]]
            set m1 [list [expr {$v - 0.03}] [expr {$v + 0.29}]]
            set cut [list $v [expr {$v + 0.26}]]
        } else {
            set v [lindex $pads 0 3]
            set bus [list [expr {$v - 0.47}] [expr {$v + 0.03}]]
            set m1 [list [expr {$v - 0.29}] [expr {$v + 0.03}]]
            set cut [list [expr {$v - 0.26}] $v]
        }
        front_paint metal1 $gx1 [lindex $m1 0] $gx2 [lindex $m1 1]
        if {$xa ne ""} {
            front_paint via1 [expr {$gx1 + 0.03}] [lindex $cut 0] [expr {$gx2 - 0.03}] [lindex $cut 1]
        }
    }
    if {$xa ne ""} {
        front_paint metal2 $xa [lindex $bus 0] $xb [lindex $bus 1]
    }
    return $bus
}

# dummies shorted under metal1 down to the tap line under their row
proc ota_dummies {units tap_y} {
    foreach u $units {
        lassign $u letter x strips gates
        if {$letter ne "-"} {
            continue
        }
        set top [lindex $strips 0 3]
        foreach g $gates {
            set top [expr {max($top, [lindex $g 3])}]
        }
        front_paint metal1 [expr {[lindex $strips 0 0] - 0.03}] [expr {$tap_y + 0.2}] \
            [expr {[lindex $strips end 2] + 0.03}] [expr {$top + 0.03}]
    }
}

# a via of any size (the cut area given), with its landing pads
proc ota_via {kind x1 y1 x2 y2} {
    switch $kind {
        via1 { set lower metal1; set upper metal2; set pl 0.03; set pu 0.03 }
        via2 { set lower metal2; set upper metal3; set pl 0.045; set pu 0.11 }
        via3 { set lower metal3; set upper metal4; set pl 0.09; set pu 0.03 }
        via4 { set lower metal4; set upper metal5; set pl 0.03; set pu 0.12 }
    }
    front_paint $lower [expr {$x1 - $pl}] [expr {$y1 - $pl}] [expr {$x2 + $pl}] [expr {$y2 + $pl}]
    front_paint $upper [expr {$x1 - $pu}] [expr {$y1 - $pu}] [expr {$x2 + $pu}] [expr {$y2 + $pu}]
    front_paint $kind $x1 $y1 $x2 $y2
}

# west and east ends, with room for a via, of the strips of the units of the given letters
proc ota_span {units letters} {
    set x1 1e9
    set x2 -1e9
    foreach u $units {
        lassign $u letter x strips
        if {[string first $letter $letters] >= 0} {
            set x1 [expr {min($x1, [lindex $strips 0 0] - 0.2)}]
            set x2 [expr {max($x2, [lindex $strips end 2] + 0.2)}]
        }
    }
    return [list $x1 $x2]
}

# centre of the gap between units k and k + 1 of a row
proc ota_gap {units k} {
    set x1 [lindex [lindex $units $k] 2 end 2]
    set x2 [lindex [lindex $units [expr {$k + 1}]] 2 0 0]
    return [expr {($x1 + $x2) / 2.0}]
}

# centres on a 10 nm grid, so both edges of a minimum cut land on the 5 nm grid
proc ota_grid {v} {
    return [expr {round($v * 100.0) / 100.0}]
}

proc ota_via1 {x y} {
    set x [ota_grid $x]
    set y [ota_grid $y]
    ota_via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ota_via2 {x y} {
    set x [ota_grid $x]
    set y [ota_grid $y]
    ota_via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc ota_via3 {x y} {
    set x [ota_grid $x]
    set y [ota_grid $y]
    ota_via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical line from y1 to y2, w wide, centred on x
proc ota_vline {layer x y1 y2 w} {
    set x [ota_grid $x]
    front_paint $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc ota_hline {layer y x1 x2 w} {
    set y [ota_grid $y]
    front_paint $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# the bias trunks east of the core, by net
proc ota_strap {net y} {
    global ota_trunk
    ota_via2 $ota_trunk($net) $y
}

# floorplan: inputs west on the axis over the tail, pmos north-east, nmos south-east, outputs
# west through the channel between them
array set ota {
    x_east 62.0 channel_p 57.5 channel_n 59.0 fold_n 54.5 fold_p 56.0 west_vbn 53.2
    y_gap 1.5 y_in 16.0 y_out 58.5 y_vbn -48.0 y_south -63.0
}

proc ota_fc {} {
    global ota ota_count ota_trunk
    set ota_count 0
    cellname create ota_fc
    pushstack ota_fc

    # unit devices: finger widths as in the schematic, except the nmos cascodes (28 fingers
    # of 7.5 um for its 35 of 6 um, so that each side gets whole two-finger units)
    set pair [ota_unit nfet_01v8_lvt w 8 l 0.5 nf 1]
    set cascode_in [ota_unit nfet_01v8_lvt w 9 l 0.25 nf 1]
    set tail [ota_unit nfet_01v8 w 5 l 2 nf 20 botc 0]
    set fold [ota_unit pfet_01v8 w 30 l 2 nf 2 botc 0]
    set cascode_p [ota_unit pfet_01v8 w 12.5 l 0.5 nf 2 botc 0]
    set cascode_n [ota_unit nfet_01v8 w 7.5 l 1 nf 2 botc 0]
    set sink_cm [ota_unit nfet_01v8 w 4.5 l 0.5 nf 1 botc 0]
    set sink [ota_unit nfet_01v8 w 5 l 2 nf 2 botc 0]

    # input group: five tail rows, then the input pair (A = M1, B = M2) with its cascodes
    # (C = M1C, D = M2C) on the axis
    set rows [lrepeat 5 [list [list $tail T]]]
    lappend rows [list [list $pair -ABBAABBAABBAABBAABBA-] [list $cascode_in -CDDC-]]
    lassign [ota_array p $rows 4.0 5 0.0] ring rows
    lassign $ring wx1 wy1 wx2 wy2
    set xr1 [expr {$wx1 + 0.205}]
    set xr2 [expr {$wx2 - 0.205}]
    lassign [lindex $rows 5] y units tap_y
    ota_dummies $units $tap_y
    set nets [dict create A {DP TAIL} B {DN TAIL} C {FP DP} D {FN DN}]
    lassign [ota_span $units AB] xa xb
    lassign [ota_span $units CD] xc xd
    set x_tail [expr {($xb + $xc) / 2.0}]
    ota_bus $units $nets DP [expr {$y + 1.9}] [expr {$y + 3.1}] $xa $xd
    ota_bus $units $nets DN [expr {$y - 3.1}] [expr {$y - 1.9}] $xa $xd
    ota_bus $units $nets TAIL [expr {$y - 0.6}] [expr {$y + 0.6}] $xa [expr {$x_tail + 0.3}]
    ota_bus $units $nets FP [expr {$y + 0.45}] [expr {$y + 1.35}] $xc [expr {$ota(fold_p) + 0.3}]
    ota_bus $units $nets FN [expr {$y - 1.35}] [expr {$y - 0.45}] $xc [expr {$ota(fold_n) + 0.3}]

    # summing-node gates: INN over the pair, INP under it, each to the west edge by a jog
    # between vss shields
    set x_jog 1.5
    lassign [ota_gates $units B n [expr {$x_jog - 0.3}] [expr {$xb - 0.3}]] n1 n2
    lassign [ota_gates $units A s [expr {$x_jog - 0.3}] [expr {$xb - 0.3}]] s1 s2
    ota_gates $units A n
    ota_gates $units B s
    foreach side {1 -1} y_bus [list [expr {($n1 + $n2) / 2.0}] [expr {($s1 + $s2) / 2.0}]] {
        set y_port [expr {$side * $ota(y_in)}]
        ota_via2 $x_jog $y_bus
        ota_vline metal3 $x_jog [expr {min($y_bus, $y_port)}] [expr {max($y_bus, $y_port)}] 0.5
        ota_via3 $x_jog $y_port
        ota_via via4 [expr {$x_jog - 0.59}] [expr {$y_port - 0.59}] [expr {$x_jog + 0.59}] \
            [expr {$y_port + 0.59}]
        set y_tap [expr {$side > 0 ? $wy2 - 0.205 : $tap_y + 0.205}]
        front_paint metal1 0.2 [expr {$y_tap - 0.145}] [expr {$xr1 + 0.145}] [expr {$y_tap + 0.145}]
        foreach xs {0.4 2.6} {
            ota_via1 $xs $y_tap
            ota_via2 $xs $y_tap
            set y_end [expr {$y_port + $side}]
            ota_vline metal3 $xs [expr {min($y_tap, $y_end) - 0.2}] [expr {max($y_tap, $y_end) + 0.2}] 0.4
        }
    }

    # vss metal2 over the tap lines beside both summing-node buses
    foreach y_tap [list [expr {$wy2 - 0.205}] [expr {$tap_y + 0.205}]] side {-1 1} {
        ota_hline metal2 $y_tap 0.2 [expr {$xb - 0.3}] 0.24
        foreach x [list $xr1 [expr {($xr1 + $xb) / 2.0}] [expr {$xb - 0.6}]] {
            ota_via1 $x [expr {$y_tap + 0.03 * $side}]
        }
    }

    # cascode gates on vdd, from the pmos ring over the channel above the output lanes
    ota_gates $units CD s
    lassign [ota_gates $units CD n $xc [expr {$xd + 1.0}]] g1 g2
    set x_vdd [expr {$xd + 0.7}]
    set y_vdd [expr {($g1 + $g2) / 2.0}]

    # tail rows: tail to the pair's sources, gates to vbn, sources to the ring
    set nets [dict create T [lrange [concat {*}[lrepeat 11 {TAIL VSS}]] 0 20]]
    ota_via2 $x_tail $y
    set y_low $y
    foreach row [lrange $rows 0 4] {
        lassign $row y units
        ota_bus $units $nets TAIL [expr {$y + 0.4}] [expr {$y + 1.5}] $xr1 $xr2
        ota_bus $units $nets VSS [expr {$y - 1.5}] [expr {$y - 0.4}] [expr {$xr1 - 0.2}] \
            [expr {$xr2 + 0.2}]
        ota_via2 $x_tail [expr {$y + 0.95}]
        set y_low [expr {min($y_low, $y + 0.95)}]
        foreach x [list $xr1 $xr2] {
            ota_via1 $x [expr {$y - 0.95}]
            ota_via2 $x [expr {$y - 0.95}]
        }
        lassign [ota_gates $units T n $xr1 [expr {$ota(west_vbn) + 0.3}]] g1 g2
        ota_via2 $ota(west_vbn) [expr {($g1 + $g2) / 2.0}]
    }
    ota_vline metal3 $x_tail $y_low [lindex [lindex $rows 5] 0] 0.5
    set y_south $ota(y_south)
    foreach x [list $xr1 $xr2] {
        ota_vline metal3 $x $y_south [expr {[lindex $rows 4 0] - 0.65}] 1.0
    }
    ota_vline metal3 $ota(west_vbn) $ota(y_vbn) [expr {$wy2 - 10.0}] 0.5
    ota_via3 $ota(west_vbn) $ota(y_vbn)

    # nmos group: the sinks (Y = M9A, Z = M10A) in four rows of odd length, common centroid
    # by rows (one more Y in rows 0 and 3, one more Z in rows 1 and 2); above them the nmos
    # cascodes (U = M7, V = M8) beside the cmfb sinks (W = M9, X = M10)
    set rows {}
    foreach pattern [list --[string repeat YZ 7]Y-- --[string repeat ZY 7]Z-- \
            --[string repeat ZY 7]Z-- -[string repeat YZ 8]Y-] {
        lappend rows [list [list $sink $pattern]]
    }
    lappend rows [list [list $cascode_n -[string repeat UVVU 7]-] [list $sink_cm -WXXW-]]
    lassign [ota_array p $rows $ota(x_east) north [expr {-$ota(y_gap)}]] ring rows
    lassign $ring nx1 ny1 nx2 ny2
    set xr1 [expr {$nx1 + 0.205}]
    set xr2 [expr {$nx2 - 0.205}]
    set ota_trunk(VBNC) [expr {$nx2 + 1.5}]
    set ota_trunk(VBN) [expr {$nx2 + 3.0}]
    set ota_trunk(CMC) [expr {$nx2 + 4.5}]
    set nets [dict create Y {VSS SN VSS} Z {VSS SP VSS} U {SN OUTN SN} V {SP OUTP SP} \
        W {VSS SN} X {VSS SP}]
    set x_sn [list [expr {$xr1 + 30.0}] [expr {$xr1 + 80.0}]]
    set x_sp [list [expr {$xr1 + 32.0}] [expr {$xr1 + 82.0}]]
    set y_vbn {}
    foreach row [lrange $rows 0 3] {
        lassign $row y units tap_y
        ota_dummies $units $tap_y
        ota_bus $units $nets SN [expr {$y + 0.9}] [expr {$y + 1.9}] $xr1 $xr2
        ota_bus $units $nets SP [expr {$y - 1.9}] [expr {$y - 0.9}] $xr1 $xr2
        ota_bus $units $nets VSS [expr {$y - 0.5}] [expr {$y + 0.5}] [expr {$xr1 - 0.2}] \
            [expr {$xr2 + 0.2}]
        foreach x [list $xr1 $xr2] {
            ota_via1 $x $y
            ota_via2 $x $y
        }
        foreach x $x_sn {
            ota_via2 $x [expr {$y + 1.4}]
        }
        foreach x $x_sp {
            ota_via2 $x [expr {$y - 1.4}]
        }
        lassign [ota_gates $units YZ n $xr1 [expr {$ota_trunk(VBN) + 0.3}]] g1 g2
        ota_strap VBN [expr {($g1 + $g2) / 2.0}]
        lappend y_vbn [expr {($g1 + $g2) / 2.0}]
    }
    lassign [lindex $rows 4] y units tap_y
    ota_dummies $units $tap_y
    lassign [ota_span $units UV] xu xv
    lassign [ota_span $units WX] xw xx
    ota_bus $units $nets OUTN [expr {$y + 2.9}] [expr {$y + 3.4}] [expr {$ota(channel_n) - 0.3}] $xv
    ota_bus $units $nets SN [expr {$y + 1.2}] [expr {$y + 1.7}] $xu $xx
    ota_bus $units $nets VSS [expr {$y - 0.25}] [expr {$y + 0.25}] $xw [expr {$xr2 + 0.2}]
    ota_bus $units $nets SP [expr {$y - 1.7}] [expr {$y - 1.2}] $xu $xx
    ota_bus $units $nets OUTP [expr {$y - 3.4}] [expr {$y - 2.9}] [expr {$ota(channel_p) - 0.3}] $xv
    ota_via1 $xr2 $y
    ota_via2 $xr2 $y
    foreach x $x_sn {
        ota_via2 $x [expr {$y + 1.45}]
        ota_vline metal3 $x [expr {[lindex $rows 0 0] + 0.9}] [expr {$y + 1.7}] 0.5
    }
    foreach x $x_sp {
        ota_via2 $x [expr {$y - 1.45}]
        ota_vline metal3 $x [expr {[lindex $rows 0 0] - 1.9}] [expr {$y - 1.2}] 0.5
    }
    set y_out_n [expr {$y + 3.15}]
    set y_out_p_low [expr {$y - 3.15}]
    lassign [ota_gates $units WX n $xw [expr {$ota_trunk(CMC) + 0.3}]] g1 g2
    set y_cmc [expr {($g1 + $g2) / 2.0}]
    ota_strap CMC $y_cmc
    lassign [ota_gates $units UV n $xu [expr {$ota_trunk(VBN) + 0.3}]] g1 g2
    set y_cascode [expr {($g1 + $g2) / 2.0}]

    # nmos cascode gates to their bias
    ota_strap VBNC $y_cascode

    foreach x [list $xr1 $xr2] {
        ota_vline metal3 $x $y_south [expr {$ny2 - 0.5}] 1.0
    }
    ota_vline metal3 $ota_trunk(VBN) $ota(y_vbn) [expr {$y_cascode + 0.3}] 0.5
    ota_via3 $ota_trunk(VBN) $ota(y_vbn)
    ota_hline metal4 $ota(y_vbn) [expr {$ota(west_vbn) - 0.2}] [expr {$ota_trunk(VBN) + 0.2}] 0.6
    ota_vline metal3 $ota_trunk(VBNC) [expr {$y_cascode - 0.3}] [expr {$y_cascode + 0.3}] 0.5
    ota_vline metal3 $ota_trunk(CMC) [expr {$y_cmc - 0.3}] [expr {$y_cmc + 0.3}] 0.5

    # pmos group: the cascodes (R = M5, S = M6, ABBA), then the fold sources (P = M3,
    # Q = M4) in four rows of odd length as the sinks, with a tap column between every two
    # units because a 30 um finger is otherwise too far from a tap for latch-up
    set rows [list [list [list $cascode_p -[string repeat RSSR 11]-]]]
    foreach pattern [list -[string repeat PQ 11]P- -[string repeat QP 11]Q- \
            -[string repeat QP 11]Q- --[string repeat PQ 10]P--] {
        lappend rows [list [list $fold $pattern tapped]]
    }
    lassign [ota_array n $rows $ota(x_east) south $ota(y_gap)] ring rows
    lassign $ring px1 py1 px2 py2
    set xr1 [expr {$px1 + 0.205}]
    set xr2 [expr {$px2 - 0.205}]
    set ota_trunk(VBPC) [expr {$px2 + 1.5}]
    set ota_trunk(VBP) [expr {$px2 + 3.0}]
    set nets [dict create R {FP OUTN FP} S {FN OUTP FN} P {VDD FP VDD} Q {VDD FN VDD}]
    set columns [lindex $rows 1 1]
    set x_fp [list [ota_gap $columns 5] [ota_gap $columns 18]]
    set x_fn [list [ota_gap $columns 6] [ota_gap $columns 17]]
    lassign [lindex $rows 0] y units tap_y
    ota_dummies $units $tap_y
    lassign [ota_span $units RS] xr xs
    ota_bus $units $nets FP [expr {$y + 4.9}] [expr {$y + 5.5}] $xr $xs
    ota_bus $units $nets FN [expr {$y + 2.9}] [expr {$y + 3.5}] $xr $xs
    ota_bus $units $nets OUTN [expr {$y - 3.5}] [expr {$y - 2.9}] [expr {$ota(channel_n) - 0.3}] $xs
    ota_bus $units $nets OUTP [expr {$y - 5.5}] [expr {$y - 4.9}] [expr {$ota(channel_p) - 0.3}] $xs
    set y_out_p [expr {$y - 5.2}]
    set y_out_n_high [expr {$y - 3.2}]
    set y_fp [expr {$y + 5.2}]
    set y_fn [expr {$y + 3.2}]
    foreach x $x_fp {
        ota_via2 $x $y_fp
    }
    foreach x $x_fn {
        ota_via2 $x $y_fn
    }
    ota_via2 $x_vdd $y_vdd
    ota_vline metal3 $x_vdd [expr {$y_vdd - 0.25}] [expr {$y + 0.25}] 0.5
    ota_via2 $x_vdd $y
    ota_hline metal2 $y [expr {$x_vdd - 0.2}] [expr {$ota(x_east) + 0.5}] 0.5
    ota_via1 [expr {$ota(x_east) + 0.205}] $y
    lassign [ota_gates $units RS n $xr [expr {$ota_trunk(VBPC) + 0.3}]] g1 g2
    set y_vbpc [expr {($g1 + $g2) / 2.0}]
    ota_strap VBPC $y_vbpc
    set y_vbp {}
    foreach row [lrange $rows 1 end] {
        lassign $row y units tap_y
        ota_dummies $units $tap_y
        ota_bus $units $nets FP [expr {$y + 6.2}] [expr {$y + 6.8}] $xr1 $xr2
        ota_bus $units $nets FN [expr {$y - 6.8}] [expr {$y - 6.2}] $xr1 $xr2
        ota_bus $units $nets VDD [expr {$y - 1.5}] [expr {$y + 1.5}] [expr {$xr1 - 0.2}] \
            [expr {$xr2 + 0.2}]
        foreach x [list $xr1 $xr2] {
            ota_via via1 [expr {$x - 0.13}] [expr {$y - 1.2}] [expr {$x + 0.13}] [expr {$y + 1.2}]
            ota_via via2 [expr {$x - 0.14}] [expr {$y - 1.2}] [expr {$x + 0.14}] [expr {$y + 1.2}]
        }
        foreach x $x_fp {
            ota_via2 $x [expr {$y + 6.5}]
        }
        foreach x $x_fn {
            ota_via2 $x [expr {$y - 6.5}]
        }
        lassign [ota_gates $units PQ n $xr1 [expr {$ota_trunk(VBP) + 0.3}]] g1 g2
        ota_strap VBP [expr {($g1 + $g2) / 2.0}]
        lappend y_vbp [expr {($g1 + $g2) / 2.0}]
        set y_top $y
    }
    foreach x $x_fp {
        ota_vline metal3 $x [expr {$y_fp - 0.3}] [expr {$y_top + 6.8}] 0.5
    }
    foreach x $x_fn {
        ota_vline metal3 $x [expr {$y_fn - 0.3}] [expr {$y_top - 6.2}] 0.5
    }
    set y_north [expr {$py2 + 4.0}]
    foreach x [list $xr1 $xr2] {
        ota_vline metal3 $x [expr {$py1 + 7.0}] $y_north 1.0
    }
    ota_vline metal3 $ota_trunk(VBP) [lindex $y_vbp 0] [lindex $y_vbp end] 0.5
    ota_vline metal3 $ota_trunk(VBPC) [expr {$y_vbpc - 0.3}] [expr {$y_vbpc + 0.3}] 0.5

    # fold nodes from the input cascodes, over the channel
    set y_f [expr {[lindex $rows 1 2] + 0.2}]
    foreach net {FN FP} x [list $ota(fold_n) $ota(fold_p)] y1 {-0.9 0.9} y2 [list \
        [expr {$y_f + 1.2}] $y_f] \
            x2 [list [lindex $x_fn 0] [lindex $x_fp 0]] {
        ota_via2 $x $y1
        ota_via3 $x $y1
        ota_vline metal4 $x [expr {$y1 - 0.3}] [expr {$y2 + 0.3}] 0.6
        ota_hline metal4 $y2 [expr {$x - 0.3}] [expr {$x2 + 0.3}] 0.6
        ota_via3 $x2 $y2
    }

    # outputs: each from its lanes in both groups along the channel to the west edge
    ota_via2 $ota(channel_n) $y_out_n
    ota_via2 $ota(channel_n) $y_out_n_high
    ota_vline metal3 $ota(channel_n) [expr {$y_out_n - 0.3}] [expr {$ota(y_out) + 0.3}] 0.6
    ota_via3 $ota(channel_n) $ota(y_out)
    ota_hline metal4 $ota(y_out) 0.0 [expr {$ota(channel_n) + 0.3}] 0.8
    ota_via2 $ota(channel_p) $y_out_p
    ota_via2 $ota(channel_p) $y_out_p_low
    ota_vline metal3 $ota(channel_p) [expr {-$ota(y_out) - 0.3}] [expr {$y_out_p + 0.3}] 0.6
    ota_via3 $ota(channel_p) [expr {-$ota(y_out)}]
    ota_hline metal4 [expr {-$ota(y_out)}] 0.0 [expr {$ota(channel_p) + 0.3}] 0.8

    # supply straps along the north and south edges
    set x_end [expr {$ota_trunk(VBP) + 1.5}]
    front_paint metal4 0.0 [expr {$y_north - 3.0}] $x_end $y_north
    foreach x [list $xr1 $xr2] {
        ota_via via3 [expr {$x - 0.32}] [expr {$y_north - 2.7}] [expr {$x + 0.32}] \
            [expr {$y_north - 0.3}]
    }
    front_paint metal4 0.0 $y_south $x_end [expr {$y_south + 3.0}]
    foreach x [list $wx1 $wx2 $nx1 $nx2] d {0.205 -0.205 0.205 -0.205} {
        set x [expr {$x + $d}]
        ota_via via3 [expr {$x - 0.32}] [expr {$y_south + 0.3}] [expr {$x + 0.32}] \
            [expr {$y_south + 2.7}]
    }

    # bias trunks out to the east edge
    set y_vbp [expr {([lindex $y_vbp 0] + [lindex $y_vbp end]) / 2.0}]
    set y_vbn [expr {([lindex $y_vbn 0] + [lindex $y_vbn end]) / 2.0}]
    set ports {}
    foreach net {CMC VBP VBPC VBNC VBN} y [list $y_cmc $y_vbp $y_vbpc $y_cascode $y_vbn] {
        ota_via3 $ota_trunk($net) $y
        ota_hline metal4 $y [expr {$ota_trunk($net) - 0.2}] $x_end 0.5
        dict set ports $net [list metal4 [expr {$x_end - 0.5}] [expr {$y - 0.25}] $x_end \
            [expr {$y + 0.25}]]
    }

    # ports
    foreach net {INP INN} y [list [expr {-$ota(y_in)}] $ota(y_in)] {
        dict set ports $net [list metal5 0.0 [expr {$y - 0.8}] 2.6 [expr {$y + 0.8}]]
    }
    foreach net {OUTP OUTN} y [list [expr {-$ota(y_out)}] $ota(y_out)] {
        dict set ports $net [list metal4 0.0 [expr {$y - 0.4}] 0.5 [expr {$y + 0.4}]]
    }
    dict set ports VDD [list metal4 [expr {$x_end - 3.0}] [expr {$y_north - 3.0}] $x_end $y_north]
    dict set ports VSS [list metal4 [expr {$x_end - 3.0}] $y_south $x_end [expr {$y_south + 3.0}]]
    set index 1
    foreach net {INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VDD VSS} {
        front_port $net $index {*}[dict get $ports $net]
        incr index
    }
    popstack
}

# generated device centred at x y: its strips and gate pads
proc bias_device {name device x y args} {
    set cell [front_gencell $device {*}$args]
    set geometry [front_geometry $cell]
    set x1 1e9
    set x2 -1e9
    set y1 1e9
    set y2 -1e9
    foreach layer {nmos pmos nmoslvt pmoslvt} {
        if {[dict exists $geometry $layer]} {
            foreach r [dict get $geometry $layer] {
                set x1 [expr {min($x1, [lindex $r 0])}]
                set y1 [expr {min($y1, [lindex $r 1])}]
                set x2 [expr {max($x2, [lindex $r 2])}]
                set y2 [expr {max($y2, [lindex $r 3])}]
            }
        }
    }
    set x [expr {$x - ($x1 + $x2) / 2.0}]
    set y [expr {$y - ($y1 + $y2) / 2.0}]
    front_place $cell $name $x $y
    set strips {}
    set gates {}
    foreach r [dict get $geometry viali] {
        lassign $r rx1 ry1 rx2 ry2
        if {$ry1 >= $y1 && $ry2 <= $y2} {
            lappend strips [list [expr {$x + $rx1 - 0.03}] [expr {$y + $ry1 - 0.06}] \
                [expr {$x + $rx2 + 0.03}] [expr {$y + $ry2 + 0.06}]]
        } else {
            lappend gates [list [expr {$x + $rx1 - 0.06}] [expr {$y + $ry1 - 0.03}] \
                [expr {$x + $rx2 + 0.06}] [expr {$y + $ry2 + 0.03}]]
        }
    }
    return [dict create s [lsort -real -index 0 $strips] g [lsort -real -index 0 $gates]]
}

# one side of a tap ring; a side without metal stays on li so that metal1 can cross it
proc bias_side {kind dir c a b metal} {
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
    front_paint ${kind}subdiff {*}$r
    front_paint locali {*}$r
    front_paint ${kind}subdiffcont {*}$inner
    if {$metal} {
        front_paint metal1 {*}$rail
        front_paint mcon {*}$inner
    }
}

# tap ring, p or n with its well
proc bias_ring {kind x1 y1 x2 y2 metal} {
    if {$kind eq "n"} {
        set e [expr {0.085 + 0.18}]
        front_paint nwell [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    }
    bias_side $kind h $y1 $x1 $x2 [expr {"s" in $metal}]
    bias_side $kind h $y2 $x1 $x2 [expr {"n" in $metal}]
    bias_side $kind v $x1 $y1 $y2 [expr {"w" in $metal}]
    bias_side $kind v $x2 $y1 $y2 [expr {"e" in $metal}]
}

# via stack, metal index from to
proc bias_stack {x y from to} {
    set kinds {mcon via1 via2 via3 via4}
    for {set i $from} {$i < $to} {incr i} {
        front_via [lindex $kinds $i] $x $y
    }
}

# cmfb_sc: p half west, n half mirrored, inverters on the axis
array set cmfb {
    pitch 1.3 inv 0.8 first 2.2 centre 6.75 cap 2.85
    y_n 0.0 y_p 5.4 y_via 1.55 y_cap 11.675
    ring_s -3.3 ring_n 0.9 well_s 4.4 well_n 8.95 ring_x 12.3 well_x 9.8
    link_P1 12.9 link_P2 13.8 edge 14.5
}

# line heights: nmos gates (n,), pmos gates (p,), signals
array set cmfb_line {
    n,P2 -1.2 n,P2B -1.7 n,P1B -2.2 n,P1 -2.7
    VCM 2.15 OUTp 2.65 OUTn 2.65 VBREF 3.15 CMC 3.65
    p,P2B 6.8 p,P2 7.3 p,P1 7.8 p,P1B 8.3
}

proc cmfb_paint {s layer u1 y1 u2 y2} {
    front_paint $layer [expr {$s * $u1}] $y1 [expr {$s * $u2}] $y2
}

# span of each line, kept in the global array arr
proc reach {arr line x} {
    upvar #0 $arr span
    if {[info exists span($line)]} {
        lassign $span($line) x1 x2
        set span($line) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set span($line) [list $x $x]
    }
}

proc cmfb_tap {line x} {
    global cmfb_line
    front_via via1 $x $cmfb_line($line)
    reach cmfb_reach $line $x
}

# gate pad to its line
proc cmfb_gate {pad line} {
    global cmfb_line
    lassign $pad x1 y1 x2 y2
    set y $cmfb_line($line)
    front_paint metal1 $x1 [expr {min($y1, $y - 0.16)}] $x2 [expr {max($y2, $y + 0.16)}]
    cmfb_tap $line [expr {($x1 + $x2) / 2.0}]
}

# distance of an inner or outer strip from the axis
proc cmfb_u {s device which} {
    set us {}
    foreach r [dict get $device s] {
        lappend us [expr {$s * ([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    set us [lsort -real $us]
    return [expr {$which eq "inner" ? [lindex $us 0] : [lindex $us end]}]
}

proc cmfb_half {s} {
    global cmfb cmfb_line
    set side [expr {$s > 0 ? "n" : "p"}]
    set yn $cmfb(y_n)
    set yp $cmfb(y_p)
    set yv $cmfb(y_via)

    # nmos switches from the axis out: gate, inner and outer node
    set u $cmfb(first)
    set k 0
    foreach {gate inner outer} {
        P2 VBREF BA  P2B BA CMC  P2 VCM AA  P2B AA OUT
        P1B OUT AB  P1 AB VCM  P1B CMC BB  P1 BB VBREF
    } {
        set device [bias_device mn$side$k nfet_01v8_lvt [expr {$s * $u}] $yn \
            w 0.42 l 0.15 nf 1 topc 0 botc 1 guard 0]
        cmfb_gate [lindex [dict get $device g] 0] n,$gate
        lappend nstrip($inner) [cmfb_u $s $device inner]
        lappend nstrip($outer) [cmfb_u $s $device outer]
        set u [expr {$u + $cmfb(pitch)}]
        incr k
    }

    # pmos of the output-plate switches
    set u [expr {$cmfb(first) + 2 * $cmfb(pitch)}]
    set k 0
    foreach {gate inner outer} {P2B VCM AA  P2 AA OUT  P1 OUT AB  P1B AB VCM} {
        set device [bias_device mp$side$k pfet_01v8_lvt [expr {$s * $u}] $yp \
            w 0.84 l 0.35 nf 1 topc 1 botc 0 guard 0]
        cmfb_gate [lindex [dict get $device g] 0] p,$gate
        lappend pstrip($inner) [cmfb_u $s $device inner]
        lappend pstrip($outer) [cmfb_u $s $device outer]
        set u [expr {$u + $cmfb(pitch)}]
        incr k
    }

    # sensing caps, top plates on the cmc side
    set cap [front_gencell cap_mim_m3_1 w 3.35 l 3.35 nx 1 ny 1]
    set u_a [expr {$cmfb(centre) - $cmfb(cap)}]
    set u_b [expr {$cmfb(centre) + $cmfb(cap)}]
    front_place $cap ca$side [expr {$s * $u_a}] $cmfb(y_cap) [expr {$s > 0 ? 0 : "h"}]
    front_place $cap cb$side [expr {$s * $u_b}] $cmfb(y_cap) [expr {$s > 0 ? "h" : 0}]
    set y_plate [expr {$cmfb(y_cap) - 1.875}]

    # vbref, cmc and vcm nodes
    foreach net {VBREF CMC VCM} {
        foreach un [lsort -real $nstrip($net)] i {0 1} {
            set u1 [expr {$un - 0.115}]
            set u2 [expr {$un + 0.115}]
            set top [expr {$cmfb_line($net) + 0.16}]
            if {[info exists pstrip($net)]} {
                set up [lindex [lsort -real $pstrip($net)] $i]
                set u1 [expr {min($un, $up) - 0.115}]
                set u2 [expr {max($un, $up) + 0.115}]
                set top $yp
            }
            cmfb_paint $s metal1 $u1 $yn $u2 $top
            cmfb_tap $net [expr {$s * ($u1 + $u2) / 2.0}]
        }
    }

    # nodes shared by neighbours
    foreach net {BA AA OUT AB BB} {
        lassign [lsort -real $nstrip($net)] ua ub
        cmfb_paint $s metal1 [expr {$ua - 0.115}] [expr {$yn - 0.21}] [expr {$ub + 0.115}] [expr {$yn + 0.21}]
        set uc [expr {($ua + $ub) / 2.0}]
        set xc [expr {$s * $uc}]
        set top [expr {$yv + 0.16}]
        if {[info exists pstrip($net)]} {
            lassign [lsort -real $pstrip($net)] pa pb
            cmfb_paint $s metal1 [expr {$pa - 0.115}] [expr {$yp - 0.42}] [expr {$pb + 0.115}] [expr {$yp + 0.42}]
            set top $yp
        }
        cmfb_paint $s metal1 [expr {$uc - 0.15}] $yn [expr {$uc + 0.15}] $top
        switch $net {
            OUT {
                cmfb_tap OUT$side $xc
            }
            AA - AB {
                bias_stack $xc $yv 1 3
                cmfb_paint $s metal3 [expr {$uc - 0.15}] $yv [expr {$uc + 0.15}] [expr {$y_plate + 0.4}]
            }
            BA - BB {
                bias_stack $xc $yv 1 4
                cmfb_paint $s metal4 [expr {$uc - 0.2}] $yv [expr {$uc + 0.2}] [expr {$cmfb(y_cap) - 1.0}]
            }
        }
    }

    # local inverter, P1 on the p half and P2 on the n half
    set gate [expr {$s > 0 ? "P2" : "P1"}]
    set x [expr {$s * $cmfb(inv)}]
    set dn [bias_device mi${side}n nfet_01v8 $x $yn w 0.42 l 0.15 nf 1 topc 0 botc 1 guard 0]
    set dp [bias_device mi${side}p pfet_01v8 $x $yp w 0.84 l 0.15 nf 1 topc 1 botc 0 guard 0]
    cmfb_gate [lindex [dict get $dn g] 0] n,$gate
    cmfb_gate [lindex [dict get $dp g] 0] p,$gate

    # output to both complement lines
    set uo [cmfb_u $s $dn inner]
    set xo [expr {$s * $uo}]
    cmfb_paint $s metal1 [expr {$uo - 0.115}] $yn [expr {$uo + 0.115}] $yp
    bias_stack $xo $yv 1 3
    set lo $cmfb_line(n,${gate}B)
    set hi $cmfb_line(p,${gate}B)
    cmfb_paint $s metal3 [expr {$uo - 0.15}] $lo [expr {$uo + 0.15}] $hi
    front_via via2 $xo $lo
    front_via via2 $xo $hi
    reach cmfb_reach n,${gate}B $xo
    reach cmfb_reach p,${gate}B $xo

    # sources to the rings
    set us [cmfb_u $s $dn outer]
    cmfb_paint $s locali [expr {$us - 0.085}] [expr {$yn - 0.085}] [expr {$us + 0.45}] [expr {$yn + 0.085}]
    cmfb_paint $s locali [expr {$us + 0.28}] $cmfb(ring_s) [expr {$us + 0.45}] [expr {$yn + 0.085}]
    cmfb_paint $s locali [expr {$us - 0.085}] [expr {$yp - 0.085}] [expr {$us + 0.45}] [expr {$yp + 0.085}]
    cmfb_paint $s locali [expr {$us + 0.28}] [expr {$yp - 0.085}] [expr {$us + 0.45}] $cmfb(well_n)
}

proc cmfb_sc {} {
    global cmfb cmfb_line cmfb_reach
    array unset cmfb_reach
    cellname create cmfb_sc
    pushstack cmfb_sc
    cmfb_half -1
    cmfb_half 1

    # lines, shared ones out to the west edge
    set e $cmfb(edge)
    foreach line {n,P1 n,P2 VCM VBREF CMC OUTp} {
        reach cmfb_reach $line -$e
    }
    reach cmfb_reach OUTn $e
    reach cmfb_reach p,P1 -$cmfb(link_P1)
    reach cmfb_reach p,P2 -$cmfb(link_P2)
    foreach line [array names cmfb_reach] {
        lassign $cmfb_reach($line) x1 x2
        set y $cmfb_line($line)
        front_paint metal2 [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x2 + 0.16}] [expr {$y + 0.15}]
    }

    # clocks to the pmos gate lines
    foreach gate {P1 P2} {
        set x -$cmfb(link_$gate)
        front_paint metal3 [expr {$x - 0.15}] $cmfb_line(n,$gate) [expr {$x + 0.15}] $cmfb_line(p,$gate)
        front_via via2 $x $cmfb_line(n,$gate)
        front_via via2 $x $cmfb_line(p,$gate)
    }

    # guard rings
    bias_ring p -$cmfb(ring_x) $cmfb(ring_s) $cmfb(ring_x) $cmfb(ring_n) {s w e}
    bias_ring n -$cmfb(well_x) $cmfb(well_s) $cmfb(well_x) $cmfb(well_n) {n w e}

    set index 1
    foreach {name layer x1 y} [list OUTP metal2 -$e $cmfb_line(OUTp) OUTN metal2 [expr {$e - 0.3}] $cmfb_line(OUTn) \
            CMC metal2 -$e $cmfb_line(CMC) VCM metal2 -$e $cmfb_line(VCM) VBREF metal2 -$e $cmfb_line(VBREF) \
            P1 metal2 -$e $cmfb_line(n,P1) P2 metal2 -$e $cmfb_line(n,P2) \
            VDD metal1 -0.15 $cmfb(well_n) VSS metal1 -0.15 $cmfb(ring_s)] {
        front_port $name $index $layer $x1 [expr {$y - 0.14}] [expr {$x1 + 0.3}] [expr {$y + 0.14}]
        incr index
    }
    popstack
}

# bias_gen: pmos references, bias lines, pmos cascodes, nmos
array set bias {
    ref_y 17.4 ring_top 33.1 ring_ref 1.2 band_top -5.0 band_bottom -19.4
    casc_y -12.05 low_y -16.3 high_y -9.6 east 74.5
}

array set bias_line {
    VBP 0.0 VBPC -0.8 VBNC -1.6 VBN -2.4 VBREF -3.2 IBIAS -4.0
}

proc bias_mid {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# riser from x y up to a bias line
proc bias_riser {line x y} {
    global bias_line
    set top $bias_line($line)
    front_via via2 $x $y
    front_paint metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
    front_via via2 $x $top
    reach bias_reach $line $x
}

# bar across the strips listed, out to x if given
proc bias_bar {device strips y {x ""}} {
    set s [dict get $device s]
    set x1 1e9
    set x2 -1e9
    if {$x ne ""} {
        set x1 $x
        set x2 $x
    }
    foreach i $strips {
        set x [lindex [bias_mid [lindex $s $i]] 0]
        front_via via1 $x $y
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
    }
    front_paint metal2 [expr {$x1 - 0.16}] [expr {$y - 0.2}] [expr {$x2 + 0.16}] [expr {$y + 0.2}]
}

# gate pads joined
proc bias_gates {device first last} {
    set g [dict get $device g]
    lassign [lindex $g $first] x1 y1
    lassign [lindex $g $last] - - x2 y2
    front_paint metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# strips on to a rail
proc bias_extend {device strips y} {
    set s [dict get $device s]
    foreach i $strips {
        lassign [lindex $s $i] x1 y1 x2 y2
        front_paint metal1 $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]
    }
}

# dummy gate to the outer strip
proc bias_dummy {device gate strip} {
    lassign [lindex [dict get $device g] $gate] gx1 gy1 gx2 gy2
    lassign [lindex [dict get $device s] $strip] sx1 sy1 sx2 sy2
    front_paint metal1 [expr {min($gx1, $sx1)}] $gy1 [expr {max($gx2, $sx2)}] $gy2
    front_paint metal1 $sx1 [expr {min($sy1, $gy1)}] $sx2 [expr {max($sy2, $gy2)}]
}

proc bias_list {first last step} {
    set l {}
    for {set i $first} {$i <= $last} {incr i $step} {
        lappend l $i
    }
    return $l
}

# references interdigitated in three diffusions, well taps between them because a finger over
# 15 um from a tap breaks latch-up rule lu.3
proc bias_references {x} {
    global bias
    set order {A T S R R T A S S R A T}
    set k 0
    foreach segment {0 1 2} {
        set xs [expr {$x + 11.595 + $segment * 24.39}]
        set device [bias_device mpref$segment pfet_01v8 $xs $bias(ref_y) w 30 l 2 nf 10 topc 0 botc 1 guard 0]
        bias_extend $device {0 1 3 5 7 9 10} $bias(ring_top)
        bias_dummy $device 0 0
        bias_dummy $device 9 10
        set bar [bias_gates $device 1 8]
        lassign [bias_mid [lindex [dict get $device g] 4]] xg yg
        front_via via1 $xg $yg
        lappend gates $xg
        foreach i {2 4 6 8} {
            lappend drains([lindex $order $k]) [list $device $i]
            incr k
        }
        if {$segment > 0} {
            bias_side n v [expr {$xs - 12.195}] $bias(ring_ref) $bias(ring_top) 0
        }
    }

    # drains
    set y 4.0
    foreach d {R A T S} {
        foreach strip $drains($d) {
            lassign $strip device i
            lassign [bias_mid [lindex [dict get $device s] $i]] xs
            front_via via1 $xs $y
        }
        front_paint metal2 [expr {$x + 1.0}] [expr {$y - 0.2}] [expr {$x + 72.0}] [expr {$y + 0.2}]
        set bar_y($d) $y
        set y [expr {$y + 1.5}]
    }

    # gates to vbp
    front_paint metal2 [expr {[lindex $gates 0] - 0.16}] [expr {$yg - 0.16}] \
        [expr {[lindex $gates end] + 0.16}] [expr {$yg + 0.16}]
    set xg [lindex $gates 1]
    front_paint metal2 [expr {$xg - 0.2}] 0 [expr {$xg + 0.2}] $yg
    reach bias_reach VBP $xg
    return [array get bar_y]
}

# pmos cascodes and the vbpc diode
proc bias_cascodes {x bar_ys} {
    global bias
    array set bar_y $bar_ys
    set k 0
    foreach d {R A T S} out {VBP VBNC VBN VBREF} {
        set xc [expr {$x + 2.12 + $k * 5.24}]
        set device [bias_device mpc$k pfet_01v8 $xc $bias(casc_y) w 12.5 l 0.5 nf 5 topc 0 botc 1 guard 0]
        set gates [bias_gates $device 0 4]
        if {$k == 0} {
            set first [lindex $gates 0]
            set y_gate [lindex [bias_mid $gates] 1]
        }
        set last [lindex $gates 2]
        bias_bar $device {0 2 4} $bias(high_y)
        bias_bar $device {1 3 5} $bias(low_y)

        # source to its reference, drain to its line
        set xs [expr {$xc - 1.0}]
        front_via via2 $xs $bias(high_y)
        front_paint metal3 [expr {$xs - 0.15}] $bias(high_y) [expr {$xs + 0.15}] $bar_y($d)
        front_via via2 $xs $bar_y($d)
        bias_riser $out [expr {$xc + 1.0}] $bias(low_y)
        incr k
    }

    # vbpc diode
    set xb [expr {$xc + 2.12 + 1.0 + 0.79}]
    set device [bias_device mpb pfet_01v8 $xb [expr {$bias(casc_y) - 6.25 + 3.5}] w 7 l 1 nf 1 topc 0 botc 1 guard 0]
    bias_extend $device 1 $bias(band_top)
    lassign [lindex [dict get $device g] 0] gx1 gy1 gx2 gy2
    front_paint metal1 $first [expr {$y_gate - 0.115}] [expr {($gx1 + $gx2) / 2.0}] [expr {$y_gate + 0.115}]
    front_paint metal1 [expr {($gx1 + $gx2) / 2.0 - 0.115}] [expr {min($gy1, $y_gate - 0.115)}] \
        [expr {($gx1 + $gx2) / 2.0 + 0.115}] [expr {max($gy2, $y_gate + 0.115)}]
    lassign [bias_mid [lindex [dict get $device s] 0]] xd yd
    front_via via1 $xd $yd
    bias_riser VBPC $xd $yd
    set xg [expr {$x + 2.12 + 2.62}]
    bias_stack $xg $y_gate 1 2
    bias_riser VBPC $xg $y_gate
    return [expr {$xb + 0.79}]
}

# nmos mirrors and references
proc bias_nmos {x} {
    global bias
    set y_low [expr {$bias(band_bottom) + 0.6}]

    # ibias diode between its copies
    set xm [expr {$x + 5.305}]
    set device [bias_device mnm nfet_01v8 $xm [expr {$y_low + 2.5}] w 5 l 1 nf 8 topc 1 botc 0 guard 0]
    bias_extend $device {0 1 3 5 7 8} $bias(band_bottom)
    bias_dummy $device 0 0
    bias_dummy $device 7 8
    set bar [bias_gates $device 1 6]
    set s [dict get $device s]
    foreach i {2 4 6} line {VBP IBIAS VBPC} {
        lassign [bias_mid [lindex $s $i]] xs ys
        front_via via1 $xs $ys
        bias_riser $line $xs $ys
    }
    bias_extend $device 4 [lindex [bias_mid $bar] 1]
    set x [expr {$xm + 5.305 + 1.2}]

    # vbnc diode
    set xd [expr {$x + 1.04}]
    set device [bias_device mnb nfet_01v8 $xd [expr {$y_low + 1.0}] w 2 l 1.5 nf 1 topc 1 botc 0 guard 0]
    bias_extend $device 0 $bias(band_bottom)
    lassign [bias_mid [lindex [dict get $device s] 1]] xs ys
    lassign [bias_mid [lindex [dict get $device g] 0]] xg yg
    front_via via1 $xs $ys
    front_via via1 $xg $yg
    front_paint metal2 [expr {$xs - 0.16}] $ys [expr {$xs + 0.16}] $yg
    front_paint metal2 $xg [expr {$yg - 0.16}] $xs [expr {$yg + 0.16}]
    bias_riser VBNC $xg $yg
    set x [expr {$xd + 1.04 + 1.2}]

    # vbref reference
    set xs [expr {$x + 2.725}]
    bias_stacked $xs {w 4.5 l 0.5 nf 2} {w 6 l 1 nf 4} VBREF
    set x [expr {$xs + 2.725 + 1.2}]

    # tail reference
    set xt [expr {$x + 9.305}]
    bias_stacked $xt {w 5 l 2 nf 8} {w 6 l 1 nf 8} VBN
    return [expr {$xt + 9.305}]
}

# reference under its cascode
proc bias_stacked {x low high line} {
    global bias
    set y_low [expr {$bias(band_bottom) + 0.6}]
    set n [dict get $low nf]
    set w [dict get $low w]
    set device [bias_device mn${line}r nfet_01v8 $x [expr {$y_low + $w / 2.0}] {*}$low topc 1 botc 0 guard 0]
    bias_extend $device [bias_list 0 $n 2] $bias(band_bottom)
    set gate [bias_gates $device 0 [expr {$n - 1}]]
    set y_mid [expr {$y_low + $w / 2.0}]
    set xm [expr {$x - 1.5}]
    bias_bar $device [bias_list 1 [expr {$n - 1}] 2] $y_mid $xm

    set nc [dict get $high nf]
    set wc [dict get $high w]
    set yc [expr {$bias(band_top) - 1.6 - $wc / 2.0}]
    set cascode [bias_device mn${line}c nfet_01v8 $x $yc {*}$high topc 1 botc 0 guard 0]
    set cgate [bias_gates $cascode 0 [expr {$nc - 1}]]
    set y_source [expr {$yc - $wc / 4.0}]
    set y_drain [expr {$yc + $wc / 4.0}]
    bias_bar $cascode [bias_list 0 $nc 2] $y_source
    bias_bar $cascode [bias_list 1 [expr {$nc - 1}] 2] $y_drain

    # middle node
    front_paint metal2 [expr {$xm - 0.2}] $y_mid [expr {$xm + 0.2}] $y_source

    # risers
    set xr [lindex [bias_mid [lindex [dict get $device g] [expr {$n / 2}]]] 0]
    bias_stack $xr [lindex [bias_mid $gate] 1] 1 3
    front_via via2 $xr $y_drain
    bias_riser $line $xr [lindex [bias_mid $gate] 1]
    set xc [expr {$x - 1.935}]
    bias_stack $xc [lindex [bias_mid $cgate] 1] 1 2
    bias_riser VBNC $xc [lindex [bias_mid $cgate] 1]
}

proc bias_gen {} {
    global bias bias_line bias_reach
    array unset bias_reach
    cellname create bias_gen
    pushstack bias_gen

    set bar_ys [bias_references 0.7]
    bias_ring n 0 $bias(ring_ref) 73.37 $bias(ring_top) {s n w e}
    set x_casc [bias_cascodes 0.9 $bar_ys]
    set east_casc [expr {$x_casc + 0.9}]
    bias_ring n 0 $bias(band_bottom) $east_casc $bias(band_top) {s n w e}
    set x_nmos [expr {$east_casc + 0.265 + 0.6}]
    set east [bias_nmos [expr {$x_nmos + 0.9}]]
    bias_ring p $x_nmos $bias(band_bottom) [expr {$east + 0.9}] $bias(band_top) {s n w e}

    # wells joined
    front_paint metal1 -0.145 $bias(band_top) 0.145 $bias(ring_ref)

    # bias lines
    foreach line [array names bias_line] {
        reach bias_reach $line $bias(east)
        lassign $bias_reach($line) x1 x2
        set y $bias_line($line)
        front_paint metal2 [expr {$x1 - 0.25}] [expr {$y - 0.2}] [expr {$x2 + 0.25}] [expr {$y + 0.2}]
    }

    set e $bias(east)
    set index 1
    foreach name {IBIAS VBP VBPC VBNC VBN VBREF} {
        set y $bias_line($name)
        front_port $name $index metal2 [expr {$e - 0.3}] [expr {$y - 0.15}] $e [expr {$y + 0.15}]
        incr index
    }
    front_port VDD 7 metal1 30.0 [expr {$bias(ring_top) - 0.14}] 30.3 [expr {$bias(ring_top) + 0.14}]
    front_port VSS 8 metal1 [expr {$x_nmos + 1.0}] [expr {$bias(band_bottom) - 0.14}] \
        [expr {$x_nmos + 1.3}] [expr {$bias(band_bottom) + 0.14}]
    popstack
}

# ports of a drawn cell, read back from its saved view
proc core_ports {cell} {
    writeall force $cell
    set f [open $cell.mag]
    set ports [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set ports $name [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $f
    return $ports
}

# port of a placed cell, orientation 0, h or 270
proc core_port {ports name orient dx dy} {
    lassign [dict get $ports $name] layer x1 y1 x2 y2
    switch $orient {
        0 { set r [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] }
        h { set r [list [expr {$dx - $x2}] [expr {$y1 + $dy}] [expr {$dx - $x1}] [expr {$y2 + $dy}]] }
        270 { set r [list [expr {$dx - $y2}] [expr {$x1 + $dy}] [expr {$dx - $y1}] [expr {$x2 + $dy}]] }
    }
    return [concat $layer $r]
}

proc core_hline {layer x1 x2 y w} {
    front_paint $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc core_vline {layer x y1 y2 w} {
    front_paint $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# mdac_core: cmfb_sc east of the ota turned a quarter, bias_gen above; phases reach the cmfb
# by a channel south of the array, away from xp and xn
array set core {
    ota_x 69.0 gap_vcm 65.6 gap_vss 66.5 gap_vdd 67.8 out_via 66.5
    rail_vss -63.75 line_P1 -67.0 line_VCM -68.2 line_P2 -69.4 west_P1 -88.0 west_P2 -89.2
    cmfb_dx 23.0 bias_dx 82.0 bias_dy 80.5 riser 1.2
}

proc mdac_core {} {
    global core
    set front [core_ports mcs_front]
    set ota [core_ports ota_fc]
    set cmfb [core_ports cmfb_sc]
    set bias [core_ports bias_gen]

    cellname create mdac_core
    pushstack mdac_core
    set xo $core(ota_x)
    front_place mcs_front front 0 0
    front_place ota_fc ota $xo 0
    set xe [lindex [core_port $ota VBP 0 $xo 0] 3]
    set xc [expr {$xe + $core(cmfb_dx)}]
    front_place cmfb_sc cmfb $xc 0 270
    set xb [expr {$xe + $core(bias_dx)}]
    set yb $core(bias_dy)
    front_place bias_gen bias $xb $yb h

    # summing nodes and outputs across the gap
    foreach {a b layer} {XP INN metal5 XN INP metal5 VOUTP OUTP metal4 VOUTN OUTN metal4} {
        lassign [core_port $front $a 0 0 0] - - y1 x1 y2
        lassign [core_port $ota $b 0 $xo 0] - x2
        front_paint $layer $x1 $y1 $x2 $y2
        set yat($a) [expr {($y1 + $y2) / 2.0}]
    }

    # outputs over the ota to the cmfb
    lassign [core_port $cmfb OUTP 270 $xc 0] - xp1 yp1 xp2
    lassign [core_port $cmfb OUTN 270 $xc 0] - - - - yn2
    set xout [expr {($xp1 + $xp2) / 2.0}]
    foreach a {VOUTP VOUTN} s {-1 1} yport [list $yp1 $yn2] {
        front_via via4 $core(out_via) $yat($a)
        core_hline metal5 [expr {$core(out_via) - 0.8}] [expr {$xout + 0.8}] $yat($a) 1.6
        set ye [expr {$s * 19.5}]
        core_vline metal5 $xout [expr {$ye - $s * 0.8}] $yat($a) 1.6
        bias_stack $xout $ye 2 5
        core_vline metal2 $xout $yport $ye 0.3
    }

    # cmfb ports, vias staggered
    foreach name {CMC VBREF VCM P1 P2} {
        lassign [core_port $cmfb $name 270 $xc 0] - x1 - x2 y2
        set xs($name) [expr {($x1 + $x2) / 2.0}]
        set ys($name) $y2
    }
    foreach name {CMC VBREF VCM} y_end {-17.0 -18.0 -16.0} {
        core_vline metal2 $xs($name) $y_end $ys($name) 0.3
        front_via via2 $xs($name) $y_end
        set yj($name) $y_end
    }

    # bias lines
    set k 0
    foreach name {VBP VBPC VBNC VBN VBREF} {
        set x [expr {$xe + $core(riser) * ($k + 1)}]
        lassign [core_port $bias $name h $xb $yb] - x1 y1 x2 y2
        set yl [expr {($y1 + $y2) / 2.0}]
        front_paint metal2 [expr {$x - 0.2}] [expr {$yl - 0.2}] $x2 [expr {$yl + 0.2}]
        front_via via2 $x $yl
        if {$name eq "VBREF"} {
            set yt $yj(VBREF)
        } else {
            lassign [core_port $ota $name 0 $xo 0] - px1 py1 - py2
            set yt [expr {($py1 + $py2) / 2.0}]
            front_via via3 $x $yt
            front_paint metal4 $px1 $py1 $x $py2
        }
        core_vline metal3 $x [expr {min($yl, $yt) - 0.15}] [expr {max($yl, $yt) + 0.15}] 0.3
        incr k
    }
    set xv [expr {$xe + $core(riser) * 5}]
    core_hline metal3 [expr {$xv - 0.15}] $xs(VBREF) $yj(VBREF) 0.3

    # cmc to the ota
    set x [expr {$xe + $core(riser) * 6}]
    lassign [core_port $ota CMC 0 $xo 0] - px1 py1 - py2
    set ycmc [expr {($py1 + $py2) / 2.0}]
    core_hline metal3 [expr {$x - 0.15}] $xs(CMC) $yj(CMC) 0.3
    core_vline metal3 $x [expr {$yj(CMC) - 0.15}] [expr {$ycmc + 0.15}] 0.3
    front_via via3 $x $ycmc
    front_paint metal4 $px1 $py1 $x $py2

    # channel south of the array and the ota
    set y_chan_top [expr {$core(rail_vss) + 1.25}]
    front_paint metal4 60.0 [expr {$core(rail_vss) - 1.25}] [expr {$xc + 3.8}] $y_chan_top
    foreach name {P1 P2} {
        lassign [core_port $front $name 0 0 0] - x1 y1 x2 y2
        set xw $core(west_$name)
        set yl $core(line_$name)
        front_paint metal4 [expr {$xw - 0.25}] $y1 $x2 $y2
        core_vline metal4 $xw [expr {$yl - 0.25}] $y2 0.5
        core_hline metal4 [expr {$xw - 0.25}] [expr {$xs($name) + 0.25}] $yl 0.5
        core_vline metal2 $xs($name) $yl $ys($name) 0.3
        bias_stack $xs($name) $yl 2 4
    }
    set xvcm [expr {$xc - 0.3}]
    core_hline metal3 $xs(VCM) [expr {$xvcm + 0.15}] $yj(VCM) 0.3
    core_vline metal3 $xvcm $core(line_VCM) [expr {$yj(VCM) + 0.15}] 0.3
    front_via via3 $xvcm $core(line_VCM)
    core_hline metal4 [expr {$core(gap_vcm) - 0.4}] [expr {$xvcm + 0.4}] $core(line_VCM) 0.8

    # vcm and the array's supplies in the gap
    lassign [core_port $front VCM 0 0 0] - x1 y1 x2 y2
    set yv [expr {($y1 + $y2) / 2.0}]
    front_paint metal4 $x1 $y1 [expr {$core(gap_vcm) + 0.25}] $y2
    front_via via3 $core(gap_vcm) $yv
    core_vline metal3 $core(gap_vcm) $core(line_VCM) $yv 0.3
    front_via via3 $core(gap_vcm) $core(line_VCM)
    lassign [core_port $front VSS 0 0 0] - x1 y1 x2 y2
    front_paint metal2 $x1 $y1 [expr {$core(gap_vss) + 0.25}] $y2
    front_via via2 $core(gap_vss) [expr {($y1 + $y2) / 2.0}]
    core_vline metal3 $core(gap_vss) $core(rail_vss) [expr {($y1 + $y2) / 2.0}] 0.3
    front_via via3 $core(gap_vss) $core(rail_vss)
    lassign [core_port $front VDD 0 0 0] - x1 y1 x2 y2
    lassign [core_port $ota VDD 0 $xo 0] - - vy1 - vy2
    set yt [expr {($vy1 + $vy2) / 2.0}]
    front_paint metal2 $x1 $y1 [expr {$core(gap_vdd) + 0.25}] $y2
    front_via via2 $core(gap_vdd) [expr {($y1 + $y2) / 2.0}]
    core_vline metal3 $core(gap_vdd) [expr {($y1 + $y2) / 2.0}] $yt 0.3
    front_via via3 $core(gap_vdd) $yt
    front_paint metal4 [expr {$core(gap_vdd) - 0.4}] $vy1 [expr {$xo + 1.0}] $vy2

    # cmfb and bias_gen supplies
    set x [expr {$xc + 3.3}]
    core_vline metal1 $x -15.8 15.8 0.29
    foreach s {-1 1} {
        bias_stack $x [expr {$s * 15.7}] 1 4
    }
    core_vline metal4 $x [expr {$core(rail_vss) - 1.0}] -15.2 1.0
    set y [expr {$yb - 19.4}]
    core_vline metal4 $x 15.2 $y 1.0
    bias_stack $x $y 1 4
    set x [expr {$xc - 8.95}]
    core_vline metal1 $x 9.0 15.8 0.29
    bias_stack $x 15.7 1 4
    set y [expr {$yb + 1.2}]
    core_vline metal4 $x 15.2 $y 1.0
    bias_stack $x $y 1 4
    set x [expr {$xe + 9.5}]
    front_paint metal4 [expr {$xe - 1.0}] $vy1 [expr {$x + 0.5}] $vy2
    set y [expr {$yb + 33.1}]
    core_vline metal4 $x $y $vy2 1.0
    bias_stack $x $y 1 4

    # ports, and labels of the summing nodes and cmc
    set ports {}
    foreach name {VINP VINN VRP VRN P1 P1E RST P2 SELH1 SELH2 SELH3 SELM1 SELM2 SELM3 SELL1 SELL2 SELL3 VCM} {
        dict set ports $name [core_port $front $name 0 0 0]
    }
    foreach name {VOUTP VOUTN} {
        dict set ports $name [list metal4 65.1 [expr {$yat($name) - 0.4}] 65.6 [expr {$yat($name) + 0.4}]]
    }
    dict set ports IBIAS [core_port $bias IBIAS h $xb $yb]
    dict set ports VDD [list metal4 [expr {$core(gap_vdd) - 0.3}] [expr {$yt - 0.5}] [expr {$core(gap_vdd) + 0.3}] [expr {$yt + 0.5}]]
    dict set ports VSS [list metal4 60.2 [expr {$core(rail_vss) - 0.5}] 61.2 [expr {$core(rail_vss) + 0.5}]]
    set index 1
    foreach name {VINP VINN VOUTP VOUTN VRP VRN VCM IBIAS P1 P1E RST P2 SELH1 SELH2 SELH3 SELM1 SELM2
                  SELM3 SELL1 SELL2 SELL3 VDD VSS} {
        front_port $name $index {*}[dict get $ports $name]
        incr index
    }
    foreach name {XP XN} {
        front_paint metal5 65.2 [expr {$yat($name) - 0.5}] 66.2 [expr {$yat($name) + 0.5}]
        label $name c metal5
    }
    front_paint metal4 [expr {$xe + 0.5}] [expr {$ycmc - 0.2}] [expr {$xe + 1.0}] [expr {$ycmc + 0.2}]
    label CMC c metal4
    popstack
}

front_mcs
ota_fc
cmfb_sc
bias_gen
mdac_core
load mdac_core
cellname delete (UNNAMED)

# wait a second before writing: magic marks cells made in the current second as out of date
after 1000
writeall force
quit -noprompt

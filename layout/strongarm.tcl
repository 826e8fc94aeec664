# um; u is the distance from the cell's axis, s is -1 on the gl side (west) and +1 on the
# gr side (east), so that one drawing of a half gives both mirror images

array set strongarm {
    width 24.0 axis 12.0 edge_tap 0.35 cap 7.37
    trunk 5.2 link 0.8 edge_in 11.5 edge_vss 10.7 buffer_in 6.9
}

# heights, south to north
array set strongarm_y {
    s1_tap 0.3 s1_qi 0.755 s1_diff 1.05 s1_tap_n 2.75 lane_a 2.75 lane_b 3.3
    s2_tap 3.25 s2_diff 4.05 mid_vdd 5.5 o_jog 5.5 s3_diff_top 7.9 s3_tap_n 8.65
    latch 8.75 s4_tap 9.2 shield_c 9.35 lane_c 9.9 lane_d 10.4 shield_d 10.95
    s4_diff 11.65 tail 12.1 mid_vss 14.05 r2_diff 14.45 lane_r 17.15 lane_g 17.65 r1_diff 18.35
    quad_tap_n 20.75 in_via 19.65 cap_i 25.05 net4_jog 29.35 cap_r 33.65
    band_vdd 38.05 band_in 38.8 band_fan_p 39.3 reset_via 39.55 band_p_top 43.15
    band_tap_n 43.9 p1eb 43.9 trkb 44.4 band_tap_p 44.4 trk 44.9 hld 45.4
    band_n_diff 46.1 band_fan_n 48.55 band_vss 50.55 height 50.85
}

proc strongarm_x {s u} {
    global strongarm
    return [expr {$strongarm(axis) + ($s < 0 ? -$u : $u)}]
}

proc strongarm_paint {s layer u1 y1 u2 y2} {
    draw_paint $layer [strongarm_x $s $u1] $y1 [strongarm_x $s $u2] $y2
}

proc strongarm_via {s kind u y} {
    draw_via $kind [strongarm_x $s $u] $y
}

proc strongarm_stack {s u y from to} {
    draw_stack [strongarm_x $s $u] $y $from $to
}

proc strongarm_hline {s layer y u1 u2 w} {
    strongarm_paint $s $layer $u1 [expr {$y - $w / 2.0}] $u2 [expr {$y + $w / 2.0}]
}

proc strongarm_vline {s layer u y1 y2 w} {
    strongarm_paint $s $layer [expr {$u - $w / 2.0}] $y1 [expr {$u + $w / 2.0}] $y2
}

proc strongarm_to_u {s x1 y1 x2 y2} {
    global strongarm
    set c $strongarm(axis)
    if {$s < 0} {
        return [list [expr {$c - $x2}] $y1 [expr {$c - $x1}] $y2]
    }
    return [list [expr {$x1 - $c}] $y1 [expr {$x2 - $c}] $y2]
}

# generated device with its channel centred on u and the bottom (b), centre (c) or top (t)
# of its diffusion at y; returns its contact strips (inner first) and gate pads (top, bot)
proc strongarm_dev {name device s u y anchor args} {
    set cell [draw_gencell $device guard 0 {*}$args]
    set geometry [draw_geometry $cell]
    lassign [draw_extent $geometry {nmos pmos nmoslvt pmoslvt}] gx1 gy1 gx2 gy2
    set h [expr {$gy2 - $gy1}]
    switch $anchor {
        b { set yc [expr {$y + $h / 2.0}] }
        t { set yc [expr {$y - $h / 2.0}] }
        default { set yc $y }
    }
    set xo [expr {[strongarm_x $s $u] - ($gx1 + $gx2) / 2.0}]
    set yo [expr {$yc - ($gy1 + $gy2) / 2.0}]
    draw_place $cell $name $xo $yo
    set parts [dict create strips {} top {} bot {}]
    foreach r [dict get $geometry viali] {
        lassign $r x1 y1 x2 y2
        set ur [strongarm_to_u $s [expr {$x1 + $xo}] [expr {$y1 + $yo}] [expr {$x2 + $xo}] \
            [expr {$y2 + $yo}]]
        if {$y1 >= $gy1 - 0.001 && $y2 <= $gy2 + 0.001} {
            dict lappend parts strips $ur
        } elseif {$y1 > $gy2} {
            dict lappend parts top $ur
        } else {
            dict lappend parts bot $ur
        }
    }
    set dev [dict create u $u y1 [expr {$yc - $h / 2.0}] y2 [expr {$yc + $h / 2.0}]]
    dict for {key rects} $parts {
        dict set dev $key [lsort -real -index 0 $rects]
    }
    return $dev
}

proc strongarm_strip {dev i} {
    return [lindex [dict get $dev strips] $i]
}

proc strongarm_strip_u {dev i} {
    lassign [strongarm_strip $dev $i] u1 - u2
    return [expr {($u1 + $u2) / 2.0}]
}

# metal1 along a strip, stretched to y
proc strongarm_extend {s dev i y} {
    lassign [strongarm_strip $dev $i] u1 y1 u2 y2
    strongarm_paint $s metal1 [expr {$u1 - 0.03}] [expr {min($y, $y1)}] [expr {$u2 + 0.03}] \
        [expr {max($y, $y2)}]
}

# metal1 over the gate pads of one side, joined, and on to y if given
proc strongarm_gate {s dev side {y ""}} {
    set pads [dict get $dev $side]
    lassign [lindex $pads 0] u1 y1
    lassign [lindex $pads end] - - u2 y2
    set u1 [expr {$u1 - 0.06}]
    set u2 [expr {$u2 + 0.06}]
    set y1 [expr {$y1 - 0.03}]
    set y2 [expr {$y2 + 0.03}]
    strongarm_paint $s metal1 $u1 $y1 $u2 $y2
    if {$y ne ""} {
        set uc [dict get $dev u]
        strongarm_paint $s metal1 [expr {$uc - 0.115}] [expr {min($y, $y1)}] [expr {$uc + 0.115}] \
            [expr {max($y, $y2)}]
    }
    return [list $u1 $y1 $u2 $y2]
}

# horizontal side of a tap ring, across the whole cell; with metal it is a supply strap
proc strongarm_tap_line {kind y metal} {
    global strongarm
    set w $strongarm(width)
    set t $strongarm(edge_tap)
    draw_ring_side $kind h $y $t [expr {$w - $t}] 0
    if {$metal} {
        draw_paint metal1 0 [expr {$y - 0.2}] $w [expr {$y + 0.2}]
        draw_paint mcon [expr {$t + 0.34}] [expr {$y - 0.085}] [expr {$w - $t - 0.34}] \
            [expr {$y + 0.085}]
    }
}

# vertical sides of a ring, and an n ring's well, which runs to both edges so that the
# wells of neighbouring cells merge
proc strongarm_ring_sides {kind y1 y2} {
    global strongarm
    set w $strongarm(width)
    set t $strongarm(edge_tap)
    draw_ring_side $kind v $t $y1 $y2 1
    draw_ring_side $kind v [expr {$w - $t}] $y1 $y2 1
    if {$kind eq "n"} {
        draw_paint nwell 0 [expr {$y1 - 0.265}] $w [expr {$y2 + 0.265}]
    }
}

proc strongarm_strap {y} {
    global strongarm
    draw_paint metal2 0 [expr {$y - 0.16}] $strongarm(width) [expr {$y + 0.16}]
}

# buffers and nand latch, pmos row s2 over nmos row s1, columns from the axis out:
# qp2/qn2 (gate qb), qp1/qn1, then the two inverters from out
proc strongarm_output {s} {
    global strongarm strongarm_y
    set ya $strongarm_y(lane_a)
    set yb $strongarm_y(lane_b)
    set own [expr {$s < 0 ? $ya : $yb}]
    set other [expr {$s < 0 ? $yb : $ya}]
    set n1 $strongarm_y(s1_diff)
    set p2 $strongarm_y(s2_diff)
    set u_o $strongarm(buffer_in)
    set n {}
    set p {}
    set prefix [expr {$s < 0 ? {XMQ XMQ XML XML} : {XMB XMB XMR XMR}}]
    foreach u {1.0 2.7 4.4 6.1} k {2 1 2 1} pre $prefix {
        lappend n [strongarm_dev ${pre}N$k nfet_01v8 $s $u $n1 b w 1 l 0.15 nf 1 topc 1 botc 0]
        if {$pre in {XML XMR} && $k == 1} {
            lappend p [strongarm_dev ${pre}P$k pfet_01v8 $s [expr {$u + 0.075}] $p2 b \
                w 0.5 l 0.3 nf 1 topc 0 botc 1]
        } else {
            lappend p [strongarm_dev ${pre}P$k pfet_01v8 $s $u $p2 b w 1 l 0.15 nf 1 topc 0 botc 1]
        }
    }
    lassign $n qn2 qn1 ln2 ln1
    lassign $p qp2 qp1 lp2 lp1

    # supplies
    set y_vss [expr {$strongarm_y(s1_tap) + 0.2}]
    set y_vdd [expr {$strongarm_y(mid_vdd) - 0.2}]
    foreach {d i} [list $qn2 0 $ln2 1 $ln1 1] {
        strongarm_extend $s $d $i $y_vss
    }
    foreach {d i} [list $qp2 0 $qp1 1 $lp2 1 $lp1 1] {
        strongarm_extend $s $d $i $y_vdd
    }

    # series node of the nand, under the nmos row
    set yq $strongarm_y(s1_qi)
    strongarm_extend $s $qn2 1 [expr {$yq - 0.115}]
    strongarm_extend $s $qn1 1 [expr {$yq - 0.115}]
    strongarm_paint $s metal1 [expr {[strongarm_strip_u $qn2 1] - 0.115}] [expr {$yq - 0.115}] \
        [expr {[strongarm_strip_u $qn1 1] + 0.115}] [expr {$yq + 0.115}]

    # drains, nmos to pmos on metal2
    set yn [expr {$n1 + 0.5}]
    set yp [expr {$p2 + 0.25}]
    set u_q [strongarm_strip_u $qn1 0]
    set u_b2 [strongarm_strip_u $ln2 0]
    set u_b1 [strongarm_strip_u $ln1 0]
    foreach u [list $u_q $u_b2 $u_b1] {
        strongarm_via $s via1 $u $yn
        strongarm_via $s via1 $u $yp
        strongarm_vline $s metal2 $u $yn $yp 0.32
    }
    strongarm_paint $s metal1 [expr {[strongarm_strip_u $qp2 1] - 0.115}] [expr {$yp - 0.15}] \
        [expr {$u_q + 0.115}] [expr {$yp + 0.15}]

    # gates, pmos pads down to nmos pads
    set links {}
    foreach dn $n dp $p {
        lassign [strongarm_gate $s $dn top] - - - ytop
        lassign [strongarm_gate $s $dp bot] - ybot
        set un [dict get $dn u]
        set up [dict get $dp u]
        strongarm_paint $s metal1 [expr {min($un, $up) - 0.115}] $ytop [expr {max($un, $up) + 0.115}] $ybot
        lappend links $un
    }
    lassign $links ua ub uc ud

    # lanes to the next gate; q crosses the axis at this side's level, qb arrives at the other
    foreach {from to} [list $u_b2 $ub $u_b1 $uc] {
        set ut [expr {$to + 0.25}]
        strongarm_paint $s metal1 [expr {$to - 0.115}] [expr {$ya - 0.16}] [expr {$ut + 0.16}] [expr {$ya + 0.16}]
        strongarm_via $s via1 $ut $ya
        strongarm_hline $s metal2 $ya $ut $from 0.32
    }
    set ut [expr {$ud + 0.3}]
    strongarm_paint $s metal1 [expr {$ud - 0.115}] [expr {$ya - 0.16}] [expr {$ut + 0.16}] [expr {$ya + 0.16}]
    strongarm_via $s via1 $ut $ya
    strongarm_via $s via2 $u_o $ya
    strongarm_hline $s metal2 $ya $ut $u_o 0.32
    set ut [expr {$ua - 0.25}]
    strongarm_paint $s metal1 [expr {$ut - 0.16}] [expr {$other - 0.16}] [expr {$ua + 0.115}] [expr {$other + 0.16}]
    strongarm_via $s via1 $ut $other
    strongarm_hline $s metal2 $own [expr {-$ut}] $u_q 0.32

    # q to the south edge, out from the latch down to the buffer
    strongarm_via $s via2 $u_q $yb
    strongarm_vline $s metal3 $u_q 0 $yb 0.3
    strongarm_vline $s metal3 $u_o $ya $strongarm_y(o_jog) 0.3
    return $u_q
}

# latch, nmos row s4 (xm5 beside the tail) under pmos row s3 (xm11, xm7, xm9)
proc strongarm_latch {s} {
    global strongarm strongarm_y
    lassign [expr {$s < 0 ? {5 7 9 11} : {6 8 10 12}}] k5 k7 k9 k11
    set top $strongarm_y(s3_diff_top)
    set n4 $strongarm_y(s4_diff)
    set m5 [strongarm_dev XM$k5 nfet_01v8_lvt $s 2.6 $n4 b w 2 l 0.3 nf 1 topc 0 botc 1]
    set m11 [strongarm_dev XM$k11 pfet_01v8 $s 1.3 $top t w 1 l 0.15 nf 1 topc 1 botc 0]
    set m7 [strongarm_dev XM$k7 pfet_01v8 $s 2.6 $top t w 2 l 0.3 nf 1 topc 1 botc 0]
    set m9 [strongarm_dev XM$k9 pfet_01v8 $s 3.9 $top t w 1 l 0.15 nf 1 topc 1 botc 0]

    # supplies
    set y_vdd [expr {$strongarm_y(mid_vdd) + 0.2}]
    foreach {d i} [list $m11 1 $m7 0 $m9 1] {
        strongarm_extend $s $d $i $y_vdd
    }

    # out: pmos drains joined, the nmos drain over metal3, on to the buffer
    set y_bar [expr {$top - 0.5}]
    strongarm_paint $s metal1 [expr {[strongarm_strip_u $m7 1] - 0.115}] [expr {$y_bar - 0.15}] \
        [expr {[strongarm_strip_u $m9 0] + 0.115}] [expr {$y_bar + 0.15}]
    set u_out [strongarm_strip_u $m5 1]
    set y5 [expr {$n4 + 0.45}]
    strongarm_stack $s $u_out $y5 1 3
    strongarm_stack $s $u_out [expr {[dict get $m7 y1] + 0.45}] 1 3
    strongarm_vline $s metal3 $u_out $strongarm_y(o_jog) $y5 0.3
    strongarm_hline $s metal3 $strongarm_y(o_jog) [expr {$u_out - 0.15}] \
        [expr {$strongarm(buffer_in) + 0.15}] 0.3

    # pair drain to xm5's source and xm11
    set u_link $strongarm(link)
    foreach d [list $m5 $m11] y [list [expr {$n4 + 1.6}] [expr {$top - 0.3}]] {
        strongarm_via $s via1 [strongarm_strip_u $d 0] $y
        strongarm_via $s via2 $u_link $y
        strongarm_hline $s metal2 $y $u_link [strongarm_strip_u $d 0] 0.32
    }
    strongarm_vline $s metal3 $u_link [expr {$top - 0.3}] $strongarm_y(r1_diff) 0.3

    # reset gates
    set yl $strongarm_y(latch)
    foreach d [list $m11 $m9] {
        strongarm_gate $s $d top $yl
        strongarm_via $s via1 [dict get $d u] $yl
    }

    # cross-coupled gates, fed from the other side's out at its lane
    lassign [strongarm_gate $s $m5 bot] - y5b
    lassign [strongarm_gate $s $m7 top] - - - y7t
    strongarm_vline $s metal1 2.6 $y7t $y5b 0.23
    set own [expr {$s < 0 ? $strongarm_y(lane_c) : $strongarm_y(lane_d)}]
    set other [expr {$s < 0 ? $strongarm_y(lane_d) : $strongarm_y(lane_c)}]
    set ut 2.3
    strongarm_paint $s metal1 [expr {$ut - 0.16}] [expr {$other - 0.16}] 2.6 [expr {$other + 0.16}]
    strongarm_via $s via1 $ut $other
    strongarm_via $s via2 $u_out $own
    strongarm_hline $s metal2 $own [expr {-$ut}] $u_out 0.32
    return [list $u_out $own]
}

# tail on the axis, turned so that its drain (north, to the pair) and source (south, to the
# vss shield) lie across the axis and its gate pads sit on both sides of it
proc strongarm_tail {} {
    global strongarm strongarm_y
    set cell [draw_gencell nfet_01v8 guard 0 w 1 l 0.15 nf 1 topc 1 botc 1]
    set y $strongarm_y(tail)
    draw_place $cell XMT $strongarm(axis) $y 90
    strongarm_stack 1 0 [expr {$y + 0.22}] 1 3
    strongarm_vline 1 metal3 0 [expr {$y + 0.22}] $strongarm_y(r1_diff) 0.3
    strongarm_vline 1 metal1 0 $strongarm_y(shield_d) [expr {$y - 0.2}] 0.23
    strongarm_via 1 via1 0 $strongarm_y(shield_d)
    foreach s {-1 1} {
        strongarm_vline $s metal1 0.775 $strongarm_y(latch) [expr {$y + 0.145}] 0.23
        strongarm_via $s via1 0.775 $strongarm_y(latch)
    }
}

# input pair, xm1 (a) and xm2 (b) crossed over two rows: r1 (north) a b, r2 b a, a dummy
# finger at both ends of each row
proc strongarm_quad {} {
    global strongarm strongarm_y
    set uc 1.285
    set r2 $strongarm_y(r2_diff)
    set r1 $strongarm_y(r1_diff)
    set unit {w 2 l 0.6 nf 2}
    set a1 [strongarm_dev XM1A nfet_01v8 -1 $uc $r1 b {*}$unit topc 0 botc 1]
    set b1 [strongarm_dev XM2A nfet_01v8 1 $uc $r1 b {*}$unit topc 0 botc 1]
    set b2 [strongarm_dev XM2B nfet_01v8 -1 $uc $r2 b {*}$unit topc 1 botc 0]
    set a2 [strongarm_dev XM1B nfet_01v8 1 $uc $r2 b {*}$unit topc 1 botc 0]

    # dummies shorted to vss, up to the north tap line or down to the middle one
    foreach s {-1 1} tag {W E} {
        foreach row {1 2} y [list $r1 $r2] pads {bot top} {
            set d [strongarm_dev XD$row$tag nfet_01v8 $s 3.41 $y b w 2 l 0.6 nf 1 \
                topc [expr {$row == 2}] botc [expr {$row == 1}]]
            set u1 [expr {[lindex [strongarm_strip $d 0] 0] - 0.03}]
            set u2 [expr {[lindex [strongarm_strip $d 1] 2] + 0.03}]
            if {$row == 1} {
                set y1 [expr {[lindex [dict get $d bot] 0 1] - 0.03}]
                set y2 [expr {$strongarm_y(quad_tap_n) - 0.1}]
            } else {
                set y1 [expr {$strongarm_y(mid_vss) + 0.1}]
                set y2 [expr {[lindex [dict get $d top] 0 3] + 0.03}]
            }
            strongarm_paint $s metal1 $u1 $y1 $u2 $y2
        }
    }

    # buses over each row; the source bus takes the side next to the vss strap in both
    # rows, so that the drain buses of both sides see the same surroundings
    set link $strongarm(link)
    set ub [expr {$uc + 0.16}]
    foreach row [list [list $a1 -1 $b1 1] [list $a2 1 $b2 -1]] levels {{1.0 1.55 0.45} {1.55 0.45 1.0}} \
            y0 [list $r1 $r2] {
        lassign $row da sa db sb
        lassign [lmap v $levels {expr {$y0 + $v}}] y1 y2 y3
        foreach d [list $da $db] s [list $sa $sb] {
            foreach i {0 2} {
                strongarm_via $s via1 [strongarm_strip_u $d $i] $y2
            }
        }
        strongarm_hline 1 metal2 $y2 -2.34 2.34 0.32
        strongarm_via 1 via2 0 $y2
        strongarm_via $sa via1 [strongarm_strip_u $da 1] $y1
        strongarm_via -1 via2 $link $y1
        strongarm_hline 1 metal2 $y1 -$ub $ub 0.32
        strongarm_via $sb via1 [strongarm_strip_u $db 1] $y3
        strongarm_via 1 via2 $link $y3
        strongarm_hline 1 metal2 $y3 -$ub $ub 0.32
    }
    strongarm_vline -1 metal3 $link $r2 [expr {$r1 + 1.0}] 0.3
    strongarm_vline 1 metal3 0 $r2 [expr {$r1 + 1.55}] 0.3
    strongarm_vline 1 metal3 $link $r2 [expr {$r1 + 1.0}] 0.3

    # both drain links end in the same block over the two drain buses of r1
    foreach s {-1 1} {
        strongarm_paint $s metal3 [expr {$link - 0.25}] [expr {$r1 + 0.2}] [expr {$link + 0.25}] \
            [expr {$r1 + 1.25}]
    }

    # gate lanes between the rows, gl above gr; each lane takes its r1 unit by an inner
    # stub and its r2 unit by an outer stub on the other side of the axis
    set t $strongarm(trunk)
    foreach s {-1 1} d1 [list $a1 $b1] d2 [list $b2 $a2] {
        strongarm_gate $s $d1 bot
        strongarm_gate $s $d2 top
    }
    lassign [strongarm_gate -1 $a1 bot] - y_r1
    lassign [strongarm_gate 1 $a2 top] - - - y_r2
    foreach s {-1 1} y [list $strongarm_y(lane_g) $strongarm_y(lane_r)] {
        strongarm_vline $s metal1 0.97 $y $y_r1 0.23
        strongarm_via $s via1 0.97 $y
        strongarm_vline [expr {-$s}] metal1 1.6 $y_r2 $y 0.23
        strongarm_via [expr {-$s}] via1 1.6 $y
        strongarm_paint $s metal2 $t [expr {$y - 0.16}] -1.6 [expr {$y + 0.16}]
        strongarm_stack $s $t $y 2 4
    }
}

# sampling capacitors of one side: top plates on the gate node's metal4 trunk, bottom
# plates by via2 in the outer margin and metal2 to the band
proc strongarm_caps {s cap_in cap_ref} {
    global strongarm strongarm_y
    set cap [draw_gencell cap_mim_m3_1 w 7 l 7 nx 1 ny 1]
    set x [strongarm_x $s $strongarm(cap)]
    set orient [expr {$s < 0 ? "h" : 0}]
    draw_place $cap $cap_in $x $strongarm_y(cap_i) $orient
    draw_place $cap $cap_ref $x $strongarm_y(cap_r) $orient
    set y_low [expr {min($strongarm_y(lane_g), $strongarm_y(lane_r))}]
    strongarm_vline $s metal4 $strongarm(trunk) $y_low [expr {$strongarm_y(reset_via) + 0.3}] 0.6

    # bottom plates
    set u_bot 10.7
    set yi [expr {$strongarm_y(cap_i) + 2.0}]
    set yr [expr {$strongarm_y(cap_r) + 2.0}]
    set yj $strongarm_y(net4_jog)
    set yb $strongarm_y(band_in)
    strongarm_via $s via2 $u_bot $yi
    strongarm_via $s via2 $u_bot $yr
    strongarm_vline $s metal2 $u_bot $yi [expr {$yj + 0.16}] 0.3
    strongarm_hline $s metal2 $yj 9.9 $u_bot 0.32
    strongarm_vline $s metal2 9.9 [expr {$yj - 0.16}] $yb 0.3
    strongarm_vline $s metal2 $u_bot $yr $yb 0.3
    strongarm_via $s via2 9.9 $yb
    strongarm_via $s via2 $u_bot $yb

    # input from the south edge, metal3 up to below the capacitors, metal2 under them
    set ue $strongarm(edge_in)
    strongarm_vline $s metal3 $ue 0 $strongarm_y(in_via) 0.3
    strongarm_via $s via2 $ue $strongarm_y(in_via)
    strongarm_vline $s metal2 $ue $strongarm_y(in_via) $strongarm_y(band_fan_p) 0.3
}

# sampling switches: pmos row (reset switch, tgate halves) under the clock straps, nmos
# row (tgate halves, hold switches) over them; strips fan out to metal3 tracks, each net
# at its own height, pmos strips downward and nmos strips upward
proc strongarm_band {s} {
    global strongarm strongarm_y
    set tag [expr {$s < 0 ? "L" : "R"}]
    set ki [expr {$s < 0 ? 1 : 3}]
    set kr [expr {$s < 0 ? 2 : 4}]
    set pt $strongarm_y(band_p_top)
    set nb $strongarm_y(band_n_diff)
    set mt [strongarm_dev XMT$tag pfet_01v8 $s 5.42 $pt t w 1 l 0.15 nf 1 topc 1 botc 0]
    set mip [strongarm_dev XMS${ki}P pfet_01v8_lvt $s 7.0 $pt t w 2 l 0.35 nf 2 topc 1 botc 0]
    set mrp [strongarm_dev XMS${kr}P pfet_01v8_lvt $s 8.6 $pt t w 2 l 0.35 nf 1 topc 1 botc 0]
    set min [strongarm_dev XMS${ki}N nfet_01v8_lvt $s 5.6 $nb b w 2 l 0.15 nf 1 topc 0 botc 1]
    set mhi [strongarm_dev XMH$ki nfet_01v8 $s 6.7 $nb b w 1 l 0.15 nf 1 topc 0 botc 1]
    set mrn [strongarm_dev XMS${kr}N nfet_01v8_lvt $s 7.8 $nb b w 1 l 0.15 nf 1 topc 0 botc 1]
    set mhr [strongarm_dev XMH$kr nfet_01v8 $s 8.9 $nb b w 1 l 0.15 nf 1 topc 0 botc 1]

    # reset switch: the gate node's contact is kept low, away from the clock straps
    set yt $strongarm_y(reset_via)
    strongarm_extend $s $mt 0 $yt
    strongarm_stack $s [strongarm_strip_u $mt 0] $yt 1 4
    strongarm_extend $s $mt 1 [expr {$strongarm_y(band_vdd) + 0.2}]

    # tracks: input, the bottom plates, the tap
    array set track [list in $strongarm(edge_in) r 10.7 i 9.9 ref 9.1]
    set fp $strongarm_y(band_fan_p)
    set fn $strongarm_y(band_fan_n)
    foreach net {in i r ref} k {0 1 2 3} {
        set level_p($net) [expr {$fp + 0.5 * $k}]
        set level_n($net) [expr {$fn + 0.5 * $k}]
    }
    foreach net {in r i} {
        strongarm_vline $s metal3 $track($net) $strongarm_y(band_in) $level_n($net) 0.3
    }
    strongarm_vline $s metal3 $track(ref) $level_p(ref) $strongarm_y(height) 0.3
    foreach {d i net row} [list \
            $mip 0 in p $mip 2 in p $mip 1 i p $mrp 0 r p $mrp 1 ref p \
            $min 0 in n $min 1 i n $mhi 0 i n $mrn 0 r n $mrn 1 ref n $mhr 0 r n] {
        set y [expr {$row eq "p" ? $level_p($net) : $level_n($net)}]
        set u [strongarm_strip_u $d $i]
        strongarm_extend $s $d $i $y
        strongarm_via $s via1 $u $y
        strongarm_hline $s metal2 $y $u $track($net) 0.32
        strongarm_via $s via2 $track($net) $y
    }
    foreach d [list $mhi $mhr] {
        strongarm_extend $s $d 1 [expr {$strongarm_y(band_vss) - 0.2}]
    }

    # gates to the clock straps
    foreach {d side net} [list $mt top p1eb $mip top trkb $mrp top trkb \
            $min bot trk $mhi bot hld $mrn bot trk $mhr bot hld] {
        strongarm_gate $s $d $side $strongarm_y($net)
        strongarm_via $s via1 [dict get $d u] $strongarm_y($net)
    }
}

proc strongarm_cell {} {
    global strongarm strongarm_y
    draw_cell strongarm
    set w $strongarm(width)
    set h $strongarm_y(height)

    # rings; straps where a side carries metal1, li alone where gate links cross
    foreach {kind y1 mid y2 m1 m2 m3} {
        p s1_tap {} s1_tap_n 1 0 0
        n s2_tap mid_vdd s3_tap_n 0 1 0
        p s4_tap mid_vss quad_tap_n 0 1 1
        n band_vdd {} band_tap_n 1 0 0
        p band_tap_p {} band_vss 0 0 1
    } {
        strongarm_tap_line $kind $strongarm_y($y1) $m1
        if {$mid ne ""} {
            strongarm_tap_line $kind $strongarm_y($mid) $m2
        }
        strongarm_tap_line $kind $strongarm_y($y2) $m3
        strongarm_ring_sides $kind $strongarm_y($y1) $strongarm_y($y2)
    }
    foreach net {latch p1eb trkb trk hld} {
        strongarm_strap $strongarm_y($net)
    }

    # vss shields on both sides of the cross-coupling lanes, so that each lane has vss on
    # one side and the other lane on the other, away from latch and the pads
    foreach y [list $strongarm_y(shield_c) $strongarm_y(shield_d)] {
        strongarm_strap $y
        draw_via via1 $strongarm(edge_tap) $y
        draw_via via1 [expr {$w - $strongarm(edge_tap)}] $y
    }

    set ports {}
    foreach s {-1 1} side {L R} q {Q QB} out {OUTL OUTR} {
        set u_q [strongarm_output $s]
        lassign [strongarm_latch $s] u_out y_out
        strongarm_caps $s XCI$side XCR$side
        strongarm_band $s
        set x [strongarm_x $s $u_q]
        dict set ports $q [list metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5]
        set x [strongarm_x $s $u_out]
        dict set ports $out [list metal2 [expr {$x - 0.15}] [expr {$y_out - 0.15}] \
            [expr {$x + 0.15}] [expr {$y_out + 0.15}]]
    }
    strongarm_tail
    strongarm_quad

    # vss: the output ring to the core ring at both edges, the band ring down the axis
    foreach s {-1 1} {
        set u $strongarm(edge_vss)
        strongarm_stack $s $u $strongarm_y(s1_tap) 1 3
        strongarm_stack $s $u $strongarm_y(mid_vss) 1 3
        strongarm_vline $s metal3 $u $strongarm_y(s1_tap) $strongarm_y(mid_vss) 0.3
    }
    strongarm_stack 1 0 $strongarm_y(band_vss) 1 3
    strongarm_stack 1 0 $strongarm_y(quad_tap_n) 1 3
    strongarm_vline 1 metal3 0 $strongarm_y(quad_tap_n) $strongarm_y(band_vss) 0.3

    # vdd: the band's rail to the core's middle rail down the axis on metal4
    foreach u {-1.2 1.2} {
        strongarm_stack 1 $u $strongarm_y(band_vdd) 1 4
    }
    strongarm_hline 1 metal4 $strongarm_y(band_vdd) -1.4 1.4 0.6
    strongarm_stack 1 0 $strongarm_y(mid_vdd) 1 4
    strongarm_vline 1 metal4 0 $strongarm_y(mid_vdd) $strongarm_y(band_vdd) 0.6

    # ports
    foreach s {-1 1} in {INN INP} ref {REFP REFN} gate {GL GR} lane {lane_g lane_r} {
        set x [strongarm_x $s $strongarm(edge_in)]
        dict set ports $in [list metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5]
        set x [strongarm_x $s 9.1]
        dict set ports $ref [list metal3 [expr {$x - 0.15}] [expr {$h - 0.5}] [expr {$x + 0.15}] $h]
        set x [strongarm_x $s [expr {$strongarm(trunk) - 1.0}]]
        set y $strongarm_y($lane)
        dict set ports $gate [list metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] \
            [expr {$y + 0.15}]]
    }
    foreach net {P1EB TRK TRKB HLD LATCH} {
        set y $strongarm_y([string tolower $net])
        dict set ports $net [list metal2 0 [expr {$y - 0.16}] $w [expr {$y + 0.16}]]
    }
    foreach net {VDD VSS} y [list $strongarm_y(band_vdd) $strongarm_y(s1_tap)] {
        dict set ports $net [list metal1 0 [expr {$y - 0.2}] $w [expr {$y + 0.2}]]
    }
    draw_box 0 0 $w $h
    property FIXED_BBOX [box values]
    return [draw_ports $ports {INP INN REFP REFN P1EB TRK TRKB HLD LATCH Q QB OUTL OUTR GL GR VDD VSS} $w $h]
}

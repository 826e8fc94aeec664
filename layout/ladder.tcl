proc ladder_cell {{pitch 12.0}} {
    set clear 1.0
    set ring 0.145
    set half_w 1.425
    set head_in 3.67
    set head_out 5.83
    set strap 1.7

    draw_cell ladder
    set unit [draw_gencell res_high_po_2p85 l 7.5 guard 0]

    # row: dummy, r1 (vrn) to r16 (vrp), dummy; bodies along y, joined head to head, so
    # the odd boundaries and every tap fall on the south heads
    set x0 [expr {$ring + $clear + $half_w}]
    set yc [expr {$ring + $clear + $head_out}]
    for {set i 0} {$i < 18} {incr i} {
        set x($i) [expr {$x0 + $i * $pitch}]
        set name [expr {$i == 0 || $i == 17 ? "dummy$i" : "r$i"}]
        draw_place $unit $name $x($i) $yc
    }
    set width [expr {$x(17) + $half_w + $clear + $ring}]
    set height [expr {2.0 * $yc}]
    set y_north [expr {$yc + ($head_in + $head_out) / 2.0}]
    set y_south [expr {$yc - ($head_in + $head_out) / 2.0}]

    draw_ring p $ring $ring [expr {$width - $ring}] [expr {$height - $ring}]

    # heads joined across the gaps
    for {set b 1} {$b < 16} {incr b} {
        set y [expr {$b % 2 ? $y_south : $y_north}]
        draw_hline metal1 $y $x($b) $x([expr {$b + 1}]) $strap
    }

    # dummies: both heads to the ring
    foreach i {0 17} edge [list $ring [expr {$width - $ring}]] {
        foreach y [list $y_north $y_south] {
            draw_hline metal1 $y $edge $x($i) $strap
        }
    }

    # taps straight down to the south edge
    set ports [dict create]
    foreach b {3 5 7 9 11 13} {
        set xb [expr {($x($b) + $x([expr {$b + 1}])) / 2.0}]
        draw_via via1 $xb $y_south
        draw_vline metal2 $xb 0 $y_south 0.5
        dict set ports T$b [list metal2 [expr {$xb - 0.25}] 0 [expr {$xb + 0.25}] 0.5]
    }

    # references out at the row's ends, over the dummy heads
    foreach name {VRN VRP} i {1 16} edge [list 0 $width] {
        draw_via via1 $x($i) $y_north
        draw_hline metal2 $y_north $edge $x($i) 0.5
        set x_pin [expr {$edge == 0 ? 0.5 : $width - 0.5}]
        dict set ports $name [list metal2 [expr {min($edge, $x_pin)}] [expr {$y_north - 0.25}] \
            [expr {max($edge, $x_pin)}] [expr {$y_north + 0.25}]]
    }
    set x_vss [expr {$width / 2.0}]
    dict set ports VSS [list metal1 [expr {$x_vss - 0.5}] 0 [expr {$x_vss + 0.5}] [expr {2 * $ring}]]
    return [draw_ports $ports {VRP VRN T3 T5 T7 T9 T11 T13 VSS} $width $height]
}

# painting in block coordinates

set bias_origin {0 0}

proc bias_snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc bias_rect {layer x1 y1 x2 y2} {
    global bias_origin
    lassign $bias_origin ox oy
    box values [bias_snap [expr {$ox + min($x1, $x2)}]] [bias_snap [expr {$oy + min($y1, $y2)}]] \
        [bias_snap [expr {$ox + max($x1, $x2)}]] [bias_snap [expr {$oy + max($y1, $y2)}]]
    paint $layer
}

proc bias_hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    bias_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc bias_vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    bias_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via stack from metal $low to metal $high.  The pads between the two ends are
# 0.5 um tall, because a lone 0.3 um square misses the 0.144 um2 metal area.
# On a gate strap the Metal1 pad is kept 0.21 um tall, so that it clears the
# contact columns next to the strap.
proc bias_via {x y low high {flat 0}} {
    set metals {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {($level == $low || $level == $high) ? 0.15 : 0.25}]
        if {$flat && $level == 1} {set half 0.105}
        bias_rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.15}] [expr {$y - $half}] \
            [expr {$x + 0.15}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        bias_rect [lindex $cuts [expr {$level - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] \
            [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# transistors

# The kit generator draws fingers side by side with the drain columns (even)
# padded up to Metal2.  nmos gets its gate strap above the diffusion, whose
# top is at y; pmos below, with the diffusion bottom at y.  x is the first
# contact column.
proc bias_mos {type w l nf x y} {
    global bias_origin
    lassign $bias_origin ox oy
    set pitch [expr {$l + 0.38}]
    set options [list w $w l $l nf $nf conn_gates 1 viasrc 0 viadrn 100 viagate 0 guard 0]
    if {$type eq "nmos"} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$options topc 1 botc 0]
        set top $y
        set bottom [expr {$y - $w}]
        set centre [expr {$bottom + $w / 2.0 + 0.095}]
    } else {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$options topc 0 botc 1]
        set bottom $y
        set top [expr {$y + $w}]
        set centre [expr {$bottom + $w / 2.0 - 0.095}]
    }
    getcell $cell child 0 0 parent [bias_snap [expr {$ox + $x + $nf * $pitch / 2.0}]] \
        [bias_snap [expr {$oy + $centre}]]

    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + $k * $pitch}]
    }
    return [dict create type $type columns $columns bottom $bottom top $top]
}

proc bias_col {device k} {
    return [lindex [dict get $device columns] $k]
}

proc bias_last {device} {
    return [lindex [dict get $device columns] end]
}

proc bias_gate_y {device} {
    if {[dict get $device type] eq "nmos"} {
        return [expr {[dict get $device top] + 0.22}]
    }
    return [expr {[dict get $device bottom] - 0.22}]
}

proc bias_parity {device parity} {
    set picked {}
    set k 0
    foreach x [dict get $device columns] {
        if {$k % 2 == $parity} {lappend picked $x}
        incr k
    }
    return $picked
}

# contact columns of one parity (0 drain, 1 source) run on to y in Metal1
proc bias_extend {device parity y} {
    set bottom [dict get $device bottom]
    set top [dict get $device top]
    set edge [expr {$y < $bottom ? $bottom + 0.1 : $top - 0.1}]
    set width [expr {$parity ? 0.26 : 0.3}]
    foreach x [bias_parity $device $parity] {
        bias_vwire m1 $x $edge $y $width
    }
}

# Metal1 bar joining the source columns beyond the diffusion, on the side away
# from the gates, from x1 to x2 at least
proc bias_bar {device {x1 ""} {x2 ""}} {
    set sources [bias_parity $device 1]
    if {$x1 eq ""} {set x1 [expr {[lindex $sources 0] - 0.13}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $sources end] + 0.13}]}
    if {[dict get $device type] eq "nmos"} {
        set y [expr {[dict get $device bottom] - 0.21}]
    } else {
        set y [expr {[dict get $device top] + 0.21}]
    }
    bias_extend $device 1 $y
    bias_hwire m1 $y $x1 $x2
    return $y
}

# Metal2 strap through the drain pads
proc bias_strap {device y} {
    bias_hwire m2 $y [expr {[bias_col $device 0] - 0.1}] [expr {[bias_last $device] + 0.1}]
}

# drains tied to the gate strap
proc bias_diode {device} {
    if {[dict get $device type] eq "nmos"} {
        set y1 [expr {[dict get $device top] - 0.1}]
        set y2 [expr {[dict get $device top] + 0.3}]
    } else {
        set y1 [expr {[dict get $device bottom] - 0.3}]
        set y2 [expr {[dict get $device bottom] + 0.1}]
    }
    foreach x [bias_parity $device 0] {
        bias_vwire m1 $x $y1 $y2 0.3
    }
}

# gate straps of neighbours on one net
proc bias_join_gates {left right} {
    set y [bias_gate_y $left]
    bias_hwire m1 $y [bias_col $left 0] [bias_last $right] 0.16
}

# Inverter column with a single-finger nmos under a single-finger pmos (pmos
# width 0 leaves it out).  The output climbs from drain to drain on Metal2 at
# x; the input lands on a via at x - 0.55 in the gate block between them.
proc bias_column {x ntop pbot yin nwidth pwidth nrail prail} {
    set n [bias_mos nmos $nwidth 0.13 1 $x $ntop]
    bias_extend $n 1 $nrail
    bias_vwire m1 $x [expr {$ntop - $nwidth - 0.15}] [expr {$ntop - 0.07}] 0.3
    if {$pwidth > 0} {
        set p [bias_mos pmos $pwidth 0.13 1 $x $pbot]
        bias_extend $p 1 $prail
        set gate_top [expr {$pbot - 0.14}]
        set out_top [expr {$pbot + 0.4}]
    } else {
        set gate_top [expr {$yin + 0.15}]
        set out_top [expr {$yin + 0.1}]
    }
    bias_rect m1 [expr {$x - 0.7}] [expr {$ntop + 0.14}] [expr {$x + 0.51}] $gate_top
    bias_vwire m2 $x [expr {$ntop - 0.3}] $out_top
    bias_via [expr {$x - 0.55}] $yin 1 2
}

# link from one column's output to the next one's input
proc bias_link {from to yin} {
    bias_hwire m2 $yin [expr {$from - 0.1}] [expr {$to - 0.55}] 0.3
}

# substrate tie under a Metal1 rail
proc bias_ptap {x1 x2 y} {
    bias_rect psd [expr {$x1 + 0.08}] [expr {$y - 0.15}] [expr {$x2 - 0.08}] [expr {$y + 0.15}]
    bias_rect psc [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
}

proc bias_ntap {x1 x2 y} {
    bias_rect nsd [expr {$x1 + 0.08}] [expr {$y - 0.15}] [expr {$x2 - 0.08}] [expr {$y + 0.15}]
    bias_rect nsc [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
}

# MIM with its TopMetal1 plate taken out to a TopVia1 landing at (x, y),
# from where a Metal5 island and Via4 reach Metal4
proc bias_mim {size cx cy} {
    global bias_origin
    lassign $bias_origin ox oy
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    getcell $cell child 0 0 parent [bias_snap [expr {$ox + $cx}]] [bias_snap [expr {$oy + $cy}]]
}

proc bias_landing {x y} {
    bias_rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    bias_rect m6 [expr {$x - 0.84}] [expr {$y - 0.84}] [expr {$x + 0.84}] [expr {$y + 0.84}]
    bias_rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    bias_via $x $y 4 5
}

# 160 um rppd as four 40 um segments across the bottom of the block, joined in
# series at alternate ends; both ends face right at (x, y1) and (x, y4)
proc bias_resistor {centre rows} {
    global bias_origin
    lassign $bias_origin ox oy
    foreach y $rows {
        set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 40 bar 0 guard 0 vias 0]
        getcell $cell 90 child 0 0 parent [bias_snap [expr {$ox + $centre}]] [bias_snap [expr {$oy + $y}]]
    }
    set left [expr {$centre - 20.24}]
    set right [expr {$centre + 20.24}]
    lassign $rows y1 y2 y3 y4
    bias_rect m1 [expr {$left - 0.145}] [expr {$y1 - 0.23}] [expr {$left + 0.145}] [expr {$y2 + 0.23}]
    bias_rect m1 [expr {$right - 0.145}] [expr {$y2 - 0.23}] [expr {$right + 0.145}] [expr {$y3 + 0.23}]
    bias_rect m1 [expr {$left - 0.145}] [expr {$y3 - 0.23}] [expr {$left + 0.145}] [expr {$y4 + 0.23}]
    return $right
}

# div2_bias, 46.4 by 21.2 um from (x0, y0).  The MIMs cover the whole block,
# so nothing of the top cell may cross it.  Pins are 0.4 um Metal3 stubs at
# the top edge: ibias 1.15, pbias 34.0, en 37.0, vbias 42.4, vdd 44.6 and
# vss 46.05 um from the left.
proc bias_draw {x0 y0} {
    global bias_origin bias_pin
    set bias_origin [list $x0 $y0]
    set saved_units [units]
    units microns
    set width 46.4
    set height 21.2

    set ntop 7.9
    set pbot 9.6
    set yin 8.75
    set vss_y 5.3
    set vdd_y 18.5

    # rails and ties
    bias_hwire m1 $vss_y 0.3 [expr {$width - 0.3}] 0.6
    bias_ptap 0.3 [expr {$width - 0.3}] $vss_y
    bias_hwire m1 $vdd_y 0.3 [expr {$width - 0.3}] 0.6
    bias_ntap 0.5 [expr {$width - 0.5}] $vdd_y
    bias_rect nwell 0.2 9.2 [expr {$width - 0.2}] 19.1

    # tail reference
    set m26 [bias_mos nmos 2 0.13 1 1.15 $ntop]
    set m1 [bias_mos nmos 1.2 0.13 1 2.96 $ntop]
    set m2 [bias_mos nmos 1.2 0.13 8 4.77 $ntop]
    set m14 [bias_mos nmos 2 0.13 4 10.15 $ntop]
    set m16 [bias_mos nmos 2 0.13 4 13.49 $ntop]
    set m13 [bias_mos nmos 1.2 0.13 8 16.83 $ntop]
    set m7 [bias_mos nmos 1.2 0.13 2 22.21 $ntop]
    set m30 [bias_mos nmos 1.2 0.13 8 24.53 $ntop]
    set m31 [bias_mos nmos 2 0.13 4 29.91 $ntop]
    set m3 [bias_mos nmos 0.5 0.13 1 33.25 $ntop]
    set m9 [bias_mos nmos 0.6 0.13 1 35.06 $ntop]

    set m27 [bias_mos pmos 2 0.13 1 1.15 $pbot]
    set m15 [bias_mos pmos 2 0.13 4 2.96 $pbot]
    set m10 [bias_mos pmos 8 0.26 4 6.30 $pbot]
    set m11 [bias_mos pmos 8 0.26 4 10.16 $pbot]
    set m12 [bias_mos pmos 4 0.13 4 14.02 $pbot]
    set m6 [bias_mos pmos 2 0.13 1 17.36 $pbot]
    set m8 [bias_mos pmos 1.25 0.13 2 19.17 $pbot]
    set m28 [bias_mos pmos 1.25 0.13 8 21.49 $pbot]
    set m29 [bias_mos pmos 2 0.13 8 26.87 $pbot]
    set m32 [bias_mos pmos 2 0.13 8 32.25 $pbot]

    set rail_n [expr {$vss_y + 0.2}]
    set rail_p [expr {$vdd_y - 0.2}]
    foreach device [list $m1 $m14 $m16 $m7 $m31 $m3 $m9] {
        bias_extend $device 1 $rail_n
    }
    foreach device [list $m15 $m12 $m32] {
        bias_extend $device 1 $rail_p
    }
    bias_extend $m6 0 $rail_p

    # ibias: m26 and m27 drains with the m1 diode, up to the pin
    bias_diode $m1
    bias_join_gates $m1 $m2
    bias_hwire m2 6.9 1.05 3.06
    bias_vwire m2 1.15 7.5 10.0
    bias_via 1.15 11.2 2 3
    bias_vwire m3 1.15 11.2 $height

    # vbias from the m26/m27 sources
    bias_via 1.66 6.2 1 3
    bias_via 1.66 10.3 1 3
    bias_vwire m3 1.66 6.2 13.2

    # settled to m26, boost to m27 and m15
    bias_hwire m1 [bias_gate_y $m26] 0.45 1.15 0.16
    bias_via 0.6 8.12 1 3 1
    bias_vwire m3 0.6 8.12 8.7
    bias_join_gates $m27 $m15
    bias_via 2.31 9.38 1 3 1
    bias_vwire m3 2.31 9.38 12.0

    # net1 and net2 of the tail mirror
    bias_strap $m2 7.3
    bias_bar $m2 "" 9.65
    bias_via 9.5 6.49 1 2
    bias_hwire m2 6.49 9.35 [expr {[bias_last $m14] + 0.1}]
    bias_via 6.81 7.3 2 3
    bias_vwire m3 6.81 7.3 10.5
    bias_via 6.81 10.5 2 3

    # boost to m14 and m16
    bias_join_gates $m14 $m16
    bias_via 12.84 8.12 1 3 1
    bias_vwire m3 12.84 8.12 12.0

    # load mirror m10/m11 on net3 from m12
    bias_strap $m15 10.5
    bias_hwire m2 10.5 [bias_last $m15] [bias_last $m10]
    bias_diode $m10
    bias_join_gates $m10 $m11
    bias_extend $m10 1 [expr {[dict get $m10 top] + 0.21}]
    bias_bar $m11 [expr {[bias_col $m10 1] - 0.13}] 13.52
    bias_via 13.37 17.81 1 2
    bias_vwire m2 13.37 11.5 17.96
    bias_hwire m2 11.6 13.27 [expr {[bias_last $m12] + 0.1}]

    # vbias from m11
    bias_strap $m11 10.5
    bias_via 11.44 10.5 2 3
    bias_vwire m3 11.44 10.5 13.2

    # en_b to m12 and m6
    bias_join_gates $m12 $m6
    bias_via 16.71 9.38 1 3 1
    bias_vwire m3 16.71 9.38 12.6

    # net4 from m13 to m16
    bias_bar $m13 16.03 ""
    bias_via 16.18 6.49 1 2
    bias_hwire m2 6.49 [expr {[bias_col $m16 0] - 0.1}] 16.33

    # vbias mirror m13, m7, m30 with one gate strap
    bias_diode $m13
    bias_join_gates $m13 $m30
    bias_via 21.56 8.12 1 3 1
    bias_vwire m3 21.56 8.12 13.2

    # pbias from m7 and m30
    bias_hwire m2 7.3 [expr {[bias_col $m7 0] - 0.1}] [expr {[bias_last $m30] + 0.1}]
    bias_via 23.88 7.3 2 3
    bias_vwire m3 23.88 7.3 13.8

    # net11 from m30 to m31, boost to m31
    bias_bar $m30 "" 29.41
    bias_via 29.26 6.49 1 2
    bias_hwire m2 6.49 29.11 [expr {[bias_last $m31] + 0.1}]
    bias_via 30.42 8.12 1 3 1
    bias_vwire m3 30.42 8.12 12.0

    # vbias from m3, pbias from m9, en_b to both
    bias_via 33.25 7.65 2 3
    bias_vwire m2 33.25 7.4 7.9 0.3
    bias_vwire m3 33.25 7.65 13.2
    bias_via 35.06 7.6 2 3
    bias_vwire m2 35.06 7.35 7.85 0.3
    bias_vwire m3 35.06 7.6 13.8
    bias_join_gates $m3 $m9
    bias_via 34.41 8.12 1 3 1
    bias_vwire m3 34.41 8.12 12.6

    # net5 from m6 to m8, pbias diodes m8 and m28
    bias_bar $m8 [expr {[bias_col $m6 1] - 0.13}] ""
    bias_diode $m8
    bias_diode $m28
    bias_join_gates $m8 $m28
    bias_via 20.84 9.38 1 3 1
    bias_vwire m3 20.84 9.38 13.8

    # net10 from m28 to m29, net9 from m29 to m32
    bias_bar $m28 "" 26.37
    bias_via 26.22 11.06 1 2
    bias_hwire m2 11.06 26.07 [expr {[bias_last $m29] + 0.1}]
    bias_bar $m29 "" 31.75
    bias_via 31.6 11.81 1 2
    bias_hwire m2 11.81 31.45 [expr {[bias_last $m32] + 0.1}]
    foreach x [bias_parity $m32 0] {
        bias_vwire m2 $x 11.5 11.91
    }

    # settled to m29, en_b to m32
    bias_via 27.38 9.38 1 3 1
    bias_vwire m3 27.38 8.7 9.38
    bias_via 32.76 9.38 1 3 1
    bias_vwire m3 32.76 9.38 12.6

    # start-up delay: en to en_b, en_b to net6 (m17), then four inverters
    set columns {}
    foreach {nwidth pwidth} {0.3 0.6 0.3 0 0.3 0.6 0.3 0.6 0.6 1.2 0.6 1.2} {
        set x [expr {37.55 + 1.5 * [llength $columns]}]
        bias_column $x $ntop $pbot $yin $nwidth $pwidth $rail_n $rail_p
        lappend columns $x
    }
    for {set k 1} {$k < [llength $columns]} {incr k} {
        bias_link [lindex $columns [expr {$k - 1}]] [lindex $columns $k] $yin
    }
    lassign $columns en_b net6 net7 net8 boost settled

    # rppd from en to net6 under the rails
    set end [bias_resistor 23.2 {0.7 1.9 3.1 4.3}]
    bias_via $end 0.7 1 4
    bias_hwire m4 0.7 37.0 $end 0.3
    bias_via 37.0 0.7 3 4
    bias_vwire m3 37.0 0.7 $height
    bias_rect m2 36.85 8.5 37.15 9.0
    bias_via 37.0 $yin 2 3
    bias_via $end 4.3 1 3
    bias_vwire m3 $end 4.3 6.0
    bias_via $end 6.0 3 4
    bias_hwire m4 6.0 39.55 $end 0.3

    # net6 to the C3 landing
    bias_via 39.55 $yin 2 3
    bias_vwire m3 39.55 6.0 17.2
    bias_via 39.55 6.0 3 4
    bias_via 39.55 17.2 3 4

    # column outputs to their tracks
    bias_via $en_b 9.5 2 3
    bias_vwire m3 $en_b 9.5 12.6
    bias_via $boost 9.5 2 3
    bias_vwire m3 $boost 9.5 12.0
    bias_via $settled 9.5 2 3
    bias_vwire m3 $settled 8.7 9.5

    # Metal4 tracks, with a via at every drop
    foreach {y x1 x2 drops} [list \
        8.7 0.6 $settled [list 0.6 27.38 $settled] \
        12.0 2.31 $boost [list 2.31 12.84 30.42 $boost] \
        12.6 16.71 $en_b [list 16.71 32.76 34.41 $en_b] \
        13.2 1.66 42.4 [list 1.66 11.44 21.56 33.25] \
        13.8 20.84 35.06 [list 20.84 23.88 34.0 35.06]] {
        bias_hwire m4 $y $x1 $x2 0.3
        foreach x $drops {
            bias_via $x $y 3 4
        }
    }

    # MIM bottom plates on one vss plane, top plates out on TopMetal1
    bias_mim 20 10.6 10.6
    bias_mim 14 29.2 7.6
    bias_mim 8 41.8 4.6
    bias_rect m5 0 0 21.2 21.2
    bias_rect m5 21.2 0 36.8 15.2
    bias_rect m5 36.8 0 $width 9.2

    # pbias: C2 over the top of C3
    bias_rect m6 19.0 16.1 24.04 17.8
    bias_landing 23.2 16.95
    bias_vwire m4 23.2 13.8 17.1 0.3

    # net6: C3
    bias_rect m6 28.8 14.0 30.44 17.9
    bias_landing 29.62 17.2
    bias_hwire m4 17.2 29.62 39.55 0.3

    # vbias: C1, on its track
    bias_rect m6 41.58 8.0 43.22 14.1
    bias_landing 42.4 13.2

    # supplies to the pins, vss also to the plate
    bias_via 46.05 $vss_y 1 3
    bias_vwire m3 46.05 $vss_y $height
    bias_via 46.05 8.9 3 5
    bias_via 44.6 $vdd_y 1 3
    bias_vwire m3 44.6 $vdd_y $height

    # pins on Metal3 at the top edge
    foreach {name x} {ibias 1.15 pbias 34.0 en 37.0 vbias 42.4 vdd 44.6 vss 46.05} {
        set bias_pin($name) [list metal3 [expr {$x0 + $x - 0.2}] [expr {$y0 + $height - 0.6}] \
            [expr {$x0 + $x + 0.2}] [expr {$y0 + $height}]]
        bias_rect m3 [expr {$x - 0.2}] [expr {$height - 0.6}] [expr {$x + 0.2}] $height
    }
    bias_vwire m3 34.0 13.8 $height
    bias_vwire m3 42.4 13.2 $height
    bias_via 42.4 13.2 3 4

    units {*}$saved_units
    return [list $width $height]
}

# The 16 trim inverters in one row, 29.2 by 4.3 um from (x0, y0), in the
# order trim_iq5..0, trim_duty_i4..0, trim_duty_q4..0.  Rails run the full
# width at the bottom (vss) and below the top edge (vdd), and the nwell
# reaches the top edge.  Inputs and outputs are Metal2 pads from y0 + 1.7 to
# y0 + 2.2, the input 0.55 um left of its output.  The supply pins are
# 1.5 um Metal3 pads on the rails, vss at the left end and vdd at the right,
# so that a riser from either crosses no pad of the other.
proc inverters_draw {x0 y0} {
    global bias_origin inv_pin
    set bias_origin [list $x0 $y0]
    set saved_units [units]
    units microns
    set width 29.2
    set height 4.3

    set ntop 1.35
    set pbot 2.6
    set yin 1.95
    set vss_y 0.3
    set vdd_y 3.7

    # rails and ties
    bias_hwire m1 $vss_y 0 $width 0.6
    bias_ptap 0.5 [expr {$width - 0.5}] $vss_y
    bias_hwire m1 $vdd_y 0 $width 0.6
    bias_ntap 0.5 [expr {$width - 0.5}] $vdd_y
    bias_rect nwell 0 2.2 $width $height

    # columns with their pads
    for {set k 0} {$k < 16} {incr k} {
        set x [expr {2.5 + 1.6 * $k}]
        bias_column $x $ntop $pbot $yin 0.3 0.6 [expr {$vss_y + 0.2}] [expr {$vdd_y - 0.2}]
        bias_vwire m2 [expr {$x - 0.55}] [expr {$yin - 0.25}] [expr {$yin + 0.25}] 0.3
        bias_vwire m2 $x [expr {$yin - 0.25}] [expr {$yin + 0.25}] 0.3
        set inv_pin(in,$k) [list metal2 [expr {$x0 + $x - 0.7}] [expr {$y0 + $yin - 0.25}] \
            [expr {$x0 + $x - 0.4}] [expr {$y0 + $yin + 0.25}]]
        set inv_pin(out,$k) [list metal2 [expr {$x0 + $x - 0.15}] [expr {$y0 + $yin - 0.25}] \
            [expr {$x0 + $x + 0.15}] [expr {$y0 + $yin + 0.25}]]
    }

    # supply pads
    foreach net {vss vdd} y [list $vss_y $vdd_y] left [list 0 [expr {$width - 1.5}]] {
        bias_rect m2 [expr {$left + 0.1}] [expr {$y - 0.3}] [expr {$left + 1.4}] [expr {$y + 0.3}]
        bias_rect m3 $left [expr {$y - 0.3}] [expr {$left + 1.5}] [expr {$y + 0.3}]
        foreach dx {0.3 0.75 1.2} {
            set x [expr {$left + $dx}]
            bias_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            bias_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        set inv_pin($net) [list metal3 [expr {$x0 + $left}] [expr {$y0 + $y - 0.3}] \
            [expr {$x0 + $left + 1.5}] [expr {$y0 + $y + 0.3}]]
    }

    units {*}$saved_units
    return [list $width $height]
}

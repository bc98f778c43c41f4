# geometry helpers, all in um on the 5 nm grid

proc snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc paint_at {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# local frame: x is mirrored by sx, so the slave is drawn by the same code
set ox 0
set oy 0
set sx 1

proc gx {x} {return [expr {$::ox + $::sx * $x}]}
proc gy {y} {return [expr {$::oy + $y}]}

proc lrect {layer x1 y1 x2 y2} {
    paint_at $layer [gx $x1] [gy $y1] [gx $x2] [gy $y2]
}

proc llabel {net layer x y} {
    set x [snap [gx $x]]
    set y [snap [gy $y]]
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

set metal {0 metal1 metal2 metal3 metal4 metal5 metal6}

# via from metal n to metal n+1, centred at a local point; the pads may be
# oriented along a track (width and height of each)
proc lvia {n x y {lower_pad {0.3 0.3}} {upper_pad {0.3 0.3}}} {
    set x [snap $x]
    set y [snap $y]
    set lower [lindex $::metal $n]
    set upper [lindex $::metal [expr {$n + 1}]]
    if {$n == 5} {
        lrect metal5 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
        lrect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        lrect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    lassign $lower_pad w h
    lrect $lower [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    lassign $upper_pad w h
    lrect $upper [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    lrect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical and horizontal wires of width w on metal n
proc lvwire {n x y1 y2 {w 0.3}} {
    set x [snap $x]
    lrect [lindex $::metal $n] [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}
proc lhwire {n y x1 x2 {w 0.3}} {
    set y [snap $y]
    lrect [lindex $::metal $n] $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

# kit device generators

array set cellcache {}

proc makecell {device args} {
    set key [list $device {*}$args]
    if {[info exists ::cellcache($key)]} {return $::cellcache($key)}
    set name [magic::gencell_makecell sg13g2::$device {*}$args]
    set ::cellcache($key) $name
    return $name
}

# read a generated cell's geometry back from its own .mag, in um about its origin
proc cellgeom {name} {
    if {[info exists ::geom($name)]} {return $::geom($name)}
    file mkdir gencells
    cellname filepath $name [file normalize gencells]
    writeall force $name
    set f [open gencells/$name.mag]
    set unit 0.01
    set layer ""
    set rects {}
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set unit [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects $layer [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]
        }
    }
    close $f
    set ::geom($name) $rects
    return $rects
}

# fingers under 0.3 um get widened contact ends, which a joined gate strap
# passes closer than M1.b allows, so their gates are contacted one by one;
# a flipped device has its gate contacts below the diffusion
proc devcell {type w l nf {flip 0}} {
    set join [expr {$w >= 0.3}]
    return [makecell $type w $w l $l nf $nf topc [expr {$flip ? 0 : 1}] botc $flip \
        conn_gates $join viasrc 0 viadrn 0 viagate 0 guard 0]
}

# diffusion box and gate strap of a generated device, about its origin
proc devshape {type w l nf flip} {
    set cell [devcell $type $w $l $nf $flip]
    if {[info exists ::shape($cell)]} {return $::shape($cell)}
    set geom [cellgeom $cell]
    set dx1 1e9; set dx2 -1e9; set dy1 1e9; set dy2 -1e9
    foreach {layer x1 y1 x2 y2} $geom {
        if {$layer eq "ndiff" || $layer eq "pdiff"} {
            set dx1 [expr {min($dx1, $x1)}]; set dy1 [expr {min($dy1, $y1)}]
            set dx2 [expr {max($dx2, $x2)}]; set dy2 [expr {max($dy2, $y2)}]
        }
    }
    set gx1 1e9; set gx2 -1e9; set gy1 1e9; set gy2 -1e9
    foreach {layer x1 y1 x2 y2} $geom {
        if {$layer ne "metal1" && $layer ne "polycont"} continue
        if {$flip ? $y2 <= $dy1 : $y1 >= $dy2} {
            set gx1 [expr {min($gx1, $x1)}]; set gx2 [expr {max($gx2, $x2)}]
            set gy1 [expr {min($gy1, $y1)}]; set gy2 [expr {max($gy2, $y2)}]
        }
    }
    set ::shape($cell) [list $cell $dx1 $dy1 $dx2 $dy2 $gx1 $gy1 $gx2 $gy2]
    return $::shape($cell)
}

proc mos_width {type w l nf} {
    lassign [devshape $type $w $l $nf 0] cell dx1 dy1 dx2 dy2
    return [expr {$dx2 - $dx1}]
}

# distance from the aligned diffusion edge to the far edge of the gate strap
proc gate_reach {type w l nf flip} {
    lassign [devshape $type $w $l $nf $flip] cell dx1 dy1 dx2 dy2 gx1 gy1 gx2 gy2
    return [expr {$flip ? $dy2 - $gy1 : $gy2 - $dy1}]
}

# place a MOS with its diffusion centred on local x; y is its bottom edge, or
# its top edge when flipped; returns the contact columns (x, bottom, top) left
# to right and the gate points with the far edge of the gate strap
proc mos {type w l nf x y {flip 0}} {
    lassign [devshape $type $w $l $nf $flip] cell dx1 dy1 dx2 dy2 gx1 gy1 gx2 gy2
    set cols {}
    set gate {}
    foreach {layer x1 y1 x2 y2} [cellgeom $cell] {
        switch -- $layer {
            ndiffc - pdiffc {dict lappend cols [expr {($x1 + $x2) / 2.0}] $y1 $y2}
            polycont {lappend gate [list $x1 $y1 $x2 $y2]}
        }
    }
    set cx [expr {($dx1 + $dx2) / 2.0}]
    set doy [expr {$flip ? $y - $dy2 : $y - $dy1}]
    set px [snap [expr {[gx $x] - $cx}]]
    set py [snap [gy $doy]]
    box values ${px}um ${py}um ${px}um ${py}um
    getcell $cell child 0 0 parent $px $py
    set stripes {}
    foreach cxk [dict keys $cols] {
        set ys [dict get $cols $cxk]
        lappend stripes [list [expr {$x + $::sx * ($cxk - $cx)}] \
            [expr {[tcl::mathfunc::min {*}$ys] + $doy}] [expr {[tcl::mathfunc::max {*}$ys] + $doy}]]
    }
    set stripes [lsort -real -index 0 $stripes]
    set gates {}
    if {$w >= 0.3 || $nf == 1} {
        lappend gates [list [expr {$x + $::sx * (($gx1 + $gx2) / 2.0 - $cx)}] \
            [expr {($flip ? $gy2 : $gy1) + $doy}]]
    } else {
        foreach r $gate {
            lassign $r a b c d
            lappend gates [list [expr {$x + $::sx * (($a + $c) / 2.0 - $cx)}] \
                [expr {($flip ? $d : $b) + $doy}]]
        }
    }
    return [dict create stripes $stripes gate [list $gates [expr {($flip ? $gy1 : $gy2) + $doy}]]]
}

# channel tracks (metal2) and risers (metal3) of the latch being drawn

set pitch 0.54
set gap 0.4

# tracks and risers at minimum width; their via pads stretch along them
set track_width 0.2
set track_pad {0.3 0.2}
set pairs {{q qb} {d db}}
set m1 {}

proc track {net y x} {
    set key [list $net [snap $y]]
    if {[info exists ::tracks($key)]} {
        lassign $::tracks($key) a b
        set ::tracks($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set ::tracks($key) [list $x $x]
    }
}

# a channel entry may list several nets whose segments share one track, and a
# net marked ~ is also drawn along the whole row as a static track
proc slot {channel net} {
    set i 0
    foreach entry $channel {
        foreach item $entry {
            if {[string trimright $item ~] eq $net} {return $i}
        }
        incr i
    }
    return -1
}

# metal1 from a contact or gate to its track, kept for the short check
proc stripe {net x y1 y2} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    lrect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    lappend ::m1 [list $net [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2]
}

proc row_width {devices} {
    set total [expr {-$::gap}]
    foreach d $devices {
        lassign $d type w l nf
        if {$type eq "space"} {set width $w} else {set width [mos_width $type $w $l $nf]}
        set total [expr {$total + $width + $::gap}]
    }
    return $total
}

# A row of devices centred on x, or starting at x when left is set. Each
# device is {type w l nf even_net odd_net gate_net} or {space width}. y0 is
# the diffusion bottom, or the top when flipped; the source/drain channel lies
# beyond that edge and the gate channel beyond the gates, one track per entry,
# nearest first. Nets in rails drop on metal1 to their tie strip instead.
# Returns the lowest and highest extent and the far edge of the gates.
proc row {x y0 devices sdnets gatenets {flip 0} {rails {}} {left 0}} {
    set dir [expr {$flip ? 1 : -1}]
    if {!$left} {set x [expr {$x - [row_width $devices] / 2.0}]}
    set start $x
    set placed {}
    set edge $y0
    foreach d $devices {
        lassign $d type w l nf even odd gate
        if {$type eq "space"} {
            set x [expr {$x + $w + $::gap}]
            continue
        }
        set width [mos_width $type $w $l $nf]
        set m [mos $type $w $l $nf [expr {$x + $width / 2.0}] $y0 $flip]
        lappend placed [list $m $even $odd $gate]
        set far [lindex [dict get $m gate] 1]
        set edge [expr {$flip ? min($edge, $far) : max($edge, $far)}]
        set x [expr {$x + $width + $::gap}]
    }
    set end [expr {$x - $::gap}]

    set sdy [expr {$y0 + $dir * 0.5}]
    set gy [expr {$edge - $dir * 0.5}]
    foreach channel [list $sdnets $gatenets] base [list $sdy $gy] sign [list $dir [expr {-$dir}]] {
        set i 0
        foreach entry $channel {
            if {[string index $entry end] eq "~"} {
                set ty [expr {$base + $sign * $i * $::pitch}]
                track [string range $entry 0 end-1] $ty $start
                track [string range $entry 0 end-1] $ty $end
            }
            incr i
        }
    }

    foreach p $placed {
        lassign $p m even odd gate
        set k 0
        foreach s [dict get $m stripes] {
            lassign $s sxk sy1 sy2
            set net [expr {$k % 2 ? $odd : $even}]
            incr k
            set from [expr {$flip ? $sy1 : $sy2}]
            if {[dict exists $rails $net]} {
                stripe $net $sxk $from [dict get $rails $net]
                continue
            }
            set i [slot $sdnets $net]
            if {$i < 0} {error "no track for $net at the row at $y0"}
            set ty [expr {$sdy + $dir * $i * $::pitch}]
            stripe $net $sxk $from [expr {$ty + $dir * 0.15}]
            lvia 1 $sxk $ty {0.26 0.3} $::track_pad
            track $net $ty $sxk
        }
        lassign [dict get $m gate] points
        set i [slot $gatenets $gate]
        if {$i < 0} {error "no track for gate $gate at the row at $y0"}
        set ty [expr {$gy - $dir * $i * $::pitch}]
        foreach point $points {
            lassign $point xm gp
            stripe $gate $xm $gp [expr {$ty - $dir * 0.15}]
            lvia 1 $xm $ty {0.26 0.3} $::track_pad
            track $gate $ty $xm
        }
    }

    # complementary nets of one channel are drawn to the same length
    foreach channel [list $sdnets $gatenets] base [list $sdy $gy] sign [list $dir [expr {-$dir}]] {
        foreach pair $::pairs {
            set keys {}
            foreach net $pair {
                set i [slot $channel $net]
                if {$i < 0} break
                lappend keys [list $net [snap [expr {$base + $sign * $i * $::pitch}]]]
            }
            if {[llength $keys] != 2 || [lindex $keys 0 1] == [lindex $keys 1 1]} continue
            if {![info exists ::tracks([lindex $keys 0])] || ![info exists ::tracks([lindex $keys 1])]} continue
            lassign $::tracks([lindex $keys 0]) a1 a2
            lassign $::tracks([lindex $keys 1]) b1 b2
            set union [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
            foreach key $keys {set ::tracks($key) $union}
        }
    }

    set nsd [expr {max([llength $sdnets], 1)}]
    set sdfar [expr {$sdy + $dir * (($nsd - 1) * $::pitch + 0.15)}]
    set gfar [expr {$gy - $dir * (([llength $gatenets] - 1) * $::pitch + 0.15)}]
    return [list [expr {min($sdfar, $gfar)}] [expr {max($sdfar, $gfar)}] $edge]
}

proc reach_of {devices flip} {
    set r 0
    foreach d $devices {
        lassign $d type w l nf
        if {$type eq "space"} continue
        set r [expr {max($r, [gate_reach $type $w $l $nf $flip])}]
    }
    return $r
}

# diffusion top of a flipped row sharing a gate channel of n tracks with the
# row below, whose gates end at edge
proc over_gates {edge n devices} {
    return [expr {$edge + 1.0 + ($n - 1) * $::pitch + [reach_of $devices 1]}]
}

# diffusion bottom of a row sharing a source/drain channel of n tracks with
# the flipped row below, whose diffusion top is y0
proc over_channel {y0 n} {
    return [expr {$y0 + 1.0 + ($n - 1) * $::pitch}]
}

# tie centre above the source/drain channel of a flipped row
proc tie_over {y0 n} {
    return [expr {$y0 + 1.15 + ($n - 1) * $::pitch}]
}

# diffusion bottom of a row above a tie or row that ends at top
proc stack {top sdnets} {
    return [expr {$top + 0.3 + 0.5 + ([llength $sdnets] - 1) * $::pitch + 0.15}]
}

# substrate or well tie strip from x1 to x2 centred on y, its metal2 a track of net
proc tie {kind net x1 x2 y} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    lrect $diff [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    lrect $cont [expr {$x1 - 0.1}] [expr {$y - 0.08}] [expr {$x2 + 0.1}] [expr {$y + 0.08}]
    lrect metal1 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    lrect via1 [expr {$x1 - 0.05}] [expr {$y - 0.1}] [expr {$x2 + 0.05}] [expr {$y + 0.1}]
    lrect metal2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    lappend ::m1 [list $net [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]]
    track $net $y $x1
    track $net $y $x2
}

# metal1 of different nets closer than 0.18 um means two facing rows clash
proc check_shorts {} {
    array set bins {}
    set i 0
    foreach r $::m1 {
        lassign $r net x1 y1 x2 y2
        for {set b [expr {int(floor($x1 - 0.2))}]} {$b <= int(floor($x2 + 0.2))} {incr b} {
            lappend bins($b) $i
        }
        incr i
    }
    set found {}
    foreach b [array names bins] {
        set members $bins($b)
        set n [llength $members]
        for {set p 0} {$p < $n} {incr p} {
            lassign [lindex $::m1 [lindex $members $p]] na ax1 ay1 ax2 ay2
            for {set k [expr {$p + 1}]} {$k < $n} {incr k} {
                lassign [lindex $::m1 [lindex $members $k]] nb bx1 by1 bx2 by2
                set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
                if {$dx >= 0.18 || $dy >= 0.18} continue
                # pieces of one net may touch but not run side by side close
                if {$na eq $nb && ($dx <= 0.001 && $dy <= 0.001 || $dx > 0 && $dy > -0.001 || $dy > 0 && $dx > -0.001)} continue
                lappend found "$na/$nb at [format %.2f $ax1] [format %.2f $ay1]"

            }
        }
    }
    set ::m1 {}
    if {[llength $found]} {error "metal1 clash: [lsort -unique $found]"}
}

# risers: metal3 columns joining the tracks of their net between y1 and y2,
# and any heights in reach there; each track runs on to the nearest riser
proc riser {net x {y1 -1e9} {y2 1e9}} {
    lappend ::risers($net) [list $x $y1 $y2]
}

proc finish_tracks {} {
    check_shorts
    foreach key [array names ::tracks] {
        lassign $key net y
        lassign $::tracks($key) x1 x2
        if {![info exists ::risers($net)]} continue
        set best ""
        foreach r $::risers($net) {
            lassign $r x ylo yhi
            if {$y < $ylo || $y > $yhi} continue
            set d [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
            if {$best eq "" || $d < $best} {set best $d; set bx $x}
        }
        if {$best ne ""} {
            set ::tracks($key) [list [expr {min($x1, $bx)}] [expr {max($x2, $bx)}]]
        }
    }

    # segments sharing a track must stay apart
    foreach key [array names ::tracks] {
        lassign $key net y
        lappend level($y) [list $net {*}$::tracks($key)]
    }
    foreach y [array names level] {
        set segments $level($y)
        for {set p 0} {$p < [llength $segments]} {incr p} {
            lassign [lindex $segments $p] na a1 a2
            for {set k [expr {$p + 1}]} {$k < [llength $segments]} {incr k} {
                lassign [lindex $segments $k] nb b1 b2
                if {$a1 < $b2 + 0.6 && $b1 < $a2 + 0.6} {error "tracks $na and $nb overlap at $y"}
            }
        }
    }

    foreach key [array names ::tracks] {
        lassign $key net y
        lassign $::tracks($key) x1 x2
        set mid [expr {($x1 + $x2) / 2.0}]
        set half [expr {max(($x2 - $x1) / 2.0 + 0.15, 0.4)}]
        lhwire 2 $y [expr {$mid - $half}] [expr {$mid + $half}] $::track_width
    }
    foreach net [array names ::risers] {
        foreach r $::risers($net) {
            lassign $r x ylo yhi
            set joined {}
            foreach key [array names ::tracks [list $net *]] {
                set y [lindex $key 1]
                lassign $::tracks($key) x1 x2
                if {$y >= $ylo && $y <= $yhi && $x >= $x1 - 0.01 && $x <= $x2 + 0.01} {lappend joined $y}
            }
            set all $joined
            if {[info exists ::reach($net)]} {
                foreach y $::reach($net) {
                    if {$y >= $ylo && $y <= $yhi} {lappend all $y}
                }
            }
            if {[llength $all] == 0} continue
            set y1 [tcl::mathfunc::min {*}$all]
            set y2 [tcl::mathfunc::max {*}$all]
            set mid [expr {($y1 + $y2) / 2.0}]
            set half [expr {max(($y2 - $y1) / 2.0 + 0.15, 0.4)}]
            lvwire 3 $x [expr {$mid - $half}] [expr {$mid + $half}] $::track_width
            foreach y $joined {lvia 2 $x $y $::track_pad [lreverse $::track_pad]}
        }
    }
    array unset ::tracks
    array unset ::risers
    array unset ::reach
}

# one div2_latch in the local frame, x away from the clock axis and rows
# stacked upward from y = 0: tail legs, clocked tails, the core pairs, loads
# and duty legs, with q on the inner half of every mirrored row

set nmos sg13_lv_nmos
set pmos sg13_lv_pmos
set core_x 20.0

# inner edge of the capacitor column
set mim_x 48.0
set legs_x 0.5

# sizes of the schematic; split devices are merged back by LVS
set size [dict create \
    input {2.0 4} regen {1.3 1} tail {3.0 6} regen_tail {1.4 1} \
    track_load {2.0 3} hold_load {2.5 1} \
    c1 9.5 c2 11 c3 20 c4 3 r1 30 r2 30 r3 11.5 r4 30]

proc size {name} {return [dict get $::size $name]}

# gates of facing legs either coincide or keep their vias apart
proc legs_clear {offset pitch} {
    set offset [expr {fmod($offset, $pitch)}]
    return [expr {$offset < 0.005 || $pitch - $offset < 0.005 || ($offset > 0.45 && $offset < $pitch - 0.45)}]
}

# spaces before each l = 1 um leg, so that its gates land on those of the
# facing row, whose legs start at start, and never beside them
proc align_legs {devices start} {
    set pitch [expr {[mos_width $::nmos 0.15 1.0 2] - [mos_width $::nmos 0.15 1.0 1]}]
    set x $::legs_x
    set out {}
    foreach d $devices {
        lassign $d type w l nf
        if {$l == 1.0} {
            # offset of these gates from the facing ones, within one pitch
            set offset [expr {fmod($x - $start, $pitch)}]
            if {$offset < 0} {set offset [expr {$offset + $pitch}]}
            set need 0
            while {![legs_clear [expr {$offset + $need}] $pitch]} {
                set need [expr {$need == 0 ? $::gap : $need + 0.005}]
            }
            if {$need > 0} {
                lappend out [list space [expr {$need - $::gap}]]
                set x [expr {$x + $need}]
            }
        }
        lappend out $d
        set x [expr {$x + [mos_width $type $w $l $nf] + $::gap}]
    }
    return $out
}

proc latch_devices {} {
    global nmos pmos core_x legs_x
    set xc $core_x
    set heights [dict create]

    # tail legs: l = 1 um legs with their switches at the inner end; facing
    # rows share one gate channel, so gate_regen is one short track a pair
    set y 0.3
    tie p vss $legs_x [expr {$legs_x + 37.0}] $y
    set legs5 [list [list $nmos 0.3 0.13 16 vss leg5 trim5] [list $nmos 0.15 1.0 16 regen leg5 gate_regen]]
    set sd {leg5 regen}
    set r [row $legs_x [stack [expr {$y + 0.2}] $sd] $legs5 $sd {{trim5 gate_regen}} 0 [list vss $y] 1]
    set y0 [over_gates [lindex $r 2] 1 $legs5]
    set y [tie_over $y0 [llength $sd]]
    row $legs_x $y0 $legs5 $sd {{trim5 gate_regen}} 1 [list vss $y] 1
    tie p vss $legs_x [expr {$legs_x + 37.0}] $y

    set legs4 [list [list $nmos 0.3 0.13 16 vss leg4 trim4] [list $nmos 0.15 1.0 16 regen leg4 gate_regen]]
    set legs3 [list \
        [list $nmos 0.3 0.13 8 vss leg3 trim3] [list $nmos 0.15 1.0 8 regen leg3 gate_regen] \
        [list $nmos 0.3 0.13 4 vss leg2 trim2] [list $nmos 0.15 1.0 4 regen leg2 gate_regen] \
        [list $nmos 0.3 0.13 2 vss leg1 trim1] [list $nmos 0.15 1.0 2 regen leg1 gate_regen] \
        [list $nmos 0.3 0.13 1 vss leg0 trim0] [list $nmos 0.15 1.0 1 leg0 regen gate_regen] \
        [list $nmos 0.3 0.13 1 vss leg_fix trim_fix] [list $nmos 0.15 1.0 1 leg_fix regen gate_regen]]
    set legs3 [align_legs $legs3 [expr {$legs_x + [mos_width $nmos 0.3 0.13 16] + $::gap}]]
    set gates {{trim4 gate_regen} trim3 trim2 trim1 trim0 trim_fix}
    set sd {leg4 regen}
    set r [row $legs_x [stack [expr {$y + 0.2}] $sd] $legs4 $sd $gates 0 [list vss $y] 1]
    set y0 [over_gates [lindex $r 2] [llength $gates] $legs3]
    set sd {{leg3 leg2 leg1 leg0 leg_fix} regen}
    set y [tie_over $y0 [llength $sd]]
    row $legs_x $y0 $legs3 $sd [lreverse $gates] 1 [list vss $y] 1
    tie p vss $legs_x [expr {$legs_x + 37.0}] $y

    # clocked tails, m10 split about m9
    lassign [size tail] w9 nf9
    lassign [size regen_tail] w10 nf10
    set sd {regen tail}
    set r [row $xc [stack [expr {$y + 0.2}] $sd] [list \
        [list $nmos $w10 0.13 $nf10 vss regen gate_regen] \
        [list $nmos $w9 0.13 $nf9 vss tail gate_track] \
        [list $nmos $w10 0.13 $nf10 regen vss gate_regen]] $sd {gate_track vss~ gate_regen} 0 [list vss $y]]
    set y [expr {[lindex $r 1] + 0.5}]
    tie p vss [expr {$xc - 7.0}] [expr {$xc + 7.0}] $y

    # regenerative pair m5/m6, common centroid between dummies
    lassign [size regen] w nf
    set dummy [list $nmos $w 0.13 1 vss vss vss]
    set sd {q vss~ qb regen}
    set r [row $xc [stack [expr {$y + 0.2}] $sd] [list $dummy \
        [list $nmos $w 0.13 $nf regen qb q] [list $nmos $w 0.13 $nf q regen qb] \
        [list $nmos $w 0.13 $nf regen q qb] [list $nmos $w 0.13 $nf qb regen q] $dummy] \
        $sd {qb vss~ q tail} 0 [list vss $y]]

    # input pair m7/m8, its drains on the channel of the cross-coupled gates
    lassign [size input] w nf
    set dummy [list $nmos $w 0.13 1 vss vss vss]
    set sd {tail q vss~ qb}
    set y0 [expr {[lindex $r 2] + 1.0 + ([llength $sd] - 1) * $::pitch}]
    set r [row $xc $y0 [list $dummy \
        [list $nmos $w 0.13 $nf tail qb d] [list $nmos $w 0.13 $nf tail q db] \
        [list $nmos $w 0.13 $nf tail q db] [list $nmos $w 0.13 $nf tail qb d] $dummy] \
        $sd {d vss~ db}]
    dict set heights d [expr {[lindex $r 2] + 0.5}]

    # n-well from here up
    set well [expr {[lindex $r 1] + 1.0}]
    set y [expr {$well + 0.6}]
    tie n vdd [expr {$xc - 14.0}] [expr {$xc + 14.0}] $y
    dict set heights well $well

    # loads: m2/m3 tracking outside, m1/m4 holding inside, both common centroid;
    # their gates share a channel with the first duty row above
    lassign [size track_load] wt nft
    lassign [size hold_load] wh nfh
    set dummy [list $pmos $wt 0.13 1 vdd vdd vdd]
    set loads [list $dummy \
        [list $pmos $wt 0.13 $nft vdd qb pckb] [list $pmos $wt 0.13 $nft vdd q pckb] \
        [list $pmos $wh 0.13 $nfh vdd qb phold] [list $pmos $wh 0.13 $nfh vdd q phold] \
        [list $pmos $wh 0.13 $nfh q vdd phold] [list $pmos $wh 0.13 $nfh qb vdd phold] \
        [list $pmos $wt 0.13 $nft q vdd pckb] [list $pmos $wt 0.13 $nft qb vdd pckb] $dummy]
    set sd {qb vdd~ q}
    set gates {vdd phold pckb {load_q4 load_qb4}}
    set r [row $xc [stack [expr {$y + 0.2}] $sd] $loads $sd $gates 0 [list vdd $y]]
    dict set heights pmos [lindex $r 0]

    # duty legs: switch outside, series device toward the centre line, q on
    # the inner half and qb mirrored; the two halves of leg 4 face each other
    # across one shared source/drain channel
    set duty4 [list \
        [list $pmos 0.3 0.13 8 vdd pull_q4 load_q4] [list $pmos 0.15 0.13 8 pull_q4 q pckb] \
        [list $pmos 0.15 0.13 8 pull_qb4 qb pckb] [list $pmos 0.3 0.13 8 vdd pull_qb4 load_qb4]]
    set sd {{pull_q4 pull_qb4} {q qb} vdd}
    set y0 [over_gates [lindex $r 2] [llength $gates] $duty4]
    row $xc $y0 $duty4 $sd [lreverse $gates] 1
    set y0 [over_channel $y0 [llength $sd]]
    set gates {{load_q4 load_qb4} pckb {load_q3 load_qb3}}
    set r [row $xc $y0 $duty4 [lreverse $sd] $gates]

    set duty3 [list \
        [list $pmos 0.3 0.13 8 vdd pull_q3 load_q3] [list $pmos 0.15 0.13 8 pull_q3 q pckb] \
        [list $pmos 0.15 0.13 8 pull_qb3 qb pckb] [list $pmos 0.3 0.13 8 vdd pull_qb3 load_qb3]]
    set sd {{pull_q3 pull_qb3} {q qb}}
    set y0 [over_gates [lindex $r 2] [llength $gates] $duty3]
    set y [tie_over $y0 [llength $sd]]
    row $xc $y0 $duty3 $sd [lreverse $gates] 1 [list vdd $y]
    tie n vdd [expr {$xc - 14.0}] [expr {$xc + 14.0}] $y

    # legs 2 to 0; the fixed qb leg is balanced by an empty space on the q side
    set fix [expr {[mos_width $pmos 0.15 0.13 1] + [mos_width $pmos 0.3 0.13 1] + $::gap}]
    set sd {{pull_q2 pull_q1 pull_q0 pull_qb2 pull_qb1 pull_qb0 load_qb_fix} {q qb}}
    set r [row $xc [stack [expr {$y + 0.2}] $sd] [list [list space $fix] \
        [list $pmos 0.3 0.13 4 vdd pull_q2 load_q2] [list $pmos 0.15 0.13 4 pull_q2 q pckb] \
        [list $pmos 0.3 0.13 2 vdd pull_q1 load_q1] [list $pmos 0.15 0.13 2 pull_q1 q pckb] \
        [list $pmos 0.3 0.13 1 vdd pull_q0 load_q0] [list $pmos 0.15 0.13 1 pull_q0 q pckb] \
        [list $pmos 0.15 0.13 1 qb pull_qb0 pckb] [list $pmos 0.3 0.13 1 pull_qb0 vdd load_qb0] \
        [list $pmos 0.15 0.13 2 pull_qb1 qb pckb] [list $pmos 0.3 0.13 2 vdd pull_qb1 load_qb1] \
        [list $pmos 0.15 0.13 4 pull_qb2 qb pckb] [list $pmos 0.3 0.13 4 vdd pull_qb2 load_qb2] \
        [list $pmos 0.15 0.13 1 qb load_qb_fix pckb] [list $pmos 0.3 0.13 1 load_qb_fix vdd vss]] \
        $sd {pckb {load_q2 load_qb2} {load_q1 load_qb1} {load_q0 load_qb0} vss} 0 [list vdd $y]]

    set y [expr {[lindex $r 1] + 0.5}]
    tie n vdd [expr {$xc - 14.0}] [expr {$xc + 14.0}] $y
    set top [expr {$y + 0.8}]
    lrect nwell [expr {$xc - 14.8}] $well [expr {$xc + 14.8}] $top
    dict set heights top $top
    return $heights
}

# q, qb, d and db rise about the centre line, split by vss under the n-well
# and by pckb over it; load_q lines rise inside the latch and load_qb lines
# at the mirrored places outside
proc latch_risers {heights} {
    set xc $::core_x
    set well [dict get $heights well]
    riser vss 0.4
    riser vdd 3.4
    set x 4.0
    foreach net {trim5 trim4 trim3 trim2 trim1 trim0 trim_fix load_q4 load_q3 load_q2 load_q1 load_q0} {
        riser $net $x
        set x [expr {$x + 0.6}]
    }
    set x [expr {2 * $xc - 8.2}]
    foreach net {load_qb4 load_qb3 load_qb2 load_qb1 load_qb0} {
        riser $net $x
        set x [expr {$x - 0.6}]
    }
    foreach {net dx} {tail -2.4 d -1.8 q -1.2 qb 1.2 db 1.8 regen 2.4 leg5 3.6} {
        riser $net [expr {$xc + $dx}]
    }
    riser vss $xc -1e9 $well
    riser pckb $xc $well 1e9
    set x 35.8
    foreach net {gate_track gate_regen phold vdd vss} {
        riser $net $x
        set x [expr {$x + 0.6}]
    }
}

# place a kit cell with its origin on a local point
proc place {cell x y} {
    set px [snap [gx $x]]
    set py [snap [gy $y]]
    box values ${px}um ${py}um ${px}um ${py}um
    getcell $cell child 0 0 parent $px $py
}

# rppd standing upright; returns the centres of its lower and upper metal2 heads
proc resistor {l x y} {
    set cell [makecell rppd w 0.5 l $l bar 0 guard 0]
    place $cell $x $y
    set lo 1e9; set hi -1e9
    foreach {layer a b c d} [cellgeom $cell] {
        if {$layer eq "metal2"} {
            set lo [expr {min($lo, ($b + $d) / 2.0)}]
            set hi [expr {max($hi, ($b + $d) / 2.0)}]
        }
    }
    return [list [expr {$y + $lo}] [expr {$y + $hi}]]
}

# cap_cmim with its bottom plate's inner edge on x; the top plate leaves on
# TopMetal1 to a TopVia1 and comes down to metal4 clear of the MIM
proc mim {side x cy} {
    set cell [makecell cap_cmim w $side l $side]
    set cx [expr {$x + $side / 2.0 + 0.6}]
    place $cell $cx $cy
    set island [expr {$x - 0.8}]
    lrect metal6 [expr {$island - 0.82}] [expr {$cy - 0.82}] [expr {$cx - $side / 2.0 + 1.0}] [expr {$cy + 0.82}]
    lvia 5 $island $cy
    lrect metal5 [expr {$island - 1.3}] [expr {$cy - 0.36}] [expr {$island + 0.36}] [expr {$cy + 0.36}]
    lvia 4 [expr {$island - 1.0}] $cy
    return [expr {$island - 1.0}]
}

# the whole latch; returns the local pins that the top cell joins
proc latch {} {
    set heights [latch_devices]
    latch_risers $heights
    set top [dict get $heights top]
    set pins [dict create top $top d [dict get $heights d]]

    # coupling capacitors, each beside the rows it drives: c3, c4 and c2 on one
    # ckb plate under the lower clock line, c1 at the bottom strapped to ck above
    set x $::mim_x
    foreach cap {c1 c2 c3 c4} {set half($cap) [expr {[size $cap] / 2.0 + 0.6}]}
    set cy3 [expr {$top - $half(c3)}]
    set cy4 [expr {$cy3 - $half(c3) - 0.3 - $half(c4)}]
    set cy2 [expr {$cy4 - $half(c4) - 0.3 - $half(c2)}]
    # c2's and c1's plates are both wider than 10 um and face each other over
    # more than 10 um, on different nets, so they keep M5.f's 0.6 um
    set cy1 [expr {$cy2 - $half(c2) - 0.6 - $half(c1)}]
    foreach {net cap cy} [list pckb c3 $cy3 phold c4 $cy4 gate_regen c2 $cy2 gate_track c1 $cy1] {
        set xv [mim [size $cap] $x $cy]
        set line($net) $cy
        set xr [lindex $::risers($net) end 0]
        lhwire 4 $cy [expr {$xr - 0.15}] [expr {$xv + 0.15}]
        lappend ::reach($net) $cy
        lvia 3 $xr $cy
    }
    lrect metal5 $x [expr {$cy2 + $half(c2)}] [expr {$x + 4.2}] [expr {$cy3 - $half(c3)}]
    set edge [expr {$x + [size c3] + 1.2}]
    lrect metal5 [expr {$x + [size c1] + 1.2}] [expr {$cy1 - $half(c1)}] [expr {$edge + 2.8}] [expr {$cy1 + $half(c1)}]
    dict set pins ckb_plate [list $x $edge]
    dict set pins ck_strap [list [expr {$edge + 0.8}] [expr {$edge + 2.8}] [expr {$cy1 - $half(c1)}]]

    # bias resistors hang from their gate lines, so the clocked nodes stay short
    # and the long metal3 down to the bias join is on vbias or pbias
    set join 1.0
    foreach {net part x} {gate_track r1 41.2 gate_regen r2 42.6 pckb r3 44.0 phold r4 45.4} {
        set l [size $part]
        set head [expr {$l / 2.0 + 0.4}]
        lassign [resistor $l $x [expr {$line($net) - $head}]] lo hi
        lvia 2 $x $hi
        lvia 3 $x $line($net)
        lvwire 3 $x [expr {min($hi, $line($net)) - 0.3}] [expr {max($hi, $line($net)) + 0.3}]
        lvia 2 $x $lo
        lvwire 3 $x [expr {$join - 0.15}] [expr {$lo + 0.15}]
    }
    lhwire 3 $join 41.05 42.75
    lhwire 3 $join 43.85 45.55
    dict set pins vbias [list 41.9 $join]
    dict set pins pbias [list 44.7 $join]
    return $pins
}

# top cell: master left of the axis, slave its mirror image on the right

set half_gap 0.5
set out_y 18.0
set out_pitch 1.0

proc frame {side} {
    set ::sx [expr {$side eq "master" ? -1 : 1}]
    set ::ox [expr {$::sx * $::half_gap}]
    set ::oy 0
}

# ckb on the lower line with c3 under it, ck on the upper line fed by the strap from c1
proc latch_place {side} {
    frame $side
    set pins [latch]
    set top [dict get $pins top]
    set lo1 [expr {$top + 1.0}]
    set up1 [expr {$top + 4.0}]
    dict set pins lo [list $lo1 [expr {$lo1 + 2.0}]]
    dict set pins up [list $up1 [expr {$up1 + 2.0}]]
    lassign [dict get $pins ckb_plate] a b
    lrect metal5 $a [expr {$top - 0.5}] $b [expr {$lo1 + 2.0}]
    lrect metal5 2.5 $lo1 $b [expr {$lo1 + 2.0}]
    lassign [dict get $pins ck_strap] a b c
    lrect metal5 $a $c $b [expr {$up1 + 2.0}]
    lrect metal5 3.5 $up1 $b [expr {$up1 + 2.0}]

    # supply rails on metal4, joined across the axis
    set ::rail_vdd [expr {$top + 0.3}]
    lhwire 4 $::rail_vdd [expr {-$::half_gap}] 39.4 0.6
    lhwire 4 -1.0 [expr {-$::half_gap}] 39.4 0.6
    lhwire 4 -2.0 [expr {-$::half_gap}] 39.4 0.6
    lappend ::reach(vdd) $::rail_vdd -2.0
    lappend ::reach(vss) -1.0
    foreach r $::risers(vdd) {
        lvia 3 [lindex $r 0] $::rail_vdd
        lvia 3 [lindex $r 0] -2.0
    }
    foreach r $::risers(vss) {
        lvia 3 [lindex $r 0] -1.0
    }

    # outputs and inputs meet their own cross-over tracks, which are centred
    # on the input pair's gate channel
    set ::out_y [expr {[dict get $pins d] - 3.0 * $::out_pitch}]
    if {$side eq "master"} {
        set lines {q 1 qb 2 db 4 d 5}
    } else {
        set lines {d 1 db 2 q 4 qb 5}
    }
    foreach {net k} $lines {
        lappend ::reach($net) [expr {$::out_y + $k * $::out_pitch}]
    }
    foreach k {0 3 6} {
        lappend ::reach(vss) [expr {$::out_y + $k * $::out_pitch}]
    }
    foreach net [list {*}$::trim_nets trim_fix] {
        set top [topnet $side $net]
        if {$top eq "vss"} {
            lappend ::reach($net) -1.0
        } else {
            lappend ::reach($net) [dict get $::bus_y $top]
        }
    }
    set ::latch_risers($side) [array get ::risers]
    finish_tracks
    return $pins
}

proc via_array {n x1 y1 x2 y2} {
    lrect [lindex $::metal $n] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    lrect [lindex $::metal [expr {$n + 1}]] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    lrect via$n $x1 $y1 $x2 $y2
}

# ckn stays on metal5 through the twist, ckp dips to metal4 under it
proc clock_twist {lo up} {
    set ::ox 0; set ::sx 1; set ::oy 0
    lassign $lo l1 l2
    lassign $up u1 u2
    lrect metal5 -3.5 $l1 1.0 $l2
    lrect metal5 -1.0 $l1 1.0 $u2
    lrect metal5 -1.0 $u1 4.5 $u2
    lrect metal4 -5.8 $u1 5.8 $u2
    lrect metal4 3.8 $l1 5.8 $u2
    via_array 4 -5.5 [expr {$u1 + 0.3}] -4.5 [expr {$u2 - 0.3}]
    via_array 4 4.0 [expr {$l1 + 0.3}] 5.6 [expr {$l2 - 0.3}]
    set y [expr {($l1 + $u2) / 2.0}]
    set ::portpos(ckn) [list metal5 0 $y]
    set ::portpos(ckp) [list metal4 -5.0 [expr {($u1 + $u2) / 2.0}]]
}

# cross-over tracks on metal5 between the latches, equal in length, with a shield between i and q
proc crossover {} {
    set ::ox 0; set ::sx 1; set ::oy 0
    set ends [dict create \
        ip [list [mx master q] [mx slave d]] \
        in [list [mx master qb] [mx slave db]] \
        qp [list [mx slave q] [mx master db]] \
        qn [list [mx slave qb] [mx master d]] \
        vss [list [mx master vss] [mx slave vss]]]
    set reach [expr {[mx slave db] + 0.15}]
    set y $::out_y
    foreach net {vss ip in vss qp qn vss} {
        lhwire 5 $y [expr {-$reach}] $reach
        foreach x [dict get $ends $net] {
            lvia 3 $x $y
            lvwire 4 $x [expr {$y - 0.3}] [expr {$y + 0.3}]
            lvia 4 $x $y
        }
        if {$net ne "vss"} {set ::portpos($net) [list metal5 0 $y]}
        set y [expr {$y + $::out_pitch}]
    }
}

# trim lines under the latches, one metal4 level each
proc topnet {side net} {
    if {[regexp {^trim(\d)$} $net -> k]} {
        return [expr {$side eq "master" ? "trim_iq$k" : "trim_iq_b$k"}]
    }
    set suffix [expr {$side eq "master" ? "i" : "q"}]
    if {[regexp {^load_q(\d)$} $net -> k]} {return trim_duty_${suffix}_b$k}
    if {[regexp {^load_qb(\d)$} $net -> k]} {return trim_duty_${suffix}$k}
    if {$net eq "trim_fix"} {return [expr {$side eq "master" ? "vss" : "en"}]}
    return $net
}

set trim_nets {trim5 trim4 trim3 trim2 trim1 trim0 load_q4 load_q3 load_q2 load_q1 load_q0 \
    load_qb4 load_qb3 load_qb2 load_qb1 load_qb0}
set bus_y [dict create]
set y -4.6
foreach side {master slave} {
    foreach net $trim_nets {
        dict set bus_y [topnet $side $net] $y
        set y [expr {$y - 0.6}]
    }
}
dict set bus_y en $y

proc riser_of {side net} {
    return [lindex [dict get $::latch_risers($side) $net] 0 0]
}

# global x of a latch riser, the inner one where there are two
proc mx {side net} {
    set sign [expr {$side eq "master" ? -1 : 1}]
    return [expr {$sign * ($::half_gap + [riser_of $side $net])}]
}

set bias_y {vbias -3.2 pbias -3.8}

proc latches {} {
    global pins
    foreach side {master slave} {
        set pins($side) [latch_place $side]
    }
    clock_twist [dict get $pins(master) lo] [dict get $pins(master) up]
    crossover

    # bias lines under both latches
    foreach side {master slave} {
        frame $side
        foreach {net y} $::bias_y {
            lassign [dict get $pins($side) $net] x y0
            lvwire 3 $x [expr {$y - 0.15}] [expr {$y0 + 0.15}]
            lvia 3 $x $y
            lhwire 4 $y [expr {-$::half_gap}] [expr {$x + 0.15}]
        }
    }

    # the master's fixed tail leg is off
    frame master
    lvia 3 [riser_of master trim_fix] -1.0
}

# inverter k drives the complement of bit k of the trim bus
proc inverter_nets {k} {
    if {$k < 6} {
        set bit [expr {5 - $k}]
        return [list trim_iq$bit trim_iq_b$bit]
    }
    if {$k < 11} {
        set bit [expr {10 - $k}]
        return [list trim_duty_i$bit trim_duty_i_b$bit]
    }
    set bit [expr {15 - $k}]
    return [list trim_duty_q$bit trim_duty_q_b$bit]
}

# metal3 drop from a metal4 line at y onto a block pin
proc drop {pin y} {
    lassign $pin layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set yp [expr {($y1 + $y2) / 2.0}]
    lvwire 3 $x [expr {$yp - 0.15}] [expr {$y + 0.15}]
    lvia 3 $x $y
    switch -- $layer {
        metal2 - m2 {lvia 2 $x $yp}
        metal3 - m3 {}
        metal4 - m4 {lvia 3 $x $yp}
        default {error "pin on $layer"}
    }
    return $x
}

proc line {net y x1 x2} {
    lhwire 4 $y [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}]
}

proc periphery {} {
    set ::ox 0; set ::sx 1; set ::oy 0
    set bottom [expr {[tcl::mathfunc::min {*}[dict values $::bus_y]] - 1.2}]

    # trim inverters right of the axis and the bias block left of it, both
    # clear of the latch risers so that no drop meets a riser
    cellname create scratch
    load scratch
    lassign [inverters_draw 0 0] iw ih
    lassign [bias_draw 0 0] bw bh
    load div2
    cellname delete scratch
    inverters_draw 48.0 [snap [expr {$bottom - $ih}]]
    bias_draw [snap [expr {-15.0 - $bw}]] [snap [expr {$bottom - $bh}]]

    # trim bus: each line from its latch riser to its inverter pin
    for {set k 0} {$k < 16} {incr k} {
        lassign [inverter_nets $k] in out
        foreach net [list $in $out] dir {in out} {
            set y [dict get $::bus_y $net]
            set x [drop $::inv_pin($dir,$k) $y]
            set ::busx($net) $x
        }
    }
    foreach side {master slave} {
        foreach net $::trim_nets {
            set top [topnet $side $net]
            frame $side
            set x [gx [riser_of $side $net]]
            set ::ox 0; set ::sx 1
            set y [dict get $::bus_y $top]
            lvia 3 $x $y
            line $top $y $x $::busx($top)
            if {![string match *_b* $top]} {set ::portpos($top) [list metal4 $x $y]}
        }
    }

    # enable, bias lines and supplies to the bias block
    frame slave
    set x [gx [riser_of slave trim_fix]]
    set ::ox 0; set ::sx 1
    set y [dict get $::bus_y en]
    lvia 3 $x $y
    set xp [drop $::bias_pin(en) $y]
    line en $y $x $xp
    set ::portpos(en) [list metal4 $xp $y]
    foreach {net y} $::bias_y {
        set xp [drop $::bias_pin($net) $y]
        line $net $y 0 $xp
    }
    foreach {net y} {vss -1.0 vdd -2.0} {
        set xp [drop $::bias_pin($net) $y]
        line $net $y 0 $xp
    }
    lassign $::bias_pin(ibias) layer x1 y1 x2 y2
    set ::portpos(ibias) [list $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]

    # inverter supplies: vdd straight up from its pad, vss around it on metal4
    lassign $::inv_pin(vdd) layer x1 y1 x2 y2
    set x [expr {$x1 + 0.75}]
    lvwire 3 $x [expr {$y1 + 0.15}] -1.85
    lvia 3 $x -2.0
    line vdd -2.0 $x 0
    lassign $::inv_pin(vss) layer x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set x [expr {$x1 - 1.0}]
    lvia 3 [expr {$x1 + 0.75}] $y
    lhwire 4 $y [expr {$x - 0.15}] [expr {$x1 + 0.9}]
    lvia 3 $x $y
    lvwire 3 $x [expr {$y - 0.15}] -0.85
    lvia 3 $x -1.0
    line vss -1.0 $x 0
    set ::portpos(vdd) [list metal4 0 -2.0]
    set ::portpos(vss) [list metal4 0 -1.0]
}

set port_order {ckp ckn ip in qp qn trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0
    trim_duty_i4 trim_duty_i3 trim_duty_i2 trim_duty_i1 trim_duty_i0
    trim_duty_q4 trim_duty_q3 trim_duty_q2 trim_duty_q1 trim_duty_q0 ibias en vdd vss}

proc ports {} {
    set ::ox 0; set ::sx 1; set ::oy 0
    set k 0
    foreach net $::port_order {
        lassign $::portpos($net) layer x y
        llabel $net $layer $x $y
        port make [incr k]
    }
}

# bias block and trim inverter row, placed below the latches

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

# the cell
cellname create div2
load div2
latches
periphery
ports
gds write div2_magic
quit -noprompt

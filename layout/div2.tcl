set pdk_magic $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
set here [file dirname [file normalize [info script]]]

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

# via from metal n to metal n+1, centred at a local point
proc lvia {n x y} {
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
    lrect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lrect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lrect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# inner pads are 0.6 um tall to meet the minimum metal area
proc lstack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {lvia $n $x $y}
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        lvwire $n $x [expr {$y - 0.3}] [expr {$y + 0.3}]
    }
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

# place a MOS with its diffusion centred on local x and its bottom edge on local y;
# returns the contact columns (x, bottom, top) left to right, the gate strap and the outline
proc devcell {type w l nf} {
    # fingers under 0.3 um get a dog-bone contact, too close to a joined gate strap
    set join [expr {$w >= 0.3}]
    return [makecell $type w $w l $l nf $nf topc 1 botc 0 conn_gates $join \
        viasrc 0 viadrn 0 viagate 0 guard 0]
}

proc mos {type w l nf x y} {
    set cell [devcell $type $w $l $nf]
    set diff {}
    set cols {}
    set gate {}
    foreach {layer x1 y1 x2 y2} [cellgeom $cell] {
        switch -- $layer {
            ndiff - pdiff {lappend diff [list $x1 $y1 $x2 $y2]}
            ndiffc - pdiffc {dict lappend cols [expr {($x1 + $x2) / 2.0}] $y1 $y2}
            polycont {lappend gate [list $x1 $y1 $x2 $y2]}
        }
    }
    set dx1 1e9; set dx2 -1e9; set dy1 1e9; set dy2 -1e9
    foreach r $diff {
        lassign $r a b c d
        set dx1 [expr {min($dx1, $a)}]; set dy1 [expr {min($dy1, $b)}]
        set dx2 [expr {max($dx2, $c)}]; set dy2 [expr {max($dy2, $d)}]
    }
    set cx [expr {($dx1 + $dx2) / 2.0}]
    set doy [expr {$y - $dy1}]
    # metal1 above the diffusion is the gate strap
    set gy1 1e9; set gy2 -1e9; set gx1 1e9; set gx2 -1e9
    foreach {layer x1 y1 x2 y2} [cellgeom $cell] {
        if {($layer eq "metal1" || $layer eq "polycont") && $y1 >= $dy2} {
            set gx1 [expr {min($gx1, $x1)}]; set gx2 [expr {max($gx2, $x2)}]
            set gy1 [expr {min($gy1, $y1)}]; set gy2 [expr {max($gy2, $y2)}]
        }
    }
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
    # one gate point for a joined strap, else one per contact
    set gates {}
    if {$w >= 0.3 || $nf == 1} {
        lappend gates [list [expr {$x + $::sx * (($gx1 + $gx2) / 2.0 - $cx)}] [expr {$gy1 + $doy}]]
    } else {
        foreach r $gate {
            lassign $r a b c d
            lappend gates [list [expr {$x + $::sx * (($a + $c) / 2.0 - $cx)}] [expr {$b + $doy}]]
        }
    }
    set g [list $gates [expr {$gy2 + $doy}]]
    set half [expr {($dx2 - $dx1) / 2.0}]
    return [dict create stripes $stripes gate $g \
        box [list [expr {$x - $half}] $y [expr {$x + $half}] [expr {$dy2 + $doy}]]]
}

proc mos_width {type w l nf} {
    set cell [devcell $type $w $l $nf]
    set x1 1e9; set x2 -1e9
    foreach {layer a b c d} [cellgeom $cell] {
        if {$layer eq "ndiff" || $layer eq "pdiff"} {
            set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $c)}]
        }
    }
    return [expr {$x2 - $x1}]
}

# channel tracks (metal2) and risers (metal3) of the latch being drawn

set pitch 0.54
set gap 0.4
set pairs {{q qb} {d db}}

proc track {net y x} {
    set key [list $net [snap $y]]
    if {[info exists ::tracks($key)]} {
        lassign $::tracks($key) a b
        set ::tracks($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set ::tracks($key) [list $x $x]
    }
}

# a channel entry may list several nets whose segments share one track
proc slot {channel net} {
    set i 0
    foreach entry $channel {
        if {[lsearch -exact $entry $net] >= 0} {return $i}
        incr i
    }
    return -1
}

# a row of devices centred on xc, diffusion bottoms on yb; each device is
# {type w l nf even_net odd_net gate_net}, and the source/drain channel below
# and the gate channel above hold one track per net, nearest first
proc row {xc yb devices sdnets gatenets} {
    set total [expr {-$::gap}]
    foreach d $devices {
        lassign $d type w l nf
        if {$type eq "space"} {set width $w} else {set width [mos_width $type $w $l $nf]}
        set total [expr {$total + $width + $::gap}]
    }
    set x [expr {$xc - $total / 2.0}]
    set left $x
    set placed {}
    set top $yb
    foreach d $devices {
        lassign $d type w l nf even odd gate
        if {$type eq "space"} {
            set x [expr {$x + $w + $::gap}]
            continue
        }
        set width [mos_width $type $w $l $nf]
        set m [mos $type $w $l $nf [expr {$x + $width / 2.0}] $yb]
        lappend placed [list $m $even $odd $gate]
        set top [expr {max($top, [lindex [dict get $m gate] 1])}]
        set x [expr {$x + $width + $::gap}]
    }
    set right [expr {$x - $::gap}]

    # a net marked ~ is a shield track along the whole row
    foreach channel [list $sdnets $gatenets] sign {-1 1} {
        set i 0
        foreach entry $channel {
            if {[string index $entry end] eq "~"} {
                set net [string range $entry 0 end-1]
                if {$sign < 0} {
                    set ty [expr {$yb - 0.5 - $i * $::pitch}]
                } else {
                    set ty [expr {$top + 0.5 + $i * $::pitch}]
                }
                track $net $ty $left
                track $net $ty $right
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
            set i [slot $sdnets $net]
            if {$i < 0} {error "no track for $net below row at $yb"}
            set ty [expr {$yb - 0.5 - $i * $::pitch}]
            lrect metal1 [expr {$sxk - 0.13}] [expr {$ty - 0.15}] [expr {$sxk + 0.13}] $sy2
            lvia 1 $sxk $ty
            track $net $ty $sxk
            incr k
        }
        lassign [dict get $m gate] points
        set i [slot $gatenets $gate]
        if {$i < 0} {error "no track for gate $gate above row at $yb"}
        set ty [expr {$top + 0.5 + $i * $::pitch}]
        foreach point $points {
            lassign $point xm gy1
            lrect metal1 [expr {$xm - 0.13}] $gy1 [expr {$xm + 0.13}] [expr {$ty + 0.15}]
            lvia 1 $xm $ty
            track $gate $ty $xm
        }
    }
    # complementary nets of one channel are drawn to the same length
    foreach channel [list $sdnets $gatenets] sign {-1 1} {
        foreach pair $::pairs {
            set keys {}
            foreach net $pair {
                set i [slot $channel $net]
                if {$i < 0} break
                if {$sign < 0} {
                    set ty [expr {$yb - 0.5 - $i * $::pitch}]
                } else {
                    set ty [expr {$top + 0.5 + $i * $::pitch}]
                }
                lappend keys [list $net [snap $ty]]
            }
            if {[llength $keys] != 2 || [lindex $keys 0 1] == [lindex $keys 1 1]} continue
            lassign $::tracks([lindex $keys 0]) a1 a2
            lassign $::tracks([lindex $keys 1]) b1 b2
            set union [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
            foreach key $keys {set ::tracks($key) $union}
        }
    }

    return [list [expr {$yb - 0.5 - ([llength $sdnets] - 1) * $::pitch - 0.15}] \
        [expr {$top + 0.5 + ([llength $gatenets] - 1) * $::pitch + 0.15}]]
}

# substrate or well tie strip from x1 to x2 centred on y, its metal2 a track of net
proc tie {kind net x1 x2 y} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    lrect $diff [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    lrect $cont [expr {$x1 - 0.1}] [expr {$y - 0.08}] [expr {$x2 + 0.1}] [expr {$y + 0.08}]
    lrect metal1 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    lrect via1 [expr {$x1 - 0.05}] [expr {$y - 0.1}] [expr {$x2 + 0.05}] [expr {$y + 0.1}]
    lrect metal2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    track $net $y $x1
    track $net $y $x2
}

# risers: metal3 columns joining every track of their net, reaching extra points too
proc riser {net x args} {
    lappend ::risers($net) $x
    foreach y $args {lappend ::reach($net) $y}
}

proc finish_tracks {} {
    foreach key [array names ::tracks] {
        lassign $key net y
        lassign $::tracks($key) x1 x2
        if {[info exists ::risers($net)]} {
            foreach x $::risers($net) {
                set x1 [expr {min($x1, $x)}]; set x2 [expr {max($x2, $x)}]
            }
        }
        set mid [expr {($x1 + $x2) / 2.0}]
        set half [expr {max(($x2 - $x1) / 2.0 + 0.15, 0.3)}]
        lhwire 2 $y [expr {$mid - $half}] [expr {$mid + $half}]
        set ::netpoint($net) [list metal2 $mid $y]
        lappend ys($net) $y
    }
    foreach net [array names ::risers] {
        set all {}
        if {[info exists ys($net)]} {set all $ys($net)}
        if {[info exists ::reach($net)]} {lappend all {*}$::reach($net)}
        if {[llength $all] == 0} continue
        set y1 [tcl::mathfunc::min {*}$all]
        set y2 [tcl::mathfunc::max {*}$all]
        foreach x $::risers($net) {
            set mid [expr {($y1 + $y2) / 2.0}]
            set half [expr {max(($y2 - $y1) / 2.0 + 0.15, 0.3)}]
            lvwire 3 $x [expr {$mid - $half}] [expr {$mid + $half}]
            if {[info exists ys($net)]} {
                foreach y $ys($net) {lvia 2 $x $y}
            }
        }
    }
    foreach net [array names ys] {
        if {![info exists ::risers($net)] && [llength $ys($net)] > 1} {
            puts stderr "warning: $net has [llength $ys($net)] tracks and no riser"
        }
    }
    array unset ::tracks
    array unset ::risers
    array unset ::reach
}

# one div2_latch in the local frame: devices from x = 1 to 39, rows stacked upward from y = 0

set nmos sg13_lv_nmos
set pmos sg13_lv_pmos

proc stack {top sdnets} {
    return [expr {$top + 0.3 + 0.5 + ([llength $sdnets] - 1) * $::pitch + 0.15}]
}

proc latch_devices {} {
    global nmos pmos
    set xc 20.0
    set x1 1.0
    set x2 39.0
    set y 0.3
    tie p vss $x1 $x2 $y
    set top [expr {$y + 0.2}]

    # regeneration tail legs, each an l = 1 um leg in series with its switch
    foreach {leg sw} {
        {16 leg5} {16 trim5}
        {16 leg5} {16 trim5}
        {16 leg4} {16 trim4}
    } {
        lassign $leg nf net
        lassign $sw nfs gate
        set sd [list $net regen vss]
        set r [row $xc [stack $top $sd] [list \
            [list $nmos 0.3 0.13 $nfs vss $net $gate] \
            [list $nmos 0.15 1.0 $nf regen $net gate_regen]] $sd [list gate_regen $gate]]
        set top [lindex $r 1]
    }
    set sd {{leg3 leg2 leg1 leg0 leg_fix} regen vss}
    set r [row $xc [stack $top $sd] [list \
        [list $nmos 0.3 0.13 8 vss leg3 trim3] [list $nmos 0.15 1.0 8 regen leg3 gate_regen] \
        [list $nmos 0.3 0.13 4 vss leg2 trim2] [list $nmos 0.15 1.0 4 regen leg2 gate_regen] \
        [list $nmos 0.3 0.13 2 vss leg1 trim1] [list $nmos 0.15 1.0 2 regen leg1 gate_regen] \
        [list $nmos 0.3 0.13 1 vss leg0 trim0] [list $nmos 0.15 1.0 1 leg0 regen gate_regen] \
        [list $nmos 0.3 0.13 1 vss leg_fix trim_fix] [list $nmos 0.15 1.0 1 leg_fix regen gate_regen]] \
        $sd {gate_regen trim3 trim2 trim1 trim0 trim_fix}]
    set top [lindex $r 1]

    set y [expr {$top + 0.5}]
    tie p vss $x1 $x2 $y
    set top [expr {$y + 0.2}]

    # clocked tails, m10 split about m9
    set sd {regen tail vss}
    set r [row $xc [stack $top $sd] [list \
        [list $nmos 1.4 0.13 1 vss regen gate_regen] \
        [list $nmos 3.0 0.13 6 vss tail gate_track] \
        [list $nmos 1.4 0.13 1 regen vss gate_regen]] $sd {gate_track gate_regen}]
    set top [lindex $r 1]

    set y [expr {$top + 0.5}]
    tie p vss $x1 $x2 $y
    set top [expr {$y + 0.2}]

    # regenerative pair m5/m6, common centroid between dummies
    set sd {vss q regen qb vss~}
    set dummy [list $nmos 1.3 0.13 1 vss vss vss]
    set r [row $xc [stack $top $sd] [list $dummy \
        [list $nmos 1.3 0.13 1 regen qb q] [list $nmos 1.3 0.13 1 q regen qb] \
        [list $nmos 1.3 0.13 1 regen q qb] [list $nmos 1.3 0.13 1 qb regen q] $dummy] \
        $sd {vss qb vss~ q vss~}]
    set top [lindex $r 1]

    # input pair m7/m8
    set sd {vss q tail qb vss~}
    set dummy [list $nmos 2.0 0.13 1 vss vss vss]
    set r [row $xc [stack $top $sd] [list $dummy \
        [list $nmos 2.0 0.13 4 tail qb d] [list $nmos 2.0 0.13 4 tail q db] \
        [list $nmos 2.0 0.13 4 tail q db] [list $nmos 2.0 0.13 4 tail qb d] $dummy] \
        $sd {vss d vss~ db vss~}]
    set top [lindex $r 1]

    # n-well from here up
    set well [expr {$top + 1.0}]
    set y [expr {$well + 0.6}]
    tie n vdd $x1 $x2 $y
    set top [expr {$y + 0.2}]

    # loads: m2/m3 tracking, m1/m4 holding, both common centroid
    set sd {vdd qb vdd~ q vdd~}
    set dummy [list $pmos 2.0 0.13 1 vdd vdd vdd]
    set r [row $xc [stack $top $sd] [list $dummy \
        [list $pmos 2.5 0.13 1 vdd qb phold] [list $pmos 2.0 0.13 3 vdd qb pckb] \
        [list $pmos 2.0 0.13 3 vdd q pckb] [list $pmos 2.5 0.13 1 vdd q phold] \
        [list $pmos 2.5 0.13 1 q vdd phold] [list $pmos 2.0 0.13 3 q vdd pckb] \
        [list $pmos 2.0 0.13 3 qb vdd pckb] [list $pmos 2.5 0.13 1 qb vdd phold] $dummy] \
        $sd {pckb phold vdd}]
    set top [lindex $r 1]

    set y [expr {$top + 0.5}]
    tie n vdd $x1 $x2 $y
    set top [expr {$y + 0.2}]

    # duty legs: switch and leg side by side, q on the left, qb mirrored on the right
    set sd {{pull_q4 pull_qb4} {q qb} vdd}
    set r [row $xc [stack $top $sd] [list \
        [list $pmos 0.3 0.13 16 vdd pull_q4 load_q4] [list $pmos 0.15 0.13 16 q pull_q4 pckb] \
        [list $pmos 0.15 0.13 16 qb pull_qb4 pckb] [list $pmos 0.3 0.13 16 vdd pull_qb4 load_qb4]] \
        $sd {pckb load_q4 load_qb4}]
    set top [lindex $r 1]

    set sd {{pull_q3 pull_q2 pull_qb3 pull_qb2} {q qb} vdd}
    set r [row $xc [stack $top $sd] [list \
        [list $pmos 0.3 0.13 4 vdd pull_q2 load_q2] [list $pmos 0.15 0.13 4 q pull_q2 pckb] \
        [list $pmos 0.3 0.13 8 vdd pull_q3 load_q3] [list $pmos 0.15 0.13 8 q pull_q3 pckb] \
        [list $pmos 0.15 0.13 8 qb pull_qb3 pckb] [list $pmos 0.3 0.13 8 vdd pull_qb3 load_qb3] \
        [list $pmos 0.15 0.13 4 qb pull_qb2 pckb] [list $pmos 0.3 0.13 4 vdd pull_qb2 load_qb2]] \
        $sd {pckb load_q3 load_q2 load_qb3 load_qb2}]
    set top [lindex $r 1]

    set sd {{pull_q1 pull_q0 pull_qb1 pull_qb0 load_qb_fix} {q qb} vdd}
    set fix [expr {[mos_width $pmos 0.15 0.13 1] + [mos_width $pmos 0.3 0.13 1] + $::gap}]
    set r [row $xc [stack $top $sd] [list [list space $fix] \
        [list $pmos 0.3 0.13 1 vdd pull_q0 load_q0] [list $pmos 0.15 0.13 1 pull_q0 q pckb] \
        [list $pmos 0.3 0.13 2 vdd pull_q1 load_q1] [list $pmos 0.15 0.13 2 q pull_q1 pckb] \
        [list $pmos 0.15 0.13 2 qb pull_qb1 pckb] [list $pmos 0.3 0.13 2 vdd pull_qb1 load_qb1] \
        [list $pmos 0.15 0.13 1 qb pull_qb0 pckb] [list $pmos 0.3 0.13 1 pull_qb0 vdd load_qb0] \
        [list $pmos 0.15 0.13 1 qb load_qb_fix pckb] [list $pmos 0.3 0.13 1 load_qb_fix vdd vss]] \
        $sd {pckb load_q1 load_q0 load_qb1 load_qb0 vss}]
    set top [lindex $r 1]

    set y [expr {$top + 0.5}]
    tie n vdd $x1 $x2 $y
    set top [expr {$y + 0.2}]
    lrect nwell [expr {$x1 - 0.8}] $well [expr {$x2 + 0.8}] [expr {$top + 0.6}]
    return [list $well [expr {$top + 0.6}]]
}

# q, qb, d and db rise at the centre line, mirrored about it and split by vss,
# so both outputs of a latch carry the same wiring
proc latch_risers {} {
    riser vss 0.4
    riser vdd 3.4
    set x 4.0
    foreach net {trim5 trim4 trim3 trim2 trim1 trim0 trim_fix \
            load_q4 load_q3 load_q2 load_q1 load_q0 load_qb4 load_qb3 load_qb2 load_qb1 load_qb0} {
        riser $net $x
        set x [expr {$x + 0.6}]
    }
    foreach {net x} {tail 17.6 d 18.2 q 18.8 vss 20.0 qb 21.2 db 21.8 regen 22.4 leg5 23.6} {
        riser $net $x
    }
    set x 35.8
    foreach net {gate_track gate_regen pckb phold vdd vss} {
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
    lassign [latch_devices] well top
    latch_risers
    set pins [dict create top $top]

    # coupling capacitors: c1 alone on ck, c4, c2 and c3 on one ckb plate
    set x 48.0
    set cy1 [expr {$top - 5.35}]
    set cy4 [expr {$cy1 - 5.35 - 0.3 - 2.1}]
    set cy2 [expr {$cy4 - 2.1 - 0.3 - 6.1}]
    set cy3 [expr {$cy2 - 6.1 - 0.3 - 10.6}]
    foreach {net side cy} [list gate_track 9.5 $cy1 phold 3 $cy4 gate_regen 11 $cy2 pckb 20 $cy3] {
        set xv [mim $side $x $cy]
        set line($net) $cy
        lhwire 4 $cy [expr {[lindex $::risers($net) 0] - 0.15}] [expr {$xv + 0.15}]
        lappend ::reach($net) $cy
        lvia 3 [lindex $::risers($net) 0] $cy
    }
    lrect metal5 $x [expr {$cy3 + 10.6}] [expr {$x + 4.2}] [expr {$cy4 - 2.1}]
    dict set pins plate_top [expr {$cy1 + 5.35}]
    dict set pins strap [list [expr {$x + 18.2}] [expr {$x + 21.2}] [expr {$cy3 + 10.6}]]
    dict set pins ck_plate [list $x [expr {$x + 10.7}]]

    # bias resistors hang from their gate lines, so the clocked nodes stay short
    # and the long metal3 down to the bias join is on vbias or pbias
    set join 1.0
    foreach {net l x} {gate_track 30 41.2 gate_regen 30 42.6 pckb 11.5 44.0 phold 30 45.4} {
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

proc frame {side} {
    set ::sx [expr {$side eq "master" ? -1 : 1}]
    set ::ox [expr {$::sx * $::half_gap}]
    set ::oy 0
}

# ck on the lower line with c1 under it, ckb on the upper line fed by the strap from c3
proc latch_place {side} {
    frame $side
    set pins [latch]
    set top [dict get $pins top]
    set lo1 [expr {$top + 1.0}]
    set up1 [expr {$top + 4.0}]
    dict set pins lo [list $lo1 [expr {$lo1 + 2.0}]]
    dict set pins up [list $up1 [expr {$up1 + 2.0}]]
    lassign [dict get $pins ck_plate] a b
    lrect metal5 $a [expr {$top - 0.5}] $b [expr {$lo1 + 2.0}]
    lrect metal5 2.5 $lo1 $b [expr {$lo1 + 2.0}]
    lassign [dict get $pins strap] a b c
    lrect metal5 $a $c $b [expr {$up1 + 2.0}]
    lrect metal5 3.5 $up1 $b [expr {$up1 + 2.0}]

    # supply rails on metal4, joined across the axis
    set ::rail_vdd [expr {$top + 0.3}]
    lhwire 4 $::rail_vdd [expr {-$::half_gap}] 39.4 0.6
    lhwire 4 -1.0 [expr {-$::half_gap}] 39.4 0.6
    lhwire 4 -2.0 [expr {-$::half_gap}] 39.4 0.6
    foreach x $::risers(vdd) {
        lappend ::reach(vdd) $::rail_vdd -2.0
        lvia 3 $x $::rail_vdd
        lvia 3 $x -2.0
    }
    foreach x $::risers(vss) {
        lappend ::reach(vss) -1.0
        lvia 3 $x -1.0
    }

    # outputs and inputs meet the cross-over tracks
    foreach net {q qb d db} {lappend ::reach($net) $::out_y [expr {$::out_y + 3.6}]}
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

proc gpoint {x y} {return [list [gx $x] [gy $y]]}

proc via_array {n x1 y1 x2 y2} {
    lrect [lindex $::metal $n] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    lrect [lindex $::metal [expr {$n + 1}]] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    lrect via$n $x1 $y1 $x2 $y2
}

# ckp stays on metal5 through the twist, ckn dips to metal4 under it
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
    set ::portpos(ckp) [list metal5 0 $y]
    set ::portpos(ckn) [list metal4 -5.0 [expr {($u1 + $u2) / 2.0}]]
}

# cross-over tracks between the latches, equal in length, with a shield between i and q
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
        lhwire 4 $y [expr {-$reach}] $reach
        foreach x [dict get $ends $net] {lvia 3 $x $y}
        if {$net ne "vss"} {set ::portpos($net) [list metal4 0 $y]}
        set y [expr {$y + 0.6}]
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
    return [lindex [dict get $::latch_risers($side) $net] 0]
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
    inverters_draw 16.0 [snap [expr {$bottom - $ih}]]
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

if {[info exists div2_procs_only]} return

source [file join $here div2_bias.tcl]
cellname create div2
load div2
latches
periphery
ports
gds write div2_magic
quit -noprompt

# Drawing helpers shared by the layout scripts, sourced from the project's root


proc um {value} { return [format "%.3fum" $value] }

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc on_grid {value} { return [expr {round($value / 0.005) * 0.005}] }

# A via of one cut layer, centred at x y, with the metal below and above.
proc via_at {cut x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    paint_rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Every strap and gate bar is recorded with its layer, so that a trunk on
# metal4 crossing it on its own net gets the vias down to it.
set straps {}

proc strap {net layer y height x1 x2} {
    global straps
    set h [expr {$height / 2.0}]
    paint_rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    lappend straps [list $net $layer $y $x1 $x2]
}

# Diffusion nets of an island: each finger is a device name or "dummy".
# Real fingers alternate source and drain, so two fingers that share a drain
# must belong to one device. Dummies take the net of the diffusion beside them.
proc island_nets {fingers devices} {
    set count [llength $fingers]
    set nets [lrepeat [expr {$count + 1}] ""]
    set j 0
    for {set i 0} {$i < $count} {incr i} {
        set finger [lindex $fingers $i]
        if {$finger eq "dummy"} continue
        set source [dict get $devices $finger source]
        set drain [dict get $devices $finger drain]
        if {$j % 2 == 0} {
            set left $source
            set right $drain
        } else {
            set left $drain
            set right $source
        }
        foreach {k net} [list $i $left [expr {$i + 1}] $right] {
            set old [lindex $nets $k]
            if {$old ne "" && $old ne $net} {
                error "diffusion $k of island {$fingers} is both $old and $net"
            }
            lset nets $k $net
        }
        incr j
    }
    for {set k 1} {$k <= $count} {incr k} {
        if {[lindex $nets $k] eq ""} { lset nets $k [lindex $nets [expr {$k - 1}]] }
    }
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        if {[lindex $nets $k] eq ""} { lset nets $k [lindex $nets [expr {$k + 1}]] }
    }
    return $nets
}

# Gate pad: metal1 grown outward from the poly contact at y, so that it meets
# the metal1 area rule, and a via1 up to the metal2 bar where the gate is
# taken on this side. Returns the bar's centre.
proc gate_pad {x y side connect} {
    set s [expr {$side eq "top" ? 1 : -1}]
    set y1 [expr {$y - $s * 0.08}]
    set y2 [expr {$y + $s * 0.35}]
    paint_rect metal1 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
    set yv [expr {$y + $s * 0.2}]
    if {$connect} { via_at via1 $x $yv }
    return $yv
}

# Dummy gate tied to its outer diffusion on metal1
proc dummy_tie {xf xo y stripe_end side} {
    set s [expr {$side eq "top" ? 1 : -1}]
    set xa [expr {min($xo, $xf) - 0.13}]
    set xb [expr {max($xo, $xf) + 0.13}]
    paint_rect metal1 $xa [expr {$y - 0.08}] $xb [expr {$y + 0.08}]
    set ya [expr {$stripe_end - $s * 0.1}]
    paint_rect metal1 [expr {$xo - 0.13}] [expr {min($ya, $y)}] [expr {$xo + 0.13}] [expr {max($ya, $y)}]
}

# Stretch a bar's span to the trunk of its net, then draw it
proc bars {spans layer height} {
    dict for {key span} $spans {
        lassign $key net y
        lassign $span a b
        set tx [trunk_of $net [expr {($a + $b) / 2.0}]]
        if {$tx ne ""} {
            set a [expr {min($a, $tx - 0.2)}]
            set b [expr {max($b, $tx + 0.2)}]
        }
        strap $net $layer $y $height $a $b
    }
}

proc add_span {spansName key a b} {
    upvar $spansName spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] old_a old_b
        dict set spans $key [list [expr {min($a, $old_a)}] [expr {max($b, $old_b)}]]
    } else {
        dict set spans $key [list $a $b]
    }
}

# Diffusion straps on metal3, one slot each
proc diffusion_straps {row cy w diffusion_nets} {
    set count [dict size $diffusion_nets]
    set pitch 0.49
    if {($count - 1) * $pitch + 0.26 > $w - 0.2} { error "row $row has no room for $count diffusion straps" }
    # The net with the most stripes (a shared source) goes in the middle, so
    # that the two drains of the pair see it alike.
    set order [lsort -integer -decreasing -index 1 [lmap {net xs} $diffusion_nets {list $net [llength $xs]}]]
    set nets [lmap item $order {lindex $item 0}]
    if {$count == 3} { set nets [list [lindex $nets 1] [lindex $nets 0] [lindex $nets 2]] }
    set slot 0
    set spans {}
    foreach net $nets {
        set xs [dict get $diffusion_nets $net]
        set ys [expr {$cy + ($slot - ($count - 1) / 2.0) * $pitch}]
        foreach xk $xs { via_at via2 $xk $ys }
        dict set spans [list $net $ys] [list [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]]
        incr slot
    }
    bars $spans metal3 0.26
}

# One row of islands from a MOS generator (sg13_lv_nmos unless named), centred
# on x = 0.
# Returns the row's top.
proc mos_row {row y w l islands devices {device sg13_lv_nmos}} {
    set pitch [expr {$l + 0.38}]
    set gap 0.4
    set widths {}
    foreach fingers $islands {
        lappend widths [expr {[llength $fingers] * $pitch + 0.3}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $islands] - 1)}]
    set x [on_grid [expr {-$total / 2.0}]]
    set height [expr {$w + 0.74}]
    set cy [expr {$y + $height / 2.0}]
    set stripe_top [expr {$w / 2.0 - 0.07}]
    set pad [expr {$w / 2.0 + 0.22}]

    set diffusion_nets {}
    set spans {}
    set index 0
    foreach fingers $islands width $widths {
        set nf [llength $fingers]
        # The pMOS cell includes its n-well, 0.31 um wider than the diffusion,
        # and lands that much to the right unless moved back.
        set xb [expr {[string match *pmos $device] ? $x - 0.31 : $x}]
        box values [um $xb] [um $y] [um $xb] [um $y]
        magic::gencell sg13g2::$device ${row}_$index w $w l $l nf $nf \
            guard 0 doports 0 viagate 0
        set cx [expr {$x + $width / 2.0}]
        set nets [island_nets $fingers $devices]
        for {set k 0} {$k <= $nf} {incr k} {
            dict lappend diffusion_nets [lindex $nets $k] [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        }
        for {set i 0} {$i < $nf} {incr i} {
            set xf [expr {$cx + ($i - ($nf - 1) / 2.0) * $pitch}]
            set finger [lindex $fingers $i]
            if {$finger eq "dummy"} {
                set xo [expr {$i == 0 ? $xf - $pitch / 2.0 : $xf + $pitch / 2.0}]
                dummy_tie $xf $xo [expr {$cy + $pad}] [expr {$cy + $stripe_top}] top
                gate_pad $xf [expr {$cy - $pad}] bottom 0
                continue
            }
            set taken [dict get $devices $finger side]
            foreach side {top bottom} {
                set yp [expr {$side eq "top" ? $cy + $pad : $cy - $pad}]
                set yg [gate_pad $xf $yp $side [expr {$side eq $taken}]]
                if {$side eq $taken} {
                    add_span spans [list [dict get $devices $finger gate] $yg] $x [expr {$x + $width}]
                }
            }
        }
        set x [on_grid [expr {$x + $width + $gap}]]
        incr index
    }
    bars $spans metal2 0.25
    diffusion_straps $row $cy $w $diffusion_nets
    return [expr {$y + $height}]
}

# Trunk x for a net; the _P net of a pair takes the left side
proc trunk_of {net near} {
    global trunk_x
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        if {$net in {VSS STAIL} && $near < 0} { return [expr {-$tx}] }
        return $tx
    }
    set base [string index $net 0]
    if {[dict exists $trunk_x $base] && [string match *_? $net]} {
        set sign [expr {[string match *_P $net] ? -1 : 1}]
        return [expr {$sign * [dict get $trunk_x $base]}]
    }
    return ""
}

# A row of rppd groups from the kit's generator, each {net count w x}: count
# resistors of width w side by side, centred on x, from net at the top to VSS
# at the bottom. Returns the row's top.
proc res_row {row y l groups} {
    set height [expr {$l + 0.86}]
    set cy [expr {$y + $height / 2.0}]
    set end [expr {$l / 2.0 + 0.24}]
    set top {}
    set bottom {}
    set index 0
    foreach group $groups {
        lassign $group net count w xc
        set width [expr {$count * ($w + 0.48) - 0.48}]
        set x1 [expr {$xc - $width / 2.0}]
        box values [um $x1] [um $y] [um $x1] [um $y]
        magic::gencell sg13g2::rppd ${row}_$index w $w l $l nx $count bar 0 guard 0 doports 0
        add_span top [list $net [expr {$cy + $end}]] [expr {$x1 + 0.05}] [expr {$x1 + $width - 0.05}]
        add_span bottom [list VSS [expr {$cy - $end}]] [expr {$x1 + 0.05}] [expr {$x1 + $width - 0.05}]
        incr index
    }
    bars $top metal2 0.3
    bars $bottom metal2 0.3
    return [expr {$y + $height}]
}

# substrate tie strip across the core, on VSS
proc tap_strip {y} {
    global half_width
    set x1 [expr {-$half_width + 0.05}]
    set x2 [expr {$half_width - 0.05}]
    paint_rect psd $x1 $y $x2 [expr {$y + 0.6}]
    paint_rect psc [expr {$x1 + 0.1}] [expr {$y + 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.4}]
    strap VSS metal1 [expr {$y + 0.3}] 0.3 [expr {$x1 + 0.02}] [expr {$x2 - 0.02}]
    return [expr {$y + 0.6}]
}

# A metal4 trunk, with vias down to every strap of its net that it crosses
proc trunk {net x y1 y2} {
    global straps trunk_width
    set h [expr {$trunk_width / 2.0}]
    paint_rect metal4 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    foreach item $straps {
        lassign $item strap_net layer ys a b
        if {$strap_net ne $net || $ys <= $y1 || $ys >= $y2 || $x - $h < $a || $x + $h > $b} continue
        via_at via3 $x $ys
        if {$layer eq "metal3"} continue
        paint_rect metal3 [expr {$x - 0.2}] [expr {$ys - 0.2}] [expr {$x + 0.2}] [expr {$ys + 0.2}]
        via_at via2 $x $ys
        if {$layer eq "metal2"} continue
        paint_rect metal2 [expr {$x - 0.2}] [expr {$ys - 0.2}] [expr {$x + 0.2}] [expr {$ys + 0.2}]
        via_at via1 $x $ys
    }
}

# A cap_cmim centred on the axis. Its top plate (first terminal) leaves on
# TopMetal1 to the left edge, its bottom plate on Metal5 to the right edge,
# and both pins are labelled on Metal5 at the edges. Returns the lead lengths.
proc side_cap {name side yc pos neg} {
    global half_width
    set plate [expr {$side / 2.0 + 0.6}]
    set top [expr {$side / 2.0 - 0.2}]
    box values [um -$plate] [um [expr {$yc - $plate}]] [um -$plate] [um [expr {$yc - $plate}]]
    magic::gencell sg13g2::cap_cmim $name w $side l $side doports 0

    # positive lead: TopMetal1, then TopVia1 down to a Metal5 landing at the edge
    set landing [expr {$plate + 0.45}]
    paint_rect metal6 -$half_width [expr {$yc - 1.0}] -$top [expr {$yc + 1.0}]
    paint_rect metal5 -$half_width [expr {$yc - 1.0}] -$landing [expr {$yc + 1.0}]
    set tv [expr {(-$half_width - $landing) / 2.0}]
    paint_rect via5 [expr {$tv - 0.31}] [expr {$yc - 0.6}] [expr {$tv + 0.31}] [expr {$yc + 0.6}]
    pin $pos metal5 -$half_width [expr {$yc - 1.0}] [expr {-$half_width + 0.5}] [expr {$yc + 1.0}]

    # negative lead: the bottom plate runs on to the edge
    paint_rect metal5 $plate [expr {$yc - 1.0}] $half_width [expr {$yc + 1.0}]
    pin $neg metal5 [expr {$half_width - 0.5}] [expr {$yc - 1.0}] $half_width [expr {$yc + 1.0}]

    # device trunks land on Metal5 through via4
    foreach net [list $pos $neg] {
        via_at via4 [trunk_of $net 0] $yc
    }
    return [list [expr {$half_width - $top}] [expr {$half_width - $plate}]]
}

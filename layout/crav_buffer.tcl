# Magic script that draws crav_buffer from the kit's device generators
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/crav_buffer.tcl

# device sizes (um); fingers as drawn, w per finger
set pair_w 2.0
set pair_l 0.13
set pair_fingers 14
set bias_w 2.0
set bias_l 0.5
set diode_w 2.0
set diode_l 0.13
set res_w 0.5
set res_l 12.665
set res_strips 3
set cin_w 4.4
set cin_l 6.0
set cload_side 6.0

# floorplan
set half_width 6.0
set out_dir [expr {[info exists env(CRAV_LAYOUT_DIR)] ? $env(CRAV_LAYOUT_DIR) : "build/layout"}]

set trunk_x [dict create VSS 5.75 L 4.6 G 3.2 BIAS 0.0 IBUF 1.5 VDD -1.5]
set trunk_width 0.36

source layout/crav_draw.tcl

# n-well tie strip across the block, on VDD
proc well_strip {y} {
    global half_width
    set x1 [expr {-$half_width + 0.35}]
    set x2 [expr {$half_width - 0.35}]
    paint_rect nsd $x1 $y $x2 [expr {$y + 0.6}]
    paint_rect nsc [expr {$x1 + 0.1}] [expr {$y + 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.4}]
    strap VDD metal1 [expr {$y + 0.3}] 0.3 [expr {$x1 + 0.02}] [expr {$x2 - 0.02}]
    return [expr {$y + 0.6}]
}

# A gate resistor drawn as strips in series, centred on x. The first strip
# takes net a at its top and the strips are joined alternately at the bottom
# and the top, so the last one takes net b at its top for an even count and
# at its bottom for an odd one. LVS merges the strips back into one device of
# the summed length.
proc series_res {name x y w l strips a b {reverse 0}} {
    set width [expr {$strips * ($w + 0.48) - 0.48}]
    set x1 [expr {$x - $width / 2.0}]
    box values [um $x1] [um $y] [um $x1] [um $y]
    magic::gencell sg13g2::rppd $name w $w l $l nx $strips bar 0 guard 0 doports 0
    set cy [expr {$y + ($l + 0.86) / 2.0}]
    set end [expr {$l / 2.0 + 0.24}]
    set centres {}
    for {set k 0} {$k < $strips} {incr k} {
        lappend centres [expr {$x1 + $w / 2.0 + $k * ($w + 0.48)}]
    }
    if {$reverse} { set centres [lreverse $centres] }
    set top {}
    set bottom {}
    set h [expr {$w / 2.0 - 0.05}]
    add_span top [list $a [expr {$cy + $end}]] [expr {[lindex $centres 0] - $h}] [expr {[lindex $centres 0] + $h}]
    if {$strips % 2} {
        add_span bottom [list $b [expr {$cy - $end}]] [expr {[lindex $centres end] - $h}] [expr {[lindex $centres end] + $h}]
    } else {
        add_span top [list $b [expr {$cy + $end}]] [expr {[lindex $centres end] - $h}] [expr {[lindex $centres end] + $h}]
    }
    for {set k 0} {$k < $strips - 1} {incr k} {
        set xa [lindex $centres $k]
        set xb [lindex $centres [expr {$k + 1}]]
        set edge [expr {$k % 2 ? $cy + $end : $cy - $end}]
        set joint ${name}j$k
        add_span [expr {$k % 2 ? "top" : "bottom"}] [list $joint $edge] \
            [expr {min($xa, $xb) - $h}] [expr {max($xa, $xb) + $h}]
    }
    bars $top metal2 0.3
    bars $bottom metal2 0.3
    return [expr {$y + $l + 0.86}]
}

# A coupling cap_cmim centred on x. Its top plate (first terminal) leaves on
# TopMetal1 to the block's top edge, where its pin is labelled. The bottom
# plate takes a Metal5 tab down to the trunk of its net.
proc coupling_cap {name w l x yc pos neg top_edge} {
    set plate_x [expr {$w / 2.0 + 0.6}]
    set plate_y [expr {$l / 2.0 + 0.6}]
    set top [expr {$l / 2.0 - 0.2}]
    box values [um [expr {$x - $plate_x}]] [um [expr {$yc - $plate_y}]] [um [expr {$x - $plate_x}]] [um [expr {$yc - $plate_y}]]
    magic::gencell sg13g2::cap_cmim $name w $w l $l doports 0

    paint_rect metal6 [expr {$x - 1.0}] [expr {$yc + $top - 1.0}] [expr {$x + 1.0}] $top_edge
    pin $pos metal6 [expr {$x - 1.0}] [expr {$top_edge - 0.3}] [expr {$x + 1.0}] $top_edge

    set tx [trunk_of $neg $x]
    set tab [expr {$yc - $plate_y}]
    paint_rect metal5 [expr {$tx - 0.3}] [expr {$tab - 0.6}] [expr {$tx + 0.3}] [expr {$tab + 0.1}]
    via_at via4 $tx [expr {$tab - 0.35}]
    return [list [expr {$top_edge - $yc - $top}] $tab]
}

# start

cellname create crav_buffer
load crav_buffer
select top cell
units microns
drc off
snap internal

set devices [dict create \
    p     {source VSS drain LO_P gate G_P side top} \
    n     {source VSS drain LO_N gate G_N side bottom} \
    diode {source VSS drain BIAS gate BIAS side top} \
    pd    {source VDD drain IBUF gate IBUF side top} \
    pm    {source VDD drain BIAS gate IBUF side top} \
]

# bias pMOS in one n-well: the diode (8 fingers) and the copy (10 fingers)
# share two rows, five copy and four diode fingers in each
set y 0.0
set y [well_strip [expr {$y + 0.3}]]
set pmos_bottom [expr {$y + 0.3}]
set pattern {dummy pm pm pd pd pm pm pd pd pm dummy}
set y [mos_row bias1 $pmos_bottom $bias_w $bias_l [list $pattern] $devices sg13_lv_pmos]
set y [well_strip [expr {$y + 0.3}]]
set y [mos_row bias2 [expr {$y + 0.3}] $bias_w $bias_l [list $pattern] $devices sg13_lv_pmos]
set pmos_top $y
set y [well_strip [expr {$y + 0.3}]]
set well_top [expr {$y + 0.3}]
paint_rect nwell -$half_width 0.0 $half_width $well_top

# gate resistors, G_P on the left and G_N on the right, BIAS ends at the bottom
set y [tap_strip [expr {$well_top + 0.6}]]
set res_bottom [expr {$y + 0.5}]
set res_width [expr {$res_strips * ($res_w + 0.48) - 0.48}]
set res_x [expr {[dict get $trunk_x G] - $res_width / 2.0 + $res_w / 2.0}]
series_res rbp [expr {-$res_x}] $res_bottom $res_w $res_l $res_strips G_P BIAS
set y [series_res rbn $res_x $res_bottom $res_w $res_l $res_strips G_N BIAS 1]
set res_top $y
set y [tap_strip [expr {$y + 0.5}]]

# nMOS diode of the bias leg, one finger like the pair's
set y [mos_row diode [expr {$y + 0.3}] $diode_w $diode_l [list {dummy diode dummy}] $devices]
set diode_top $y
set y [tap_strip [expr {$y + 0.3}]]

# pair: two rows, p p n n ... and n n p p ..., with a dummy at both ends
set first {dummy}
set second {dummy}
for {set i 0} {$i < $pair_fingers / 2} {incr i} {
    lappend first {*}[expr {$i % 2 == 0 ? {p p} : {n n}}]
    lappend second {*}[expr {$i % 2 == 0 ? {n n} : {p p}}]
}
lappend first dummy
lappend second dummy
set pair_bottom [expr {$y + 0.3}]
set y [mos_row pair1 $pair_bottom $pair_w $pair_l [list $first] $devices]
set y [tap_strip [expr {$y + 0.3}]]
set y [mos_row pair2 [expr {$y + 0.3}] $pair_w $pair_l [list $second] $devices]
set pair_top $y
set y [tap_strip [expr {$y + 0.3}]]

# centring capacitor on the drains, LO pins at the sides where the coil lands
set cload_y [expr {$y + 0.5 + $cload_side / 2.0 + 0.6}]
set lo_leads [side_cap cload $cload_side $cload_y LO_P LO_N]
set y [expr {$cload_y + $cload_side / 2.0 + 0.6}]

# input coupling, IN pins on the top edge
set cin_plate [expr {$cin_l / 2.0 + 0.6}]
set cin_y [expr {$y + 1.0 + $cin_plate}]
set top_edge [expr {$cin_y + $cin_plate + 0.3}]
set cin_x [expr {$half_width - 0.1 - $cin_w / 2.0 - 0.6}]
set in_leads [coupling_cap cinp $cin_w $cin_l [expr {-$cin_x}] $cin_y IN_P G_P $top_edge]
coupling_cap cinn $cin_w $cin_l $cin_x $cin_y IN_N G_N $top_edge
set gate_reach [lindex $in_leads 1]

# trunks, reaching the gate bars just outside the rows
set reach 0.6
foreach side {-1 1} {
    trunk VSS [expr {$side * [dict get $trunk_x VSS]}] 0.0 $pair_top
}
trunk VDD [dict get $trunk_x VDD] 0.0 $well_top
trunk IBUF [dict get $trunk_x IBUF] 0.0 [expr {$pmos_top + $reach}]
trunk BIAS [dict get $trunk_x BIAS] $pmos_bottom [expr {$diode_top + $reach}]
foreach net {LO_P LO_N} {
    trunk $net [trunk_of $net 0] [expr {$pair_bottom - $reach}] [expr {$cload_y + 0.5}]
}
foreach net {G_P G_N} {
    trunk $net [trunk_of $net 0] $res_bottom $gate_reach
}

# remaining pins
set h [expr {$trunk_width / 2.0}]
set vss [dict get $trunk_x VSS]
pin VSS metal4 [expr {-$vss - $h}] 0.0 [expr {-$vss + $h}] 0.5
foreach net {VDD IBUF} {
    set x [dict get $trunk_x $net]
    pin $net metal4 [expr {$x - $h}] 0.0 [expr {$x + $h}] 0.5
}

# outline and leads
set area [expr {2 * $half_width * $top_edge}]
puts [format "crav_buffer: %.2f x %.2f um, %.1f um2" [expr {2 * $half_width}] $top_edge $area]
lassign $lo_leads positive negative
puts [format "lead LO: %.2f um (LO_P %.2f um, LO_N %.2f um)" \
    [expr {max($positive, $negative)}] $positive $negative]
puts [format "lead IN: %.2f um (IN_P %.2f um, IN_N %.2f um)" \
    [lindex $in_leads 0] [lindex $in_leads 0] [lindex $in_leads 0]]

file mkdir $out_dir
select top cell
gds write $out_dir/crav_buffer.gds
quit -noprompt

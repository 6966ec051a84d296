# Magic script that draws crav_core from the kit's device generators
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/crav_core.tcl

# device sizes (um); fingers as drawn, w per finger
set pair_w 2.0
set pair_l 0.13
set pair_fingers 16
set mirror_w 2.0
set mirror_l 0.6
set tail_fingers 52
set ref_fingers 16
set buf_fingers 2
set var_w 1.0
set var_l 0.5
set var_fingers 20
set res_l 5.6
set ref_res_w 8.0
set buf_res_w 1.0
set tail_res_w 26.0
set tail_res_strips 3
set c1_side 2.0
set c2_side 6.1
set c3_side 6.1

# floorplan
set half_width 5.7
set out_dir [expr {[info exists env(CRAV_LAYOUT_DIR)] ? $env(CRAV_LAYOUT_DIR) : "build/layout"}]

set trunk_x [dict create VSS 5.45 S 4.7 D 4.05 TAIL 0.0 IREF -1.6 IBUF 1.6 \
    STAIL 3.0 SREF -0.8 SBUF -4.5]
set res_gap 1.0
set trunk_width 0.36

source layout/crav_draw.tcl

# start

cellname create crav_core
load crav_core
select top cell
units microns
drc off
snap internal

set devices [dict create \
    p    {source TAIL drain D_P gate S_N side top} \
    n    {source TAIL drain D_N gate S_P side bottom} \
    tail {source STAIL drain TAIL gate IREF side top} \
    ref  {source SREF drain IREF gate IREF side top} \
    buf  {source SBUF drain IBUF gate IREF side top} \
    vp   {source VTUNE drain VTUNE gate S_P side top} \
    vn   {source VTUNE drain VTUNE gate S_N side top} \
]

# source resistors of the mirror
# The tail's is too wide for the core, so it is drawn as parallel strips, one
# row each, which LVS merges back into one device. The buffer copy's sits at
# the left of the reference's, under its own trunk.
set y 0.0
set y [tap_strip $y]
set res_bottom [expr {$y + 0.5}]
set y [expr {$res_bottom - 0.75}]
# Strip widths are kept on a 10 nm grid and add up to the tail's w exactly.
for {set r 1} {$r <= $tail_res_strips} {incr r} {
    set edge [expr {round(100.0 * $tail_res_w * $r / $tail_res_strips)}]
    set last [expr {round(100.0 * $tail_res_w * ($r - 1) / $tail_res_strips)}]
    set strip_w [format %.2f [expr {($edge - $last) / 100.0}]]
    set y [res_row rtail$r [expr {$y + 0.75}] $res_l [list [list STAIL 1 $strip_w 0.0]]]
}
set bias_width [expr {$buf_res_w + $res_gap + $ref_res_w}]
set buf_x [expr {-$bias_width / 2.0 + $buf_res_w / 2.0}]
set ref_x [expr {$bias_width / 2.0 - $ref_res_w / 2.0}]
set y [res_row rbias [expr {$y + 0.75}] $res_l [list \
    [list SBUF 1 $buf_res_w $buf_x] \
    [list SREF 1 $ref_res_w $ref_x]]]
set y [tap_strip [expr {$y + 0.5}]]

# tail mirror: three rows of tail fingers below and three above two middle
# rows, where the halves of the reference and of the buffer copy sit crosswise
if {$tail_fingers % 2 || $ref_fingers % 2 || $buf_fingers % 2} {
    error "the mirror's finger counts must be even"
}
set lower [list]
set left [expr {$tail_fingers / 2}]
for {set r 3} {$r > 0} {incr r -1} {
    set count [expr {($left + $r - 1) / $r}]
    lappend lower $count
    incr left -$count
}
set ref_half [lrepeat [expr {$ref_fingers / 2}] ref]
set buf_half [lrepeat [expr {$buf_fingers / 2}] buf]
set mirror_rows [list]
foreach count $lower {
    lappend mirror_rows [list [list dummy {*}[lrepeat $count tail] dummy]]
}
lappend mirror_rows [list $buf_half $ref_half] [list $ref_half $buf_half]
foreach count [lreverse $lower] {
    lappend mirror_rows [list [list dummy {*}[lrepeat $count tail] dummy]]
}
set mirror_bottom [expr {$y + 0.3}]
set index 0
foreach islands $mirror_rows {
    incr index
    set y [mos_row mirror$index [expr {$y + 0.3}] $mirror_w $mirror_l $islands $devices]
    set y [tap_strip [expr {$y + 0.3}]]
}
set mirror_top [expr {$y - 0.9}]

# pair: two rows, each p p n n ... with a dummy at both ends
set pattern {dummy}
for {set i 0} {$i < $pair_fingers / 2} {incr i} {
    lappend pattern {*}[expr {$i % 2 == 0 ? {p p} : {n n}}]
}
lappend pattern dummy
set pair_bottom [expr {$y + 0.3}]
set y [mos_row pair1 $pair_bottom $pair_w $pair_l [list $pattern] $devices]
set y [tap_strip [expr {$y + 0.3}]]
set y [mos_row pair2 [expr {$y + 0.3}] $pair_w $pair_l [list $pattern] $devices]
set pair_top $y
set y [tap_strip [expr {$y + 0.3}]]

# C1 on the drains
set c1_y [expr {$y + 0.5 + $c1_side / 2.0 + 0.6}]
set c1_leads [side_cap c1 $c1_side $c1_y D_P D_N]
set y [expr {$c1_y + $c1_side / 2.0 + 0.6 + 0.5}]

# varactors: four rows, P on the left, N on the right
set var_row [expr {$var_fingers / 4}]
set y [tap_strip $y]
set var_bottom [expr {$y + 0.3}]
for {set r 1} {$r <= 4} {incr r} {
    set y [mos_row var$r [expr {$y + ($r == 1 ? 0.3 : 0.6)}] $var_w $var_l \
        [list [lrepeat $var_row vp] [lrepeat $var_row vn]] $devices]
}
set y [tap_strip [expr {$y + 0.3}]]
set var_top $y

# C2 on the secondary
set c2_y [expr {$y + 0.5 + $c2_side / 2.0 + 0.6}]
set c2_leads [side_cap c2 $c2_side $c2_y S_P S_N]
set y [expr {$c2_y + $c2_side / 2.0 + 0.6}]

# C3 on the tertiary, pins on the top edge
set c3_plate [expr {$c3_side / 2.0 + 0.6}]
set c3_topplate [expr {$c3_side / 2.0 - 0.2}]
set c3_y [expr {$y + 1.0 + $c3_plate}]
box values [um -$c3_plate] [um [expr {$c3_y - $c3_plate}]] [um -$c3_plate] [um [expr {$c3_y - $c3_plate}]]
magic::gencell sg13g2::cap_cmim c3 w $c3_side l $c3_side doports 0
# L3 is the smallest coil, so T_P is labelled on the TopMetal1 of the top
# plate itself, which saves the Metal5 landing and a micron of lead.
set top_edge [expr {$c3_y + $c3_plate + 0.3}]
paint_rect metal6 -$c3_topplate [expr {$c3_y + $c3_topplate - 2.0}] [expr {-$c3_topplate + 2.0}] $top_edge
pin T_P metal6 -$c3_topplate [expr {$top_edge - 0.3}] [expr {-$c3_topplate + 2.0}] $top_edge
paint_rect metal5 [expr {$c3_topplate - 2.0}] [expr {$c3_y + $c3_plate - 0.1}] $c3_topplate $top_edge
pin T_N metal5 [expr {$c3_topplate - 2.0}] [expr {$top_edge - 0.3}] $c3_topplate $top_edge
set c3_leads [list [expr {$top_edge - $c3_y - $c3_topplate}] [expr {$top_edge - $c3_y - $c3_plate}]]

# trunks, reaching the gate bars just outside the rows
set reach 0.6
foreach side {-1 1} {
    trunk VSS [expr {$side * [dict get $trunk_x VSS]}] 0.0 $var_top
}
trunk TAIL 0.0 $mirror_bottom [expr {$pair_top + $reach}]
trunk VTUNE 0.0 [expr {$var_bottom - $reach}] [expr {$var_top + $reach}]
trunk IREF [dict get $trunk_x IREF] 0.0 [expr {$mirror_top + $reach}]
trunk IBUF [dict get $trunk_x IBUF] 0.0 [expr {$mirror_top + $reach}]
# The source trunks stop at the last mirror row, as they have no gate bar to
# reach. SBUF's would otherwise run into D_P's, 0.45 um beside it.
foreach net {SREF SBUF} {
    trunk $net [dict get $trunk_x $net] $res_bottom $mirror_top
}
foreach side {-1 1} {
    trunk STAIL [expr {$side * [dict get $trunk_x STAIL]}] $res_bottom $mirror_top
}
foreach net {D_P D_N} {
    trunk $net [trunk_of $net 0] [expr {$pair_bottom - $reach}] [expr {$c1_y + 0.5}]
}
foreach net {S_P S_N} {
    trunk $net [trunk_of $net 0] [expr {$pair_bottom - $reach}] [expr {$c2_y + 0.5}]
}

# remaining pins
set h [expr {$trunk_width / 2.0}]
set vss [dict get $trunk_x VSS]
pin VSS metal4 [expr {-$vss - $h}] 0.0 [expr {-$vss + $h}] 0.5
foreach net {IREF IBUF} {
    set x [dict get $trunk_x $net]
    pin $net metal4 [expr {$x - $h}] 0.0 [expr {$x + $h}] 0.5
}
foreach item $straps {
    lassign $item net layer ys a b
    if {$net eq "VTUNE"} {
        pin VTUNE metal3 $a [expr {$ys - 0.13}] [expr {$a + 0.5}] [expr {$ys + 0.13}]
        break
    }
}
paint_rect metal5 -$half_width [expr {$top_edge - 1.0}] [expr {-$half_width + 1.0}] $top_edge
pin VDD metal5 -$half_width [expr {$top_edge - 1.0}] [expr {-$half_width + 1.0}] $top_edge

# outline and leads
set area [expr {2 * $half_width * $top_edge}]
puts [format "crav_core: %.2f x %.2f um, %.1f um2" [expr {2 * $half_width}] $top_edge $area]
foreach {pair leads} [list D $c1_leads S $c2_leads T $c3_leads] {
    lassign $leads positive negative
    puts [format "lead %s: %.2f um (%s_P %.2f um, %s_N %.2f um)" \
        $pair [expr {max($positive, $negative)}] $pair $positive $pair $negative]
}

file mkdir $out_dir
select top cell
gds write $out_dir/crav_core.gds
quit -noprompt

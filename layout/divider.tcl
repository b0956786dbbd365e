# divider layout

# Resistor sizes in um
set res_w 2.0
set unit_l 96.0
set ry_l 38.19
set rx_l 48.4
set rf_l {7.32 7.26 7.2 7.14 7.08 7.02 6.96 6.91 6.85 6.8 6.74 6.69 6.63 6.58 6.53}

# Capacitor and device sizes in um
# Each switch PMOS is one 1 um finger, which fits the tap pitch
set cff_side 58.0
set switch_w 1.0
set switch_fingers 1
set switch_nw 0.3
set mos_l 0.13
set inverter_pw 1.0
set inverter_nw 0.15

# Unit groups from left to right on each side of the fine block, which takes the room of seven units
# A is the upper string R36..R20 and B the lower string R17..R1. Both groups have their centroid
# at the fine block's centre, and seven units of each lie wholly under CFF and one of each partly
set left_groups ABABABABABBABABAB
set right_groups AABABABABAABBBABA
set fine_slots 7

# Spacing in um
set grid 0.005
set edge_margin 1.0
set unit_pitch 2.6
set bar_pitch 2.7
set fine_gap 1.0
set rail_width 2.0
set track_width 0.3
set track_pitch 0.7
set track_clear 0.5
set track_overhang 0.3
set stub_width 0.3
set tap_wire 0.24
set line_width 0.3
set gate_wire 0.16
set tree_gap 2.0

# rhigh generator geometry: cell end past the body, contact row centre from the cell end,
# and the head's Metal1 half sizes
set end_length 0.43
set head_inset 0.15
set head_half_length 0.145
set head_half_width 0.98

# LV MOS generator geometry: source to drain contact pitch and their Metal1 half width
set contact_pitch 0.51
set contact_half 0.13

set ports {VOUT VSS VDDC trim3 trim2 trim1 trim0 fb pg_hi pg_lo}

namespace path {::tcl::mathop ::tcl::mathfunc}

# Helpers
proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [on_grid [min $x1 $x2]] [on_grid [min $y1 $y2]] [on_grid [max $x1 $x2]] [on_grid [max $y1 $y2]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    paint_box $layer $x1 [- $y [/ $width 2.0]] $x2 [+ $y [/ $width 2.0]]
}

proc vwire {layer x y1 y2 width} {
    paint_box $layer [- $x [/ $width 2.0]] $y1 [+ $x [/ $width 2.0]] $y2
}

# Draw a via1 with its metal ends along a vertical or horizontal wire
proc via {x y {along v}} {
    if {$along eq "v"} {
        paint_box m1 [- $x 0.105] [- $y 0.145] [+ $x 0.105] [+ $y 0.145]
        paint_box m2 [- $x 0.1] [- $y 0.145] [+ $x 0.1] [+ $y 0.145]
    } else {
        paint_box m1 [- $x 0.145] [- $y 0.105] [+ $x 0.145] [+ $y 0.105]
        paint_box m2 [- $x 0.145] [- $y 0.1] [+ $x 0.145] [+ $y 0.1]
    }
    paint_box via1 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
}

# Draw a via1 and a via2 on it, from Metal1 up to Metal3, with Metal2 enough for its area
proc via12 {x y} {
    via $x $y h
    paint_box m2 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    paint_box m3 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    paint_box via2 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
}

# Draw a substrate tap, its diffusion long enough for the area rules (Act.d, pSD.k)
proc substrate_tap {x y} {
    paint_box psd [- $x 0.35] [- $y 0.17] [+ $x 0.35] [+ $y 0.17]
    paint_box m1 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
    paint_box psc [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
}

# Stack via2 to via4 from Metal2 up to Metal5
proc via_stack {x y} {
    foreach metal {m2 m3 m4 m5} {
        paint_box $metal [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    }
    foreach cut {via2 via3 via4} {
        paint_box $cut [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    }
}

proc port_label {name x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c m1
    select area label
    port make
    select clear
}

# Place a generated cell with its lower-left corner at a point
proc place {name x y} {
    select cell $name
    move to [on_grid $x] [on_grid $y]
    select clear
}

proc label_at {name terminal} {
    findlabel $name/$terminal
    lassign [box values] x y
    return [list $x $y]
}

# Draw a resistor, upright or turned a quarter clockwise, with its lower-left corner at a point
set scratch_y -200
proc resistor {name length x y {vias 1} {turned 0}} {
    global res_w scratch_y
    box values 0 $scratch_y 0 $scratch_y
    set scratch_y [- $scratch_y 110]
    magic::gencell sg13g2::rhigh $name w $res_w l $length bar 0 guard 0 vias $vias
    if {$turned} {
        select cell $name
        rotate 90
    }
    place $name $x $y
}

# Draw an LV MOS with its left contact at a point and return its left, right and first gate contacts
proc mos {name type w x y {topc 1} {botc 1} {fingers 1}} {
    global mos_l contact_pitch
    box values [on_grid [- $x 0.5]] [on_grid [- $y 1.0]] [on_grid [- $x 0.5]] [on_grid [- $y 1.0]]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $mos_l nf $fingers guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc $topc botc $botc
    set suffix [expr {$fingers > 1 ? 0 : ""}]
    lassign [label_at $name D$suffix] dx dy
    select cell $name
    lassign [box values] left bottom
    move to [on_grid [+ $left [- $x $dx]]] [on_grid [+ $bottom [- $y $dy]]]
    select clear
    lassign [label_at $name D$suffix] left_x left_y
    set right [list [+ $left_x [* $fingers $contact_pitch]] $left_y]
    return [list [list $left_x $left_y] $right [label_at $name G$suffix]]
}

# Pack net spans onto channel tracks, nearest first
proc pack_tracks {spans gap} {
    set ends {}
    set track_of [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $gap > $low} {incr track}
        if {$track == [llength $ends]} {lappend ends $high} else {lset ends $track $high}
        dict set track_of $net $track
    }
    return [list [llength $ends] $track_of]
}

# Start the cell
puts "divider: drawing"
units microns
snap internal
cellname rename (UNNAMED) divider
load divider

# Lay out the slots at one pitch, a dummy at each end and the fine block in the middle
set unit_height [+ $unit_l [* 2 $end_length]]
set ry_height [+ $ry_l [* 2 $end_length]]
set rx_height [+ $rx_l [* 2 $end_length]]
set x0 $edge_margin
set unit_x {}
set unit_group {}
set slot 0
foreach group [concat D [split $left_groups ""] [lrepeat $fine_slots F] [split $right_groups ""] D] {
    if {$group ne "F"} {
        lappend unit_x [+ $x0 [* $slot $unit_pitch]]
        lappend unit_group $group
    }
    incr slot
}
set row_right [+ [lindex $unit_x end] $res_w]
set fine_centre [+ $x0 [* [+ [string length $left_groups] 1 [/ $fine_slots 2.0]] $unit_pitch] [- [/ $unit_pitch 2.0]] [/ $res_w 2.0]]

# Check that both groups share one centroid
foreach group {A B} {
    set sum 0.0
    set units 0
    foreach x $unit_x g $unit_group {
        if {$g eq $group} {
            set sum [+ $sum $x]
            incr units
        }
    }
    set centroid($group) [- [/ $sum $units] [- $fine_centre [/ $res_w 2.0]]]
    puts "divider: group $group has $units units, centroid [format %.3f $centroid($group)] um from the fine block's centre"
}
if {abs($centroid(A) - $centroid(B)) > 0.001} {
    error "the unit groups' centroids differ"
}

# Centre the fine block in its slots, RY left of the bars and RX right of the link
set fine_width [+ $res_w $fine_gap [lindex $rf_l 0] [* 2 $end_length] 0.65 0.15 $fine_gap $res_w]
set ry_x [- $fine_centre [/ $fine_width 2.0]]
set bar_x [+ $ry_x $res_w $fine_gap]
set bar_right [+ $bar_x [lindex $rf_l 0] [* 2 $end_length]]
set link_x [+ $bar_right 0.65]
set rx_x [+ $link_x 0.15 $fine_gap]

# Give each string's units their nodes, walking the slots from left to right
# A string of 17 enters its first unit at the top and leaves its last at the bottom
set strings [dict create A {VOUT n35 n34 n33 n32 n31 n30 n29 n28 n27 n26 n25 n24 n23 n22 n21 pg_lo pg_hi} \
    B {n17 n16 n15 n14 n13 n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 VSS}]
set heads {}
foreach group {A B} {
    set nodes [dict get $strings $group]
    set i 0
    foreach x $unit_x g $unit_group {
        if {$g ne $group} continue
        set first [lindex $nodes $i]
        set second [lindex $nodes [+ $i 1]]
        if {$i % 2 == 0} {
            lappend heads [list top $first [+ $x 1.0] 0] [list bottom $second [+ $x 1.0] 0]
        } else {
            lappend heads [list bottom $first [+ $x 1.0] 0] [list top $second [+ $x 1.0] 0]
        }
        incr i
    }
    if {$i != [llength $nodes] - 1} {error "group $group has $i units"}
}
lappend heads [list bottom pg_hi [+ $ry_x 1.0] 1] [list top n17 [+ $rx_x 1.0] 1]
foreach x $unit_x g $unit_group {
    if {$g eq "D"} {lappend heads [list bottom VSS [+ $x 1.0] 0]}
}

# Place the tree's levels right of the row, each an n-well tie, a PMOS column in that well,
# an NMOS column and the level's two control lines
set tie_x [list [+ $row_right $tree_gap]]
proc level_x {level} {
    global tie_x contact_pitch switch_fingers
    set pmos [+ [lindex $tie_x $level] 1.2]
    set nmos [+ $pmos [* $switch_fingers $contact_pitch] 1.59]
    set line [+ $nmos $contact_pitch 0.8]
    return [list $pmos $nmos $line [+ $line 1.4]]
}
foreach level {1 2 3} {
    set start [+ [lindex [level_x [- $level 1]] 3] 1.35]
    if {$level == 3} {
        set jog_x [+ [lindex [level_x 2] 3] 0.8]
        set start [+ $jog_x 1.35]
    }
    lappend tie_x $start
}
set width [on_grid [+ [lindex [level_x 3] 3] 1.6]]

# Give each net joined in a channel a track, the port nets reaching the right edge
foreach side {top bottom} {
    set xs [dict create]
    foreach head $heads {
        lassign $head head_side net x
        if {$head_side eq $side && $net ni {VOUT VSS}} {dict lappend xs $net $x}
    }
    set side_spans {}
    dict for {net list} $xs {
        set low [- [min {*}$list] $track_overhang]
        set high [+ [max {*}$list] $track_overhang]
        if {$net in $ports} {set high $width}
        lappend side_spans [list $net $low $high]
    }
    lassign [pack_tracks $side_spans 1.0] tracks($side) track_of($side)
    set spans($side) $side_spans
    puts "divider: $tracks($side) tracks along the $side"
}

# Stack the rails, channels and row
set y0 [+ $rail_width $track_clear [* $track_pitch [- $tracks(bottom) 1]] $track_width $track_clear]
set row_top [+ $y0 $unit_height]
set top_rail [+ $row_top $track_clear [* $track_pitch [- $tracks(top) 1]] $track_width $track_clear]
set height [on_grid [+ $top_rail $rail_width]]
proc track_y {side track} {
    global y0 row_top track_clear track_width track_pitch
    if {$side eq "bottom"} {
        return [- $y0 $track_clear [/ $track_width 2.0] [* $track $track_pitch]]
    }
    return [+ $row_top $track_clear [/ $track_width 2.0] [* $track $track_pitch]]
}

# Put RF0 level with RY's upper contact and the taps midway between the bars
set bar_base [+ $y0 $ry_height [- $head_inset]]
proc tap_y {k} {
    global bar_base bar_pitch
    return [+ $bar_base [* [- $k 0.5] $bar_pitch]]
}

# Draw the units and dummies
puts "divider: placing resistors"
set i 0
foreach x $unit_x g $unit_group {
    resistor unit$i $unit_l $x $y0
    incr i
}

# Stand RY on the row bottom, hang RX from the row top and turn the bars between them
resistor RY $ry_l $ry_x $y0 0
resistor RX $rx_l $rx_x [- $row_top $rx_height] 0
for {set k 0} {$k < [llength $rf_l]} {incr k} {
    resistor RF$k [lindex $rf_l $k] $bar_x [- [+ $bar_base [* $k $bar_pitch]] [/ $res_w 2.0]] 0 1
}

# Wire both channels
puts "divider: wiring the channels"
foreach head $heads {
    lassign $head side net x own_via
    set head_y [expr {$side eq "top" ? $row_top - $head_inset : $y0 + $head_inset}]
    if {$net eq "VOUT"} {
        set end [- $height [/ $rail_width 2.0]]
    } elseif {$net eq "VSS"} {
        set end [/ $rail_width 2.0]
    } else {
        set end [track_y $side [dict get $track_of($side) $net]]
    }
    if {$own_via} {via $x $head_y}
    vwire m2 $x [min $head_y $end] [max $head_y $end] $stub_width
    via $x $end
}
foreach side {top bottom} {
    foreach span $spans($side) {
        lassign $span net low high
        set y [track_y $side [dict get $track_of($side) $net]]
        hwire m1 $low $high $y $track_width
        if {$net in $ports} {port_label $net [- $width 0.3] [- $y 0.15] $width [+ $y 0.15]}
    }
}

# Tie each dummy's upper end down its body to its lower end
foreach x $unit_x g $unit_group {
    if {$g eq "D"} {
        vwire m1 [+ $x 1.0] [+ $y0 $head_inset] [- $row_top $head_inset] 0.6
    }
}

# Join RY to RF0, the bars alternately at their right and left ends, and RF14 to RX
puts "divider: wiring the fine string"
set bar_count [llength $rf_l]
proc bar_end {k side} {
    global bar_x rf_l head_inset end_length
    if {$side eq "left"} {return [+ $bar_x $head_inset]}
    return [- [+ $bar_x [lindex $rf_l $k] [* 2 $end_length]] $head_inset]
}
proc bar_y {k} {
    global bar_base bar_pitch
    return [+ $bar_base [* $k $bar_pitch]]
}
set tap_start [dict create]
hwire m1 [+ $ry_x 1.0] [+ [bar_end 0 left] $head_half_length] $bar_base [* 2 $head_half_length]
vwire m1 [bar_end 0 left] [tap_y 0] [bar_y 0] [* 2 $head_half_length]
dict set tap_start 0 [bar_end 0 left]
for {set k 0} {$k < $bar_count - 1} {incr k} {
    set side [expr {$k % 2 ? "left" : "right"}]
    set x1 [min [bar_end $k $side] [bar_end [+ $k 1] $side]]
    set x2 [max [bar_end $k $side] [bar_end [+ $k 1] $side]]
    paint_box m1 [- $x1 $head_half_length] [- [bar_y $k] $head_half_width] \
        [+ $x2 $head_half_length] [+ [bar_y [+ $k 1]] $head_half_width]
    dict set tap_start [+ $k 1] [/ [+ $x1 $x2] 2.0]
}
set last [- $bar_count 1]
set rx_bottom [+ [- $row_top $rx_height] $head_inset]
vwire m1 [bar_end $last right] [bar_y $last] [tap_y $bar_count] [* 2 $head_half_length]
dict set tap_start $bar_count [bar_end $last right]
hwire m1 [bar_end $last right] [+ $link_x 0.15] [bar_y $last] [* 2 $head_half_length]
vwire m1 $link_x [- $rx_bottom $head_half_length] [+ [bar_y $last] $head_half_length] 0.3
hwire m1 [- $link_x 0.15] [+ $rx_x 1.0] $rx_bottom [* 2 $head_half_length]

# Place CFF over the row, its lower plate reaching fb by a via stack
# The generator stops at 30 um a side by default, though the kit allows 5625 um2 per MIM (MIM.g)
puts "divider: placing CFF"
set cap_half [+ [/ $cff_side 2.0] 0.6]
set cap_top [- $row_top 1.0]
box values [on_grid [- $fine_centre $cap_half]] [on_grid [- $cap_top [* 2 $cap_half]]] \
    [on_grid [- $fine_centre $cap_half]] [on_grid [- $cap_top [* 2 $cap_half]]]
magic::gencell sg13g2::cap_cmim CFF w $cff_side l $cff_side wmax 75 lmax 75
set stack_x [+ $ry_x 1.0]
set stack_y [tap_y 8]
via_stack $stack_x $stack_y

# Take the upper plate to the VOUT rail on TopMetal1, down through TopVia1 and the via stack
set rail_y [- $height [/ $rail_width 2.0]]
paint_box m6 [- $fine_centre 1.0] [- $cap_top 3.0] [+ $fine_centre 1.0] [+ $rail_y 0.63]
paint_box via5 [- $fine_centre 0.31] [- $rail_y 0.31] [+ $fine_centre 0.31] [+ $rail_y 0.31]
via_stack $fine_centre $rail_y
via $fine_centre $rail_y

# Halve the taps at each level of the switch tree, each pair sharing its output
# A switch is a PMOS in the level's n-well and an NMOS beside it, on the same input and output
puts "divider: drawing the switch tree"
set centre_y [/ [+ [tap_y 0] [tap_y 15]] 2.0]
set ys {}
for {set k 0} {$k < 16} {incr k} {lappend ys [tap_y $k]}
set level_ys [list $ys]
set out_ys {}
for {set level 0} {$level < 4} {incr level} {
    set ys [lindex $level_ys $level]
    set next {}
    for {set j 0} {$j < [llength $ys]} {incr j 2} {
        lappend next [/ [+ [lindex $ys $j] [lindex $ys [+ $j 1]]] 2.0]
    }
    lappend out_ys $next
    if {$level == 2} {set next [list [- $centre_y [/ $bar_pitch 2.0]] [+ $centre_y [/ $bar_pitch 2.0]]]}
    lappend level_ys $next
}

set t0_y [- [tap_y 0] 1.5]
set vss_lines {}
set line_top [dict create]
set device 0
for {set level 0} {$level < 4} {incr level} {
    lassign [level_x $level] pmos_x nmos_x line_x line_b_x
    set ys [lindex $level_ys $level]
    set outs [lindex $out_ys $level]
    for {set j 0} {$j < [llength $ys]} {incr j} {
        set y [lindex $ys $j]
        set even [expr {$j % 2 == 0}]
        set toward [expr {$even ? 1 : -1}]
        set out_y [lindex $outs [/ $j 2]]
        lassign [mos MP$device pmos $switch_w $pmos_x $y [expr {!$even}] $even $switch_fingers] pleft pright pgate
        lassign [mos MN$device nmos $switch_nw $nmos_x $y [expr {!$even}] $even] nleft nright ngate
        incr device

        # Join the inputs on Metal2, level 0 straight from its tap
        if {$level == 0} {
            via [dict get $tap_start $j] $y h
            hwire m2 [dict get $tap_start $j] [lindex $nleft 0] $y $tap_wire
        } else {
            hwire m2 [lindex $pleft 0] [lindex $nleft 0] $y $tap_wire
        }
        set inputs [list [lindex $nleft 0]]
        set outputs [list [lindex $nright 0]]
        for {set k 0} {$k <= $switch_fingers} {incr k} {
            set cx [+ [lindex $pleft 0] [* $k $contact_pitch]]
            if {$k % 2} {lappend outputs $cx} else {lappend inputs $cx}
        }
        foreach cx $inputs {via $cx $y h}
        paint_box m1 [- [lindex $nleft 0] 0.145] $y [+ [lindex $nleft 0] 0.145] [+ $y [* $toward 0.25]]

        # Extend the outputs toward the pair's shared line
        foreach cx $outputs {
            vwire m1 $cx $y $out_y [* 2 $contact_half]
            via $cx $out_y
        }

        # Run both gates to the control lines, the PMOS of an even switch and the NMOS of an odd
        # one to trim, the others to trim_b
        # The other gate wire passes just above the via on the nearer line, so that via steps down
        set pmos_line [expr {$even ? $line_x : $line_b_x}]
        set nmos_line [expr {$even ? $line_b_x : $line_x}]
        foreach gate [list $pgate $ngate] target [list $pmos_line $nmos_line] {
            lassign $gate gx gy
            hwire m1 [- $gx $contact_half] [+ $target 0.145] $gy $gate_wire
            set via_y [expr {$target == $line_x ? $gy - 0.05 : $gy}]
            via12 $target $via_y
            set net [lindex {trim0 trim1 trim2 trim3} $level][expr {$target == $line_x ? "" : "_b"}]
            if {![dict exists $line_top $net] || [dict get $line_top $net] < $via_y} {dict set line_top $net $via_y}
        }
    }

    # Wire the outputs to the next level, jogging c0 and c1 in to the last pair
    foreach out_y $outs next_y [lindex $level_ys [+ $level 1]] {
        set right_x [+ $pmos_x $contact_pitch]
        if {$level == 3} {
            hwire m2 $right_x [- $width 0.2] $out_y $tap_wire
            via [- $width 0.3] $out_y h
            hwire m1 [- $width 0.45] $width $out_y $line_width
            port_label fb [- $width 0.3] [- $out_y 0.15] $width [+ $out_y 0.15]

            # Take fb back over the tree on Metal4 to CFF's lower plate
            set fb_x [- $width 0.8]
            foreach metal {m3 m4} {
                paint_box $metal [- $fb_x 0.2] [- $out_y 0.2] [+ $fb_x 0.2] [+ $out_y 0.2]
            }
            foreach cut {via2 via3} {
                paint_box $cut [- $fb_x 0.1] [- $out_y 0.1] [+ $fb_x 0.1] [+ $out_y 0.1]
            }
            hwire m4 [- $stack_x 0.2] [+ $fb_x 0.2] $out_y 0.4
            vwire m4 $stack_x [min $out_y $stack_y] [max $out_y $stack_y] 0.4
        } elseif {$level == 2} {
            hwire m2 $right_x [+ $jog_x 0.145] $out_y $tap_wire
            via $jog_x $out_y h
            vwire m1 $jog_x [min $out_y $next_y] [max $out_y $next_y] $line_width
            via $jog_x $next_y h
            hwire m2 [- $jog_x 0.145] [lindex [level_x 3] 0] $next_y $tap_wire
        } else {
            hwire m2 $right_x [lindex [level_x [+ $level 1]] 0] $out_y $tap_wire
        }
    }

    # Tie the substrate between the NMOS pairs to VSS, which comes up from the inverters on Metal3
    set tap_x [+ $nmos_x [/ $contact_pitch 2.0]]
    set top_tap {}
    for {set j 1} {$j < [llength $ys] - 1} {incr j 2} {
        set top_tap [/ [+ [lindex $ys $j] [lindex $ys [+ $j 1]]] 2.0]
        substrate_tap $tap_x $top_tap
        via12 $tap_x $top_tap
    }
    if {$top_tap ne ""} {lappend vss_lines [list $tap_x $top_tap]}

    # Put the PMOS column in its own n-well on t0, tied along its left side
    set x [lindex $tie_x $level]
    paint_box nwell [- $x 0.6] [- [tap_y 0] 2.0] [+ $pmos_x [* $switch_fingers $contact_pitch] 0.76] [+ [tap_y 15] 1.4]
    paint_box nsc $x [- [tap_y 0] 1.65] [+ $x 0.2] [+ [tap_y 15] 0.3]
    paint_box nsd [- $x 0.07] [- [tap_y 0] 1.72] [+ $x 0.27] [+ [tap_y 15] 0.37]
    paint_box m1 $x [- [tap_y 0] 1.7] [+ $x 0.2] [+ [tap_y 15] 0.35]
    via [+ $x 0.1] $t0_y h
}

# Join the ties to t0, below the tree
via [+ [lindex $tie_x 0] 0.1] [tap_y 0] h
hwire m2 [lindex $tie_x 0] [+ [lindex $tie_x 3] 0.2] $t0_y $tap_wire

# Stack the port tracks, VDDC, the PMOS, the NMOS and VSS under the tree
puts "divider: drawing the inverters"
set port_top [- [tap_y 0] 3.0]
set vddc_y [- $port_top [* 3 $track_pitch] 1.0]
set pmos_y [- $vddc_y 1.6]
set nmos_y [- $pmos_y 2.0]
set input_y [on_grid [/ [+ [- $pmos_y [/ $inverter_pw 2.0]] [+ $nmos_y [/ $inverter_nw 2.0]]] 2.0]]
set vss_y [- $nmos_y 1.4]
set strip_left [- [lindex [level_x 0] 2] 1.2]
for {set level 0} {$level < 4} {incr level} {
    lassign [level_x $level] pmos_x nmos_x line_x line_b_x
    set net trim$level
    set port_y [- $port_top [* $level $track_pitch]]

    # Run the port track to the right edge
    hwire m1 [- $line_x 0.15] $width $port_y $track_width
    port_label $net [- $width 0.3] [- $port_y 0.15] $width [+ $port_y 0.15]
    via12 $line_x $port_y

    lassign [mos IP$level pmos $inverter_pw $line_b_x $pmos_y 0 1] pleft pright pgate
    lassign [mos IN$level nmos $inverter_nw $line_b_x $nmos_y 1 0] nleft nright ngate

    # Pad the contacts away from the gate, for Metal1 area
    foreach contact [list $pleft $pright] {
        lassign $contact cx cy
        paint_box m1 [- $cx 0.145] [- $cy 0.105] [+ $cx 0.145] [+ $cy 0.25]
    }
    foreach contact [list $nleft $nright] {
        lassign $contact cx cy
        paint_box m1 [- $cx 0.145] [- $cy 0.25] [+ $cx 0.145] [+ $cy 0.105]
    }

    # Join both gates to the control line
    vwire m1 [lindex $pgate 0] [lindex $ngate 1] [lindex $pgate 1] $gate_wire
    hwire m1 [- $line_x 0.145] [lindex $pgate 0] $input_y $gate_wire
    via12 $line_x $input_y

    # Put the output on the complement line and the sources on the supply strips
    via [lindex $pleft 0] [lindex $pleft 1] h
    via [lindex $nleft 0] [lindex $nleft 1] h
    vwire m2 [lindex $pleft 0] [lindex $nleft 1] [lindex $pleft 1] 0.2
    paint_box m3 [- [lindex $pleft 0] 0.15] [- [lindex $pleft 1] 0.15] [+ [lindex $pleft 0] 0.15] [+ [lindex $pleft 1] 0.15]
    paint_box via2 [- [lindex $pleft 0] 0.1] [- [lindex $pleft 1] 0.1] [+ [lindex $pleft 0] 0.1] [+ [lindex $pleft 1] 0.1]
    via [lindex $pright 0] [lindex $pright 1] h
    via [lindex $nright 0] [lindex $nright 1] h
    vwire m2 [lindex $pright 0] [lindex $pright 1] $vddc_y 0.2
    via [lindex $pright 0] $vddc_y
    vwire m2 [lindex $nright 0] $vss_y [lindex $nright 1] 0.2
    via [lindex $nright 0] $vss_y

    # Bring the control lines down from the tree on Metal3
    vwire m3 $line_x $input_y [+ [dict get $line_top $net] 0.145] $line_width
    vwire m3 $line_b_x [lindex $pleft 1] [+ [dict get $line_top ${net}_b] 0.145] $line_width

    # Shield the two control lines from each other with VSS
    # Side by side, a fast trim edge lifted the complement line 0.25 V above VDDC.
    set shield_x [/ [+ $line_x $line_b_x] 2.0]
    via12 $shield_x $vss_y
    vwire m3 $shield_x $vss_y [+ [max [dict get $line_top $net] [dict get $line_top ${net}_b]] 0.145] $line_width
}

# Bring VSS up to the tree's substrate taps
foreach line $vss_lines {
    lassign $line x top
    via12 $x $vss_y
    vwire m3 $x $vss_y $top $line_width
}

# Draw the supply strips with their ties, and drop VSS to the rail
hwire m1 $strip_left $width $vddc_y 0.6
port_label VDDC [- $width 0.3] [- $vddc_y 0.3] $width [+ $vddc_y 0.3]
paint_box nwell [- $strip_left 0.4] [- $pmos_y [/ $inverter_pw 2.0] 0.55] $width [+ $vddc_y 0.7]
paint_box nsc [+ $strip_left 0.2] [- $vddc_y 0.1] [- $width 0.6] [+ $vddc_y 0.1]
paint_box nsd [+ $strip_left 0.13] [- $vddc_y 0.17] [- $width 0.53] [+ $vddc_y 0.17]
hwire m1 $strip_left $width $vss_y 0.6
paint_box psc [+ $strip_left 0.2] [- $vss_y 0.1] [- $width 0.6] [+ $vss_y 0.1]
paint_box psd [+ $strip_left 0.13] [- $vss_y 0.17] [- $width 0.53] [+ $vss_y 0.17]
set vss_drop [+ $strip_left 0.3]
via $vss_drop $vss_y
vwire m2 $vss_drop [/ $rail_width 2.0] $vss_y $stub_width
via $vss_drop [/ $rail_width 2.0]

# Draw the rails, with a substrate tie under VSS
hwire m1 0 $width [/ $rail_width 2.0] $rail_width
hwire m1 0 $width $rail_y $rail_width
paint_box psc $edge_margin [- [/ $rail_width 2.0] 0.1] [- $width $edge_margin] [+ [/ $rail_width 2.0] 0.1]
paint_box psd [- $edge_margin 0.07] [- [/ $rail_width 2.0] 0.17] [+ [- $width $edge_margin] 0.07] [+ [/ $rail_width 2.0] 0.17]
port_label VSS 0 0 $width $rail_width
port_label VOUT 0 [- $height $rail_width] $width $height

# Write the cell
puts "divider: block is [format %.2f $width] um by [format %.2f $height] um"
select top cell
writeall force
gds write ../gds/divider.gds
quit -noprompt

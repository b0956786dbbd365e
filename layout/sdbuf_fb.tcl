# sdbuf_fb layout

# Current limit array, one unit finger for every device
set limit_unit_w 4.0
set limit_unit_l 1.2
set mt_units 110
set mtb_units 11
set msk_units 33
set mld_units 1
set limit_rows 4

# Driver row, one finger width for every device
set drive_finger_w 0.3
set drive_l 0.6
set md_fingers 5
set mds_fingers 40

# Limit bias mirror
set mirror_unit_w 4.0
set mirror_unit_l 10.0
set mpc_units 1
set mpc2_units 6

# Replica of one pass unit
set mr_w 4.0
set mr_l 0.5

# Single devices, total width
set mn1_w 3.0
set mn1_l 12.0
set mn1_fingers 1
set men_w 1.0
set men_l 0.6
set men_fingers 1
set msw_w 2.0
set msw_l 0.6
set msw_fingers 1
set mpu_w 0.3
set mpu_l 64.0
set mpu_fingers 1
set mcl_w 0.5
set mcl_l 0.5
set mcl_fingers 1
set mb_w 0.3
set mb_l 1.8
set mb_fingers 1
set ms_w 0.3
set ms_l 18.0
set ms_fingers 1

# Dummies at each end of a matched row
set row_dummies 1

# Wiring and spacing in um
set track_width 0.3
set track_pitch 1.2
set ring_to_track 0.6
set stub_width 0.2
set via_size 0.2
set via_reach 0.15
set dummy_strap_width 0.16
set ring_half 0.08
set ring_strap_width 0.3
set pad_length 0.64
set pad_width 0.16
set narrow_finger 0.45
set cell_gap 1.5
set rail_width 2.0
set rail_to_ring 0.33
set spine_width 1.0
set trunk_width 0.3
set trunk_pitch 1.5
set trunk_margin 1.0
set edge_margin 1.0

# Drain, gate and source of each device
set device_nets [dict create \
    MN1  {pc nbias n1} \
    MEN  {n1 en_h VSS} \
    MPC  {pc pc VIN} \
    MPC2 {vlim pc VIN} \
    MLD  {vlim vlim VSS} \
    MR   {pgate pgate VIN} \
    MD   {pgate ea_out sd} \
    MT   {sd vlim VSS} \
    MB   {boost ea_out sb} \
    MTB  {sb vlim VSS} \
    MS   {ea_out ea_out VSS} \
    MDS  {det ea_out VSS} \
    MPU  {det pc VIN} \
    MSW  {vout det ss} \
    MSK  {ss vlim VSS} \
    MCL  {det vlim VSS}]

set signal_ports {en_h ea_out pgate vout nbias boost}

namespace path {::tcl::mathop ::tcl::mathfunc}

# Split a total width into equal fingers
proc finger_width {total fingers} {
    return [expr {double($total) / $fingers}]
}

# Round to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid [min $x1 $x2]]um [grid [min $y1 $y2]]um \
        [grid [max $x1 $x2]]um [grid [max $y1 $y2]]um
    paint $layer
}

# Place a minimum via1 centred on a point
proc via {x y} {
    global via_size
    set half [/ $via_size 2.0]
    box values [grid [- $x $half]]um [grid [- $y $half]]um \
        [grid [+ $x $half]]um [grid [+ $y $half]]um
    units internal
    sg13g2::via1_draw
    units microns
}

# Spread units of several devices evenly along a sequence
proc interleave {counts} {
    set total 0
    dict for {name count} $counts {incr total $count}
    set placed [dict create]
    dict for {name count} $counts {dict set placed $name 0}
    set order {}
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        set best_lag -1e9
        dict for {name count} $counts {
            set lag [expr {double($count) * $k / $total - [dict get $placed $name]}]
            if {[dict get $placed $name] < $count && $lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        dict incr placed $best
        lappend order $best
    }
    return $order
}

# Split units into rows with one device at the centre and dummies at each end
proc plan_rows {counts centre centre_units rows dummies} {
    set total $centre_units
    dict for {name count} $counts {incr total $count}
    set columns [expr {int(ceil(double($total) / $rows))}]
    set slots [expr {$rows * $columns}]
    set middle_row [expr {$rows / 2}]
    set first_centre [expr {$middle_row * $columns + ($columns - $centre_units) / 2}]
    set others [interleave $counts]
    set sequence {}
    set next 0
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {$slot >= $first_centre && $slot < $first_centre + $centre_units} {
            lappend sequence $centre
        } elseif {$next < [llength $others]} {
            lappend sequence [lindex $others $next]
            incr next
        } else {
            lappend sequence dummy
        }
    }
    set ends [lrepeat $dummies dummy]
    set plan {}
    for {set row 0} {$row < $rows} {incr row} {
        set body [lrange $sequence [* $row $columns] [expr {($row + 1) * $columns - 1}]]
        lappend plan [concat $ends $body $ends]
    }
    return $plan
}

# Start a fresh top cell
puts "sdbuf_fb: drawing"
file delete -force sdbuf_fb.mag
load sdbuf_fb -silent
units microns
snap internal

# Plan the fingers of every cell
set limit_plan [plan_rows [dict create MT $mt_units MTB $mtb_units MSK $msk_units] \
    MLD $mld_units $limit_rows $row_dummies]
set drive_order [interleave [dict create MD $md_fingers MDS $mds_fingers]]
set drive_fingers [concat [lrepeat $row_dummies dummy] $drive_order [lrepeat $row_dummies dummy]]
set mirror_plan [plan_rows [dict create MPC2 $mpc2_units] MPC $mpc_units 1 0]
set replica_fingers [concat [lrepeat $row_dummies dummy] MR [lrepeat $row_dummies dummy]]

# List the cells by band, bottom to top, with type, finger width, length and fingers
set cells {}
for {set row 0} {$row < $limit_rows} {incr row} {
    lappend cells [list limit$row limit$row nmos $limit_unit_w $limit_unit_l [lindex $limit_plan $row]]
}
lappend cells [list mn1 lower nmos [finger_width $mn1_w $mn1_fingers] $mn1_l [lrepeat $mn1_fingers MN1]]
lappend cells [list men lower nmos [finger_width $men_w $men_fingers] $men_l [lrepeat $men_fingers MEN]]
lappend cells [list msw lower nmos [finger_width $msw_w $msw_fingers] $msw_l [lrepeat $msw_fingers MSW]]
lappend cells [list drive lower nmos $drive_finger_w $drive_l $drive_fingers]
lappend cells [list mb lower nmos [finger_width $mb_w $mb_fingers] $mb_l [lrepeat $mb_fingers MB]]
lappend cells [list ms lower nmos [finger_width $ms_w $ms_fingers] $ms_l [lrepeat $ms_fingers MS]]
lappend cells [list replica upper pmos $mr_w $mr_l $replica_fingers]
lappend cells [list mirror upper pmos $mirror_unit_w $mirror_unit_l [lindex $mirror_plan 0]]
lappend cells [list mpu upper pmos [finger_width $mpu_w $mpu_fingers] $mpu_l [lrepeat $mpu_fingers MPU]]
lappend cells [list mcl upper pmos [finger_width $mcl_w $mcl_fingers] $mcl_l [lrepeat $mcl_fingers MCL]]

# Generate each cell in a parking place and read its ring and terminals
set info [dict create]
set parking 1000
foreach cell $cells {
    lassign $cell name band type width length fingers
    set nf [llength $fingers]
    puts "sdbuf_fb: generating $name ($type, w $width, l $length, $nf fingers)"

    # Park each cell apart, since Magic refuses a copy placed on itself.
    box values 0 ${parking}um 0 ${parking}um

    # Give narrow fingers two contact columns, as one leaves too little Metal1 (M1.d).
    set columns [expr {$width < $narrow_finger ? 2 : 1}]
    magic::gencell sg13g2::sg13_hv_$type $name w $width l $length nf $nf \
        guard 1 conn_gates 0 viagate 0 doverlap 0 ccols $columns
    select cell $name
    set bbox [box values]
    set cell_parking $parking
    set parking [+ [lindex $bbox 3] $cell_gap]

    # Read the ring and the terminal labels inside the generated cell
    load [instance list celldef]
    box values 0 0 0 0
    set ring [property FIXED_BBOX]
    set terminals [dict create]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set suffix [expr {$nf == 1 ? "" : $finger}]
        foreach terminal {D S G} {
            findlabel $terminal$suffix
            dict set terminals $terminal$finger [lrange [box values] 0 1]
        }
    }
    load sdbuf_fb
    box values 0 0 0 0

    # Keep the bounding box relative to the ring corner, where gencell put it
    dict set info $name [dict create band $band type $type fingers $fingers \
        ring_width [- [lindex $ring 2] [lindex $ring 0]] \
        ring_height [- [lindex $ring 3] [lindex $ring 1]] \
        bbox_left [lindex $bbox 0] bbox_right [lindex $bbox 2] \
        bbox_top [- [lindex $bbox 3] $cell_parking] \
        offset_x [- [lindex $ring 0]] offset_y [- [lindex $ring 1]] \
        parking $cell_parking terminals $terminals]
}

# Find the nets that each band's channel carries
proc ring_net {type} {
    return [expr {$type eq "nmos" ? "VSS" : "VIN"}]
}

proc finger_nets {device type} {
    global device_nets
    if {$device eq "dummy"} {
        set net [ring_net $type]
        return [list $net $net $net]
    }
    return [dict get $device_nets $device]
}

set channel_nets [dict create]
set terminal_count [dict create]
foreach cell $cells {
    lassign $cell name band type
    set nets {}
    if {[dict exists $channel_nets $band]} {set nets [dict get $channel_nets $band]}
    foreach device [dict get $info $name fingers] {
        foreach net [finger_nets $device $type] {
            if {$net eq [ring_net $type]} continue
            if {$net ni $nets} {lappend nets $net}
            dict incr terminal_count "$band $net"
        }
    }
    dict set channel_nets $band $nets
}

# Give the nets with the most terminals the tracks nearest their cells, which
# sit below their channel except in the upper band.
# Long parallel stubs of ea_out and det across the channel coupled them through
# the Miller gain of det, which cost the loop several degrees of margin.
proc by_terminals {band a b} {
    global terminal_count
    return [expr {[dict get $terminal_count "$band $b"] - [dict get $terminal_count "$band $a"]}]
}
dict for {band nets} $channel_nets {
    set nets [lsort -command [list by_terminals $band] $nets]
    if {$band eq "upper"} {set nets [lreverse $nets]}
    dict set channel_nets $band $nets
}

# Stack the limit rows on the VSS rail, each with its channel above
set ring_left $spine_width
set y [+ $rail_width $rail_to_ring]
set track_y [dict create]
for {set row 0} {$row < $limit_rows} {incr row} {
    dict set info limit$row ring_x $ring_left
    dict set info limit$row ring_y $y
    set y [+ $y [dict get $info limit$row ring_height] $ring_to_track]
    foreach net [dict get $channel_nets limit$row] {
        dict set track_y limit$row $net $y
        set y [+ $y $track_pitch]
    }
    set y [+ $y [- $ring_to_track $track_pitch]]
}

# Line up the cells of a band from the left, bottom or top aligned
proc place_band {band y align} {
    global cells info ring_left cell_gap
    set x $ring_left
    set previous_right ""
    foreach cell $cells {
        lassign $cell name cell_band
        if {$cell_band ne $band} continue
        if {$previous_right ne ""} {
            set x [+ $previous_right $cell_gap [- [dict get $info $name bbox_left]]]
        }
        dict set info $name ring_x $x
        if {$align eq "bottom"} {
            dict set info $name ring_y $y
        } else {
            dict set info $name ring_y [- $y [dict get $info $name ring_height]]
        }
        set previous_right [+ $x [dict get $info $name bbox_right]]
    }
}

proc band_height {band} {
    global cells info
    set height 0
    foreach cell $cells {
        lassign $cell name cell_band
        if {$cell_band eq $band} {set height [max $height [dict get $info $name ring_height]]}
    }
    return $height
}

# Place the lower band with both channels above it
set lower_y $y
place_band lower $lower_y bottom
set y [+ $lower_y [band_height lower] $ring_to_track]
foreach band {lower upper} {
    foreach net [dict get $channel_nets $band] {
        dict set track_y $band $net $y
        set y [+ $y $track_pitch]
    }
}

# Hang the upper band from the VIN rail
set upper_top [+ $y [- $track_pitch] $ring_to_track [band_height upper]]
place_band upper $upper_top top

# Move every cell from its parking place to its place
foreach cell $cells {
    set name [lindex $cell 0]
    select cell $name
    move e [grid [dict get $info $name ring_x]]um
    move n [grid [- [dict get $info $name ring_y] [dict get $info $name parking]]]um
}
select clear
puts "sdbuf_fb: cells placed"

# Wire each finger to its ring or to its channel
set links {}
foreach cell $cells {
    lassign $cell name band type
    set ring_x [dict get $info $name ring_x]
    set ring_y [dict get $info $name ring_y]
    set ring_top [+ $ring_y [dict get $info $name ring_height]]
    set dx [+ $ring_x [dict get $info $name offset_x]]
    set dy [+ $ring_y [dict get $info $name offset_y]]
    if {$type eq "nmos"} {
        set far_ring $ring_y
    } else {
        set far_ring $ring_top
    }
    set ring_vias {}
    set finger 0
    foreach device [dict get $info $name fingers] {
        lassign [finger_nets $device $type] drain gate source
        set terminals [dict get $info $name terminals]
        foreach terminal {D S} net [list $drain $source] {
            lassign [dict get $terminals $terminal$finger] x y
            set x [+ $x $dx]
            set y [+ $y $dy]
            if {$net eq [ring_net $type]} {
                paint_box m2 [- $x [/ $stub_width 2]] $y [+ $x [/ $stub_width 2]] $far_ring
                via $x $far_ring
                lappend ring_vias $x
            } else {
                lappend links [list $band $net $x $y]
            }
        }
        # Gate pads sit above and below the diffusion centre
        set centre_y [+ [lindex [dict get $terminals D$finger] 1] $dy]
        lassign [dict get $terminals G$finger] x top_pad
        set x [+ $x $dx]
        set top_pad [+ $top_pad $dy]
        set bottom_pad [- [* 2 $centre_y] $top_pad]
        if {$type eq "nmos"} {
            set near_pad $top_pad
            set far_pad $bottom_pad
        } else {
            set near_pad $bottom_pad
            set far_pad $top_pad
        }
        # Lengthen both gate pads, which alone fall short of the Metal1 area (M1.d).
        foreach pad [list $near_pad $far_pad] {
            paint_box m1 [- $x [/ $pad_length 2]] [- $pad [/ $pad_width 2]] \
                [+ $x [/ $pad_length 2]] [+ $pad [/ $pad_width 2]]
        }
        if {$gate eq [ring_net $type]} {
            paint_box m1 [- $x [/ $dummy_strap_width 2]] $far_pad [+ $x [/ $dummy_strap_width 2]] $far_ring
        } else {
            via $x $near_pad
            lappend links [list $band $gate $x $near_pad]
        }
        incr finger
    }
    if {$ring_vias eq ""} {
        set ring_vias [+ [lindex [dict get $info $name terminals G0] 0] $dx]
    }
    dict set info $name ring_vias $ring_vias
}

# Run a stub from each terminal to its track
set track_span [dict create]
foreach link $links {
    lassign $link band net x y
    set level [dict get $track_y $band $net]
    paint_box m2 [- $x [/ $stub_width 2]] $y [+ $x [/ $stub_width 2]] $level
    via $x $level
    if {[dict exists $track_span $band $net]} {
        lassign [dict get $track_span $band $net] low high
        dict set track_span $band $net [list [min $low $x] [max $high $x]]
    } else {
        dict set track_span $band $net [list $x $x]
    }
}
puts "sdbuf_fb: [llength $links] terminals wired"

# Give each net that spans channels a vertical trunk right of the cells
set cells_right 0
foreach cell $cells {
    set name [lindex $cell 0]
    set cells_right [max $cells_right [+ [dict get $info $name ring_x] [dict get $info $name bbox_right]]]
}
set trunk_x [dict create]
set x [+ $cells_right $trunk_margin]
set all_nets {}
dict for {band nets} $track_y {
    foreach net [dict keys $nets] {
        if {$net ni $all_nets} {lappend all_nets $net}
    }
}
foreach net [lsort $all_nets] {
    set bands {}
    dict for {band nets} $track_y {
        if {[dict exists $nets $net]} {lappend bands $band}
    }
    if {[llength $bands] > 1} {
        dict set trunk_x $net $x
        set x [+ $x $trunk_pitch]
    }
}
set right_edge [+ $x [- $trunk_pitch] [/ $trunk_width 2] $edge_margin]

# Choose the track that carries each signal port to the right edge
set port_band [dict create]
set band_order {lower upper}
for {set row 0} {$row < $limit_rows} {incr row} {lappend band_order limit$row}
foreach net $signal_ports {
    foreach band $band_order {
        if {[dict exists $track_y $band $net] && ![dict exists $port_band $net]} {
            dict set port_band $net $band
        }
    }
}

# Draw the tracks, the trunks and their vias
dict for {band nets} $track_y {
    dict for {net level} $nets {
        lassign [dict get $track_span $band $net] low high
        set low [- $low $via_reach]
        set high [+ $high $via_reach]
        if {[dict exists $trunk_x $net]} {
            set trunk [dict get $trunk_x $net]
            set high [max $high [+ $trunk $via_reach]]
            via $trunk $level
        }
        if {[dict exists $port_band $net] && [dict get $port_band $net] eq $band} {
            set high $right_edge
        }
        if {$net eq "VSS"} {set low 0}
        paint_box m1 $low [- $level [/ $track_width 2]] $high [+ $level [/ $track_width 2]]
    }
}
dict for {net trunk} $trunk_x {
    set low 1e9
    set high -1e9
    dict for {band nets} $track_y {
        if {[dict exists $nets $net]} {
            set low [min $low [dict get $nets $net]]
            set high [max $high [dict get $nets $net]]
        }
    }
    paint_box m2 [- $trunk [/ $trunk_width 2]] [- $low $via_reach] \
        [+ $trunk [/ $trunk_width 2]] [+ $high $via_reach]
}
puts "sdbuf_fb: [dict size $trunk_x] trunks drawn"

# Join the NMOS rings to the VSS rail along the left edge
set spine_top [+ $lower_y $ring_half]
if {[dict exists $track_y upper VSS]} {
    set spine_top [+ [dict get $track_y upper VSS] [/ $track_width 2]]
}
paint_box m1 0 0 [+ $ring_left $ring_half] $spine_top
set lower_right 0
foreach cell $cells {
    lassign $cell name band
    if {$band eq "lower"} {
        set lower_right [max $lower_right [+ [dict get $info $name ring_x] [dict get $info $name ring_width]]]
    }
}
paint_box m1 0 [- $lower_y $ring_half] [+ $lower_right $ring_half] [+ $lower_y $ring_half]

# Draw the rails apart from the rings and strap them at the ring vias
# A rail merged with a ring edge makes the edge wide, too close to long gate pads (M1.e).
set rail_bottom [+ $upper_top $rail_to_ring]
set block_top [+ $rail_bottom $rail_width]
foreach cell $cells {
    set name [lindex $cell 0]
    set block_top [max $block_top [+ [dict get $info $name ring_y] [dict get $info $name bbox_top]]]
}
paint_box m1 0 0 $right_edge $rail_width
paint_box m1 0 $rail_bottom $right_edge $block_top
foreach cell $cells {
    lassign $cell name band
    if {$band eq "limit0"} {
        set ring_edge [dict get $info $name ring_y]
        set rail_edge $rail_width
    } elseif {$band eq "upper"} {
        set ring_edge $upper_top
        set rail_edge $rail_bottom
    } else {
        continue
    }
    foreach x [dict get $info $name ring_vias] {
        paint_box m1 [- $x [/ $ring_strap_width 2]] $ring_edge [+ $x [/ $ring_strap_width 2]] $rail_edge
    }
}

# Label the ports on the block edge
proc port_label {name x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c m1
    select area label
    port make
    select clear
}
port_label VIN 0 $rail_bottom $right_edge $block_top
port_label VSS 0 0 $right_edge $rail_width
foreach net $signal_ports {
    set level [dict get $track_y [dict get $port_band $net] $net]
    port_label $net [- $right_edge $track_width] [- $level [/ $track_width 2]] \
        $right_edge [+ $level [/ $track_width 2]]
}
puts "sdbuf_fb: block [grid $right_edge] um by [grid $block_top] um"

# Write the cell and its stream
catch {cellname delete (UNNAMED)}
select top cell
writeall force
gds write ../gds/sdbuf_fb.gds
puts "sdbuf_fb: done"
quit -noprompt

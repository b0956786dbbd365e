# erramp layout

# Device sizes, w per finger in um
set size(M1)  {w 5.0  l 2.0 nf 1 units 4}
set size(M2)  {w 5.0  l 2.0 nf 1 units 4}
set size(M3)  {w 10.0 l 1.2 nf 1 units 12}
set size(M4)  {w 10.0 l 1.2 nf 1 units 12}
set size(M5)  {w 10.0 l 1.2 nf 1 units 12}
set size(M6)  {w 10.0 l 1.2 nf 1 units 12}
set size(M5C) {w 4.0  l 1.0 nf 1 units 1}
set size(M7)  {w 8.0  l 2.0 nf 1 units 1}
set size(M7C) {w 8.0  l 1.0 nf 1 units 1}
set size(M8)  {w 8.0  l 2.0 nf 1 units 1}
set size(M8C) {w 8.0  l 1.0 nf 1 units 1}
set size(MN0) {w 2.0  l 8.0 nf 1 units 1}
set size(MPB) {w 4.0  l 2.0 nf 1 units 1}
set size(MPT) {w 4.0  l 2.0 nf 1 units 6}
set size(MPK) {w 4.0  l 2.0 nf 1 units 1}
set size(MK1) {w 10.0 l 1.2 nf 4 units 1}
set size(MK2) {w 4.0  l 1.0 nf 1 units 1}
set size(M10) {w 4.0  l 1.2 nf 1 units 3}
set size(M9)  {w 0.5  l 8.0 nf 1 units 1}
set size(MPE) {w 2.0  l 0.5 nf 1 units 1}
set size(MNE) {w 1.0  l 0.6 nf 1 units 1}
set size(MCL) {w 2.0  l 0.5 nf 1 units 1}

# Device terminals, drain gate source
set pins(M1)  {d1 vref tail}
set pins(M2)  {d2 fb tail}
set pins(M3)  {d1 d1 VSS}
set pins(M4)  {d2 d2 VSS}
set pins(M5)  {p5 d2 VSS}
set pins(M6)  {ea_out d1 VSS}
set pins(M5C) {pm ncas p5}
set pins(M7)  {p7 pm VIN}
set pins(M7C) {pm vcp p7}
set pins(M8)  {p8 pm VIN}
set pins(M8C) {ea_out vcp p8}
set pins(MN0) {boost nbias VSS}
set pins(MPB) {boost boost VIN}
set pins(MPT) {tail boost VIN}
set pins(MPK) {ncas boost VIN}
set pins(MK1) {nk nk VSS}
set pins(MK2) {ncas ncas nk}
set pins(M10) {vcp nk VSS}
set pins(M9)  {vcp vcp VIN}
set pins(MPE) {boost en_p VIN}
set pins(MNE) {ea_out en_n VSS}
set pins(MCL) {ea_out ncas VSS}

# Wiring and spacing in um
set grid 0.005
set track_width 0.3
set track_pitch 1.0
set stub_width 0.2
set line_width 0.3
set line_pitch 1.2
set rail_width 2.0
set edge_margin 0.6
set ring_to_track 0.55
set group_gap 0.8
set group_space 1.5
set row_gap 0.4
set oxide_reach 0.45
set track_overhang 0.4
set line_overhang 0.2

# Unit spacing and ring clearance by device type
# PMOS units overlap their own n-wells, which share one net within a group
set unit_gap(n) 0.55
set unit_gap(p) -0.6
set ring_clear(n) 0.6
set ring_clear(p) 0.2

# Generator geometry of the kit
set contact_size [dict get $sg13g2::ruleset contact_size]
set diff_surround [dict get $sg13g2::ruleset diff_surround]
set gate_to_polycont [dict get $sg13g2::ruleset gate_to_polycont]
set contact_diff [expr {$contact_size + 2 * $diff_surround}]

# Metal1 area drawn on small contacts, with margin over the 0.09 um2 rule
set metal1_area 0.1

# The generator's source and drain via leaves a Metal1 pad of this size on a narrow device
set via_metal(width) 0.3
set via_metal(height) 0.21

# The HV PMOS generator paints its own n-well 0.62 um around the diffusion
set well_surround(n) 0.0
set well_surround(p) 0.62

# The kit's ring procedures draw Metal1 0.08 um and diffusion or n-well this far out from the centre line
set ring_metal 0.08
set ring_outer(n) 0.15
set ring_outer(p) 0.77

# Ports labelled at the block's edge
set ports {VIN VSS en_p en_n vref fb nbias boost ea_out}

# Row builders
proc units_of {device} {
    global size
    return [dict get $size($device) units]
}

proc in_sequence {devices} {
    set slots {}
    foreach device $devices {
        for {set i 0} {$i < [units_of $device]} {incr i} {lappend slots $device}
    }
    return $slots
}

# Interleave the devices unit by unit, reversing every other pass
proc interleaved {devices} {
    set most 0
    foreach device $devices {
        if {[units_of $device] > $most} {set most [units_of $device]}
    }
    set slots {}
    for {set pass 0} {$pass < $most} {incr pass} {
        set order $devices
        if {$pass % 2} {set order [lreverse $devices]}
        foreach device $order {
            if {[units_of $device] > $pass} {lappend slots $device}
        }
    }
    return $slots
}

# Place half of each device's units in a row, ABBA in row 0 and BAAB in row 1
proc centroid_row {a b row} {
    set half [expr {[units_of $a] / 2}]
    set slots {}
    for {set i 0} {$i < $half} {incr i} {
        if {($i + $row) % 2} {
            lappend slots $b $a
        } else {
            lappend slots $a $b
        }
    }
    return $slots
}

# Device groups
# Each row lists its slots, the side its wires leave by, and the nets sent the other way
if {[units_of M1] % 2 || [units_of M1] != [units_of M2]} {
    error "M1 and M2 need the same even unit count"
}
set group(mirror) [dict create type n body VSS rows [list \
    [dict create slots [concat dummy:M3 [interleaved {M3 M4 M5 M6}] dummy:M3] face north other VSS]]]
set group(bias_n) [dict create type n body VSS rows [list \
    [dict create slots [in_sequence {MNE MN0 M10 MK1 MK2 M5C}] face north other VSS]]]
set group(pair) [dict create type p body tail rows [list \
    [dict create slots [concat dummy:M1 [centroid_row M1 M2 0] dummy:M1] face south other {}] \
    [dict create slots [concat dummy:M1 [centroid_row M1 M2 1] dummy:M1] face north other {}]]]
set group(mirror_p) [dict create type p body VIN rows [list \
    [dict create slots [in_sequence {M7C M7 M8 M8C}] face south other VIN]]]
set group(bias_p) [dict create type p body VIN rows [list \
    [dict create slots [in_sequence {MPE MCL M9 MPK MPT MPB}] face south other VIN]]]

# Tiers of groups side by side, from VSS upward
set tiers {{mirror} {bias_n pair} {mirror_p bias_p}}

# Helpers
proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# Draw a via1 whose metal ends extend north and south
proc via {x y} {
    paint_box m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    paint_box m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a Metal2 stub from a terminal to its track
proc stub {x start track} {
    global stub_width track_ends
    paint_box m2 [expr {$x - $stub_width / 2.0}] [expr {min($start, $track)}] \
        [expr {$x + $stub_width / 2.0}] [expr {max($start, $track)}]
    via $x $track
    if {![dict exists $track_ends $track] || [dict get $track_ends $track] < $x} {
        dict set track_ends $track $x
    }
}

proc slot_device {slot} {
    if {[string match dummy:* $slot]} {return [string range $slot 6 end]}
    return $slot
}

proc slot_nets {slot body} {
    global pins
    if {[string match dummy:* $slot]} {return [list $body $body $body]}
    return $pins($slot)
}

proc opposite {side} {
    return [expr {$side eq "north" ? "south" : "north"}]
}

# Start the cell
puts "erramp: drawing devices"
units microns
cellname rename (UNNAMED) erramp
load erramp

# Give each tier one track a net on each side, nearest its rings first
set points [dict create]
set tier_tracks {}
foreach tier $tiers {
    set tracks [dict create north {} south {}]
    foreach name $tier {
        set rows [dict get $group($name) rows]
        set body [dict get $group($name) body]
        if {[llength $rows] > 2} {error "$name has more than two rows"}
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set row [lindex $rows $r]
            set sides [dict create north {} south {}]
            foreach slot [dict get $row slots] {
                foreach net [slot_nets $slot $body] {
                    set side [dict get $row face]
                    if {$net in [dict get $row other]} {set side [opposite $side]}
                    if {$net ni [dict get $sides $side]} {dict lappend sides $side $net}
                }
            }

            # Keep a two-row group's wires on its outer sides, since a stub can't cross the other row
            if {[llength $rows] > 1} {
                set inner [expr {$r == 0 ? "north" : "south"}]
                if {[llength [dict get $sides $inner]] > 0} {
                    error "$name row $r sends wires $inner, between its rows"
                }
            }
            foreach side {north south} {
                foreach net [dict get $sides $side] {
                    if {$net ni [dict get $tracks $side]} {dict lappend tracks $side $net}
                }
            }
            dict set row sides $sides
            lset rows $r $row
        }
        dict set group($name) rows $rows

        # Tie the ring on the side that already has its net, or else on the south side
        set tie_side south
        if {$body ni [dict get $tracks south] && $body in [dict get $tracks north]} {set tie_side north}
        if {$body ni [dict get $tracks $tie_side]} {dict lappend tracks $tie_side $body}
        dict set group($name) tie_side $tie_side
    }
    foreach side {north south} {
        foreach net [dict get $tracks $side] {dict lappend points $net track}
    }
    lappend tier_tracks $tracks
}
dict lappend points VSS rail
dict lappend points VIN rail

# Give a channel line to every net joined in more than one place
set line_x [dict create]
set line_count 0
foreach net [dict keys $points] {
    if {[llength [dict get $points $net]] > 1} {
        dict set line_x $net [expr {$edge_margin + $line_count * $line_pitch}]
        incr line_count
    }
}
set channel_right [expr {$edge_margin + $line_count * $line_pitch}]

# Place every unit of every row and read its size
# Each row starts far below its place, because Magic won't place an exact copy of a cell on top of another
set count 0
set scratch_y -1000
set right_edge 0
foreach tier $tiers {
    set x_ring [expr {$channel_right + $edge_margin}]
    foreach name $tier {
        set type [dict get $group($name) type]
        set x_ring [expr {$x_ring + $ring_outer($type)}]
        dict set group($name) ring_left $x_ring
        set rows [dict get $group($name) rows]
        set ring_right 0
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set row [lindex $rows $r]
            set cells {}
            set x [expr {$x_ring + $ring_clear($type)}]
            set height 0
            foreach slot [dict get $row slots] {
                set device [slot_device $slot]
                set cell_name "${name}_${count}_[string map {: _} $slot]"
                incr count
                box values [on_grid $x] $scratch_y [on_grid $x] $scratch_y
                magic::gencell sg13g2::sg13_hv_${type}mos $cell_name \
                    w [dict get $size($device) w] l [dict get $size($device) l] nf [dict get $size($device) nf] \
                    guard 0 conn_gates 1 viagate 0 topc 1 botc 1
                select cell $cell_name
                set bbox [box values]
                set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
                set cell_height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
                lappend cells [dict create name $cell_name slot $slot x $x width $width height $cell_height]
                if {$cell_height > $height} {set height $cell_height}
                set x [expr {$x + $width + $unit_gap($type)}]
            }
            dict set row cells $cells
            dict set row height $height
            set scratch_y [expr {$scratch_y - 100}]
            set row_right [expr {$x - $unit_gap($type) + $ring_clear($type)}]
            if {$row_right > $ring_right} {set ring_right $row_right}
            lset rows $r $row
        }
        dict set group($name) rows $rows
        dict set group($name) ring_right $ring_right
        set x_ring [expr {$ring_right + $ring_outer($type) + $group_space}]
        if {$ring_right + $ring_outer($type) > $right_edge} {
            set right_edge [expr {$ring_right + $ring_outer($type)}]
        }
    }
}

# Stack the tiers with their tracks, rings and wires
puts "erramp: placing groups and wiring"
set oxide_hints {}
set track_ends [dict create]
set track_net [dict create]
set y [expr {$rail_width + $group_gap}]
foreach tier $tiers tracks $tier_tracks {

    # Lay the south tracks, farthest first
    set south [dict get $tracks south]
    set track_y(south) [dict create]
    set count [llength $south]
    for {set i 0} {$i < $count} {incr i} {
        set track [expr {$y + ($count - 1 - $i) * $track_pitch + $track_width / 2.0}]
        dict set track_y(south) [lindex $south $i] $track
        dict set track_net $track [lindex $south $i]
    }
    set ring_bottom [expr {$y + max($count - 1, 0) * $track_pitch + $track_width / 2.0 + $ring_to_track}]

    # Move each row's units to their places, centred on the row
    set tier_top $ring_bottom
    foreach name $tier {
        set type [dict get $group($name) type]
        set rows [dict get $group($name) rows]
        set row_y [expr {$ring_bottom + $ring_clear($type)}]
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set row [lindex $rows $r]
            set centre [expr {$row_y + [dict get $row height] / 2.0}]
            dict set row centre $centre
            foreach cell [dict get $row cells] {
                set bottom [expr {$centre - [dict get $cell height] / 2.0}]
                select cell [dict get $cell name]
                move to [on_grid [dict get $cell x]] [on_grid $bottom]
            }
            set row_y [expr {$row_y + [dict get $row height] + $row_gap}]
            lset rows $r $row
        }
        dict set group($name) rows $rows
        set ring_top [expr {$row_y - $row_gap + $ring_clear($type)}]
        dict set group($name) ring_top $ring_top
        if {$ring_top > $tier_top} {set tier_top $ring_top}
    }

    # Lay the north tracks, nearest first
    set north [dict get $tracks north]
    set track_y(north) [dict create]
    for {set i 0} {$i < [llength $north]} {incr i} {
        set track [expr {$tier_top + $ring_to_track + $i * $track_pitch}]
        dict set track_y(north) [lindex $north $i] $track
        dict set track_net $track [lindex $north $i]
    }

    foreach name $tier {
        set type [dict get $group($name) type]
        set body [dict get $group($name) body]
        set ring_left [dict get $group($name) ring_left]
        set ring_right [dict get $group($name) ring_right]
        set ring_top [dict get $group($name) ring_top]

        # Draw the guard ring on its centre line
        box values [on_grid $ring_left] [on_grid $ring_bottom] [on_grid $ring_right] [on_grid $ring_top]
        if {$type eq "p"} {
            sg13g2::hvnwell_draw
        } else {
            sg13g2::hvsubconn_guard_draw
        }

        # Cover the whole ring with thick oxide, because a lone ring side gives a strip under its minimum width
        foreach value [list [expr {$ring_left - $oxide_reach}] [expr {$ring_bottom - $oxide_reach}] \
                [expr {$ring_right + $oxide_reach}] [expr {$ring_top + $oxide_reach}]] {
            lappend oxide_hints [on_grid $value]
        }

        # Tie the ring to its net from its west corner
        set tie_side [dict get $group($name) tie_side]
        set corner [expr {$tie_side eq "north" ? $ring_top : $ring_bottom}]
        via $ring_left $corner
        stub $ring_left $corner [dict get $track_y($tie_side) $body]

        # Run a stub from every terminal to its track
        foreach row [dict get $group($name) rows] {
            set centre [dict get $row centre]
            foreach cell [dict get $row cells] {
                set slot [dict get $cell slot]
                set device [slot_device $slot]
                set nf [dict get $size($device) nf]
                set w [dict get $size($device) w]
                set nets [slot_nets $slot $body]
                set pitch [expr {([dict get $cell width] - $contact_diff - 2 * $well_surround($type)) / $nf}]
                set middle [expr {[dict get $cell x] + [dict get $cell width] / 2.0}]
                set terminals {}
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [lindex $nets [expr {$k % 2 ? 2 : 0}]]
                    lappend terminals [list [expr {$middle + ($k - $nf / 2.0) * $pitch}] $net 0]
                }
                # Widen each contact's Metal1 where a narrow device leaves it under the minimum area
                # The two contacts beside the gate via widen away from it, to keep clear of its Metal1
                set column [expr {max($w - 2 * $diff_surround, $via_metal(height))}]
                if {$column * $via_metal(width) < $metal1_area} {
                    set length [expr {$metal1_area / $via_metal(height)}]
                    set half_width [expr {$via_metal(width) / 2.0}]
                    set half_height [expr {$via_metal(height) / 2.0}]
                    for {set k 0} {$k <= $nf} {incr k} {
                        set x [lindex $terminals $k 0]
                        switch $k {
                            0 {set west [expr {$x + $half_width - $length}]}
                            1 {set west [expr {$x - $half_width}]}
                            default {set west [expr {$x - $length / 2.0}]}
                        }
                        paint_box m1 $west [expr {$centre - $half_height}] [expr {$west + $length}] \
                            [expr {$centre + $half_height}]
                    }
                }

                lappend terminals [list [expr {$middle + (0.5 - $nf / 2.0) * $pitch}] [lindex $nets 1] 1]
                foreach terminal $terminals {
                    lassign $terminal x net is_gate
                    set side [expr {$net in [dict get $row sides north] ? "north" : "south"}]
                    set start $centre
                    if {$is_gate} {
                        set reach [expr {$w / 2.0 + $gate_to_polycont}]
                        set start [expr {$side eq "north" ? $centre + $reach : $centre - $reach}]
                        via $x $start
                    }
                    stub $x $start [dict get $track_y($side) $net]
                }
            }
        }
    }
    if {[llength $north] > 0} {
        set y [expr {[dict get $track_y(north) [lindex $north end]] + $track_width / 2.0 + $group_gap}]
    } else {
        set y [expr {$tier_top + $ring_to_track + $group_gap}]
    }
}

# Block outline
set right_edge [expr {$right_edge + $edge_margin}]
dict for {track end} $track_ends {
    if {$end + $track_overhang + $edge_margin > $right_edge} {
        set right_edge [expr {$end + $track_overhang + $edge_margin}]
    }
}
set right_edge [on_grid $right_edge]
set top [on_grid [expr {$y + $rail_width}]]

# Draw the rails
set line_points [dict create VSS [expr {$rail_width / 2.0}] VIN [expr {$top - $rail_width / 2.0}]]
paint_box m1 0 0 $right_edge $rail_width
paint_box m1 0 [expr {$top - $rail_width}] $right_edge $top

# Draw the tracks, reaching left to their channel line or to the block edge for a port
set labelled {}
foreach track [lsort -real [dict keys $track_ends]] {
    set net [dict get $track_net $track]
    set left [expr {[dict exists $line_x $net] ? [dict get $line_x $net] - $line_overhang : $channel_right}]
    if {$net in $ports && $net ni $labelled && $net ni {VIN VSS}} {
        set left 0
        lappend labelled $net
        paint_box m1 0 [expr {$track - $track_width / 2.0}] $track_width [expr {$track + $track_width / 2.0}]
        label $net c m1
        select area label
        port make
    }
    paint_box m1 $left [expr {$track - $track_width / 2.0}] \
        [expr {[dict get $track_ends $track] + $track_overhang}] [expr {$track + $track_width / 2.0}]
    if {[dict exists $line_x $net]} {dict lappend line_points $net $track}
}

# Draw the channel lines with a via at each track and rail
dict for {net ys} $line_points {
    set x [dict get $line_x $net]
    set ys [lsort -real $ys]
    foreach y $ys {via $x $y}
    paint_box m2 [expr {$x - $line_width / 2.0}] [expr {[lindex $ys 0] - $line_overhang}] \
        [expr {$x + $line_width / 2.0}] [expr {[lindex $ys end] + $line_overhang}]
}

# Label the rails
foreach {net y1 y2} [list VSS 0 $rail_width VIN [expr {$top - $rail_width}] $top] {
    box values 0 [on_grid $y1] $right_edge [on_grid $y2]
    label $net c m1
    select area label
    port make
}

# Write the cell
# Mask hints are read in the current units, and this Magic writes them to the GDS but not back to the .mag
property MASKHINTS_THKOX $oxide_hints
puts "erramp: block is [format %.2f $right_edge] um by [format %.2f $top] um"
select top cell
writeall force
gds write ../gds/erramp.gds
quit -noprompt

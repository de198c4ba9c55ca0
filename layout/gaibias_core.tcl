# gaibias_core layout

# Supply filter between vbias and vbias_filtered. Change these together with
# the xfilter lines of netlist/gaibias_core.spice, one line a segment.
set filter_segments 9
set filter_length 21.5

set root [pwd]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir

# Rows from the bottom are the bottoms (row 1), the bottoms in mirrored order
# (row 2) and the cascodes (row 3). Devices 0 to 7 are the outputs, 8 the
# replica, f the feed and g the gate branch.
set gap 0.5
set bottom_pitch 9.37
set finger_pitch 5.08
set cascode_pitch 4.685
set slot0 5.08
set row1_y 0.0
set row2_y 9.51
set row3_y 19.52
set array_left -1.0
set array_top 27.88
set bottom_edge -1.0
set track_pitch 0.8
set out_pitch 0.7
set nb_track0 9.9
set out_track0 19.9

# Nine two-finger units and two one-finger units, then the copy and a dummy
set copy_x [expr {$slot0 + 9 * $bottom_pitch + 2 * $finger_pitch}]
set right_edge [expr {$copy_x + 8.87 + $gap + 4.58 + 1.0}]

# Filter block left of the array, segments 0.35 um wide at the generator's
# own pitch, a dummy at each end, heads 2.08 um long
set filter_pitch 0.83
set filter_y 0.0
set filter_height [expr {$filter_length + 4.16}]
set filter_right [expr {$array_left - 0.5}]
set filter_left [expr {$filter_right - 0.35 - ($filter_segments + 1) * $filter_pitch}]
set left_edge [expr {$filter_left - 1.0}]
set top_edge [expr {max($array_top, $filter_y + $filter_height + 1.0)}]
set vbias_link_y [expr {$bottom_edge + 0.25}]

source [file join $root layout draw.tcl]

# Find the x of contact column k, counted from the left
proc column {x l k} {
    return [expr {$x + 0.145 + $k * ($l + 0.29)}]
}

# Draw a one-finger dummy with every terminal on the tap strip below
proc dummy {name x y w l tap_y} {
    device nfet_01v8 $name $x $y $w $l 1
    set width [expr {$l + 0.58}]
    rect m1 [expr {$x + 0.03}] [expr {$y + $w - 0.1}] [expr {$x + $width - 0.03}] [expr {$y + $w + 0.52}]
    foreach k {0 1} {
        set cx [column $x $l $k]
        rect m1 [expr {$cx - 0.115}] $tap_y [expr {$cx + 0.115}] [expr {$y + 0.2}]
    }
}

cellname create gaibias_core
load gaibias_core
cellname delete "(UNNAMED)"
snap internal

# Draw the substrate ring, the strip between filter and array, and the
# strips under each row
puts "drawing substrate ring"
tap p $left_edge $bottom_edge $right_edge [expr {$row1_y - 0.5}]
tap p $left_edge [expr {$top_edge - 0.5}] $right_edge $top_edge
tap p $left_edge $bottom_edge [expr {$left_edge + 0.5}] $top_edge
tap p [expr {$right_edge - 0.5}] $bottom_edge $right_edge $top_edge
tap p $array_left $bottom_edge [expr {$array_left + 0.5}] $array_top
tap p $array_left [expr {$array_top - 0.5}] $right_edge $array_top
tap p $array_left [expr {$row2_y - 1.0}] $right_edge [expr {$row2_y - 0.5}]
tap p $array_left [expr {$row3_y - 1.5}] $right_edge [expr {$row3_y - 1.0}]

# List the units along each row. The feed has one finger in each bottom
# row, mirrored about the centre, and the gate branch's finger faces a dummy
# (d) at the mirrored place of row 2. The triode copy (c) ends both rows.
set row1_order {0 1 2 3 f g 4 5 6 7 8 c}
set row2_order {8 7 6 5 4 d f 3 2 1 0 c}
set row3_order {0 1 2 3 4 5 6 7 8 f 8 7 6 5 4 3 2 1 0 g}
set devices {0 1 2 3 4 5 6 7 8 f g}
array set names {0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 r f f g g}

# Split each bottom row's gate strap by place in the row. The outputs, feed
# and gate branch take vbias_filtered, the replica and the copy vbias. Row
# 2's output strap stops at the dummy, which is tied to vss.
set row1_straps {{0 9} {10 11}}
set row2_straps {{0 0} {1 4} {6 10} {11 11}}

# Place the nb tracks over row 2 (ncopy on top), outputs and vbias over row 3
foreach d $devices k {0 1 2 3 4 5 6 7 8 9 10} {
    set nb_track($d) [expr {$nb_track0 + $k * $track_pitch}]
}
foreach d {0 1 2 3 4 5 6 7 8} {
    set out_track($d) [expr {$out_track0 + $d * $out_pitch}]
}
set ncopy_track [expr {$nb_track0 + 11 * $track_pitch}]
set vbias_track $out_track(8)

# Draw both bottom rows: dummies, bottoms, triode copy, gate straps
foreach row {1 2} order [list $row1_order $row2_order] {
    puts "drawing bottom row $row"
    set y [set row${row}_y]
    set tap_y [expr {$y - 0.9}]
    dummy xdb${row}l 0.0 $y 7.5 4 $tap_y
    dummy xdb${row}r [expr {$copy_x + 8.87 + $gap}] $y 7.5 4 $tap_y

    set x $slot0
    set starts {}
    set ends {}
    foreach d [lrange $order 0 end-1] {
        lappend starts $x
        if {$d eq "d"} {
            dummy xdb${row}m $x $y 7.5 4 $tap_y
            set x [expr {$x + $finger_pitch}]
            lappend ends [expr {$x - $gap}]
            continue
        }

        # Mirror the one-finger units between the rows, source on the left
        # in row 1 and on the right in row 2
        set name $names($d)
        if {$d in {f g}} {
            device nfet_01v8 xb${name}_$row $x $y 7.5 4 1
            set sources [expr {$row == 1 ? 0 : 1}]
            set drain [expr {1 - $sources}]
            set x [expr {$x + $finger_pitch}]
        } else {
            device nfet_01v8 xb${name}_$row $x $y 7.5 4 2
            set sources {0 2}
            set drain 1
            set x [expr {$x + $bottom_pitch}]
        }
        lappend ends [expr {$x - $gap}]
        foreach c $sources {
            set cx [column [lindex $starts end] 4 $c]
            rect m1 [expr {$cx - 0.115}] $tap_y [expr {$cx + 0.115}] [expr {$y + 0.2}]
        }
        lappend drains($d) [list $row [lindex $starts end] $drain]
    }
    if {abs($x - $copy_x) > 0.001} {
        error "row $row ends at $x, not at the copy ($copy_x)"
    }
    lappend starts $copy_x
    lappend ends [expr {$copy_x + 8.87}]

    # Align the shorter copy to the row's gate strap
    set copy_y [expr {$y + 1.5}]
    device nfet_01v8 xcopy_$row $copy_x $copy_y 6 4 2
    foreach c {0 2} {
        set cx [column $copy_x 4 $c]
        rect m1 [expr {$cx - 0.115}] $tap_y [expr {$cx + 0.115}] [expr {$copy_y + 0.2}]
    }

    # Draw the gate straps
    foreach piece [set row${row}_straps] {
        lassign $piece first last
        set x1 [expr {[lindex $starts $first] + 0.03}]
        set x2 [expr {[lindex $ends $last] - 0.03}]
        rect m1 $x1 [expr {$y + 7.79}] $x2 [expr {$y + 8.21}]
    }
    set row_starts($row) $starts
}

# Route each bottom drain to its nb track. Row 1 jogs onto its left finger
# so that it passes row 2 beside row 2's own drain.
puts "routing bottom drains"
foreach d $devices {
    foreach entry $drains($d) {
        lassign $entry row x drain
        set cx [column $x 4 $drain]
        if {$row == 1} {
            set vy [expr {$row1_y + 1.0}]
            via1 $cx $vy
            set jx [expr {$x + 1.0}]
            rect m2 [expr {$jx - 0.18}] [expr {$vy - 0.18}] $cx [expr {$vy + 0.18}]
            vline $jx $vy $nb_track($d)
            via2 $jx $nb_track($d)
            lappend nb_x($d) $jx
        } else {
            set vy [expr {$row2_y + 4.0}]
            via1 $cx $vy
            vline $cx $vy $nb_track($d)
            via2 $cx $nb_track($d)
            lappend nb_x($d) $cx
        }
    }
}

# Route the copy drains to the ncopy track
foreach row {1 2} {
    set cx [column $copy_x 4 1]
    set y [expr {[set row${row}_y] + 1.5}]
    if {$row == 1} {
        set vy [expr {$y + 1.0}]
        via1 $cx $vy
        set jx [expr {$copy_x + 1.0}]
        rect m2 [expr {$jx - 0.18}] [expr {$vy - 0.18}] $cx [expr {$vy + 0.18}]
        vline $jx $vy $ncopy_track
        via2 $jx $ncopy_track
        lappend ncopy_x $jx
    } else {
        set vy [expr {$y + 3.0}]
        via1 $cx $vy
        vline $cx $vy $ncopy_track
        via2 $cx $ncopy_track
        lappend ncopy_x $cx
    }
}

# Draw the cascode row: dummies, cascodes, gate device
puts "drawing cascode row"
set y $row3_y
set tap_y [expr {$y - 1.4}]
set first_cascode [expr {$slot0 + 0.46}]
set cascode_gap [expr {$cascode_pitch - 3.27}]
dummy xdc_l [expr {$first_cascode - $cascode_gap - 1.78}] $y 6.75 1.2 $tap_y

# The right half moves with the bottom rows' two inserted fingers, which
# keeps every cascode over the same bottom columns as before. The feed's
# unit stands at the centre of the gap.
set shift [expr {2 * $finger_pitch}]
for {set j 0} {$j < 18} {incr j} {
    set x [expr {$first_cascode + $j * $cascode_pitch}]
    if {$j >= 9} {
        set x [expr {$x + $shift}]
    }
    lappend cascode_x $x
}
set feed_x [expr {([lindex $cascode_x 8] + [lindex $cascode_x 9]) / 2.0}]
set cascode_x [linsert $cascode_x 9 $feed_x]
set gate_cascode_x [expr {[lindex $cascode_x end] + 3.27 + $cascode_gap}]
lappend cascode_x $gate_cascode_x
set last_end [expr {$gate_cascode_x + 1.78}]
set right_dummy [expr {$last_end + $cascode_gap}]
dummy xdc_r $right_dummy $y 6.75 1.2 $tap_y

set count 0
foreach d $row3_order x $cascode_x {
    set name $names($d)
    incr count
    set sy [expr {$y - 0.25}]
    set dy [expr {$y + 1.0}]

    # Give the gate branch's single finger its drain on the left, away from
    # the vcas link at the row's right end
    if {$d eq "g"} {
        device nfet_01v8 xc$name $x $y 6.75 1.2 1
        set source [column $x 1.2 1]
        set drain [column $x 1.2 0]
        rect m1 [expr {$source - 0.115}] [expr {$y - 0.4}] [expr {$source + 0.115}] [expr {$y + 0.2}]
    } else {
        set half [expr {$d eq "f" ? "" : ($count <= 9 ? "_a" : "_b")}]
        device nfet_01v8 xc${name}$half $x $y 6.75 1.2 2

        # Join the outer columns (source) below the unit
        set left [column $x 1.2 0]
        set source [column $x 1.2 1]
        set drain $source
        set right [column $x 1.2 2]
        rect m1 [expr {$left - 0.115}] [expr {$y - 0.4}] [expr {$left + 0.115}] [expr {$y + 0.2}]
        rect m1 [expr {$right - 0.115}] [expr {$y - 0.4}] [expr {$right + 0.115}] [expr {$y + 0.2}]
        rect m1 [expr {$left - 0.115}] [expr {$y - 0.4}] [expr {$right + 0.115}] [expr {$y - 0.1}]
    }

    # Drop the source to the nb track
    via1 $source $sy
    vline $source $sy $nb_track($d)
    via2 $source $nb_track($d)
    lappend nb_x($d) $source

    # Take the feed drains straight up to the top edge in metal2, clear of
    # every track. Both follow vdd, and a wire beside an output, vbias or
    # vcas would pass the supply ripple into it.
    if {$d in {f g}} {
        set top_via_y [expr {$y + 6.67}]
        via1 $drain $top_via_y
        rect m2 [expr {$drain - 0.18}] [expr {$top_via_y - 0.21}] [expr {$drain + 0.18}] $top_edge
        set top_port_x($d) $drain
        continue
    }

    # Take the drain up to its output track or vbias
    via1 $drain $dy
    vline $drain $dy $out_track($d)
    via2 $drain $out_track($d)
    lappend out_x($d) $drain
}

# Draw the vcas gate strap
rect m1 [expr {$first_cascode + 0.03}] [expr {$y + 7.04}] [expr {$last_end - 0.03}] [expr {$y + 7.46}]

# Draw the gate device beyond the right dummy, level with the row's top
set gate_x [expr {$right_dummy + 1.78 + $gap}]
set gate_y [expr {$y + 6.75 - 0.7}]
device nfet_01v8 xgate $gate_x $gate_y 0.7 1.2 1
set gate_left [column $gate_x 1.2 0]
set gate_right [column $gate_x 1.2 1]
rect m1 [expr {$gate_x + 1.3}] [expr {$gate_y + 0.6}] [expr {$gate_right + 0.115}] [expr {$gate_y + 1.21}]
rect m1 [expr {$gate_x + 0.31}] [expr {$gate_y + 0.99}] [expr {$gate_x + 1.47}] [expr {$gate_y + 1.41}]
set strap_y [expr {$y + 7.25}]
set gate_via_x [expr {$gate_x + 0.89}]
via1 $gate_via_x $strap_y
set strap_via_x [expr {$last_end - 0.3}]
via1 $strap_via_x $strap_y
rect m2 [expr {$strap_via_x - 0.18}] [expr {$strap_y - 0.21}] $right_edge [expr {$strap_y + 0.21}]

# Route the gate device's source to the ncopy track
set gy [expr {$gate_y + 0.48}]
via1 $gate_left $gy
vline $gate_left $gy $ncopy_track
via2 $gate_left $ncopy_track
lappend ncopy_x $gate_left

# Draw the filter segments between two dummies, joined head to head in
# metal1. The chain starts at the bottom of the segment beside the array
# (vbias) and ends on the outermost one (vbias_filtered).
puts "drawing filter, $filter_segments segments of $filter_length um"
set filter_top [expr {$filter_y + $filter_height}]
set outer [expr {$filter_segments + 1}]
for {set i 0} {$i <= $outer} {incr i} {
    set x [expr {$filter_left + $i * $filter_pitch}]
    set filter_x($i) [expr {$x + 0.175}]
    if {$i == 0 || $i == $outer} {
        resistor 0p35 xdf$i $x $filter_y $filter_length
        rect m1 [expr {$filter_x($i) - 0.125}] $bottom_edge [expr {$filter_x($i) + 0.125}] [expr {$filter_y + 1.0}]
        rect m1 [expr {$filter_x($i) - 0.125}] [expr {$filter_top - 1.0}] [expr {$filter_x($i) + 0.125}] $top_edge
    } else {
        resistor 0p35 xfilter[expr {$filter_segments - $i}] $x $filter_y $filter_length
    }
}
for {set i 1} {$i < $filter_segments} {incr i} {
    set x1 [expr {$filter_x($i) - 0.125}]
    set x2 [expr {$filter_x([expr {$i + 1}]) + 0.125}]
    if {($filter_segments - $i) % 2 == 1} {
        rect m1 $x1 [expr {$filter_top - 2.135}] $x2 [expr {$filter_top - 0.03}]
    } else {
        rect m1 $x1 [expr {$filter_y + 0.03}] $x2 [expr {$filter_y + 2.135}]
    }
}

# Take vbias from the chain along the bottom tap strip in metal3, up the
# left dummies to row 2's replica and the vbias track, and up the right
# side of the copies to the replica and copy straps. The link runs over the
# tap strip rather than row 1 to keep it off the output gates, which it
# would couple past the filter.
puts "routing vbias, vbias_filtered and the tracks"
set row1_strap_y [expr {$row1_y + 8.0}]
set row2_strap_y [expr {$row2_y + 8.0}]
set start_x $filter_x($filter_segments)
via1 $start_x [expr {$filter_y + 1.0}]
vline $start_x [expr {$filter_y + 1.0}] $vbias_link_y
via2 $start_x $vbias_link_y

set vbias_x 2.18
rect m3 [expr {$vbias_x - 0.2}] [expr {$vbias_link_y - 0.2}] [expr {$vbias_x + 0.2}] [expr {$vbias_track + 0.2}]
via2 $vbias_x $row2_strap_y
set replica_x [expr {$slot0 + 0.4}]
rect m2 [expr {$vbias_x - 0.18}] [expr {$row2_strap_y - 0.21}] $replica_x [expr {$row2_strap_y + 0.21}]
via1 $replica_x $row2_strap_y

set copy_strap_x [expr {$copy_x + 8.09}]
via2 $copy_strap_x $vbias_link_y
vline $copy_strap_x $vbias_link_y $row2_strap_y
via1 $copy_strap_x $row1_strap_y
via1 $copy_strap_x $row2_strap_y
track $vbias_link_y [expr {$start_x - 0.2}] [expr {$copy_strap_x + 0.2}]

# Take vbias_filtered from the chain's far end to row 1's output strap and
# the left edge, and join both pieces of row 2's output strap to it, each
# between two drains of units that stand over each other in both rows
set end_x $filter_x(1)
if {$filter_segments % 2 == 0} {
    set end_y [expr {$filter_y + 1.0}]
} else {
    set end_y [expr {$filter_top - 1.0}]
}
via1 $end_x $end_y
vline $end_x $end_y $row1_strap_y
rect m2 $left_edge [expr {$row1_strap_y - 0.21}] $replica_x [expr {$row1_strap_y + 0.21}]
via1 $replica_x $row1_strap_y

foreach k {1 7} {
    set filtered_x [expr {[lindex $row_starts(2) $k] + 5.55}]
    if {abs([lindex $row_starts(1) $k] - [lindex $row_starts(2) $k]) > 0.001} {
        error "the units at place $k of rows 1 and 2 do not line up"
    }
    via1 $filtered_x $row1_strap_y
    via1 $filtered_x $row2_strap_y
    vline $filtered_x $row1_strap_y $row2_strap_y
}

# Draw every track between its end vias
foreach d $devices {
    set xs [lsort -real $nb_x($d)]
    track $nb_track($d) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}
set xs [lsort -real $ncopy_x]
track $ncopy_track [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
foreach d {0 1 2 3 4 5 6 7} {
    set xs [lsort -real $out_x($d)]
    track $out_track($d) [expr {[lindex $xs 0] - 0.2}] $right_edge
}
set xs [lsort -real $out_x(8)]
track $vbias_track $left_edge [expr {[lindex $xs end] + 0.2}]

# Label the ports on metal, in the schematic's order
puts "labelling ports"
pin vss m1 $left_edge $bottom_edge [expr {$left_edge + 0.5}] [expr {$row1_y - 0.5}] 1
pin vbias m3 $left_edge [expr {$vbias_track - 0.2}] [expr {$left_edge + 0.4}] [expr {$vbias_track + 0.2}] 2
pin vbias_filtered m2 $left_edge [expr {$row1_strap_y - 0.21}] [expr {$left_edge + 0.4}] [expr {$row1_strap_y + 0.21}] 3
pin vcas m2 [expr {$right_edge - 0.4}] [expr {$strap_y - 0.21}] $right_edge [expr {$strap_y + 0.21}] 4
for {set d 0} {$d < 8} {incr d} {
    pin out$d m3 [expr {$right_edge - 0.4}] [expr {$out_track($d) - 0.2}] $right_edge [expr {$out_track($d) + 0.2}] [expr {$d + 5}]
}
pin feed m2 [expr {$top_port_x(f) - 0.18}] [expr {$top_edge - 0.4}] [expr {$top_port_x(f) + 0.18}] $top_edge 13
pin feed_gate m2 [expr {$top_port_x(g) - 0.18}] [expr {$top_edge - 0.4}] [expr {$top_port_x(g) + 0.18}] $top_edge 14

# Write the cell, then check it
finish gaibias_core

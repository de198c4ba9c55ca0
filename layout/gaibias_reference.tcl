# gaibias_reference layout

# Resistor segments. Change these together with the segment constants in
# scripts/mirror_netlists.py, which types out the xr and xrbn lines.
set resistor_segments 2
set resistor_length 29.17
set bias_segments 6
set bias_length 29.07

set root [pwd]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir

# Units of 6 by 6 um, 0.5 um apart in diffusion, in four rows of twelve
set unit 6.0
set unit_pitch 7.08
set row_pitch 8.01
set columns 12
set array_right [expr {11 * $unit_pitch + $unit + 0.58}]

# Cascode row above the array, at the generator's 4 by 1.2 um size
set cascode_w 4.0
set cascode_l 1.2
set cascode_pitch 2.28
set cascode_y [expr {4 * $row_pitch}]
set cascode_x0 $unit_pitch

set left_edge -1.0
set bottom_edge -1.0
set top_edge [expr {$cascode_y + 6.0}]

# Track heights over each active row, from the row's bottom
set nr_rise 1.2
set n2_rise 3.0
set n1_rise 4.8

# Track heights over the cascode row, from the row's bottom
set n1_c 0.7
set n2_c 1.5
set vbn_c 2.7
set vbp_c 3.5
set vbnc_c 5.3

# Left joins over the dummy column, from the outside in
set n1_join 1.5
set n2_join 3.0
set vbn_join 4.5

source [file join $root layout draw.tcl]

# Drop from metal1 to a metal3 track in one place
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Find the x of contact column k of an nfet, counted from the left
proc column {x l k} {
    return [expr {$x + 0.145 + $k * ($l + 0.29)}]
}

# Run an nfet's contact column down to the tie strip below it
proc to_tap {x y l k tap_y} {
    set cx [column $x $l $k]
    rect m1 [expr {$cx - 0.115}] $tap_y [expr {$cx + 0.115}] [expr {$y + 0.2}]
}

# Draw a one-finger dummy with every terminal on the tap strip below
proc dummy {name x y w l tap_y} {
    device nfet_01v8 $name $x $y $w $l 1
    set width [expr {$l + 0.58}]
    rect m1 [expr {$x + 0.03}] [expr {$y + $w - 0.1}] [expr {$x + $width - 0.03}] [expr {$y + $w + 0.52}]
    to_tap $x $y $l 0 $tap_y
    to_tap $x $y $l 1 $tap_y
}

cellname create gaibias_reference
load gaibias_reference
cellname delete "(UNNAMED)"
snap internal

# Place the resistors right of the array, R's segments between two wide
# dummies, then rbn1's and rbn2's segments between two narrow ones
set resistor_x0 [expr {$array_right + 1.6}]
set wide_pitch [expr {2.85 + 0.48}]
set narrow_pitch [expr {0.69 + 0.48}]
set resistor_top [expr {$resistor_length + 4.16}]
set bias_top [expr {$bias_length + 4.16}]
for {set i 0} {$i <= $resistor_segments + 1} {incr i} {
    set wide_x($i) [expr {$resistor_x0 + $i * $wide_pitch}]
}
set bias_x0 [expr {$wide_x([expr {$resistor_segments + 1}]) + 2.85 + 1.0}]
set bias_count [expr {2 * $bias_segments + 2}]
for {set i 0} {$i < $bias_count} {incr i} {
    set narrow_x($i) [expr {$bias_x0 + $i * $narrow_pitch}]
}
set right_edge [expr {$narrow_x([expr {$bias_count - 1}]) + 0.69 + 0.6 + 0.5}]

# Draw the substrate ring, a strip under each array row and the array's
# right side
puts "drawing substrate ring"
tap p $left_edge $bottom_edge $right_edge [expr {$bottom_edge + 0.5}]
tap p $left_edge [expr {$top_edge - 0.5}] $right_edge $top_edge
tap p $left_edge $bottom_edge [expr {$left_edge + 0.5}] $top_edge
tap p [expr {$right_edge - 0.5}] $bottom_edge $right_edge $top_edge
set strip_right [expr {$array_right + 1.0}]
for {set row 1} {$row <= 4} {incr row} {
    set y [expr {$row * $row_pitch}]
    tap p $left_edge [expr {$y - 1.0}] $strip_right [expr {$y - 0.5}]
}
tap p [expr {$strip_right - 0.5}] $bottom_edge $strip_right [expr {$cascode_y - 0.5}]

# Lay out the array from the bottom row up. D is a dummy, 1 a unit of M1
# and 2 a unit of M2. M1's four units stand at the centre and M2's sixteen
# around them, with a ring of dummies outside.
set array_rows {
    {D D D D D D D D D D D D}
    {D 2 2 2 2 1 1 2 2 2 2 D}
    {D 2 2 2 2 1 1 2 2 2 2 D}
    {D D D D D D D D D D D D}
}

# Refuse a pattern in which M1 and M2 do not share the array's centre
foreach device {1 2} {
    set sum_x 0.0
    set sum_y 0.0
    set units 0
    for {set row 0} {$row < 4} {incr row} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[lindex $array_rows $row $c] eq $device} {
                set sum_x [expr {$sum_x + $c}]
                set sum_y [expr {$sum_y + $row}]
                incr units
            }
        }
    }
    set centre_x [expr {$sum_x / $units}]
    set centre_y [expr {$sum_y / $units}]
    if {abs($centre_x - 5.5) > 1e-9 || abs($centre_y - 1.5) > 1e-9} {
        error "M$device is centred at ($centre_x, $centre_y), not at the array's centre"
    }
}

# Draw the array with every unit's source on the left
set count(1) 0
set count(2) 0
for {set row 0} {$row < 4} {incr row} {
    puts "drawing array row $row"
    set y [expr {$row * $row_pitch}]
    set tap_y [expr {$y - 0.9}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $unit_pitch}]
        set device [lindex $array_rows $row $c]
        if {$device eq "D"} {
            dummy xd_${row}_$c $x $y $unit $unit $tap_y
            continue
        }
        device nfet_01v8 xm${device}_$count($device) $x $y $unit $unit 1
        incr count($device)
        set source [column $x $unit 0]
        set drain [column $x $unit 1]
        if {$device == 1} {
            to_tap $x $y $unit 0 $tap_y
            stack $drain [expr {$y + $n1_rise}]
            lappend n1_x($row) $drain
        } else {
            stack $source [expr {$y + $nr_rise}]
            stack $drain [expr {$y + $n2_rise}]
            lappend nr_x($row) $source
            lappend n2_x($row) $drain
        }
    }

    # Draw the vbn gate strap and take it to the left join
    if {$row == 1 || $row == 2} {
        set strap_y [expr {$y + $unit + 0.5}]
        set first [expr {$unit_pitch + 0.03}]
        set last [expr {10 * $unit_pitch + $unit + 0.58 - 0.03}]
        rect m1 $first [expr {$strap_y - 0.21}] $last [expr {$strap_y + 0.21}]
        set via_x [expr {$unit_pitch + 1.0}]
        via1 $via_x $strap_y
        hline $strap_y $vbn_join $via_x
        lappend vbn_strap_y $strap_y
    }
}

# Draw the R segments between two dummies, joined head to head in metal1.
# The chain starts at nr on the top of the segment beside the array and ends
# on vss, and each dummy has both heads on the ring.
puts "drawing R, $resistor_segments segments of $resistor_length um"
set outer [expr {$resistor_segments + 1}]
for {set i 0} {$i <= $outer} {incr i} {
    set x $wide_x($i)
    set middle [expr {$x + 1.425}]
    if {$i == 0 || $i == $outer} {
        resistor 2p85 xdr$i $x 0.0 $resistor_length
        rect m1 [expr {$middle - 0.125}] $bottom_edge [expr {$middle + 0.125}] 1.0
        rect m1 [expr {$middle - 0.125}] [expr {$resistor_top - 1.0}] [expr {$middle + 0.125}] $top_edge
    } else {
        resistor 2p85 xr_[expr {$i - 1}] $x 0.0 $resistor_length
    }
}
proc join_heads {x1 x2 top at_top} {
    if {$at_top} {
        rect m1 $x1 [expr {$top - 2.135}] $x2 [expr {$top - 0.03}]
    } else {
        rect m1 $x1 0.03 $x2 2.135
    }
}
for {set i 1} {$i < $resistor_segments} {incr i} {
    join_heads [expr {$wide_x($i) + 0.03}] [expr {$wide_x([expr {$i + 1}]) + 2.82}] $resistor_top [expr {$i % 2 == 0}]
}
set nr_head_x [expr {$wide_x(1) + 1.425}]
set head_y [expr {$resistor_top - 1.08}]
via1 $nr_head_x $head_y
set last_x [expr {$wide_x($resistor_segments) + 1.425}]
if {$resistor_segments % 2 == 0} {
    rect m1 [expr {$last_x - 0.125}] [expr {$resistor_top - 1.0}] [expr {$last_x + 0.125}] $top_edge
} else {
    rect m1 [expr {$last_x - 0.125}] $bottom_edge [expr {$last_x + 0.125}] 1.0
}

# Draw rbn1's and rbn2's segments side by side between two dummies. Each
# chain starts at the top of its first segment.
puts "drawing rbn1 and rbn2, $bias_segments segments of $bias_length um each"
set last_narrow [expr {$bias_count - 1}]
for {set i 0} {$i < $bias_count} {incr i} {
    set x $narrow_x($i)
    set middle [expr {$x + 0.345}]
    if {$i == 0 || $i == $last_narrow} {
        resistor 0p69 xdrb$i $x 0.0 $bias_length
        rect m1 [expr {$middle - 0.125}] $bottom_edge [expr {$middle + 0.125}] 1.0
        rect m1 [expr {$middle - 0.125}] [expr {$bias_top - 1.0}] [expr {$middle + 0.125}] $top_edge
        continue
    }
    set chain [expr {$i <= $bias_segments ? 1 : 2}]
    set k [expr {($i - 1) % $bias_segments}]
    resistor 0p69 xrbn${chain}_$k $x 0.0 $bias_length
    if {$k > 0} {
        join_heads [expr {$narrow_x([expr {$i - 1}]) + 0.05}] [expr {$x + 0.64}] $bias_top [expr {$k % 2 == 0}]
    }
    if {$k == 0} {
        set bias_head_x($chain) $middle
    }
    if {$k == $bias_segments - 1} {
        if {$bias_segments % 2 == 0} {
            rect m1 [expr {$middle - 0.125}] [expr {$bias_top - 1.0}] [expr {$middle + 0.125}] $top_edge
        } else {
            rect m1 [expr {$middle - 0.125}] $bottom_edge [expr {$middle + 0.125}] 1.0
        }
    }
}

# Draw the cascode row. d is a dummy, 1 and 2 are the cascodes of M1 and
# M2, b1 and b2 are mbn1 and mbn2, on the side of their resistors.
puts "drawing cascode row"
set y $cascode_y
set tap_y [expr {$y - 0.9}]
set cascode_order {d 2 2 1 1 1 1 2 2 b1 b2 d}
set count(1) 0
set count(2) 0
foreach name $cascode_order p {0 1 2 3 4 5 6 7 8 9 10 11} {
    set x [expr {$cascode_x0 + $p * $cascode_pitch}]
    set source [column $x $cascode_l 0]
    set drain [column $x $cascode_l 1]
    switch $name {
        d {
            dummy xdc$p $x $y $cascode_w $cascode_l $tap_y
        }
        1 {
            device nfet_01v8 xm1c_$count(1) $x $y $cascode_w $cascode_l 1
            incr count(1)
            stack $source [expr {$y + $n1_c}]
            stack $drain [expr {$y + $vbn_c}]
            lappend n1_x(c) $source
            lappend vbn_x $drain
        }
        2 {
            device nfet_01v8 xm2c_$count(2) $x $y $cascode_w $cascode_l 1
            incr count(2)
            stack $source [expr {$y + $n2_c}]
            stack $drain [expr {$y + $vbp_c}]
            lappend n2_x(c) $source
            lappend vbp_x $drain
        }
        b1 {
            device nfet_01v8 xmbn1 $x $y $cascode_w $cascode_l 1
            stack $source [expr {$y + $n1_c}]
            set sbn1_x $source
            rect m1 [expr {$drain - 0.115}] [expr {$y + 4.0}] [expr {$drain + 0.115}] [expr {$y + 4.5}]
            set vbnc_x [expr {$x + 0.89}]
        }
        b2 {
            device nfet_01v8 xmbn2 $x $y $cascode_w $cascode_l 1
            stack $source [expr {$y + $n2_c}]
            set sbn2_x $source
            set vbpc_x $drain
            via1 $drain [expr {$y + $vbp_c}]
            vline $drain [expr {$y + $vbp_c}] [expr {$top_edge - 0.21}]
            set last_cascode_end [expr {$x + $cascode_l + 0.58}]
        }
    }
}

# Draw the vbnc gate strap and take vbnc up to the top edge
set vbnc_strap_y [expr {$y + $cascode_w + 0.5}]
rect m1 [expr {$cascode_x0 + $cascode_pitch + 0.03}] [expr {$vbnc_strap_y - 0.21}] [expr {$last_cascode_end - 0.03}] [expr {$vbnc_strap_y + 0.21}]
via1 $vbnc_x $vbnc_strap_y
vline $vbnc_x $vbnc_strap_y [expr {$top_edge - 0.21}]
via2 $vbnc_x [expr {$y + $vbnc_c}]

# Take vbn and vbp up to the top edge from their rightmost drains
set vbn_port_x [lindex [lsort -real $vbn_x] end]
set vbp_port_x [lindex [lsort -real $vbp_x] end]
vline $vbn_port_x [expr {$y + $vbn_c}] [expr {$top_edge - 0.21}]
vline $vbp_port_x [expr {$y + $vbp_c}] [expr {$top_edge - 0.21}]

# Draw the enable logic right of the cascode row, the two clamps and the
# inverter's nfet on the strip below, the inverter's pfet in its own well
puts "drawing enable logic and clamps"
set logic_x [expr {$last_cascode_end + $cascode_pitch + 1.78 + 1.5}]
set clamp_vbn_x $logic_x
set clamp_vbnc_x [expr {$logic_x + 2.5}]
set inverter_nfet_x [expr {$logic_x + 5.0}]
set pfet_x [expr {$logic_x + 8.0}]
set pfet_y [expr {$y + 2.0}]
set enb_y [expr {$y + 1.3}]
set en_y [expr {$y + 3.9}]

device nfet_01v8 xclampvbn $clamp_vbn_x $y 0.42 1 1
device nfet_01v8 xclampvbnc $clamp_vbnc_x $y 0.42 1 1
device nfet_01v8 xenn $inverter_nfet_x $y 0.42 0.5 1
foreach x [list $clamp_vbn_x $clamp_vbnc_x] {
    to_tap $x $y 1 0 $tap_y
}
to_tap $inverter_nfet_x $y 0.5 0 $tap_y

# Take the clamp drains up to the vbn and vbnc tracks
set clamp_drain_y [expr {$y + 0.34}]
foreach x [list $clamp_vbn_x $clamp_vbnc_x] rise [list $vbn_c $vbnc_c] {
    set drain [column $x 1 1]
    via1 $drain $clamp_drain_y
    vline $drain $clamp_drain_y [expr {$y + $rise}]
    via2 $drain [expr {$y + $rise}]
    lappend clamp_drains $drain
}
set vbn_end [lindex $clamp_drains 0]
set vbnc_end [lindex $clamp_drains 1]

# Join the clamp gates on a metal1 bus, then on metal2 to both inverter
# drains
foreach x [list $clamp_vbn_x $clamp_vbnc_x] {
    set gate [expr {$x + 0.79}]
    rect m1 [expr {$gate - 0.15}] [expr {$y + 0.71}] [expr {$gate + 0.15}] [expr {$enb_y + 0.15}]
}
set enb_via_x [expr {$inverter_nfet_x - 0.4}]
rect m1 [expr {$clamp_vbn_x + 0.64}] [expr {$enb_y - 0.15}] [expr {$enb_via_x + 0.18}] [expr {$enb_y + 0.15}]
via1 $enb_via_x $enb_y
set nfet_drain [column $inverter_nfet_x 0.5 1]
via1 $nfet_drain $clamp_drain_y
set pfet_drain [expr {$pfet_x + 0.325 + 0.79}]
set pfet_drain_y [expr {$pfet_y + 0.73}]
via1 $pfet_drain $pfet_drain_y
hline $enb_y $enb_via_x $pfet_drain
vline $nfet_drain $clamp_drain_y $enb_y
vline $pfet_drain $enb_y $pfet_drain_y

# Draw the inverter's pfet, source on the vdd strip left of it
device pfet_01v8 xenp $pfet_x $pfet_y 0.84 0.5 1
set ntap_x [expr {$pfet_x - 1.0}]
rect nwell [expr {$pfet_x - 1.2}] $pfet_y [expr {$pfet_x + 1.44}] [expr {$pfet_y + 1.65}]
tap n $ntap_x [expr {$pfet_y + 0.2}] [expr {$ntap_x + 0.5}] [expr {$pfet_y + 1.45}]
rect m1 [expr {$ntap_x + 0.25}] [expr {$pfet_y + 0.45}] [expr {$pfet_x + 0.44}] [expr {$pfet_y + 0.8}]
set vdd_x [expr {$ntap_x + 0.25}]
via1 $vdd_x [expr {$pfet_y + 1.2}]
vline $vdd_x [expr {$pfet_y + 1.2}] [expr {$top_edge - 0.21}]

# Join both inverter gates over the pfet and take en up to the top edge
set nfet_gate [expr {$inverter_nfet_x + 0.54}]
set pfet_gate [expr {$pfet_x + 0.72}]
rect m1 [expr {$nfet_gate - 0.15}] [expr {$y + 0.71}] [expr {$nfet_gate + 0.15}] [expr {$en_y + 0.15}]
rect m1 [expr {$nfet_gate - 0.15}] [expr {$en_y - 0.15}] [expr {$pfet_gate + 0.15}] [expr {$en_y + 0.15}]
rect m1 [expr {$pfet_gate - 0.15}] [expr {$pfet_y + 1.36}] [expr {$pfet_gate + 0.15}] [expr {$en_y + 0.15}]
via1 $nfet_gate $en_y
vline $nfet_gate $en_y [expr {$top_edge - 0.21}]

# Draw the vertical joins over the left dummy column
puts "routing joins and tracks"
set n1_top [expr {$cascode_y + $n1_c}]
set n2_top [expr {$cascode_y + $n2_c}]
set vbn_top [expr {$cascode_y + $vbn_c}]
vline $n1_join [expr {$row_pitch + $n1_rise}] $n1_top
vline $n2_join [expr {$row_pitch + $n2_rise}] $n2_top
vline $vbn_join [lindex $vbn_strap_y 0] $vbn_top
foreach row {1 2} {
    set y [expr {$row * $row_pitch}]
    via2 $n1_join [expr {$y + $n1_rise}]
    via2 $n2_join [expr {$y + $n2_rise}]
}
via2 $n1_join $n1_top
via2 $n2_join $n2_top
via2 $vbn_join $vbn_top

# Take nr from both rows up the first R segment to its top head
set nr_low [expr {$row_pitch + $nr_rise}]
vline $nr_head_x $nr_low $head_y
foreach row {1 2} {
    via2 $nr_head_x [expr {$row * $row_pitch + $nr_rise}]
}

# Take sbn1 and sbn2 to the tops of their chains. The sbn2 track runs
# above the heads, so its drop ends in a via on the head.
stack $bias_head_x(1) $n1_top
via1 $bias_head_x(2) $head_y
vline $bias_head_x(2) $head_y $n2_top
via2 $bias_head_x(2) $n2_top

# Draw every track between its end vias
foreach row {1 2} {
    set y [expr {$row * $row_pitch}]
    set xs [lsort -real $n1_x($row)]
    track [expr {$y + $n1_rise}] [expr {$n1_join - 0.2}] [expr {[lindex $xs end] + 0.2}]
    set xs [lsort -real $n2_x($row)]
    track [expr {$y + $n2_rise}] [expr {$n2_join - 0.2}] [expr {[lindex $xs end] + 0.2}]
    set xs [lsort -real $nr_x($row)]
    track [expr {$y + $nr_rise}] [expr {[lindex $xs 0] - 0.2}] [expr {$nr_head_x + 0.2}]
}
set y $cascode_y
set xs [lsort -real $n1_x(c)]
track [expr {$y + $n1_c}] [expr {$n1_join - 0.2}] [expr {[lindex $xs end] + 0.2}]
set xs [lsort -real $n2_x(c)]
track [expr {$y + $n2_c}] [expr {$n2_join - 0.2}] [expr {[lindex $xs end] + 0.2}]
track [expr {$y + $vbn_c}] [expr {$vbn_join - 0.2}] [expr {$vbn_end + 0.2}]
set xs [lsort -real $vbp_x]
track [expr {$y + $vbp_c}] [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
track [expr {$y + $vbnc_c}] [expr {$vbnc_x - 0.2}] [expr {$vbnc_end + 0.2}]
track [expr {$y + $n1_c}] [expr {$sbn1_x - 0.2}] [expr {$bias_head_x(1) + 0.2}]
track [expr {$y + $n2_c}] [expr {$sbn2_x - 0.2}] [expr {$bias_head_x(2) + 0.2}]

# Label the inner nets that benches probe, on row 1's tracks
proc tag {net x y} {
    box values [grid [expr {$x - 0.2}]] [grid [expr {$y - 0.2}]] [grid [expr {$x + 0.2}]] [grid [expr {$y + 0.2}]]
    label $net c m3
}
tag n1 $n1_join [expr {$row_pitch + $n1_rise}]
tag n2 $n2_join [expr {$row_pitch + $n2_rise}]
tag nr [lindex [lsort -real $nr_x(1)] 0] [expr {$row_pitch + $nr_rise}]

# Label the ports on metal, in the schematic's order
puts "labelling ports"
set port_bottom [expr {$top_edge - 0.4}]
pin vdd m2 [expr {$vdd_x - 0.18}] $port_bottom [expr {$vdd_x + 0.18}] $top_edge 1
pin vss m1 $left_edge $bottom_edge [expr {$left_edge + 0.5}] [expr {$bottom_edge + 0.5}] 2
pin en m2 [expr {$nfet_gate - 0.18}] $port_bottom [expr {$nfet_gate + 0.18}] $top_edge 3
pin vbn m2 [expr {$vbn_port_x - 0.18}] $port_bottom [expr {$vbn_port_x + 0.18}] $top_edge 4
pin vbp m2 [expr {$vbp_port_x - 0.18}] $port_bottom [expr {$vbp_port_x + 0.18}] $top_edge 5
pin vbnc m2 [expr {$vbnc_x - 0.18}] $port_bottom [expr {$vbnc_x + 0.18}] $top_edge 6
pin vbpc m2 [expr {$vbpc_x - 0.18}] $port_bottom [expr {$vbpc_x + 0.18}] $top_edge 7
foreach name {vdd en vbn vbp vbnc vbpc} x [list $vdd_x $nfet_gate $vbn_port_x $vbp_port_x $vbnc_x $vbpc_x] {
    puts "port $name at top edge, x = [format %.3f $x]"
}

# Write the cell, then check it
finish gaibias_reference

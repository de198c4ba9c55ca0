# gaibias_startup layout

# Degeneration resistor. Change these together with the xrdegen lines of
# netlist/gaibias_startup.spice, one line a segment.
set rdegen_segments 21
set rdegen_length 23.94

set root [pwd]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir

# The resistor stands at the left. Right of it, rows from the bottom are
# the injectors (n2), the sense, degeneration and logic nfets (n1), a
# channel of metal3 tracks, the logic pfets (p2) and the copy units with
# their cascodes (p1).
set resistor_pitch 1.17
set resistor_top [expr {$rdegen_length + 4.16}]
set resistor_right [expr {($rdegen_segments + 1) * $resistor_pitch + 0.69}]
set left_edge -1.0
set bottom_edge -1.0
set top_edge [expr {$resistor_top + 1.0}]
set device_left [expr {$resistor_right + 1.5}]
set right_edge [expr {$device_left + 34.66}]
set nfet_gap 0.5
set pfet_gap 0.3
set row_n2 0.0
set row_n1 2.6
set row_p2 17.8
set row_p1 20.9
set well_bottom [expr {$row_p2 - 1.18}]
set well_top 25.5

# Shift the logic pfets right, so that none of their lines meets a line
# from row n1 or from the copy units
set logic_shift 4.0

# Tracks from the bottom of the channel
set track_order {degen vbn zero gate enb en share vbp vbpc}
set track_y0 10.0
set track_pitch 0.8

source [file join $root layout draw.tcl]

# Keep every metal2 shape and every via2 with its net, so that the script
# can refuse a route where two nets come closer than the spacing rule
set metal2 {}
set vias2 {}

proc m2 {net x1 y1 x2 y2} {
    global metal2
    rect m2 $x1 $y1 $x2 $y2
    lappend metal2 [list $net $x1 $y1 $x2 $y2]
}

proc check_routes {} {
    global metal2 vias2
    set clashes 0
    set count [llength $metal2]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $metal2 $i] net ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $metal2 $j] other bx1 by1 bx2 by2
            if {$net eq $other} continue
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$dx < 0.14 && $dy < 0.14} {
                puts "metal2 of $net and $other too close near ($ax1, $ay1)"
                incr clashes
            }
        }
    }

    # Check via2 spacing, any nets
    set count [llength $vias2]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $vias2 $i] ax ay
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $vias2 $j] bx by
            if {abs($ax - $bx) < 0.6 && abs($ay - $by) < 0.6} {
                puts "via2 at ($ax, $ay) and ($bx, $by) too close"
                incr clashes
            }
        }
    }
    if {$clashes > 0} {
        error "$clashes route clashes"
    }
    puts "routes checked, [llength $metal2] metal2 shapes, $count via2"
}

# Vias with their enclosures
proc via1 {net x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    m2 $net [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {net x y} {
    global vias2
    m2 $net [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    lappend vias2 [list $x $y]
}

# Draw a vertical metal2 line between two heights
proc vline {net x y1 y2} {
    set low [expr {min($y1, $y2) - 0.21}]
    set high [expr {max($y1, $y2) + 0.21}]
    m2 $net [expr {$x - 0.18}] $low [expr {$x + 0.18}] $high
}

# Route a terminal to its track
proc to_track {net x y} {
    global track_y track_x
    via1 $net $x $y
    vline $net $x $y $track_y($net)
    via2 $net $x $track_y($net)
    lappend track_x($net) $x
}

# Device geometry. An nfet's cell starts at its diffusion and has 0.13 um
# of poly below it. A pfet's cell includes 0.18 um of well beside its
# diffusion and 0.31 um below it. Both have the gate contact along the top.
proc diffusion_bottom {type y} {
    return [expr {$y + ($type eq "n" ? 0.13 : 0.31)}]
}

proc column {type x l k} {
    return [expr {$x + ($type eq "n" ? 0.145 : 0.325) + $k * ($l + 0.29)}]
}

proc gate_x {type x l} {
    return [expr {$x + ($type eq "n" ? 0.29 : 0.47) + $l / 2.0}]
}

# Place a gate via 0.1 um above the contact's middle, which keeps its
# metal1 clear of the source and drain of a 0.5 um gate
proc gate_y {type y w} {
    return [expr {[diffusion_bottom $type $y] + $w + ($type eq "n" ? 0.375 : 0.42)}]
}

# Gate contact's metal1 band
proc gate_band {type y w} {
    set top [expr {[diffusion_bottom $type $y] + $w}]
    set low [expr {$top + ($type eq "n" ? 0.16 : 0.205)}]
    return [list $low [expr {$low + 0.23}]]
}

# Run columns down to the tie strip
proc to_tap {type x y l columns tap_y} {
    foreach k $columns {
        set cx [column $type $x $l $k]
        rect m1 [expr {$cx - 0.115}] $tap_y [expr {$cx + 0.115}] [expr {[diffusion_bottom $type $y] + 0.1}]
    }
}

# Join two contact columns
proc bridge {y1 y2 x1 x2} {
    rect m1 [expr {$x1 - 0.115}] $y1 [expr {$x2 + 0.115}] $y2
}

# Join the gate contacts of two devices of equal w
proc gate_bridge {type y w x1 l1 x2 l2} {
    lassign [gate_band $type $y $w] low high
    set left [expr {[gate_x $type $x1 $l1] - $l1 / 2.0 + 0.02}]
    set right [expr {[gate_x $type $x2 $l2] + $l2 / 2.0 - 0.02}]
    rect m1 $left $low $right $high
}

proc extent {type l} {
    return [expr {$l + ($type eq "n" ? 0.58 : 0.94)}]
}

cellname create gaibias_startup
load gaibias_startup
cellname delete "(UNNAMED)"
snap internal

set k 0
foreach net $track_order {
    set track_y($net) [expr {$track_y0 + $k * $track_pitch}]
    incr k
}

# Draw the vss strips
puts "drawing tie strips and n-well"
set strip_right [expr {$resistor_right + 1.0}]
tap p $left_edge $bottom_edge $right_edge [expr {$bottom_edge + 0.5}]
tap p $left_edge $bottom_edge [expr {$left_edge + 0.5}] $top_edge
tap p $left_edge [expr {$top_edge - 0.5}] $strip_right $top_edge
tap p [expr {$strip_right - 0.5}] $bottom_edge $strip_right [expr {$row_n1 - 0.5}]
tap p [expr {$strip_right - 0.5}] [expr {$row_n1 - 1.0}] $right_edge [expr {$row_n1 - 0.5}]

# Draw the n-well and vdd strips
set well_left [expr {$device_left - 0.5}]
rect nwell $well_left $well_bottom [expr {$right_edge + 0.18}] $well_top
foreach row [list $row_p2 $row_p1] {
    tap n [expr {$well_left + 0.2}] [expr {$row - 1.0}] $right_edge [expr {$row - 0.5}]
}
tap n [expr {$right_edge - 0.5}] [expr {$row_p2 - 1.0}] $right_edge [expr {$row_p1 - 0.5}]

# Draw the resistor segments between two dummies, joined head to head.
# Segment 1 starts on vss at the bottom and the last ends on degen at the
# top.
puts "drawing rdegen, $rdegen_segments segments of $rdegen_length um"
if {$rdegen_segments % 2 == 0} {
    error "the chain must end at the top: use an odd number of segments"
}
set outer [expr {$rdegen_segments + 1}]
for {set i 0} {$i <= $outer} {incr i} {
    set x [expr {$i * $resistor_pitch}]
    set resistor_x($i) [expr {$x + 0.345}]
    if {$i == 0 || $i == $outer} {
        resistor 0p69 xdr$i $x 0.0 $rdegen_length
        rect m1 [expr {$resistor_x($i) - 0.2}] $bottom_edge [expr {$resistor_x($i) + 0.2}] 1.0
        rect m1 [expr {$resistor_x($i) - 0.2}] [expr {$resistor_top - 1.0}] [expr {$resistor_x($i) + 0.2}] $top_edge
    } else {
        resistor 0p69 xrdegen_[expr {$rdegen_segments - $i}] $x 0.0 $rdegen_length
    }
}
rect m1 [expr {$resistor_x(1) - 0.2}] $bottom_edge [expr {$resistor_x(1) + 0.2}] 1.0
for {set i 1} {$i < $rdegen_segments} {incr i} {
    set x1 [expr {$resistor_x($i) - 0.295}]
    set x2 [expr {$resistor_x([expr {$i + 1}]) + 0.295}]
    if {$i % 2 == 1} {
        rect m1 $x1 [expr {$resistor_top - 2.135}] $x2 [expr {$resistor_top - 0.03}]
    } else {
        rect m1 $x1 0.03 $x2 2.135
    }
}
to_track degen $resistor_x($rdegen_segments) [expr {$resistor_top - 1.0}]

# Draw the injectors
puts "drawing injectors"
set y $row_n2
set w 0.5
set l 16
set inj_x $device_left
set injcas_x [expr {$inj_x + [extent n $l] + $nfet_gap}]
device nfet_01v8 xinj $inj_x $y $w $l 1
device nfet_01v8 xinjcas $injcas_x $y $w $l 1
set middle [expr {[diffusion_bottom n $y] + $w / 2.0}]
foreach x [list $inj_x $injcas_x] net {vbp vbpc} {
    to_tap n $x $y $l {0} [expr {$bottom_edge + 0.1}]
    to_track $net [column n $x $l 1] $middle
}
gate_bridge n $y $w $inj_x $l $injcas_x $l
to_track gate [expr {$inj_x + 13.0}] [gate_y n $y $w]

# Draw row n1
puts "drawing row n1"
set y $row_n1
set tap_y [expr {$y - 0.9}]
set x $device_left
foreach name {zerodiode sense degen default norn1 norn2 enn} w {0.42 6 6 0.84 0.42 0.42 0.42} l {1 6 6 1 1 1 0.5} {
    device nfet_01v8 x$name $x $y $w $l 1
    set n_x($name) $x
    set n_w($name) $w
    set n_l($name) $l
    set x [expr {$x + [extent n $l] + $nfet_gap}]
}
set bottom [diffusion_bottom n $y]

# Tie the zero diode to the sense drain
set x $n_x(zerodiode)
lassign [gate_band n $y 0.42] low high
set drain [column n $x 1 1]
rect m1 [expr {$x + 0.31}] $low [expr {$drain + 0.115}] $high
rect m1 [expr {$drain - 0.115}] [expr {$bottom + 0.3}] [expr {$drain + 0.115}] $high
bridge $bottom [expr {$bottom + 0.42}] $drain [column n $n_x(sense) 6 0]
to_tap n $x $y 1 {0} $tap_y

# Route sense and degeneration units
set top_via [expr {$bottom + 5.7}]
to_tap n $n_x(sense) $y 6 {1} $tap_y
to_track zero [column n $n_x(sense) 6 0] $top_via
to_track degen [column n $n_x(degen) 6 0] $top_via
to_track share [column n $n_x(degen) 6 1] $top_via
gate_bridge n $y 6 $n_x(sense) 6 $n_x(degen) 6
to_track vbn [expr {$n_x(sense) + 2.9}] [gate_y n $y 6]

# Route default pull-down and nor nfets
set x $n_x(default)
to_tap n $x $y 1 {0} $tap_y
to_track share [column n $x 1 1] [expr {$bottom + 0.42}]
to_track zero [gate_x n $x 1] [gate_y n $y 0.84]

set x $n_x(norn1)
to_tap n $x $y 1 {0} $tap_y
bridge $bottom [expr {$bottom + 0.42}] [column n $x 1 1] [column n $n_x(norn2) 1 0]
to_track gate [column n $x 1 1] [expr {$bottom + 0.21}]
to_track share [gate_x n $x 1] [gate_y n $y 0.42]

set x $n_x(norn2)
to_tap n $x $y 1 {1} $tap_y
to_track enb [gate_x n $x 1] [gate_y n $y 0.42]

# Set the inverter's gate via left of the middle, so that its line keeps
# clear of the drain's
set x $n_x(enn)
to_tap n $x $y 0.5 {0} $tap_y
to_track enb [column n $x 0.5 1] [expr {$bottom + 0.21}]
to_track en [expr {$x + 0.38}] [gate_y n $y 0.42]

# Draw row p2
puts "drawing row p2"
set y $row_p2
set tap_y [expr {$y - 0.9}]
set x [expr {$device_left + $logic_shift}]
foreach name {pull pullen enp norp1 norp2} w {0.42 0.42 0.84 0.42 0.42} l {16 1 0.5 1 1} {
    device pfet_01v8 x$name $x $y $w $l 1
    set p_x($name) $x
    set x [expr {$x + [extent p $l] + $pfet_gap}]
}
set bottom [diffusion_bottom p $y]

set x $p_x(pull)
to_track zero [column p $x 16 0] [expr {$bottom + 0.21}]
to_track vbn [expr {$x + 7.0}] [gate_y p $y 0.42]
bridge $bottom [expr {$bottom + 0.42}] [column p $x 16 1] [column p $p_x(pullen) 1 0]

set x $p_x(pullen)
to_tap p $x $y 1 {1} $tap_y
to_track enb [gate_x p $x 1] [gate_y p $y 0.42]

# Set the gate via left of the middle, as for the nfet
set x $p_x(enp)
to_tap p $x $y 0.5 {0} $tap_y
to_track enb [column p $x 0.5 1] [expr {$bottom + 0.42}]
to_track en [expr {$x + 0.56}] [gate_y p $y 0.84]

set x $p_x(norp1)
to_tap p $x $y 1 {0} $tap_y
bridge $bottom [expr {$bottom + 0.42}] [column p $x 1 1] [column p $p_x(norp2) 1 0]
to_track enb [gate_x p $x 1] [gate_y p $y 0.42]

set x $p_x(norp2)
to_track gate [column p $x 1 1] [expr {$bottom + 0.21}]
to_track share [gate_x p $x 1] [gate_y p $y 0.42]

# Draw row p1
puts "drawing row p1"
set y $row_p1
set tap_y [expr {$y - 0.9}]
set x $device_left
foreach name {copyc_0 copy_0 copy_1 copyc_1} w {3.6 1.2 1.2 3.6} l {1.2 12 12 1.2} {
    device pfet_01v8_lvt x$name $x $y $w $l 1
    set p_x($name) $x
    set x [expr {$x + [extent p $l] + $pfet_gap}]
}
set bottom [diffusion_bottom p $y]
set low [expr {$bottom + 0.3}]
set high [expr {$bottom + 0.9}]
bridge $low $high [column p $p_x(copyc_0) 1.2 1] [column p $p_x(copy_0) 12 0]
bridge $low $high [column p $p_x(copy_1) 12 1] [column p $p_x(copyc_1) 1.2 0]
to_tap p $p_x(copy_0) $y 12 {1} $tap_y
to_tap p $p_x(copy_1) $y 12 {0} $tap_y
gate_bridge p $y 1.2 $p_x(copy_0) 12 $p_x(copy_1) 12
to_track vbp [expr {$device_left + 12.0}] [gate_y p $y 1.2]
to_track share [column p $p_x(copyc_0) 1.2 0] [expr {$bottom + 1.0}]
to_track share [column p $p_x(copyc_1) 1.2 1] [expr {$bottom + 1.0}]
to_track vbpc [gate_x p $p_x(copyc_0) 1.2] [gate_y p $y 3.6]
to_track vbpc [gate_x p $p_x(copyc_1) 1.2] [gate_y p $y 3.6]

# Draw the tracks
puts "drawing tracks"
foreach net $track_order {
    set xs [lsort -real $track_x($net)]
    set x2 [expr {[lindex $xs end] + 0.2}]
    if {$net in {en vbn vbp vbpc}} {
        set x2 $right_edge
    }
    track $track_y($net) [expr {[lindex $xs 0] - 0.2}] $x2
}
check_routes

# Label ports and probed nets
puts "labelling ports"
pin vdd m1 [expr {$right_edge - 0.5}] [expr {$row_p2 - 1.0}] $right_edge [expr {$row_p2 - 0.5}] 1
pin vss m1 [expr {$right_edge - 0.5}] $bottom_edge $right_edge [expr {$bottom_edge + 0.5}] 2
foreach net {en vbn vbp vbpc} index {3 4 5 6} {
    pin $net m3 [expr {$right_edge - 0.4}] [expr {$track_y($net) - 0.2}] $right_edge [expr {$track_y($net) + 0.2}] $index
}
foreach net {gate share zero} {
    set x [lindex [lsort -real $track_x($net)] 0]
    box values [grid [expr {$x - 0.2}]] [grid [expr {$track_y($net) - 0.2}]] [grid [expr {$x + 0.2}]] [grid [expr {$track_y($net) + 0.2}]]
    label $net c m3
}

# Write the cell, then check it
finish gaibias_startup

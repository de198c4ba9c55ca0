# gaibias_trim layout

# Supply-side resistor of the pmos cascode bias. Change these together with
# the segment constants in scripts/mirror_netlists.py, which types out the
# xrbp lines.
set rbp_segments 9
set rbp_length 35.675

set root [pwd]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir

# Unit array. Each place holds one long unit, turned so that its 12 um
# gate runs along y, with its cascode in the row beside it. Row 1 reads
# left to right, and row 2 is row 1 turned by 180 degrees, so that every
# group has its centroid at the array's centre.
#   d  dummy unit, every terminal on vdd
#   a  m3 (32)           b  m4 (32)          p  mbp, cascode bias (8)
#   f  fixed trim (24)   0 to 3  trim bits (1, 2, 4, 8)
#   v  gate units on vbp (24)   w x y z  gate units of bits 0 to 3
# The centre place is bit 0's unit in row 1 and its gate unit in row 2,
# so those two single units sit half the row spacing off the centre.
set row1_pattern dabfvab3fpvzabfvab2yabfvab3fpvzabfvab10xabfvab3fpvzabfvab2yabfvab3fpvzabfvabd
set centre_swap {0 w}

array set kind {
    d dummy a unit b unit p unit f unit 0 unit 1 unit 2 unit 3 unit
    v gate w gate x gate y gate z gate
}
array set unit_name {
    a xm3 b xm4 p xmbp f xurn 0 xur0 1 xur1 2 xur2 3 xur3
    v xugn w xug0 x xug1 y xug2 z xug3
}
array set cascode_name {a xm3c b xm4c f xcrn 0 xcr0 1 xcr1 2 xcr2 3 xcr3}
array set gate_net {a vbp b vbp p vbp f vbp v vbp 0 g0 w g0 1 g1 x g1 2 g2 y g2 3 g3 z g3}
array set drain_net {a vbn b vbp f vbias 0 vbias 1 vbias 2 vbias 3 vbias p vbnc v vcas w vcas x vcas y vcas z vcas}

set pitch 2.6
set unit_length 12.94
set array_left 20.0

# Heights from the bottom: logic tracks, logic, row 1's tracks and
# cascodes, both unit rows about the vdd strip, row 2's cascodes and
# tracks, then the decoupling. The well ties sit between each cascode row
# and its units, so that the cascode drains leave the well at once.
set track_pitch 0.8
set logic_track0 1.0
set rail_y 16.0
set logic_y 16.9
set cascode1_y 24.2
set tap1_y [expr {$cascode1_y + 4.8}]
set unit1_y [expr {$tap1_y + 0.9}]
set middle_tap_y [expr {$unit1_y + $unit_length + 0.3}]
set unit2_y [expr {$middle_tap_y + 0.8}]
set tap2_y [expr {$unit2_y + $unit_length + 0.3}]
set cascode2_y [expr {$tap2_y + 0.9}]
set ptap_top_y [expr {$cascode2_y + 4.41 + 6.1}]
set decap_y [expr {$ptap_top_y + 0.9}]
set top_edge [expr {$decap_y + 21.3}]

# Quiet tracks under row 1 and over row 2, counted outwards from the
# cascodes, between two vss shields. vbp, sbp and vbpc follow the supply:
# they run on metal3 over the drain ends of the units and their well
# instead, where no quiet line crosses them, and they leave the array at
# its left end, the quiet nets at its right end.
set row_tracks {shield vbn vbias vbnc vcas vss}
foreach net $row_tracks k {0 1 2 3 4 5} {
    set row1_track($net) [expr {$cascode1_y - 0.6 - $k * $track_pitch}]
    set row2_track($net) [expr {$cascode2_y + 4.41 + 0.6 + $k * $track_pitch}]
}
set row1_track(vbp) [expr {$unit1_y + 1.5}]
set row1_track(sbp) [expr {$unit1_y + 2.5}]
set row1_track(vbpc) [expr {$unit1_y + 3.5}]
set row2_track(vbp) [expr {$unit2_y + 11.44}]
set row2_track(sbp) [expr {$unit2_y + 10.44}]
set row2_track(vbpc) [expr {$unit2_y + 9.44}]

# Gate buses over each unit row, clear of the drain ends
set gate_buses {vbp g0 g1 g2 g3}
foreach net $gate_buses k {0 1 2 3 4} {
    set bus_offset(1,$net) [expr {4.4 + 1.8 * $k}]
    set bus_offset(2,$net) [expr {1.0 + 1.8 * $k}]
}

source [file join $root layout draw.tcl]

# Draw a long unit turned a quarter clockwise, lower left corner at (x, y).
# The generator's gate contact then runs up its right side, between
# x + 1.715 and x + 1.945, and its contacts lie across the ends.
proc long_unit {name x y w} {
    device pfet_01v8_lvt $name $x $y $w 12 1
    select cell $name
    clockwise 90
    check_place $name $x $y
}

# Stop if a turned instance has left its lower left corner
proc check_place {name x y} {
    select cell $name
    lassign [box values] x1 y1
    if {abs([magic::i2u $x1] - $x) > 0.003 || abs([magic::i2u $y1] - $y) > 0.003} {
        error "$name left its place when turned"
    }
    select clear
}

# Draw a cascode with its gate contact towards the units: as drawn in row
# 1, turned upside down in row 2, so that no drain line crosses the vbpc
# strap on its way out to the tracks
proc cascode {name x y row} {
    device pfet_01v8_lvt $name $x $y 3.6 1.2 1
    if {$row == 2} {
        select cell $name
        upsidedown
        check_place $name $x $y
    }
}

cellname create gaibias_trim
load gaibias_trim
cellname delete "(UNNAMED)"
snap internal

# Build row 2 and check the centroids
set row2_pattern [string reverse $row1_pattern]
set middle [expr {[string length $row1_pattern] / 2}]
set row2_pattern [string replace $row2_pattern $middle $middle [lindex $centre_swap 1]]
set places [string length $row1_pattern]
foreach symbol [array names unit_name] {
    set sum 0.0
    set count 0
    foreach pattern [list $row1_pattern $row2_pattern] {
        for {set k 0} {$k < $places} {incr k} {
            if {[string index $pattern $k] eq $symbol} {
                set sum [expr {$sum + $k}]
                incr count
            }
        }
    }
    if {abs($sum / $count - $middle) > 1e-9} {
        error "group $symbol has its centroid at place [expr {$sum / $count}], not $middle"
    }
    set units($symbol) $count
}
puts "unit counts: [array get units]"

# Channels: supply-side nets in metal2 lines left of the array, over a
# strip of the well, quiet nets and vss right of it
set array_right [expr {$array_left + $places * $pitch}]
set bus_start [expr {$array_left - 0.6}]
set vdd_x 12.5
set left_nets {vbp vbpc g0 g1 g2 g3}
set right_nets {vbn vbias vbnc vcas vss}
foreach net $left_nets k {0 1 2 3 4 5} {
    set channel($net) [expr {14.0 + $k * $track_pitch}]
}
foreach net $right_nets k {0 1 2 3 4} {
    set channel($net) [expr {$array_right + 2.0 + $k * $track_pitch}]
}
set channel_nets [concat $left_nets $right_nets]
set vss_x [expr {$channel(vss) + 1.2}]

# Draw the array's n-well over the units and the vdd strips, between the
# unit rows and beside each cascode row. In the cascode rows the well
# covers the cascodes alone, so that the gate units' drain lines pass
# over the substrate rather than the well, which would couple the supply
# into vcas.
puts "drawing the unit array, $places places a row"
set well_bottom [expr {$tap1_y - 0.3}]
set well_top [expr {$tap2_y + 0.8}]
rect nwell [expr {$array_left - 0.5}] $well_bottom [expr {$array_right + 0.5}] $well_top
foreach row {1 2} pattern [list $row1_pattern $row2_pattern] {
    if {$row == 1} {
        set y1 $cascode1_y
        set y2 $well_bottom
    } else {
        set y1 $well_top
        set y2 [expr {$cascode2_y + 4.41}]
    }
    set start ""
    for {set k 0} {$k <= $places} {incr k} {
        set symbol [string index $pattern $k]
        set x [expr {$array_left + $k * $pitch}]
        set filled [expr {$k < $places && ([info exists cascode_name($symbol)] || $symbol eq "p")}]
        if {$filled && $start eq ""} {
            set start [expr {$x + 0.885}]
        } elseif {!$filled && $start ne ""} {
            rect nwell $start $y1 [expr {$x - $pitch + 3.025}] $y2
            set start ""
        }
    }
}
foreach tap_y [list $tap1_y $middle_tap_y $tap2_y] {
    rect m1 $vdd_x $tap_y [expr {$array_left - 0.2}] [expr {$tap_y + 0.5}]
}
tap n [expr {$array_left - 0.2}] $middle_tap_y [expr {$array_right + 0.2}] [expr {$middle_tap_y + 0.5}]

# Break the strips beside the cascode rows at every gate unit, and notch
# the well there, so that the gate units' drain lines to vcas cross no vdd
# metal and leave the well at the units' ends. The pieces between share
# the well with the middle strip.
foreach row {1 2} pattern [list $row1_pattern $row2_pattern] tap_y [list $tap1_y $tap2_y] {
    if {$row == 1} {
        set notch_y1 $well_bottom
        set notch_y2 $unit1_y
    } else {
        set notch_y1 [expr {$unit2_y + $unit_length}]
        set notch_y2 $well_top
    }
    set start [expr {$array_left - 0.2}]
    for {set k 0} {$k < $places} {incr k} {
        if {$kind([string index $pattern $k]) ne "gate"} continue
        set x [expr {$array_left + $k * $pitch}]
        if {$x + 0.225 - $start > 0.5} {
            tap n $start $tap_y [expr {$x + 0.225}] [expr {$tap_y + 0.5}]
        }
        set start [expr {$x + 3.685}]
        box values [grid [expr {$x + 0.425}]] [grid $notch_y1] [grid [expr {$x + 3.485}]] [grid $notch_y2]
        erase nwell
    }
    tap n $start $tap_y [expr {$array_right + 0.2}] [expr {$tap_y + 0.5}]
}

# Draw both rows. Row 1's units drain at their bottom ends into the
# cascodes below, row 2's at their top ends into the cascodes above, and
# both rows take their sources from the vdd strip between them.
set count_unit [dict create]
set count_cascode [dict create]
set mbpc_index 0
foreach row {1 2} pattern [list $row1_pattern $row2_pattern] {
    set y [set unit${row}_y]
    set cy [set cascode${row}_y]
    for {set k 0} {$k < $places} {incr k} {
        set symbol [string index $pattern $k]
        set x [expr {$array_left + $k * $pitch}]
        if {$row == 1} {
            set drain_y [expr {$y + 0.325}]
            set source_y [expr {$y + 12.615}]
            set tap_edge $middle_tap_y
        } else {
            set drain_y [expr {$y + 12.615}]
            set source_y [expr {$y + 0.325}]
            set tap_edge [expr {$middle_tap_y + 0.5}]
        }

        # Draw the unit, a gate unit right-aligned so that its gate
        # contact lines up with the others
        set kind_here $kind($symbol)
        if {$kind_here eq "dummy"} {
            set name xdummy${row}_$k
            long_unit $name $x $y 1.2
        } else {
            set index [expr {[dict exists $count_unit $symbol] ? [dict get $count_unit $symbol] : 0}]
            dict set count_unit $symbol [expr {$index + 1}]
            set name $unit_name($symbol)_$index
            if {$kind_here eq "gate"} {
                long_unit $name [expr {$x + 0.6}] $y 0.6
            } else {
                long_unit $name $x $y 1.2
            }
        }

        # Tie the source end to the vdd strip
        rect m1 [expr {$x + 0.91}] [expr {min($source_y, $tap_edge) - 0.115}] [expr {$x + 1.51}] [expr {max($source_y, $tap_edge) + 0.115}]

        # Tie a dummy's gate and drain to its source
        if {$kind_here eq "dummy"} {
            set gate_end [expr {$row == 1 ? $y + 12.45 : $y + 0.49}]
            rect m1 [expr {$x + 1.715}] [expr {min($gate_end, $tap_edge)}] [expr {$x + 1.945}] [expr {max($gate_end, $tap_edge)}]
            set far [expr {$row == 1 ? $y + 0.49 : $y + 12.45}]
            rect m1 [expr {$x + 0.31}] [expr {$drain_y - 0.115}] [expr {$x + 1.945}] [expr {$drain_y + 0.115}]
            rect m1 [expr {$x + 1.715}] [expr {min($far, $drain_y - 0.115)}] [expr {$x + 1.945}] [expr {max($far, $drain_y + 0.115)}]
            continue
        }

        # Take the gate to its bus
        via1 [expr {$x + 1.83}] [expr {$y + $bus_offset($row,$gate_net($symbol))}]
        lappend bus_x($row,$gate_net($symbol)) [expr {$x + 1.83}]

        # Draw the cascode beside a mirror or trim unit, joined to the
        # unit's drain; mbp's places hold the bias diodes instead
        set cascode_x [expr {$x + 0.885}]
        set left [expr {$x + 1.21}]
        set right [expr {$x + 2.70}]
        if {[info exists cascode_name($symbol)]} {
            set index [expr {[dict exists $count_cascode $symbol] ? [dict get $count_cascode $symbol] : 0}]
            dict set count_cascode $symbol [expr {$index + 1}]
            cascode $cascode_name($symbol)_$index $cascode_x $cy $row
            set join_y [expr {$row == 1 ? $cy + 3.4 : $cy + 1.0}]
            via1 $left $drain_y
            via1 $left $join_y
            vline $left $drain_y $join_y
            set net $drain_net($symbol)
            set track [set row${row}_track($net)]
            if {$net eq "vbp"} {
                set out_y [expr {$row == 1 ? $cy + 3.4 : $cy + 1.0}]
                via1 $right $out_y
                vline $right $out_y $track
                via2 $right $track
            } else {
                set out_y [expr {$row == 1 ? $cy + 0.7 : $cy + 3.6}]
                via1 $right $out_y
                vline $right $out_y $track
                via2 $right $track
            }
            lappend track_x($row,$net) $right
            continue
        }

        # Take a gate unit's or mbp's drain straight to its track
        set net $drain_net($symbol)
        set track [set row${row}_track($net)]
        via1 $left $drain_y
        vline $left $drain_y $track
        via2 $left $track
        lappend track_x($row,$net) $left

        # Draw a bias diode in mbp's cascode place, drain and gate on the
        # vbpc strap, source on the sbp track
        if {$symbol eq "p"} {
            cascode xmbpc_$mbpc_index $cascode_x $cy $row
            incr mbpc_index
            if {$row == 1} {
                rect m1 [expr {$left - 0.115}] [expr {$cy + 3.8}] [expr {$left + 0.2}] [expr {$cy + 4.345}]
            } else {
                rect m1 [expr {$left - 0.115}] [expr {$cy + 0.065}] [expr {$left + 0.2}] [expr {$cy + 0.61}]
            }
            set track [set row${row}_track(sbp)]
            set out_y [expr {$row == 1 ? $cy + 3.4 : $cy + 1.0}]
            via1 $right $out_y
            vline $right $out_y $track
            via2 $right $track
            lappend track_x($row,sbp) $right
        }
    }

    # Draw the vbpc strap in pieces that stop short of each gate unit's
    # drain line, which would otherwise cross it, and lift each piece to
    # the vbpc track between two cascodes
    set strap_y [expr {$row == 1 ? $cy + 4.23 : $cy + 0.18}]
    set track [set row${row}_track(vbpc)]
    set piece_start [expr {$array_left + $pitch + 1.375}]
    set riser ""
    for {set k 1} {$k < $places} {incr k} {
        set x [expr {$array_left + $k * $pitch}]
        set here [string index $pattern $k]
        set next [string index $pattern [expr {$k + 1}]]
        if {$kind($here) eq "gate" || $kind($here) eq "dummy"} {
            if {$piece_start < $x} {
                if {$riser eq ""} {
                    error "the vbpc strap piece before place $k of row $row has no room for its riser"
                }
                rect m1 $piece_start [expr {$strap_y - 0.115}] [expr {$x + 0.3}] [expr {$strap_y + 0.115}]
                set riser ""
            }
            set piece_start [expr {$x + 3.5}]
            continue
        }
        if {$riser eq "" && $kind($next) ne "gate" && $kind($next) ne "dummy"} {
            set riser [expr {$x + 3.255}]
            via1 $riser $strap_y
            vline $riser $strap_y $track
            via2 $riser $track
            lappend track_x($row,vbpc) $riser
        }
    }

    # Draw the gate buses
    foreach net $gate_buses {
        set bus_y [expr {$y + $bus_offset($row,$net)}]
        set xs [lsort -real $bus_x($row,$net)]
        hline $bus_y $bus_start [lindex $xs end]
        via2 $bus_start $bus_y
        lappend stubs($net) $bus_y
    }
}

# Draw the row tracks: quiet nets and shields into the right channel,
# vbp into the left one, sbp on to rbp at the left edge
foreach row {1 2} {
    foreach net [concat $row_tracks vbp sbp vbpc] {
        set y [set row${row}_track($net)]
        if {$net in {shield vss}} {
            track $y [expr {$array_left - 0.2}] [expr {$channel(vss) + 0.2}]
            via2 $channel(vss) $y
            continue
        }
        set xs [lsort -real $track_x($row,$net)]
        if {$net eq "sbp"} {
            track $y 0.2 [expr {[lindex $xs end] + 0.2}]
        } elseif {$net in {vbp vbpc}} {
            track $y [expr {$channel($net) - 0.2}] [expr {[lindex $xs end] + 0.2}]
            via2 $channel($net) $y
            lappend channel_y($net) $y
        } else {
            track $y [expr {[lindex $xs 0] - 0.2}] [expr {$channel($net) + 0.2}]
            via2 $channel($net) $y
            lappend channel_y($net) $y
        }
    }
}

# Draw the stubs into the left channel
foreach net [array names stubs] {
    foreach y $stubs($net) {
        track $y [expr {$channel($net) - 0.2}] [expr {$bus_start + 0.2}]
        via2 $channel($net) $y
        lappend channel_y($net) $y
    }
}

# Draw rbp's segments left of the array, joined head to head in metal1.
# The chain starts at the bottom of the segment beside the array (vdd)
# and ends at the top of the outermost one (sbp).
puts "drawing rbp, $rbp_segments segments of $rbp_length um"
set rbp_y $cascode1_y
set rbp_top [expr {$rbp_y + $rbp_length + 4.165}]
for {set i 0} {$i < $rbp_segments} {incr i} {
    set rbp_x($i) [expr {1.0 + ($rbp_segments - 1 - $i) * 1.2}]
    resistor 0p69 xrbp_$i $rbp_x($i) $rbp_y $rbp_length
}
for {set i 0} {$i < $rbp_segments - 1} {incr i} {
    set x1 [expr {$rbp_x([expr {$i + 1}]) + 0.05}]
    set x2 [expr {$rbp_x($i) + 0.64}]
    if {$i % 2 == 0} {
        rect m1 $x1 [expr {$rbp_top - 2.135}] $x2 [expr {$rbp_top - 0.03}]
    } else {
        rect m1 $x1 [expr {$rbp_y + 0.03}] $x2 [expr {$rbp_y + 2.135}]
    }
}
rect m1 [expr {$rbp_x(0) + 0.05}] [expr {$rbp_y + 0.8}] [expr {$vdd_x + 0.3}] [expr {$rbp_y + 1.4}]
set last [expr {$rbp_segments - 1}]
set head_x [expr {$rbp_x($last) + 0.345}]
set head_y [expr {$rbp_top - 1.0}]
via1 $head_x $head_y
hline $head_y 0.4 $head_x
vline 0.4 $row1_track(sbp) [expr {max($row2_track(sbp), $head_y)}]
via2 0.4 $row1_track(sbp)
via2 0.4 $row2_track(sbp)

# Draw the decoupling on the substrate above row 2's tracks, gates on
# metal1 straps that run into the right channel on metal3
puts "drawing decoupling"
tap p [expr {$vdd_x + 1.1}] [expr {$ptap_top_y - 0.5}] [expr {$vss_x + 0.3}] $ptap_top_y
tap p [expr {$vdd_x + 1.1}] [expr {$top_edge - 1.0}] [expr {$vss_x + 0.3}] [expr {$top_edge - 0.5}]
set x [expr {$array_left}]
foreach net {vbias vcas} count {8 4} w {19 16} l {11.5 8} {
    set first $x
    for {set i 0} {$i < $count} {incr i} {
        device nfet_01v8 xdecap${net}_$i $x $decap_y $w $l 1
        foreach cx [list [expr {$x + 0.145}] [expr {$x + 0.145 + $l + 0.29}]] {
            rect m1 [expr {$cx - 0.115}] [expr {$ptap_top_y - 0.3}] [expr {$cx + 0.115}] [expr {$decap_y + 0.5}]
        }
        set x [expr {$x + $l + 0.58 + 0.8}]
    }
    set strap_y [expr {$decap_y + 0.13 + $w + 0.275}]
    set end_x [expr {$x - 0.4}]
    rect m1 [expr {$first + 0.31}] [expr {$strap_y - 0.115}] [expr {$end_x + 0.18}] [expr {$strap_y + 0.115}]
    via1 $end_x $strap_y
    via2 $end_x $strap_y
    track $strap_y [expr {$end_x - 0.2}] [expr {$channel($net) + 0.2}]
    via2 $channel($net) $strap_y
    lappend channel_y($net) $strap_y
    set x [expr {$x + 1.0}]
}

# Logic: every device in one row over its tracks, pfets in their own well
# on the left, nfets on the substrate to the right. Each entry gives name,
# type, width, length, drain, gate and source; a source on the rail ties
# down to the tie strip, every other terminal drops to its track.
set logic {
    {xenp pfet_01v8 0.84 0.5 enb en vdd}
    {xenbufp pfet_01v8 0.84 0.5 enbuf enb vdd}
    {xinvp0 pfet_01v8 0.84 0.5 trimb0 trim0 vdd}
    {xinvp1 pfet_01v8 0.84 0.5 trimb1 trim1 vdd}
    {xinvp2 pfet_01v8 0.84 0.5 trimb2 trim2 vdd}
    {xinvp3 pfet_01v8 0.84 0.5 trimb3 trim3 vdd}
    {xtp0 pfet_01v8 0.84 0.5 g0 trimb0 vbp}
    {xtp1 pfet_01v8 0.84 0.5 g1 trimb1 vbp}
    {xtp2 pfet_01v8 0.84 0.5 g2 trimb2 vbp}
    {xtp3 pfet_01v8 0.84 0.5 g3 trimb3 vbp}
    {xoff0 pfet_01v8 0.42 0.5 g0 trim0 vdd}
    {xoff1 pfet_01v8 0.42 0.5 g1 trim1 vdd}
    {xoff2 pfet_01v8 0.42 0.5 g2 trim2 vdd}
    {xoff3 pfet_01v8 0.42 0.5 g3 trim3 vdd}
    {xclampvbp pfet_01v8 0.42 1 vbp enbuf vdd}
    {xclampvbpc pfet_01v8 0.42 1 vbpc enbuf vdd}
    {xenn nfet_01v8 0.42 0.5 enb en vss}
    {xenbufn nfet_01v8 0.42 0.5 enbuf enb vss}
    {xinvn0 nfet_01v8 0.42 0.5 trimb0 trim0 vss}
    {xinvn1 nfet_01v8 0.42 0.5 trimb1 trim1 vss}
    {xinvn2 nfet_01v8 0.42 0.5 trimb2 trim2 vss}
    {xinvn3 nfet_01v8 0.42 0.5 trimb3 trim3 vss}
    {xtn0 nfet_01v8_lvt 0.42 0.5 g0 trim0 vbp}
    {xtn1 nfet_01v8_lvt 0.42 0.5 g1 trim1 vbp}
    {xtn2 nfet_01v8_lvt 0.42 0.5 g2 trim2 vbp}
    {xtn3 nfet_01v8_lvt 0.42 0.5 g3 trim3 vbp}
    {xclampvbias nfet_01v8 0.42 1 vbias enb vss}
    {xclampvcas nfet_01v8 0.42 1 vcas enb vss}
}
# Logic tracks from the bottom. vbias and vcas lie below enb, which sits
# at vss while the cell runs, and away from every net that follows vdd;
# vbp lies among the bit gates.
set logic_nets {vbias vcas enb en enbuf trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 g0 g1 vbp g2 g3 vbpc}
set k 0
foreach net $logic_nets {
    set logic_track($net) [expr {$logic_track0 + $k * $track_pitch}]
    incr k
}

puts "drawing logic"
set x [expr {$array_left - 0.5}]
set well_done 0
foreach entry $logic {
    lassign $entry name type w l drain gate source
    set p_type [string match pfet* $type]
    if {!$p_type && !$well_done} {
        set well_right $x
        rect nwell [expr {$vdd_x - 0.3}] [expr {$rail_y - 0.4}] $well_right [expr {$logic_y + 2.9}]
        rect nwell [expr {$channel(vbp) - 0.6}] [expr {$rail_y - 0.4}] [expr {$array_left - 0.5}] $well_top
        tap n $vdd_x $rail_y [expr {$well_right - 0.3}] [expr {$rail_y + 0.5}]
        set x [expr {$x + 1.5}]
        set ptap_left $x
        set well_done 1
    }
    set dx [expr {$x + 0.9}]
    if {$p_type} {
        set col0 [expr {$dx + 0.325}]
        set bottom [expr {$logic_y + 0.31}]
        set strip [expr {$bottom + $w + 0.205}]
    } else {
        set col0 [expr {$dx + 0.145}]
        set bottom [expr {$logic_y + 0.13}]
        set strip [expr {$bottom + $w + 0.16}]
    }
    set col1 [expr {$col0 + $l + 0.29}]
    set mid [expr {$bottom + $w / 2.0}]
    device $type $name $dx $logic_y $w $l 1

    # Drop the drain to its track
    set via_x [expr {$col1 + 0.6}]
    rect m1 [expr {$col1 - 0.115}] [expr {$mid - 0.21}] $via_x [expr {$mid + 0.21}]
    via1 $via_x $mid
    vline $via_x $mid $logic_track($drain)
    via2 $via_x $logic_track($drain)
    lappend logic_x($drain) $via_x

    # Tie or drop the source
    if {$source in {vdd vss}} {
        rect m1 [expr {$col0 - 0.115}] $rail_y [expr {$col0 + 0.115}] [expr {$bottom + 0.2}]
    } else {
        set via_x [expr {$col0 - 0.6}]
        rect m1 $via_x [expr {$mid - 0.21}] [expr {$col0 + 0.115}] [expr {$mid + 0.21}]
        via1 $via_x $mid
        vline $via_x $mid $logic_track($source)
        via2 $via_x $logic_track($source)
        lappend logic_x($source) $via_x
    }

    # Drop the gate across the device
    set gx [expr {($col0 + $col1) / 2.0}]
    set gy [expr {$strip + 0.23 + 0.5}]
    rect m1 [expr {$gx - 0.18}] $strip [expr {$gx + 0.18}] [expr {$gy + 0.21}]
    via1 $gx $gy
    vline $gx $gy $logic_track($gate)
    via2 $gx $logic_track($gate)
    lappend logic_x($gate) $gx

    set x [expr {$x + $l + 2.6}]
}
tap p $ptap_left $rail_y [expr {$vss_x + 0.3}] [expr {$rail_y + 0.5}]

# Draw the logic tracks: pins run to the left edge, block nets into their
# channel. vbp runs over a vdd strip in metal1 rather than the substrate,
# so that it follows the supply.
set xs [lsort -real $logic_x(vbp)]
rect m1 $vdd_x [expr {$logic_track(vbp) - 0.4}] [expr {[lindex $xs end] + 0.6}] [expr {$logic_track(vbp) + 0.4}]
foreach net $logic_nets {
    set y $logic_track($net)
    set xs [lsort -real $logic_x($net)]
    if {$net in {en trim0 trim1 trim2 trim3}} {
        track $y 0 [expr {[lindex $xs end] + 0.2}]
    } elseif {$net in $left_nets} {
        track $y [expr {$channel($net) - 0.2}] [expr {[lindex $xs end] + 0.2}]
        via2 $channel($net) $y
        lappend channel_y($net) $y
    } elseif {$net in $right_nets} {
        track $y [expr {[lindex $xs 0] - 0.2}] [expr {$channel($net) + 0.2}]
        via2 $channel($net) $y
        lappend channel_y($net) $y
    } else {
        track $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
    }
}

# Draw the channel lines; the ports among them run down to the bottom edge
puts "drawing the channel"
foreach net $channel_nets {
    if {$net eq "vss"} {
        vline $channel($net) [expr {$rail_y + 0.25}] [expr {$ptap_top_y - 0.25}]
        via1 $channel($net) [expr {$rail_y + 0.25}]
        via1 $channel($net) [expr {$ptap_top_y - 0.25}]
        continue
    }
    set ys [lsort -real $channel_y($net)]
    if {$net in {g0 g1 g2 g3}} {
        vline $channel($net) [lindex $ys 0] [lindex $ys end]
    } else {
        rect m2 [expr {$channel($net) - 0.18}] 0 [expr {$channel($net) + 0.18}] [expr {[lindex $ys end] + 0.21}]
    }
}

# Draw the rails: vdd up the left of the array, vss up the right edge
rect m1 $vdd_x [expr {$logic_track(vbp) - 0.4}] [expr {$vdd_x + 0.6}] $top_edge
rect m1 $vss_x $rail_y [expr {$vss_x + 0.6}] $top_edge

# Label the ports on metal, in the schematic's order, and the bit gates
puts "labelling ports"
pin vdd m1 $vdd_x [expr {$top_edge - 0.5}] [expr {$vdd_x + 0.6}] $top_edge 1
pin vss m1 $vss_x [expr {$top_edge - 0.5}] [expr {$vss_x + 0.6}] $top_edge 2
pin en m3 0 [expr {$logic_track(en) - 0.2}] 0.4 [expr {$logic_track(en) + 0.2}] 3
set index 4
foreach net {vbn vbp vbnc vbpc} {
    pin $net m2 [expr {$channel($net) - 0.18}] 0 [expr {$channel($net) + 0.18}] 0.4 $index
    incr index
}
foreach net {trim0 trim1 trim2 trim3} {
    pin $net m3 0 [expr {$logic_track($net) - 0.2}] 0.4 [expr {$logic_track($net) + 0.2}] $index
    incr index
}
foreach net {vbias vcas} {
    pin $net m2 [expr {$channel($net) - 0.18}] 0 [expr {$channel($net) + 0.18}] 0.4 $index
    incr index
}
foreach net {g0 g1 g2 g3} {
    set y [lindex [lsort -real $channel_y($net)] 0]
    box values [grid [expr {$channel($net) - 0.18}]] [grid [expr {$y - 0.21}]] [grid [expr {$channel($net) + 0.18}]] [grid [expr {$y + 0.21}]]
    label $net c m2
}

# Write the cell, then check it
finish gaibias_trim

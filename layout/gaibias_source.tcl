# gaibias_source layout

set root [pwd]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir

# Rows from the bottom are the bottoms (row 1), the bottoms in mirrored order
# (row 2) and the cascodes (row 3). Units sit 0.5 um apart in diffusion.
set gap 0.5
set row1_y 0.0
set row2_y 20.1
set row3_y 40.4
set bottom_w 18
set bottom_l 3
set copy_w 12
set cascode_w 9
set cascode_l 1.0
# gate device, as long as the cascodes
set gate_w 0.65
set track_pitch 0.8
set nb_track0 29.0

# Outline the n-well ring. The enable logic's nfets sit in a notch at the
# right, outside the well, which closes above them up to the vdd strip
# that covers the cascode row.
set left_edge -1.0
set bottom_edge -1.0
# The cascode row ends near x = 61.9; the enable logic follows it, and the
# notch and the right edge follow the logic
set logic_x 65.4
set right_edge 82.64
set notch_x 73.5
set notch_y 44.3
set notch_top 47.4
set cover_y 51.1

# Run the source outputs above the cover strip, outside the well and behind
# a vss strip. The well and every vdd shield carry the supply ripple just as
# vbiasp and vcasp do, so the outputs must face quiet vss instead.
set vss_track [expr {$cover_y + 1.01}]
set src_track0 [expr {$cover_y + 1.9}]

source [file join $root layout draw.tcl]

# Keep every metal2 shape with its net, so that the script can refuse a
# route where two nets touch or come closer than the spacing rule
set metal2 {}

proc m2 {net x1 y1 x2 y2} {
    global metal2
    rect m2 $x1 $y1 $x2 $y2
    lappend metal2 [list $net $x1 $y1 $x2 $y2]
}

# Tell whether a metal2 shape of one net keeps its spacing from every other net
proc m2_free {net x1 y1 x2 y2} {
    global metal2
    foreach shape $metal2 {
        lassign $shape other bx1 by1 bx2 by2
        if {$net eq $other} continue
        set dx [expr {max($bx1 - $x2, $x1 - $bx2)}]
        set dy [expr {max($by1 - $y2, $y1 - $by2)}]
        if {$dx < 0.14 && $dy < 0.14} {
            return 0
        }
    }
    return 1
}

proc check_metal2 {} {
    global metal2
    set count [llength $metal2]
    set clashes 0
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
    if {$clashes > 0} {
        error "$clashes metal2 clashes"
    }
    puts "metal2 checked, $count shapes"
}

# Place a via with the metal that its enclosure rules need
proc via1 {net x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    m2 $net [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {net x y} {
    m2 $net [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a vertical metal2 line between two heights
proc vline {net x y1 y2} {
    set low [expr {min($y1, $y2) - 0.21}]
    set high [expr {max($y1, $y2) + 0.21}]
    m2 $net [expr {$x - 0.18}] $low [expr {$x + 0.18}] $high
}

proc hline {net y x1 x2} {
    m2 $net [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.21}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.21}]
}

# A pfet's cell from device (layout/draw.tcl) includes 0.18 um of well
# beside its diffusion and 0.31 um below it.

# Find the x of contact column k of a pfet, counted from the left
proc column {x l k} {
    return [expr {$x + 0.325 + $k * ($l + 0.29)}]
}

proc diffusion_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# Run contact columns of a pfet down to the tie strip below it
proc to_tap {x y l columns tap_y} {
    foreach k $columns {
        set cx [column $x $l $k]
        rect m1 [expr {$cx - 0.115}] $tap_y [expr {$cx + 0.115}] [expr {$y + 0.4}]
    }
}

# Draw a one-finger pfet dummy with every terminal on the vdd strip below
proc dummy {name x y w l tap_y} {
    device pfet_01v8 $name $x $y $w $l 1
    rect m1 [expr {[column $x $l 0] - 0.115}] [expr {$y + $w + 0.21}] [expr {[column $x $l 1] + 0.115}] [expr {$y + $w + 0.745}]
    to_tap $x $y $l {0 1} $tap_y
}

cellname create gaibias_source
load gaibias_source
cellname delete "(UNNAMED)"
snap internal

# Draw the n-well over the array and the logic's pfets, leaving the notch
puts "drawing n-well and tie rings"
rect nwell [expr {$left_edge - 0.18}] [expr {$bottom_edge - 0.18}] [expr {$right_edge + 0.18}] [expr {$notch_y + 0.18}]
rect nwell [expr {$left_edge - 0.18}] [expr {$bottom_edge - 0.18}] [expr {$notch_x + 0.18}] [expr {$cover_y + 0.18}]
rect nwell [expr {$notch_x - 0.5}] $notch_top [expr {$right_edge + 0.18}] [expr {$cover_y + 0.18}]

# Draw the vdd ring around the well, the cover strip over the notch, and the
# strips under rows 2 and 3
tap n $left_edge $bottom_edge $right_edge [expr {$row1_y - 0.5}]
tap n $left_edge $bottom_edge [expr {$left_edge + 0.5}] $cover_y
tap n $left_edge [expr {$cover_y - 0.5}] $right_edge $cover_y
tap n [expr {$notch_x - 0.5}] [expr {$notch_y - 0.5}] $notch_x $cover_y
tap n [expr {$notch_x - 0.5}] [expr {$notch_y - 0.5}] $right_edge $notch_y
tap n [expr {$right_edge - 0.5}] $bottom_edge $right_edge $notch_y
tap n $left_edge [expr {$row2_y - 1.0}] $right_edge [expr {$row2_y - 0.5}]
tap n $left_edge [expr {$row3_y - 1.2}] $right_edge [expr {$row3_y - 0.7}]

# List the units along each row as name and fingers; r is the replica
set row1_order {0 1 2 3 r 4 5 6 7}
set row2_order {7 6 5 4 r 3 2 1 0}

proc fingers {name} {
    return [expr {$name eq "r" ? 1 : 2}]
}

# Place the tracks, nb0 to nb7, nrb and ncopy over row 2, src0 to src7
# above the cover strip
foreach name {0 1 2 3 4 5 6 7 r copy} t {0 1 2 3 4 5 6 7 8 9} {
    set nb_track($name) [expr {$nb_track0 + $t * $track_pitch}]
}
foreach name {0 1 2 3 4 5 6 7} t {0 1 2 3 4 5 6 7} {
    set src_track($name) [expr {$src_track0 + $t * $track_pitch}]
}

proc nb_net {name} {
    return [expr {$name eq "r" ? "nrb" : ($name eq "copy" ? "ncopy" : "nb$name")}]
}

proc src_net {name} {
    return [expr {$name eq "r" ? "vbiasp" : "src$name"}]
}

# Draw both bottom rows: dummies, bottoms and replica, triode copy
set strap_rise [expr {$bottom_w + 0.68}]
foreach row {1 2} order [list $row1_order $row2_order] {
    puts "drawing bottom row $row"
    set y [set row${row}_y]
    set tap_y [expr {$y - 0.9}]
    set x 0.0
    dummy xdb${row}l $x $y $bottom_w $bottom_l $tap_y
    set x [expr {$x + [diffusion_width $bottom_l 1] + $gap}]
    set first_x $x

    foreach name $order {
        set nf [fingers $name]
        device pfet_01v8 xb${name}_$row $x $y $bottom_w $bottom_l $nf
        to_tap $x $y $bottom_l [expr {$nf == 2 ? {0 2} : {0}}] $tap_y
        lappend drains($name) [list $row $x $y]
        set x [expr {$x + [diffusion_width $bottom_l $nf] + $gap}]
    }

    # Align the shorter copy to the row's gate strap
    set copy_x $x
    set copy_y [expr {$y + $bottom_w - $copy_w}]
    device pfet_01v8 xcopy_$row $copy_x $copy_y $copy_w $bottom_l 1
    to_tap $copy_x $copy_y $bottom_l {0} $tap_y
    lappend drains(copy) [list $row $copy_x $copy_y]
    set x [expr {$x + [diffusion_width $bottom_l 1] + $gap}]
    dummy xdb${row}r $x $y $bottom_w $bottom_l $tap_y

    # Draw the vbiasp gate strap
    set strap_y($row) [expr {$y + $strap_rise}]
    set bottom_strap_end($row) [expr {$copy_x + 3.5}]
    rect m1 [expr {$first_x + 0.45}] [expr {$strap_y($row) - 0.21}] $bottom_strap_end($row) [expr {$strap_y($row) + 0.21}]
}

# Route each bottom drain to its track over row 2. Row 1 jogs onto its left
# finger so that it passes row 2 beside row 2's own drain.
puts "routing bottom drains"
foreach name {0 1 2 3 4 5 6 7 r copy} {
    set net [nb_net $name]
    foreach entry $drains($name) {
        lassign $entry row x y
        set cx [column $x $bottom_l 1]
        if {$row == 1} {
            set vy [expr {$y + 1.3}]
            via1 $net $cx $vy
            set jx [expr {$x + 1.2}]
            hline $net $vy $jx $cx
            vline $net $jx $vy $nb_track($name)
            via2 $net $jx $nb_track($name)
            lappend nb_x($name) $jx
        } else {
            set vy [expr {$y + 2.0}]
            via1 $net $cx $vy
            vline $net $cx $vy $nb_track($name)
            via2 $net $cx $nb_track($name)
            lappend nb_x($name) $cx
        }
    }
}

# Draw the cascode row: dummies, cascodes in both orders, gate device
puts "drawing cascode row"
set y $row3_y
set tap_y [expr {$y - 1.1}]
set x 0.0
dummy xdc_l $x $y $cascode_w $cascode_l $tap_y
set x [expr {$x + [diffusion_width $cascode_l 1] + $gap}]
set first_cascode $x

foreach name [concat $row1_order $row2_order] half [concat [lrepeat 9 a] [lrepeat 9 b]] {
    set nf [fingers $name]
    device pfet_01v8_lvt xc${name}_$half $x $y $cascode_w $cascode_l $nf

    # Join the source columns under the unit and drop to the nb track
    set left [column $x $cascode_l 0]
    set last [column $x $cascode_l $nf]
    set drain [column $x $cascode_l 1]
    foreach k [expr {$nf == 2 ? {0 2} : {0}}] {
        set cx [column $x $cascode_l $k]
        rect m1 [expr {$cx - 0.115}] [expr {$y - 0.3}] [expr {$cx + 0.115}] [expr {$y + 0.4}]
    }
    rect m1 [expr {$left - 0.115}] [expr {$y - 0.3}] [expr {$last + 0.115}] [expr {$y + 0.0}]
    # Drop from the first point of the bar whose line misses the bottoms' lines
    set sy [expr {$y - 0.15}]
    set candidates [expr {$nf == 2 ? [list $drain $left $last] : [list $left]}]
    set source ""
    foreach cx $candidates {
        if {[m2_free [nb_net $name] [expr {$cx - 0.18}] [expr {$nb_track($name) - 0.21}] [expr {$cx + 0.18}] [expr {$sy + 0.21}]]} {
            set source $cx
            break
        }
    }
    if {$source eq ""} {
        error "no free line for the source of xc${name}_$half"
    }
    via1 [nb_net $name] $source $sy
    vline [nb_net $name] $source $sy $nb_track($name)
    via2 [nb_net $name] $source $nb_track($name)
    lappend nb_x($name) $source

    # Take the drain up to its output track, jumping over the vcasp strap
    # on metal3 above a vdd shield on metal2. The replica's drain goes down
    # to row 2's strap instead, so that vbiasp runs nowhere near the outputs.
    if {$name eq "r"} {
        set dy [expr {$y + 1.0}]
        via1 vbiasp $drain $dy
        vline vbiasp $drain $dy $strap_y(2)
        via1 vbiasp $drain $strap_y(2)
    } else {
        set dy [expr {$y + $cascode_w - 0.2}]
        set jump_y [expr {$cover_y + 0.35}]
        via1 [src_net $name] $drain $dy
        via2 [src_net $name] $drain $dy
        rect m3 [expr {$drain - 0.2}] $dy [expr {$drain + 0.2}] $jump_y
        via2 [src_net $name] $drain $jump_y
        vline [src_net $name] $drain $jump_y $src_track($name)
        via2 [src_net $name] $drain $src_track($name)
        lappend src_x($name) $drain
    }

    set last_cascode $x
    set last_fingers $nf
    set x [expr {$x + [diffusion_width $cascode_l $nf] + $gap}]
}
dummy xdc_r $x $y $cascode_w $cascode_l $tap_y
set cascode_end [expr {$x + [diffusion_width $cascode_l 1] + 0.18}]

# Draw the vcasp gate strap
set vcasp_y [expr {$y + $cascode_w + 0.68}]
set strap_via_x [expr {[column $last_cascode $cascode_l $last_fingers] + 0.12}]
rect m1 [expr {$first_cascode + 0.45}] [expr {$vcasp_y - 0.21}] [expr {$strap_via_x + 0.18}] [expr {$vcasp_y + 0.21}]
via1 vcasp $strap_via_x $vcasp_y

# Cover the strap with the vdd shield, tied to the cover strip
set shield_y [expr {$cover_y - 0.25}]
m2 vdd $left_edge [expr {$vcasp_y - 0.48}] [expr {$strap_via_x - 0.35}] [expr {$shield_y + 0.21}]
for {set tie_x [expr {$left_edge + 0.25}]} {$tie_x < $strap_via_x - 1.0} {set tie_x [expr {$tie_x + 8.0}]} {
    via1 vdd $tie_x $shield_y
}

# Draw the gate device beyond the right dummy, level with the cascode
# gates, and tie its drain to its gate
set gate_x [expr {$cascode_end + $gap - 0.18}]
set gate_y [expr {$y + $cascode_w - $gate_w}]
device pfet_01v8_lvt xgate $gate_x $gate_y $gate_w $cascode_l 1
set gate_middle [expr {$gate_x + 0.325 + ($cascode_l + 0.29) / 2.0}]
rect m1 $gate_middle [expr {$gate_y + $gate_w + 0.1}] [expr {[column $gate_x $cascode_l 1] + 0.115}] [expr {$gate_y + $gate_w + 0.745}]
via1 vcasp $gate_middle $vcasp_y

# Route the gate device's source to the ncopy track
set gate_source [column $gate_x $cascode_l 0]
set gy [expr {$gate_y + $gate_w}]
via1 ncopy $gate_source $gy
vline ncopy $gate_source $gy $nb_track(copy)
via2 ncopy $gate_source $nb_track(copy)
lappend nb_x(copy) $gate_source

# Join both bottom straps between the gate device and the clamps, and take
# row 2's strap to the right edge over the dummy
set vbiasp_x $logic_x
via1 vbiasp $vbiasp_x $strap_y(1)
via1 vbiasp $vbiasp_x $strap_y(2)
vline vbiasp $vbiasp_x $strap_y(1) $strap_y(2)
set vbiasp_port_x [expr {$bottom_strap_end(2) - 0.3}]
via1 vbiasp $vbiasp_port_x $strap_y(2)
hline vbiasp $strap_y(2) $vbiasp_port_x [expr {$right_edge - 0.18}]

# Draw the enable logic: the clamps and the inverters' pfets in one row in
# the well, the inverters' nfets in the notch above each pfet
puts "drawing enable logic and clamps"
set logic_y [expr {$row3_y - 0.2}]
set nfet_y [expr {$notch_y + 1.6}]
set enbuf_y [expr {$logic_y + 2.3}]
set enb_y [expr {$logic_y + 3.0}]
set en_y 47.7
set logic_tap_y [expr {$row3_y - 1.1}]
set ptap_y [expr {$notch_y + 0.6}]
tap p [expr {$notch_x + 0.7}] $ptap_y $right_edge [expr {$ptap_y + 0.5}]

# Draw one logic pfet, its gate contact level with the inverters' and its
# source on the vdd strip, and stub its drain out to the right
proc logic_pfet {name x w l} {
    global logic_y logic_tap_y
    set y [expr {$logic_y + 0.84 - $w}]
    device pfet_01v8 $name $x $y $w $l 1
    to_tap $x $y $l {0} $logic_tap_y
    set drain [column $x $l 1]
    set stub_y [expr {$y + 0.31 + $w / 2.0}]
    set line_x [expr {$drain + 1.2}]
    rect m1 [expr {$drain - 0.115}] [expr {$stub_y - 0.21}] $line_x [expr {$stub_y + 0.21}]
    return [list [expr {($x + 0.325 + [column $x $l 1]) / 2.0}] $line_x $stub_y]
}

# Draw one logic nfet, its source on the vss strip below it
proc logic_nfet {name x} {
    global nfet_y ptap_y
    device nfet_01v8 $name $x $nfet_y 0.42 0.5 1
    set source [expr {$x + 0.145}]
    rect m1 [expr {$source - 0.115}] [expr {$ptap_y + 0.1}] [expr {$source + 0.115}] [expr {$nfet_y + 0.2}]
    set drain [expr {$x + 0.935}]
    set stub_y [expr {$nfet_y + 0.34}]
    rect m1 [expr {$drain - 0.115}] [expr {$stub_y - 0.21}] [expr {$drain + 1.2}] [expr {$stub_y + 0.21}]
}

set gate_via_y [expr {$logic_y + 0.84 + 0.85}]
set nfet_gate_y [expr {$nfet_y + 0.42 + 0.62}]

# Draw the clamps, gates on the enbuf bus, drains up to vbiasp and vcasp
foreach name {xclampvbiasp xclampvcasp} x [list [expr {$logic_x + 1.1}] [expr {$logic_x + 4.1}]] net {vbiasp vcasp} {
    lassign [logic_pfet $name $x 0.42 1] gate line_x stub_y
    lappend clamp_gates $gate
    rect m1 [expr {$gate - 0.15}] [expr {$gate_via_y - 0.3}] [expr {$gate + 0.15}] [expr {$enbuf_y + 0.15}]
    via1 $net $line_x $stub_y
    if {$net eq "vbiasp"} {
        vline $net $line_x $stub_y $strap_y(2)
        via1 $net $line_x $strap_y(2)
    } else {
        vline $net $line_x $stub_y $vcasp_y
        set vcasp_x $line_x
    }
}

# Draw the inverters, the second (enb to enbuf) left of the first (en to enb)
foreach name {enbuf en} x [list [expr {$logic_x + 9.6}] [expr {$logic_x + 13.1}]] in {enb en} out {enbuf enb} {
    lassign [logic_pfet x${name}p $x 0.84 0.5] gate line_x stub_y
    logic_nfet x${name}n [expr {$x + 0.18}]
    set nfet_stub_y [expr {$nfet_y + 0.34}]

    via1 $in $gate $gate_via_y
    via1 $in $gate $nfet_gate_y
    via1 $out $line_x $stub_y
    via1 $out $line_x $nfet_stub_y
    vline $out $line_x $stub_y $nfet_stub_y
    if {$in eq "en"} {
        vline $in $gate $gate_via_y $en_y
        hline en $en_y $gate [expr {$right_edge - 0.18}]
        via1 enb $line_x $enb_y
        set enb_end $line_x
    } else {
        vline $in $gate $gate_via_y $nfet_gate_y
        via1 enb $gate $enb_y
        via1 enbuf $line_x $enbuf_y
        set enb_start $gate
        set enbuf_end $line_x
    }
}

# Draw the logic's metal1 buses
rect m1 [expr {[lindex $clamp_gates 0] - 0.15}] [expr {$enbuf_y - 0.15}] [expr {$enbuf_end + 0.18}] [expr {$enbuf_y + 0.15}]
rect m1 [expr {$enb_start - 0.18}] [expr {$enb_y - 0.15}] [expr {$enb_end + 0.18}] [expr {$enb_y + 0.15}]

# Draw the vss strip above the well and its metal3 shield
tap p $left_edge [expr {$vss_track - 0.25}] $right_edge [expr {$vss_track + 0.25}]
rect m3 $left_edge [expr {$vss_track - 0.15}] $right_edge [expr {$vss_track + 0.15}]
foreach tie_x [list [expr {$left_edge + 0.25}] [expr {$strap_via_x + 1.0}] [expr {$right_edge - 0.5}]] {
    via1 vss $tie_x $vss_track
    via2 vss $tie_x $vss_track
}

# Take vcasp to the right edge under a vdd plate on metal3, tied down to
# the cover strip
hline vcasp $vcasp_y $strap_via_x [expr {$right_edge - 0.18}]
rect m3 [expr {$strap_via_x - 0.38}] [expr {$vcasp_y - 0.33}] $right_edge [expr {$shield_y + 0.35}]
for {set tie_x [expr {$strap_via_x + 1.0}]} {$tie_x < $right_edge - 0.5} {set tie_x [expr {$tie_x + 4.0}]} {
    via1 vdd $tie_x $shield_y
    via2 vdd $tie_x $shield_y
}

# Draw every track between its end vias
puts "drawing tracks"
foreach name {0 1 2 3 4 5 6 7 r copy} {
    set xs [lsort -real $nb_x($name)]
    track $nb_track($name) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}
foreach name {0 1 2 3 4 5 6 7} {
    set xs [lsort -real $src_x($name)]
    track $src_track($name) [expr {[lindex $xs 0] - 0.2}] $right_edge
}
check_metal2

# Label the ports on metal, in the schematic's order
puts "labelling ports"
pin vdd m1 $left_edge $bottom_edge [expr {$left_edge + 0.5}] [expr {$row1_y - 0.5}] 1
pin vss m1 [expr {$right_edge - 0.5}] $ptap_y $right_edge [expr {$ptap_y + 0.5}] 2
pin en m2 [expr {$right_edge - 0.4}] [expr {$en_y - 0.21}] $right_edge [expr {$en_y + 0.21}] 3
pin vbiasp m2 [expr {$right_edge - 0.4}] [expr {$strap_y(2) - 0.21}] $right_edge [expr {$strap_y(2) + 0.21}] 4
pin vcasp m2 [expr {$right_edge - 0.4}] [expr {$vcasp_y - 0.21}] $right_edge [expr {$vcasp_y + 0.21}] 5
for {set d 0} {$d < 8} {incr d} {
    pin src$d m3 [expr {$right_edge - 0.4}] [expr {$src_track($d) - 0.2}] $right_edge [expr {$src_track($d) + 0.2}] [expr {$d + 6}]
}

# Write the cell, then check it
finish gaibias_source

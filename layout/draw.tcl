# Drawing procedures that every cell's layout script sources

# Round to the internal grid (5 nm)
proc grid {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Draw a metal3 track, 0.4 um wide, along y
proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Draw one device of the given type (nfet_01v8, pfet_01v8, ...) from the
# kit's generator, lower left corner at (x, y), without guard ring
proc device {type name x y w l nf} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p botc 0
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
}

# Place a via with the metal that its enclosure rules need. Scripts that
# keep their metal2 shapes by net for their own spacing check define their
# own via1, via2, vline and hline after sourcing this file.
proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a metal2 line along y, or along x
proc vline {x y1 y2} {
    set low [expr {min($y1, $y2) - 0.21}]
    set high [expr {max($y1, $y2) + 0.21}]
    rect m2 [expr {$x - 0.18}] $low [expr {$x + 0.18}] $high
}

proc hline {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.21}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.21}]
}

# Tie strip, n (vdd) or p (vss), with its contacts along its length
proc tap {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
        rect mcon [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
    }
}

# Draw one res_high_po segment of the kit's width class (0p35, 0p69, 2p85),
# lower left corner at (x, y), without guard ring
proc resistor {size name x y l} {
    set p [sky130::sky130_fd_pr__res_high_po_${size}_defaults]
    dict set p l $l
    dict set p guard 0
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$size $name {*}$p
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2 index} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# Write the cell, then check it. The GDS must be written before the full
# DRC runs, because after it Magic writes no RPM implant over resistors.
proc finish {cell} {
    global outdir
    select top cell
    puts "cell size [magic::i2u [box width]] um x [magic::i2u [box height]] um"
    writeall force
    gds write $cell.gds
    puts "wrote [file join $outdir $cell.gds]"
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "magic drc errors: $errors"
    quit -noprompt
}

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

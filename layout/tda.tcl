# rufous-tick detector core in Magic: the TDA output generator, its keeper bank, and the mirrored
# pair that the phase detector places. Run by `make layout` from build/layout, where it writes
# tda_generator.gds, keeper_bank.gds and tda_pair.gds (and Magic's .mag files); nothing else.
#
# The kit's devices come from its Magic generators (magic::gencell); every wire is drawn here at
# hand-chosen coordinates in microns. Both leaf cells share one frame, so that a generator and its
# keeper bank abut:
#   height 20.0 um; vss on metal1 along the bottom (y 0 to 0.8), vdd on metal1 along the top
#   (y 19.2 to 20.0), both the full width of the cell;
#   s on metal2 at y 9.0 (0.4 wide) and r on metal2 at y 11.0 (0.4 wide), reaching the edge where
#   the generator meets its bank (the generator's left edge x = 0, the bank's right edge).
# The pair mirrors one generator and its bank about the vertical axis between the two generators.

# repeatable cell names from the generators
random seed 1

# ---------------------------------------------------------------- drawing helpers

# paint one rectangle of a layer, corners in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a port label on a drawn shape of the top cell: the rectangle is painted and labelled
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# place a kit device from its generator with its lower left corner at (x, y); returns the instance
proc device {name gen x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    set b [box values]
    move [expr {$x - [lindex $b 0]}]um [expr {$y - [lindex $b 1]}]um
    select clear
    return $name
}

# ---------------------------------------------------------------- tda_generator

proc tda_generator {} {
    load tda_generator -force
    # placeholder frame: the cell is drawn below
}

# ---------------------------------------------------------------- keeper_bank

proc keeper_bank {} {
    load keeper_bank -force
    # placeholder frame: the cell is drawn below
}

# ---------------------------------------------------------------- tda_pair

proc tda_pair {} {
    load tda_pair -force
    # placeholder: the mirrored pair is placed below
}

# ---------------------------------------------------------------- write

foreach cell {keeper_bank tda_generator tda_pair} {
    $cell
    select top cell
    save $cell
    gds write $cell.gds
}
quit -noprompt

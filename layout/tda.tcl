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

# place a generated PMOS centred on x with the bottom of its box at y
proc bank_place {name x y args} {
    device $name sg13_lv_pmos 0 $y nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 {*}$args
    select cell $name
    set b [box values]
    move [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]um 0um
    select clear
}

# a via of 0.2 um centred on (x, y), painted after the metal around it
proc bank_via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc keeper_bank {} {
    load keeper_bank -force

    # segment sizes, MC1 to MC15
    set widths  {0.52 0.49 0.47 0.43 0.41 0.39 0.36 0.34 0.32 0.28 0.27 0.25 0.23 0.23 0.20}
    set lengths {0.13 0.13 0.13 0.13 0.13 0.13 0.13 0.13 0.13 0.13 0.13 0.13 0.15 0.19 0.22}

    # one column a segment, seg1 on the left
    set pitch 1.16
    set left 1.05
    set width [expr {$left + 14 * $pitch + 1.1}]

    # row heights
    set cap_bottom 9.3
    set switch_bottom 11.19
    set seg_via 8.2

    for {set n 1} {$n <= 15} {incr n} {
        set x [expr {$left + ($n - 1) * $pitch}]

        # C-PMOS between the s and r lines, so gate and drain each take one short step to their line
        bank_place mc$n $x $cap_bottom w [lindex $widths [expr {$n - 1}]] \
            l [lindex $lengths [expr {$n - 1}]] topc 0
        rect metal1 [expr {$x - 0.13}] 8.85 [expr {$x + 0.13}] [expr {$cap_bottom + 0.23}]

        # k up to the switch
        rect metal1 [expr {$x - 0.40}] [expr {$cap_bottom + 0.45}] [expr {$x - 0.19}] 12.2

        # Every drain reaches r on the same metal2 strap. A metal1 strap ran beside this k and the
        # next column's, and that coupling to r changed with the code.
        rect metal1 [expr {$x + 0.15}] [expr {$cap_bottom + 0.42}] \
            [expr {$x + 0.44}] [expr {$cap_bottom + 0.76}]
        rect metal2 [expr {$x + 0.195}] [expr {$cap_bottom + 0.40}] [expr {$x + 0.395}] 10.8

        # switch just above r to keep k short
        bank_place ms$n $x $switch_bottom w 1.5 l 0.13 botc 0
        rect metal1 [expr {$x + 0.31}] 11.6 [expr {$x + 0.47}] 19.2
        rect metal1 [expr {$x - 0.13}] 13.14 [expr {$x + 0.13}] 13.6
        rect metal2 [expr {$x - 0.15}] 13.25 [expr {$x + 0.15}] 14.05

        # seg crosses r and s on metal3, then runs down to the decoder on metal2
        rect metal3 [expr {$x - 0.1}] 8.05 [expr {$x + 0.1}] 14.0
        rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 8.35
        pin seg$n metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.8

        # vias
        bank_via via1 $x 9.0
        bank_via via1 [expr {$x + 0.295}] [expr {$cap_bottom + 0.55}]
        bank_via via1 $x 13.4
        bank_via via2 $x 13.85
        bank_via via2 $x $seg_via
    }

    # s and r lines out to the generator's edge
    rect metal2 [expr {$left - 0.15}] 8.8 $width 9.2
    rect metal2 [expr {$left + 0.145}] 10.8 $width 11.2
    pin s metal2 [expr {$width - 0.4}] 8.8 $width 9.2
    pin r metal2 [expr {$width - 0.4}] 10.8 $width 11.2

    # The well stays 0.31 um inside both side edges, so a neighbour may draw its diffusion up to
    # its own edge.
    rect nwell 0.31 9.2 [expr {$width - 0.31}] 20.0

    # rails and taps
    rect nsd 0.6 19.3 [expr {$width - 0.6}] 19.7
    rect nsc 0.67 19.42 [expr {$width - 0.67}] 19.58
    rect psd 0.3 0.2 [expr {$width - 0.3}] 0.6
    rect psc 0.37 0.32 [expr {$width - 0.37}] 0.48
    pin vss metal1 0 0 $width 0.8
    pin vdd metal1 0 19.2 $width 20.0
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

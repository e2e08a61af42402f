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

# Floor plan, in rows from the bottom: the vss rail, the NMOS row on it (sources on the rail),
# the stacked nand inputs MN1A and MN2A with MF below the channel, the channel of metal2 tracks,
# the PMOS row hanging from the vdd rail. Gate bars face the channel and drop into it on metal1;
# drains rise on metal3. The MIM caps sit on metal5 over the devices, their bottom plates at vss.

set gen(width)  15.8
set gen(pmos_y) 12.0
set gen(nmos_y) 1.0
set gen(upper_top) 8.3
set gen(drain_y) 12.87
set gen(r_riser) 5.5
set gen(r_nand) 12.05

# channel tracks (metal2)
set gen(in1) 8.6
set gen(in2) 9.15
set gen(s)   9.0
set gen(t)   10.0
set gen(r)   11.0
set gen(ro)  9.15
set gen(y)   5.0
set gen(rob) 8.6

proc gen_box {layer xc yc width height} {
    rect $layer [expr {$xc - $width / 2.0}] [expr {$yc - $height / 2.0}] \
        [expr {$xc + $width / 2.0}] [expr {$yc + $height / 2.0}]
}

# wires: horizontal at y from x1 to x2, vertical at x from y1 to y2
proc gen_h {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}
proc gen_v {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc gen_via1 {x y} {
    gen_box metal1 $x $y 0.3 0.3
    gen_box metal2 $x $y 0.3 0.3
    gen_box via1 $x $y 0.2 0.2
}
proc gen_via2 {x y} {
    gen_box metal2 $x $y 0.3 0.3
    gen_box metal3 $x $y 0.3 0.3
    gen_box via2 $x $y 0.2 0.2
}
proc gen_via3 {x y} {
    gen_box metal3 $x $y 0.3 0.5
    gen_box metal4 $x $y 0.3 0.5
    gen_box via3 $x $y 0.2 0.2
}

# TopMetal1 down to metal3, for a MIM top plate; the metal5 island keeps clear of the plates
proc gen_stack {x y} {
    gen_box metal6 $x $y 1.64 1.64
    gen_box via5 $x $y 0.62 0.62
    gen_box metal4 $x $y 0.3 0.5
    gen_box via4 $x $y 0.2 0.2
    gen_box metal3 $x $y 0.3 0.5
    gen_box via3 $x $y 0.2 0.2
}

# metal5 down to the vss rail
proc gen_rail_stack {x} {
    foreach layer {metal2 metal3 metal4} { gen_box $layer $x 0.4 0.5 0.4 }
    foreach via {via1 via2 via3 via4} { gen_box $via $x 0.4 0.2 0.2 }
}

# Place a MOS with its first source/drain strip at x0 and its lower edge at y, gate contacts
# on the channel side only, and record its strips, gates and via heights under gen(NAME,...).
# The offsets are those of the kit's generator cells.
proc gen_mos {name type w l nf x0 y} {
    global gen
    set pitch [expr {$l + 0.38}]
    set cy [expr {$y + $w / 2.0 + 0.275}]
    if {$type eq "pmos"} {
        set margin 0.46
        set contacts {topc 0 botc 1}
        set y1 [expr {$cy - $w / 2.0 + 0.165}]
        set y2 [expr {$cy + $w / 2.0 + 0.025}]
        set gy [expr {$cy - $w / 2.0 - 0.125}]
        set vy [expr {max(($y1 + $y2) / 2.0, $gy + 0.41)}]
        if {$w < 0.16} {
            # the narrow device is a dogbone with its own strip pitch
            set pitch 0.57
            set cy [expr {$y + 0.385}]
            set y1 [expr {$cy + 0.055}]
            set y2 [expr {$cy + 0.215}]
            set gy [expr {$cy - 0.235}]
            set vy [expr {$gy + 0.72}]
        }
    } else {
        set margin 0.15
        set contacts {topc 1 botc 0}
        set y1 [expr {$cy - $w / 2.0 - 0.025}]
        set y2 [expr {$cy + $w / 2.0 - 0.165}]
        set gy [expr {$cy + $w / 2.0 + 0.125}]
        set vy [expr {min(($y1 + $y2) / 2.0, $gy - 0.41)}]
    }
    device $name sg13_lv_$type [expr {$x0 - $margin}] $y w $w l $l nf $nf \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    set gen($name,strips) {}
    for {set i 0} {$i <= $nf} {incr i} { lappend gen($name,strips) [expr {$x0 + $i * $pitch}] }
    set gen($name,gates) {}
    for {set i 0} {$i < $nf} {incr i} { lappend gen($name,gates) [expr {$x0 + ($i + 0.5) * $pitch}] }
    set gen($name,y1) $y1
    set gen($name,y2) $y2
    set gen($name,gy) $gy
    set gen($name,vy) $vy
    set gen($name,type) $type
    # gate bar across the fingers
    rect metal1 [expr {[lindex $gen($name,gates) 0] - 0.13}] [expr {$gy - 0.08}] \
        [expr {[lindex $gen($name,gates) end] + 0.13}] [expr {$gy + 0.08}]
}

proc gen_strip {name i} { global gen; lindex $gen($name,strips) $i }
proc gen_gate {name i} { global gen; lindex $gen($name,gates) $i }

# source strips to the device's own rail
proc gen_sources {name indices} {
    global gen
    foreach i $indices {
        set x [gen_strip $name $i]
        if {$gen($name,type) eq "pmos"} {
            rect metal1 [expr {$x - 0.13}] [expr {$gen($name,y2) - 0.1}] [expr {$x + 0.13}] 19.6
        } else {
            rect metal1 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] [expr {$gen($name,y1) + 0.1}]
        }
    }
}

# drain strips joined by a metal2 bar at height y (default the device's via height); returns y
proc gen_drains {name indices {y ""}} {
    global gen
    if {$y eq ""} { set y $gen($name,vy) }
    set xs {}
    foreach i $indices {
        set x [gen_strip $name $i]
        lappend xs $x
        gen_via1 $x $y
    }
    if {[llength $xs] > 1} {
        gen_h metal2 $y [lindex $xs 0] [lindex $xs end]
    } else {
        gen_box metal2 [lindex $xs 0] $y 0.3 0.5
    }
    return $y
}

# a via on the gate bar at x, the metal1 widened away from the device; returns its height
proc gen_gate_via {name x} {
    global gen
    set gy $gen($name,gy)
    if {$gen($name,type) eq "pmos"} {
        set vy [expr {$gy - 0.025}]
        rect metal1 [expr {$x - 0.15}] [expr {$gy - 0.24}] [expr {$x + 0.15}] [expr {$gy + 0.08}]
    } else {
        set vy [expr {$gy + 0.025}]
        rect metal1 [expr {$x - 0.15}] [expr {$gy - 0.08}] [expr {$x + 0.15}] [expr {$gy + 0.24}]
    }
    gen_box metal2 $x $vy 0.3 0.5
    gen_box via1 $x $vy 0.2 0.2
    return $vy
}

# gate bar dropped on metal1 into the channel, onto the track at height y
proc gen_gate_drop {name x y} {
    global gen
    set gy $gen($name,gy)
    rect metal1 [expr {$x - 0.15}] [expr {min($gy, $y)}] [expr {$x + 0.15}] [expr {max($gy, $y)}]
    gen_via1 $x $y
}

proc tda_generator {} {
    global gen
    load tda_generator -force
    set width $gen(width)
    set py $gen(pmos_y)
    set ny $gen(nmos_y)
    set top $gen(upper_top)
    set dy $gen(drain_y)

    # rails, well and taps
    rect metal1 0 0 $width 0.8
    rect metal1 0 19.2 $width 20
    rect nwell 0 11.6 $width 20
    rect psd 0.3 0.25 [expr {$width - 0.3}] 0.55
    rect psc 0.37 0.32 [expr {$width - 0.37}] 0.48
    rect nsd 0.3 19.3 [expr {$width - 0.3}] 19.6
    rect nsc 0.37 19.37 [expr {$width - 0.37}] 19.53

    # keepers gated from s at the left edge, where the keeper bank abuts with its own C-PMOS on r
    gen_mos MKB pmos 4.0 0.13 1 0.70 $py
    gen_mos MKC pmos 1.4 0.13 1 1.81 $py
    # latch feedback and the output buffer in the middle, in signal order
    gen_mos MP1B pmos 1.0 0.13 2 2.92 $py
    gen_mos MP2B pmos 0.15 0.13 1 4.54 $py
    gen_mos MPO1 pmos 1.0 0.13 1 5.71 $py
    gen_mos MPO2 pmos 2.0 0.13 1 6.82 $py
    gen_mos MPO3 pmos 2.0 0.13 4 7.93 $py
    # nand inputs at the right edge, crossed (in1 on the outer PMOS and inner NMOS, in2 the other
    # way) so that the in1 and in2 wires have the same shape and length
    gen_mos MP2A pmos 1.0 0.13 4 10.57 $py
    gen_mos MP1A pmos 1.0 0.13 4 13.21 $py
    gen_mos MN1A nmos 0.35 0.3 4 9.13 [expr {$top - 0.9}]
    gen_mos MN2A nmos 0.65 0.3 4 12.53 [expr {$top - 1.2}]
    # nand stacks under their inputs, so n1 and n2 run straight down
    gen_mos MN1B nmos 0.35 0.3 4 9.13 $ny
    gen_mos MN2B nmos 0.65 0.3 4 12.53 $ny
    # follower and its load under the keepers, next to the s pin
    gen_mos MF nmos 1.0 0.13 1 1.30 [expr {$top - 1.55}]
    gen_mos ML nmos 0.3 2 1 1.29 $ny
    gen_mos MNO1 nmos 0.5 0.13 1 4.27 $ny
    gen_mos MNO2 nmos 1.0 0.13 1 5.38 $ny
    gen_mos MNO3 nmos 1.0 0.13 4 6.49 $ny

    # supplies
    gen_sources MKB 0
    gen_sources MKC 0
    gen_sources MP1B {0 2}
    gen_sources MP2B 0
    gen_sources MPO1 0
    gen_sources MPO2 0
    gen_sources MPO3 {0 2 4}
    gen_sources MP2A {0 2 4}
    gen_sources MP1A {0 2 4}
    gen_sources ML 1
    gen_sources MNO1 0
    gen_sources MNO2 0
    gen_sources MNO3 {0 2 4}
    gen_sources MN1B {0 2 4}
    gen_sources MN2B {0 2 4}

    # vdd down to the follower's drain and the load's gate on metal3
    set xv 0.45
    gen_via1 $xv 19.6
    gen_via2 $xv 19.6
    gen_box metal2 $xv 19.5 0.3 0.5
    gen_v metal3 $xv 19.6 2.3
    set y [expr {$gen(MF,y1) + 0.2}]
    gen_via1 [gen_strip MF 0] $y
    gen_h metal2 $y $xv [gen_strip MF 0]
    gen_via2 $xv $y
    set vy [gen_gate_via ML 2.5]
    gen_via2 $xv 2.3
    gen_h metal2 2.3 $xv 2.5
    gen_v metal2 2.5 2.3 $vy

    # t: keeper and feedback drains on one bar, the nand1 drains, the gates it drives
    gen_via1 [gen_strip MKB 1] $dy
    gen_drains MP1B 1 $dy
    gen_h metal2 $dy [gen_strip MKB 1] [gen_strip MP1B 1]
    set xt [gen_strip MKB 1]
    gen_via2 $xt $dy
    gen_v metal3 $xt $dy $gen(t)
    gen_via3 $xt $gen(t)
    gen_drains MP1A {1 3}
    set yt [gen_drains MN1A {1 3}]
    set xct [gen_strip MN1A 1]
    gen_via2 $xct $yt
    gen_v metal3 $xct $yt $gen(t)
    gen_via3 $xct $gen(t)
    set xt2 [gen_strip MN2B 2]
    set vy [gen_gate_via MN2B $xt2]
    gen_via2 $xt2 $vy
    gen_v metal3 $xt2 $vy $dy
    gen_via3 $xt2 $gen(t)
    gen_via2 $xt2 $dy
    set x [gen_gate MP2B 0]
    gen_gate_drop MP2B $x $gen(t)
    gen_via2 $x $gen(t)
    gen_via3 $x $gen(t)
    gen_box metal2 $x $gen(t) 0.3 0.5
    gen_gate_drop MF [gen_gate MF 0] $gen(t)
    gen_h metal2 $gen(t) [gen_strip MKB 1] [gen_gate MF 0]
    gen_via2 [gen_strip MKB 1] $gen(t)
    gen_via3 [gen_strip MKB 1] $gen(t)
    # t crosses the cell on metal4, away from the r track on metal2
    gen_h metal4 $gen(t) [gen_strip MKB 1] $xt2

    # r: nand2 drains, the base C-PMOS, the gates it drives, the pin at the left edge
    set xr [gen_strip MKC 1]
    gen_drains MKC 1 13.5
    gen_via2 $xr 13.5
    gen_v metal3 $xr 13.5 $gen(r)
    gen_via2 $xr $gen(r)
    # MP2B's drain jogs right on metal2 to clear ro's riser
    set xr [gen_strip MP2B 1]
    rect metal1 [expr {$xr - 0.13}] $gen(MP2B,y1) [expr {$xr + 0.13}] [expr {$dy + 0.15}]
    gen_drains MP2B 1 $dy
    set xr $gen(r_riser)
    gen_h metal2 $dy [gen_strip MP2B 1] $xr
    gen_via2 $xr $dy
    gen_v metal3 $xr $gen(r) 15.75
    gen_via2 $xr $gen(r)
    # nand side of r, in the gap between the nand columns and clear of t's risers
    set xr $gen(r_nand)
    set yp [gen_drains MP2A {1 3}]
    gen_h metal2 $yp [gen_strip MP2A 1] $xr
    set yn [gen_drains MN2A {1 3}]
    gen_h metal2 $yn $xr [gen_strip MN2A 3]
    rect metal1 [lindex $gen(MN1B,gates) end] [expr {$gen(MN1B,gy) - 0.08}] [expr {$xr + 0.15}] [expr {$gen(MN1B,gy) + 0.08}]
    set vy [gen_gate_via MN1B $xr]
    foreach y [list $vy $yn $gen(r) $dy] { gen_via2 $xr $y }
    gen_v metal3 $xr $vy $dy
    # MNO1's gate jogs left on metal2 so its riser keeps away from ro's
    set xg 4.0
    rect metal1 [expr {$xg - 0.15}] [expr {$gen(MNO1,gy) - 0.08}] [gen_gate MNO1 0] [expr {$gen(MNO1,gy) + 0.08}]
    set vy [gen_gate_via MNO1 $xg]
    set xr 3.3
    gen_h metal2 $vy $xr $xg
    gen_via2 $xr $vy
    gen_v metal3 $xr $vy $gen(r)
    gen_via2 $xr $gen(r)
    gen_gate_drop MP1B [gen_strip MP1B 1] $gen(r)
    gen_gate_drop MPO1 [gen_gate MPO1 0] $gen(r)
    rect metal2 0 [expr {$gen(r) - 0.2}] [expr {$gen(r_nand) + 0.15}] [expr {$gen(r) + 0.2}]
    pin r metal2 0 [expr {$gen(r) - 0.2}] 0.4 [expr {$gen(r) + 0.2}]

    # s: follower source, load drain, keeper gates, the pin at the left edge
    set xs [gen_strip MF 1]
    set y [expr {$gen(MF,y2) - 0.2}]
    gen_via1 $xs $y
    gen_via2 $xs $y
    gen_box metal2 $xs $y 0.3 0.5
    gen_v metal3 $xs $y $gen(s)
    gen_via2 $xs $gen(s)
    set xs [gen_strip ML 0]
    gen_drains ML 0
    gen_via2 $xs $gen(ML,vy)
    gen_v metal3 $xs $gen(ML,vy) $gen(s)
    gen_via2 $xs $gen(s)
    gen_gate_drop MKB [gen_gate MKB 0] $gen(s)
    gen_gate_drop MKC [gen_gate MKC 0] $gen(s)
    rect metal2 0 [expr {$gen(s) - 0.2}] [gen_gate MKC 0] [expr {$gen(s) + 0.2}]
    pin s metal2 0 [expr {$gen(s) - 0.2}] 0.4 [expr {$gen(s) + 0.2}]

    # n1 and n2: the upper device's outer strips down to a bar, the stack's inner strips up to it
    foreach {upper lower} {MN1A MN1B MN2A MN2B} {
        foreach i {0 2 4} {
            set x [gen_strip $upper $i]
            rect metal1 [expr {$x - 0.13}] 2.52 [expr {$x + 0.13}] [expr {$gen($upper,y1) + 0.1}]
        }
        gen_h metal1 2.6 [gen_strip $upper 0] [gen_strip $upper 4] 0.16
        foreach i {1 3} {
            set x [gen_strip $lower $i]
            gen_via1 $x $gen($lower,vy)
            gen_v metal2 $x $gen($lower,vy) 2.6
            gen_via1 $x 2.6
        }
    }

    # ro: first stage drains to the second stage's gates
    set xo [gen_strip MNO1 1]
    gen_drains MNO1 1
    gen_via2 $xo $gen(MNO1,vy)
    gen_v metal3 $xo $gen(MNO1,vy) $gen(ro)
    set vy [gen_gate_via MNO2 [gen_gate MNO2 0]]
    gen_h metal2 $vy $xo [gen_gate MNO2 0]
    gen_via2 $xo $vy
    gen_via2 $xo $gen(ro)
    set xo [gen_strip MPO1 1]
    gen_drains MPO1 1 $dy
    gen_via2 $xo $dy
    gen_v metal3 $xo $dy $gen(ro)
    gen_via2 $xo $gen(ro)
    gen_gate_drop MPO2 [gen_gate MPO2 0] $gen(ro)
    gen_h metal2 $gen(ro) [gen_strip MNO1 1] [gen_gate MPO2 0]

    # rob: second stage drains to the output stage's gates
    set xb [gen_strip MNO2 1]
    gen_drains MNO2 1
    gen_via2 $xb $gen(MNO2,vy)
    gen_v metal3 $xb $gen(MNO2,vy) $gen(rob)
    gen_via2 $xb $gen(rob)
    set xg [gen_gate MNO3 0]
    set vy [gen_gate_via MNO3 $xg]
    gen_v metal2 $xg $vy 3.1
    gen_h metal2 3.1 $xb $xg
    gen_via2 $xb 3.1
    set xb [gen_strip MPO2 1]
    gen_drains MPO2 1 $dy
    gen_via2 $xb $dy
    gen_v metal3 $xb $dy $gen(rob)
    gen_via2 $xb $gen(rob)
    gen_gate_drop MPO3 [gen_gate MPO3 1] $gen(rob)
    gen_h metal2 $gen(rob) [gen_strip MNO2 1] [gen_gate MPO3 1]

    # y: output drains to the pin at the right edge
    set xy [gen_strip MNO3 3]
    gen_drains MNO3 {1 3}
    gen_drains MPO3 {1 3} $dy
    gen_h metal2 $dy $xy [gen_strip MPO3 1]
    foreach y [list $gen(MNO3,vy) $gen(y) $dy] { gen_via2 $xy $y }
    gen_v metal3 $xy $gen(MNO3,vy) $dy
    gen_h metal2 $gen(y) $xy [expr {$width - 0.15}]
    pin y metal2 [expr {$width - 0.4}] [expr {$gen(y) - 0.15}] $width [expr {$gen(y) + 0.15}]

    # in1 and in2 from the right edge: each drops from a PMOS gate and rises from an NMOS gate
    set left [gen_gate MN1A 2]
    gen_gate_drop MN1A $left $gen(in1)
    gen_gate_drop MP1A [gen_gate MP1A 2] $gen(in1)
    gen_h metal2 $gen(in1) $left [expr {$width - 0.15}]
    set left [gen_gate MP2A 0]
    gen_gate_drop MP2A $left $gen(in2)
    gen_gate_drop MN2A [gen_gate MN2A 1] $gen(in2)
    gen_h metal2 $gen(in2) $left [expr {$width - 0.15}]
    pin in1 metal2 [expr {$width - 0.4}] [expr {$gen(in1) - 0.15}] $width [expr {$gen(in1) + 0.15}]
    pin in2 metal2 [expr {$width - 0.4}] [expr {$gen(in2) - 0.15}] $width [expr {$gen(in2) + 0.15}]

    # MIM caps: CR along the right edge, so the pair's two CR caps sit side by side across the
    # axis; 0.11 um in from the edge keeps the mirrored plates and top plates apart
    set edge [expr {$width - 0.11}]
    device CR cap_cmim [expr {$edge - 8.5}] 11.5 w 7.3 l 7.3
    device CT cap_cmim [expr {$edge - 4.25}] 7.0 w 3.05 l 3.05
    device CS cap_cmim 0.2 3.8 w 2.58 l 2.58
    rect metal5 [expr {$edge - 4.25}] 11.25 $edge 11.5
    rect metal5 [expr {$edge - 1.0}] 0 $edge 7.0
    rect metal5 0.2 0 1.2 3.8
    gen_rail_stack [expr {$edge - 0.5}]
    gen_rail_stack 0.7
    # top plates down onto their risers
    gen_stack $gen(r_riser) 15.75
    rect metal6 [expr {$gen(r_riser) - 0.82}] 14.9 [expr {$edge - 8.5 + 0.9}] 16.6
    gen_stack $xct 9.125
    rect metal6 [expr {$xct - 0.82}] 8.275 [expr {$edge - 4.25 + 0.9}] 9.975
    gen_stack [gen_strip MF 1] 8.2
    rect metal6 0.9 6.5 2.7 8.2

    pin vdd metal1 0 19.2 $width 20
    pin vss metal1 0 0 $width 0.8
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

    # The well reaches the generator's edge, where the generator's own well meets it, and stays
    # 0.31 um inside the outer edge.
    rect nwell 0.31 9.2 $width 20.0

    # rails and taps
    rect nsd 0.6 19.3 [expr {$width - 0.6}] 19.7
    rect nsc 0.67 19.42 [expr {$width - 0.67}] 19.58
    rect psd 0.3 0.2 [expr {$width - 0.3}] 0.6
    rect psc 0.37 0.32 [expr {$width - 0.37}] 0.48
    pin vss metal1 0 0 $width 0.8
    pin vdd metal1 0 19.2 $width 20.0
}

# ---------------------------------------------------------------- tda_pair

# place an instance of a cell with its lower left corner at (x, y), mirrored about a vertical or a
# horizontal line when asked
proc place {cell name x y {flip ""}} {
    box 0um 0um 0um 0um
    getcell $cell
    identify $name
    select cell $name
    if {$flip eq "sideways"} { sideways }
    if {$flip eq "upsidedown"} { upsidedown }
    set b [box values]
    move [expr {$x - [lindex $b 0]}]um [expr {$y - [lindex $b 1]}]um
    select clear
}

# a square via of 0.3 um centred on (x, y)
proc pair_via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# wires 0.3 um wide, along x at y or along y at x
proc pair_h {layer y x1 x2} { rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}] }
proc pair_v {layer x y1 y2} { rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}] }

proc tda_pair {} {
    global gen env
    load tda_pair -force

    # kit buffers, read as drawn
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    load tda_pair

    # The axis is x = 0. A channel of 2 half-widths holds the input wires between the generators,
    # whose inputs and outputs reach their axis-side edges.
    set half 2.4
    set bank [expr {$half + $gen(width)}]
    load keeper_bank
    select top cell
    set bank_width [lindex [box values] 2]
    load tda_pair

    # Each generator and its bank, and the mirror image of both. The 80 fF caps on r lie along the
    # axis edges, so the two sit side by side and see the same metal around them.
    place tda_generator gen_a [expr {-$bank}] 0
    place keeper_bank keep_a [expr {-$bank - $bank_width}] 0
    place tda_generator gen_b $half 0 sideways
    place keeper_bank keep_b $bank 0 sideways

    # Input buffers under the channel, upside down with their vss rails 0.4 um below the generators'
    # (closer, their taps clash), and mirrored so each output bar sits 0.85 um from the axis.
    # The buffer's drawn box reaches 0.24 um past its cell edges.
    place sg13g2_buf_8 buf_ref -6.48 -4.78 upsidedown
    place sg13g2_buf_8 buf_fb -0.24 -4.78 upsidedown
    select cell buf_fb
    sideways
    select clear
    foreach x {-6.0 5.0} { rect metal1 $x -1.0 [expr {$x + 1.0}] 0.4 }

    # Input wires. ref runs up at x = -0.85 to in1 of gen_a (near) and in2 of gen_b (far), fb the
    # mirror image. The two far runs cross the axis on metal4 at 12.0 and 12.6 um, each with one
    # jog between the two heights, so both nets have the same length on every layer and the same
    # vias, and only ref's far run crosses fb's riser.
    set trunk 0.85
    set jog 1.45
    set drop 2.0
    set low 12.0
    set high 12.6
    set tap -2.325
    foreach {net side} {ref -1 fb 1} {
        set x [expr {$side * $trunk}]
        if {$side < 0} { set first $low; set second $high } else { set first $high; set second $low }

        # output bar to the riser
        rect via1 [expr {$x - 0.11}] [expr {$tap - 0.15}] [expr {$x + 0.11}] [expr {$tap + 0.15}]
        rect metal2 [expr {$x - 0.2}] [expr {$tap - 0.2}] [expr {$x + 0.2}] [expr {$tap + 0.2}]
        pair_via via2 $x $tap
        pair_v metal3 $x $tap $first

        # near input, on its own side
        pair_via via2 $x $gen(in1)
        pair_h metal2 $gen(in1) $x [expr {$side * ($half + 0.2)}]

        # far input, across the axis
        pair_via via3 $x $first
        pair_h metal4 $first $x [expr {-$side * $jog}]
        pair_v metal4 [expr {-$side * $jog}] $first $second
        pair_h metal4 $second [expr {-$side * $jog}] [expr {-$side * $drop}]
        pair_via via3 [expr {-$side * $drop}] $second
        pair_v metal3 [expr {-$side * $drop}] $second $gen(in2)
        pair_via via2 [expr {-$side * $drop}] $gen(in2)
        pair_h metal2 $gen(in2) [expr {-$side * $drop}] [expr {-$side * ($half + 0.2)}]

        # buffer input
        box [expr {$side * 5.2 - 0.1}]um -2.39um [expr {$side * 5.2 + 0.1}]um -2.19um
        label $net c metal1
    }

    # outputs into the channel, towards the delay lines
    pin ya metal2 [expr {-$half - 0.1}] [expr {$gen(y) - 0.15}] -1.4 [expr {$gen(y) + 0.15}]
    pin yb metal2 1.4 [expr {$gen(y) - 0.15}] [expr {$half + 0.1}] [expr {$gen(y) + 0.15}]
    # rails across the channel; the buffers' vdd rail is joined at the level above
    rect metal1 [expr {-$half}] 0 $half 0.8
    rect metal1 [expr {-$half}] 19.2 $half 20.0
    pin vss metal1 [expr {-$bank - $bank_width}] 0 [expr {-$bank}] 0.8
    pin vdd metal1 [expr {-$bank - $bank_width}] 19.2 [expr {-$bank}] 20.0
    box -6.0um -4.5um -5.0um -4.3um
    label vdd c metal1

    # the banks' segment lines, joined by the decoder below
    foreach {side name} {-1 keep_a 1 keep_b} {
        for {set n 1} {$n <= 15} {incr n} {
            set x [expr {$side * ($bank + $bank_width - 1.05 - ($n - 1) * 1.16)}]
            box [expr {$x - 0.1}]um 0um [expr {$x + 0.1}]um 0.2um
            label seg$n c metal2
        }
    }
}

# ---------------------------------------------------------------- write

foreach cell {keeper_bank tda_generator tda_pair} {
    $cell
    select top cell
    save $cell
    gds write $cell.gds
}
quit -noprompt

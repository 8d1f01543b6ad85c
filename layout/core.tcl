set cells_gds $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# floorplan, in um
# From left to right: the comparator, the gate risers and switches, the MIM array. Below them the
# routing channel, and under it the standard-cell row between the first delay stage, which takes
# parity, and the other five. SENSE runs on metal4 from the switches to the comparator's input pair;
# COMP, VDD and VSS reach the comparator along their channel tracks.
set comparator_place {0 0 48 141}
set riser_x 50.0
set switch_x 61.6
set switch_y 83.66
set array_x 71.5
set array_y 43.0
set first_stage_x 57.2
set row_x 64.4
set row_y 16.0
set row_top [expr {$row_y + 2.72}]
set delay_x 167.6

# channel: metal3 tracks numbered from the bottom, with the supplies outside them; the pitch is
# wider than the minimum to keep coupling off the fold decision path (parity, gray*)
set vdd_y 19.7
set vss_y 38.6
proc track {index} {
    return [expr {20.6 + 0.9 * ($index - 1)}]
}

# Comparator: the input pair lies across SENSE with the bias devices above it and its poly loads at
# its left end below. Under the pair's middle the later stages are rows of small devices joined by
# short metal, the shift pair over them and the output devices with the hold switches to their
# right, so that COMP drops straight to its channel track. The supplies come down metal2 spines at
# the right edge.
set pair_x 7.0
set pair_y 85.19
set tails_x 6.86
set tails_y 97.35
set hyst_x 22.44
set hyst_y 104.9
set loads_x 8.0
set loads_y 9.71
set block_x 23.835
set shift_y 78.79
set stage2_y 75.34
set stage3_y 71.99
set stage4_y 69.6
set output_x 31.6
set sense_end 25.0
set vss_spine 48.8
set vdd_spine 49.4

# comparator lanes, metal3: over the pair (lane 1 at the height of SENSE), under it, and over the
# hold switches
set lanes {92.85 93.75 94.65 95.55 96.45 103.95 84.19 81.2 76.0}
proc lane {index} {
    return [lindex $::lanes [expr {$index - 1}]]
}

set comp_y [track 2]

set ports {VDD VSS COMP INTEGRATE CLEAR FOLDS2 FOLDS1 FOLDS0 integrate1 integrate2 VRAMP VBCMP}

# drawing helpers
proc box_at {x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
}

proc rect {layer x0 y0 x1 y1} {
    box_at [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc hwire {layer y x0 x1 width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc name_net {name layer x y} {
    box_at $x $y $x $y
    label $name c $layer
}

# contacts from one layer up to another at a point, with landing pads; a flat metal1 pad
# keeps clear of the source and drain pads beside a gate strip
proc stack {x y from to {metal1 tall}} {
    set layers {li m1 m2 m3 m4}
    set cuts {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set pads [dict create m1 {0.26 0.36} m2 {0.28 0.38} m3 {0.38 0.38} m4 {0.38 0.38}]
    if {$metal1 eq "flat"} {dict set pads m1 {0.36 0.26}}
    if {$to eq "m4" && $from ne "m3"} {dict set pads m3 {0.5 0.5}}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i} {
        foreach metal [lrange $layers $i [expr {$i + 1}]] {
            if {$metal ne "li"} {pad $metal $x $y {*}[dict get $pads $metal]}
        }
        lassign [lrange $cuts [expr {2 * $i}] [expr {2 * $i + 1}]] cut size
        pad $cut $x $y $size $size
    }
}

# A kit device from the generator, lower left at x y. Its pins are the centres of the source and
# drain pads (left, right), of the gate strips (low, high) and of its guard ring's sides (west,
# east), at the generator's fixed offsets. A gate strip left out (botc 0 or topc 0) brings that
# side of the ring in, and a pfet's other side moves out by 5 nm. Two fingers share the middle
# pad, with a second gate strip (high2).
proc device {name model w l x y {options {}}} {
    box_at $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 1 viagl 0 viagr 0 {*}$options
    if {![dict get [dict merge {guard 1} $options] guard]} {
        # no ring: pins from the lower left of the well box
        set middle [expr {$y + 0.5 + $w / 2.0}]
        set ::at($name.left) [list [expr {$x + 0.325}] $middle pad]
        set ::at($name.right) [list [expr {$x + $l + 0.615}] $middle pad]
        set ::at($name.low) [list [expr {$x + $l / 2.0 + 0.47}] [expr {$y + 0.18}] m1]
        set ::at($name.high) [list [expr {$x + $l / 2.0 + 0.47}] [expr {$y + $w + 0.82}] m1]
        return
    }
    lassign [margins $model $options] bottom top gate
    set strips [dict merge {botc 1 topc 1} $options]
    set fingers [dict get [dict merge {nf 1} $options] nf]
    set width [expr {$fingers * ($l + 0.29) + 1.14}]
    set height [expr {$w + $bottom + $top}]
    set middle [expr {$y + $bottom + $w / 2.0}]
    set centre [expr {$x + 0.715 + $l / 2.0}]
    if {$fingers == 2} {
        set ::at($name.middle) [list [expr {$x + 0.86 + $l}] $middle pad]
        set ::at($name.high2) [list [expr {$centre + $l + 0.29}] [expr {$y + $height - $gate}] m1]
    }
    set ::at($name.left) [list [expr {$x + 0.57}] $middle pad]
    set ::at($name.right) [list [expr {$x + $width - 0.57}] $middle pad]
    set ::at($name.low) [list $centre [expr {$y + $gate}] m1]
    set ::at($name.high) [list $centre [expr {$y + $height - $gate}] m1]
    set ::at($name.west) [list $x $middle pad]
    set ::at($name.east) [list [expr {$x + $width}] $middle pad]

    # the gate contacts of a short device are under metal1's minimum area until grown outwards
    if {$l < 0.5} {
        if {[dict get $strips botc]} {
            rect m1 [expr {$centre - 0.145}] [expr {$y + 0.3}] [expr {$centre + 0.145}] [expr {$y + 0.625}]
        }
        if {[dict get $strips topc]} {
            rect m1 [expr {$centre - 0.145}] [expr {$y + $height - 0.625}] [expr {$centre + 0.145}] [expr {$y + $height - 0.3}]
        }
    }
}

# the ring's margins below and above the channel, and the gate strips' distance from the ring
proc margins {model options} {
    set strips [dict merge {botc 1 topc 1} $options]
    set both [expr {[dict get $strips botc] && [dict get $strips topc]}]
    set pfet [string match p* $model]
    set edge [expr {$pfet ? ($both ? 0.83 : 0.835) : 0.785}]
    set bottom [expr {[dict get $strips botc] ? $edge : 0.475}]
    set top [expr {[dict get $strips topc] ? $edge : 0.475}]
    return [list $bottom $top [expr {$pfet && !$both ? 0.515 : 0.51}]]
}

# a pad to a side of its own guard ring, which must carry metal1 there
proc tie {pin side} {
    lassign $::at($pin) x y
    hwire m1 $y $x [lindex $::at($side) 0] 0.26
}

# A pad led out across a ring side without metal1, for a contact on that side: the gate contact of
# a short device is too close to its pads for two metal2 stubs side by side.
proc escape {pin side} {
    lassign $::at($pin) x y
    hwire m1 $y $x [lindex $::at($side) 0] 0.23
    set ::at($pin.out) [list [lindex $::at($side) 0] $y pad]
}

# two pads joined on metal1 at the height of the shorter one, across a gate or a ring side
proc join_pads {from to} {
    lassign $::at($from) x0 y0
    lassign $::at($to) x1 y1
    hwire m1 [expr {min($y0, $y1)}] $x0 $x1 0.23
}

# a device as a diode: a gate strip joined to one of its pads
proc diode {name side {strip high}} {
    lassign $::at($name.$side) x y
    lassign $::at($name.$strip) gate_x gate_y
    rect m1 [expr {$x - 0.115}] [expr {min($y, $gate_y) - 0.115}] [expr {$x + 0.115}] [expr {max($y, $gate_y) + 0.115}]
    rect m1 [expr {min($x, $gate_x) - 0.115}] [expr {$gate_y - 0.115}] [expr {max($x, $gate_x) + 0.115}] [expr {$gate_y + 0.115}]
}

# a metal2 path through points given as pins or as x y pairs, with a contact down at each pin
proc path {args} {
    set points {}
    foreach point $args {
        if {[info exists ::at($point)]} {
            lassign $::at($point) x y layer
            stack $x $y m1 m2 [expr {$layer eq "m1" ? "flat" : "tall"}]
            lappend points [list $x $y]
        } else {
            lappend points $point
        }
    }
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        lassign $from x0 y0
        lassign $to x1 y1
        rect m2 [expr {min($x0, $x1) - 0.14}] [expr {min($y0, $y1) - 0.14}] [expr {max($x0, $x1) + 0.14}] [expr {max($y0, $y1) + 0.14}]
    }
}

proc point {pin} {
    return [lrange $::at($pin) 0 1]
}

# standard cells: widths, and pin access points at mcon places inside each li1 pin, clear of
# the cell's own metal1 and at least 0.42 apart along the row
array set cell_width {
    inv_1 1.38 nor2_1 1.38 nor3_1 1.84 nand2_1 1.38 and2_1 2.30 xor2_1 3.22
    buf_1 1.38 clkbuf_4 2.76 dfrtp_1 9.20 tapvpwrvgnd_1 0.46
}
array set access {
    inv_1 {A {0.405 1.195 li} Y {0.965 1.87 li}}
    nor2_1 {B {0.26 1.2 li} Y {0.69 1.2 li} A {1.12 1.2 li}}
    nor3_1 {C {0.22 1.16 li} B {0.68 1.16 li} Y {1.23 1.16 li} A {1.67 1.16 li}}
    nand2_1 {B {0.22 1.2 li} Y {0.685 1.2 li} A {1.15 1.2 li}}
    and2_1 {A {0.5 1.2 li} B {1.15 1.2 li} X {2.09 1.2 li}}
    xor2_1 {B {0.55 1.2 li} A {1.2 1.175 li} X {2.95 1.9 li}}
    buf_1 {A {0.25 1.2 li} X {1.2 1.2 li}}
    clkbuf_4 {A {0.6 1.1 li} X {2.4 1.16 li}}
    dfrtp_1 {CLK {0.2 1.4 li} D {1.6 0.75 li} RESET_B {4.07 0.84 m1} Q {8.99 1.2 li}}
    tapvpwrvgnd_1 {}
}

# a pin reaches its net's track by a metal2 stub
proc stub {pin y} {
    lassign $::at($pin) x from layer
    switch $layer {
        li {stack $x $from li m2}
        m1 {stack $x $from m1 m2 flat}
        pad {stack $x $from m1 m2}
        m3 {stack $x $from m2 m3}
    }
    vwire m2 $x $from $y 0.28
    stack $x $y m2 m3
}

# a net on one track: its pins, and plain numbers for where the track must reach
proc net {name y width args} {
    set ends {}
    foreach pin $args {
        if {[string is double $pin]} {
            lappend ends $pin
        } else {
            stub $pin $y
            set x [lindex $::at($pin) 0]
            lappend ends [expr {$x - 0.19}] [expr {$x + 0.19}]
        }
    }
    set low [tcl::mathfunc::min {*}$ends]
    set high [tcl::mathfunc::max {*}$ends]
    if {$name in $::ports && ![string is double [lindex $args 0]]} {
        set low [expr {$low - 1.0}]
    }
    hwire m3 $y $low [expr {max($high, $low + 1.0)}] $width
    if {$name in $::ports} {name_net $name m3 [expr {$low + 0.3}] $y}
}

# MIM array: 2 x 4 units of C1 (A) and C2 (B) in common centroid within a ring of dummies (D),
# all on one metal3 sheet that is their bottom plate
set unit 22.21
set gap_x 3.2
set gap_y 2.0
set rows {
    {D D D D D D}
    {D A B B A D}
    {D B A A B D}
    {D D D D D D}
}

proc unit_x {column} {
    return [expr {$::array_x + $column * ($::unit + $::gap_x)}]
}

proc unit_y {row} {
    return [expr {$::array_y + $row * ($::unit + $::gap_y)}]
}

proc gap_centre {gap} {
    return [expr {[unit_x $gap] - $::gap_x / 2.0}]
}

proc kind {row column} {
    return [lindex $::rows end-$row $column]
}

# each plate unit joins the track in one gap beside it: row column gap
set taps {2 1 2  2 2 3  2 3 3  2 4 4  1 1 1  1 2 2  1 3 4  1 4 5}

# edges of a unit with a top-plate contact, -1 for left and 1 for right
proc edges {row column} {
    foreach {r c gap} $::taps {
        if {$r == $row && $c == $column} {return [expr {$gap == $column ? -1 : 1}]}
    }
    return [lrange {-1 1} [expr {$column == 0}] end-[expr {$column == 5}]]
}

# The contact is a patch of 1 x 4 um at the middle of an edge rather than the whole plate,
# because Magic's rules count metal4 over the sheet at full area capacitance through the MIM.
proc contact {row column edge} {
    set x [expr {$edge < 0 ? [unit_x $column] + 0.2 : [unit_x $column] + $::unit - 1.2}]
    set y [expr {[unit_y $row] + $::unit / 2.0}]
    return [list $x [expr {$y - 2.0}] [expr {$x + 1.0}] [expr {$y + 2.0}]]
}

proc mim_via {row column edge} {
    rect mimcc {*}[contact $row $column [dict get {left -1 right 1} $edge]]
}

proc mim_array {} {
    set right [expr {[unit_x 5] + $::unit}]
    set top [expr {[unit_y 3] + $::unit}]
    rect m3 [expr {$::array_x - 0.5}] [expr {$::array_y - 0.5}] [expr {$right + 0.5}] [expr {$top + 0.5}]
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set x [unit_x $column]
            set y [unit_y $row]
            rect mimcap $x $y [expr {$x + $::unit}] [expr {$y + $::unit}]
            foreach edge [edges $row $column] {
                lassign [contact $row $column $edge] x0 y0 x1 y1
                rect m4 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
            }
        }
    }

    # top-plate vias, one for each unit
    mim_via 2 1 right
    mim_via 2 2 right
    mim_via 2 3 left
    mim_via 2 4 left
    mim_via 1 1 left
    mim_via 1 2 left
    mim_via 1 3 right
    mim_via 1 4 right

    # dummies tie their top plates to the sheet beside their contacts
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            if {[kind $row $column] ne "D"} continue
            foreach edge [edges $row $column] {
                mim_via $row $column [expr {$edge < 0 ? "left" : "right"}]
                set x [expr {$edge < 0 ? [unit_x $column] - 0.55 : [unit_x $column] + $::unit + 0.55}]
                set inner [expr {$edge < 0 ? [unit_x $column] + 0.7 : [unit_x $column] + $::unit - 0.7}]
                set y [expr {[unit_y $row] + $::unit / 2.0}]
                rect m4 $inner [expr {$y - 0.25}] [expr {$x + $edge * 0.25}] [expr {$y + 0.25}]
                stack $x $y m3 m4
            }
        }
    }

    # plate tracks, plate1 (A) up to its bus and plate2 (B) down to its own; the sheet is
    # slotted under each track, and stays in one piece
    set bus(A) [expr {$top + 2.5}]
    set bus(B) [expr {$::array_y - 2.5}]
    foreach {row column gap} $::taps {
        set plate [kind $row $column]
        set middle [expr {[unit_y $row] + $::unit / 2.0}]
        set x [gap_centre $gap]
        set edge [expr {$gap == $column ? [unit_x $column] + 0.5 : [unit_x $column] + $::unit - 0.5}]
        rect m4 $x [expr {$middle - 1.5}] $edge [expr {$middle + 1.5}]
        set end [expr {$plate eq "A" ? $middle - 1.5 : $middle + 1.5}]
        vwire m4 $x $end $bus($plate) 0.6
        box_at [expr {$x - 0.8}] [expr {min($end, $bus($plate))}] [expr {$x + 0.8}] [expr {max($end, $bus($plate))}]
        erase m3
        set reach($plate) [expr {max($x, [info exists reach($plate)] ? $reach($plate) : 0)}]
    }

    # buses to the switches, along the array and down or up its left side to meet at the middle
    set left [expr {$::array_x - 2.5}]
    hwire m4 $bus(A) [expr {$left - 0.4}] [expr {$reach(A) + 0.3}] 0.8
    hwire m4 $bus(B) [expr {$left - 0.4}] [expr {$reach(B) + 0.3}] 0.8
    vwire m4 $left [lindex $::at(plate1) 1] [expr {$bus(A) + 0.4}] 0.8
    vwire m4 $left [expr {$bus(B) - 0.4}] [lindex $::at(plate2) 1] 0.8
    hwire m4 [lindex $::at(plate1) 1] [lindex $::at(plate1) 0] $left 0.5
    hwire m4 [lindex $::at(plate2) 1] [lindex $::at(plate2) 0] $left 0.5
    name_net plate1 m4 $left [expr {$bus(A) - 2.0}]
    name_net plate2 m4 $left [expr {$bus(B) + 2.0}]

    # sheet to the VSS track
    foreach x [list [expr {$::array_x + 0.5}] [expr {$right - 2.0}]] {
        rect m3 $x $::vss_y [expr {$x + 2.0}] $::array_y
    }
}

# switches: the sense column left of the plate rails, the integrate column right of them,
# n and p rows apart for the wells
proc switches {} {
    set xb $::switch_x
    set y0 $::switch_y
    set well {viagl 100}
    device reset2 nfet_01v8 0.42 2 [expr {$xb - 3.43}] [expr {$y0 - 0.6}]
    device sense2n nfet_01v8 0.42 2 [expr {$xb - 3.43}] [expr {$y0 + 1.99}]
    device int2n nfet_01v8 0.42 2 $xb [expr {$y0 + 1.99}]
    device sense2p pfet_01v8 0.42 1 [expr {$xb - 2.43}] [expr {$y0 + 4.68}] $well
    device int2p pfet_01v8 0.42 1 $xb [expr {$y0 + 4.68}]
    device sense1p pfet_01v8 0.42 1 [expr {$xb - 2.43}] [expr {$y0 + 6.76}] $well
    device int1p pfet_01v8 0.42 1 $xb [expr {$y0 + 6.76}]
    device sense1n nfet_01v8 0.42 2 [expr {$xb - 3.43}] [expr {$y0 + 9.54}]
    device int1n nfet_01v8 0.42 2 $xb [expr {$y0 + 9.54}]
    device reset1 nfet_01v8 0.42 2 [expr {$xb - 3.43}] [expr {$y0 + 12.13}]
    device dump nfet_01v8 0.42 4 $xb [expr {$y0 + 12.13}]

    # plate rails; the plates leave for the array on metal4 between the gate lines
    foreach sense_side {{sense1p sense1n reset1} {reset2 sense2n sense2p}} integrate_side {{int1p int1n} {int2n int2p}} {
        set ys {}
        foreach name $sense_side {
            stack {*}[point $name.right] m1 m2
            lappend ys [lindex $::at($name.right) 1]
        }
        vwire m2 [expr {$xb - 0.57}] [expr {[tcl::mathfunc::min {*}$ys] - 0.18}] [expr {[tcl::mathfunc::max {*}$ys] + 0.18}] 0.3
        foreach name $integrate_side {
            stack {*}[point $name.left] m1 m2
            hwire m2 [lindex $::at($name.left) 1] [expr {$xb - 0.7}] [expr {$xb + 0.7}] 0.36
        }
    }
    set ::at(plate1) [list [expr {$xb - 0.57}] [expr {$y0 + 9.19}]]
    set ::at(plate2) [list [expr {$xb - 0.57}] [expr {$y0 + 4.33}]]
    stack {*}$::at(plate1) m2 m4
    stack {*}$::at(plate2) m2 m4

    # SENSE on the left, over to the input pair; X on the right
    set sense_x [expr {$xb - 4.03}]
    set x_x [expr {$xb + 4.86}]
    foreach name {sense1n sense1p sense2p sense2n} {
        lassign [point $name.left] x y
        stack $x $y m1 m2
        hwire m2 $y $sense_x $x 0.28
    }
    vwire m2 $sense_x [expr {[lindex $::at(sense2n.left) 1] - 0.14}] [expr {[lindex $::at(sense1n.left) 1] + 0.14}] 0.3
    set y [lindex $::at(plate1) 1]
    stack $sense_x $y m2 m4
    hwire m4 $y $::sense_end $sense_x 0.4
    stack $::sense_end $y m3 m4
    name_net sense m4 [expr {[lindex $::comparator_place 2] + 0.3}] $y
    foreach name {int1n int1p int2p int2n} {
        lassign [point $name.right] x y
        stack $x $y m1 m2
        hwire m2 $y $x $x_x 0.28
    }
    stack {*}[point dump.right] m1 m2
    vwire m2 $x_x [expr {[lindex $::at(int2n.right) 1] - 0.14}] [lindex $::at(dump.right) 1] 0.3
    name_net X m2 $x_x [expr {$y0 + 6.76}]

    # sources on VSS reach the sheet above and below the switches
    set above [expr {$y0 + 14.8}]
    set below [expr {$y0 - 1.3}]
    foreach name {reset1.left dump.left reset2.left} end [list $above $above $below] {
        lassign [point $name] x y
        stack $x $y m1 m2
        vwire m2 $x $y $end 0.28
        stack $x $end m2 m3
    }
    hwire m3 $above [lindex $::at(reset1.left) 0] [expr {$::array_x - 0.3}] 0.4
    hwire m3 $below [lindex $::at(reset2.left) 0] [expr {$::array_x - 0.3}] 0.4

    # gate lines on metal3 from the risers; the tallest riser is on the left so that no line
    # crosses one, sense gates take the lower strip and integrate gates the upper one
    set risers {
        dump dump.high  reset1 reset1.low  integrate1 int1n.high  sense1 sense1n.low
        integrate1_n int1p.high  sense1_n sense1p.low  well {}  integrate2_n int2p.high
        sense2_n sense2p.low  integrate2 int2n.high  sense2 sense2n.low  reset2 reset2.low
    }
    set x $::riser_x
    foreach {name gate} $risers {
        if {$name eq "well"} {
            set y [expr {$y0 + 6.76}]
            hwire m1 $y $x [expr {$xb - 2.43 + 0.115}] 0.26
            set ::at(riser.$name) [list $x $y m1]
        } else {
            lassign [point $gate] gate_x y
            stack $gate_x $y m1 m3 flat
            hwire m3 $y $x $gate_x 0.3
            set ::at(riser.$name) [list $x $y m3]
        }
        set x [expr {$x + 0.6}]
    }
}

# the row: abutted cells from left to right, taps at most 14.3 um apart, names as in the schematic;
# mirrored cells have their pins the other way round
proc place_row {cells mirrored} {
    set x $::row_x
    set taps {}
    foreach {name type} $cells {
        set width $::cell_width($type)
        if {$name in $mirrored} {
            box_at [expr {$x + $width}] $::row_y [expr {$x + $width}] $::row_y
            getcell sky130_fd_sc_hd__$type h child 0 0
        } else {
            box_at $x $::row_y $x $::row_y
            getcell sky130_fd_sc_hd__$type child 0 0
        }
        if {$type eq "tapvpwrvgnd_1"} {
            lappend taps [expr {$x + 0.23}]
        } else {
            identify $name
        }
        foreach {pin spot} $::access($type) {
            lassign $spot dx dy layer
            if {$name in $mirrored} {set dx [expr {$width - $dx}]}
            set ::at($name.$pin) [list [expr {$x + $dx}] [expr {$::row_y + $dy}] $layer]
        }
        set x [expr {$x + $width}]
    }
    return $taps
}

# The decision path (clock, flops, xors, switch drivers) is kept short: the clock cells sit next
# to COMP, parity next to its drivers, and the flops are mirrored so that their outputs face the xors.
proc logic_row {} {
    set taps [place_row {
        tap tapvpwrvgnd_1
        clock and2_1 clock_buf clkbuf_4 late1 inv_1 drive_reset1_n nor3_1 drive_reset1 inv_1
        drive_sense1 nor2_1 drive_sense1_n inv_1
        tap tapvpwrvgnd_1
        drive_int1 nor3_1 drive_int1_n inv_1 drive_dump nor2_1 drive_int2 nor3_1 drive_int2_n inv_1
        tap tapvpwrvgnd_1
        drive_sense2 nor2_1 drive_sense2_n inv_1 drive_reset2_n nor3_1 drive_reset2 inv_1
        parity_inv inv_1 late1_inv inv_1
        tap tapvpwrvgnd_1
        parity xor2_1 high_pair xor2_1 carry1 and2_1 carry2 and2_1 gray0_inv inv_1 next0 inv_1
        tap tapvpwrvgnd_1
        next1 xor2_1 next2 xor2_1 folds0 buf_1 folds1 buf_1 folds2 buf_1
        tap tapvpwrvgnd_1
        gray2 dfrtp_1
        tap tapvpwrvgnd_1
        gray1 dfrtp_1
        tap tapvpwrvgnd_1
        gray0 dfrtp_1
        tap tapvpwrvgnd_1
        enable nand2_1 late2_inv inv_1 late3_inv inv_1 clear_inv inv_1 integrate_inv inv_1 run nor2_1
        tap tapvpwrvgnd_1
        mid2 inv_1 mid3 inv_1 late2 inv_1 late3 inv_1 run_late inv_1
        tap tapvpwrvgnd_1
    } {gray0 gray1 gray2}]

    # VPWR rises to the VDD track, VGND crosses the row over a tap to the VSS track; these
    # taps have no pin within 0.42 um
    foreach x [list [lindex $taps 3] [lindex $taps end-1]] {set ::at(vpwr.$x) [list $x $::row_top m1]}
    foreach x [list [lindex $taps 0] [lindex $taps end]] {set ::at(vgnd.$x) [list $x $::row_y m1]}
}

# swap delays: each stage a long-channel inverter into drain loads, pfets on top, abutted
# stages sharing their guard rings
proc delay_stage {k x} {
    set ring {viagl 100 viagr 100}
    set p_join [expr {$::row_top - 3.66}]
    set n_join [expr {$p_join - 5.66 - 0.8 - 1.99}]
    device slow${k}p pfet_01v8 2 4 $x $p_join $ring
    device load${k}p pfet_01v8 4 4 $x [expr {$p_join - 5.66}] $ring
    device slow${k}n nfet_01v8 0.42 4 $x $n_join $ring
    device load${k}n nfet_01v8 4 4 $x [expr {$n_join - 5.57}] $ring

    # rails: sources and load gates to the rings, whose metal1 sides need a patch where two devices meet
    foreach pin [list slow${k}p.left load${k}p.left slow${k}n.left load${k}n.left] {
        hwire m1 [lindex $::at($pin) 1] $x [lindex $::at($pin) 0] 0.26
    }
    foreach pin [list load${k}p.high load${k}n.high] {
        hwire m1 [lindex $::at($pin) 1] $x [expr {$x + 1.0}] 0.23
    }
    foreach side [list $x [expr {$x + 5.43}]] {
        foreach join [list $p_join $n_join] {
            vwire m1 $side [expr {$join - 0.2}] [expr {$join + 0.2}] 0.23
        }
    }

    # input to both gates, output from the four drains
    set in_x [expr {$x + 2.0}]
    set out_x [expr {$x + 4.86}]
    foreach pin [list slow${k}n.high slow${k}p.high] {
        stack $in_x [lindex $::at($pin) 1] m1 m2 flat
    }
    foreach pin [list load${k}n.right slow${k}n.right load${k}p.right slow${k}p.right] {
        stack {*}[point $pin] m1 m2
    }
    set in_top [lindex $::at(slow${k}p.high) 1]
    set out_top [lindex $::at(slow${k}p.right) 1]
    vwire m2 $in_x [expr {[lindex $::at(slow${k}n.high) 1] - 0.19}] $in_top 0.28
    vwire m2 $out_x [lindex $::at(load${k}n.right) 1] $out_top 0.28
    set ::at(stage$k.in) [list $in_x $in_top m2]
    set ::at(stage$k.out) [list $out_x $out_top m2]
}

proc delay_devices {} {
    delay_stage 1 $::first_stage_x
    for {set k 2} {$k <= 6} {incr k} {
        delay_stage $k [expr {$::delay_x + 5.43 * ($k - 2)}]
    }
    foreach name {first rest} left [list $::first_stage_x $::delay_x] right [list [expr {$::first_stage_x + 5.43}] [expr {$::delay_x + 5 * 5.43}]] {
        set ::at(delay.vdd.$name) [list $left [lindex $::at(slow1p.left) 1] m1]
        set ::at(delay.vss.$name) [list $right [lindex $::at(load1n.right) 1] m1]
        pad m1 {*}[point delay.vdd.$name] 0.26 0.36
        pad m1 {*}[point delay.vss.$name] 0.26 0.36
    }
}

# channel: each net on its track, pins joining from the row and the delay devices below or
# from the switch risers above; the decision path takes the lowest tracks, whose stubs are shortest
proc channel {} {
    set right [expr {[unit_x 5] + $::unit}]
    net VDD $::vdd_y 0.6 $::vdd_spine riser.well {*}[array names ::at vpwr.*] {*}[array names ::at delay.vdd.*] \
        {*}[array names ::at rail.vdd.*]
    net VSS $::vss_y 0.6 $::vss_spine {*}[array names ::at vgnd.*] {*}[array names ::at delay.vss.*] $right \
        {*}[array names ::at rail.vss.*]

    net parity [track 1] 0.34 stage1.in drive_sense1.A drive_int1.A parity_inv.A parity.X carry1.A carry2.A
    net carry2 [track 1] 0.34 carry2.X next2.B
    net next2 [track 1] 0.34 next2.X gray2.D
    net integrate_n [track 1] 0.34 integrate_inv.Y run.A
    net slow2 [track 1] 0.34 mid2.A stage2.out

    net COMP [track 2] 0.34 [expr {[lindex $::at(outp.right.out) 0] - 0.15}] clock.A
    net gated_clock [track 2] 0.34 clock.X clock_buf.A
    net reset1_n [track 2] 0.34 drive_reset1_n.Y drive_reset1.A
    net parity_n [track 2] 0.34 drive_int2.A drive_sense2.A parity_inv.Y
    net gray2 [track 2] 0.34 high_pair.A next2.A folds2.A gray2.Q
    net clear_n [track 2] 0.34 gray2.RESET_B gray1.RESET_B gray0.RESET_B clear_inv.Y
    net mid2 [track 2] 0.34 mid2.Y stage3.in

    net slow1 [track 3] 0.34 stage1.out late1.A
    net late1_n [track 3] 0.34 drive_sense2.B drive_reset2_n.A late1_inv.Y
    net gray1 [track 3] 0.34 high_pair.B next1.A folds1.A gray1.Q
    net slow3 [track 3] 0.34 mid3.A stage3.out

    net dump [track 4] 0.34 riser.dump drive_dump.Y
    net reset2_n [track 4] 0.34 drive_reset2_n.Y drive_reset2.A
    net gray0 [track 4] 0.34 parity.B carry1.B gray0_inv.A folds0.A gray0.Q
    net mid3 [track 4] 0.34 mid3.Y stage4.in

    net integrate1 [track 5] 0.34 riser.integrate1 drive_int1.Y drive_int1_n.A
    net high_pair [track 5] 0.34 parity.A high_pair.X next0.A
    net next1 [track 5] 0.34 next1.X gray1.D
    net slow4 [track 5] 0.34 late2.A stage4.out

    net count_clock [track 6] 0.34 clock_buf.X gray2.CLK gray1.CLK gray0.CLK
    net slow5 [track 6] 0.34 late3.A stage5.out

    net INTEGRATE [track 7] 0.34 clock.B integrate_inv.A
    net slow6 [track 7] 0.34 run_late.A stage6.out

    net CLEAR [track 8] 0.34 drive_reset1_n.C drive_reset2_n.C clear_inv.A run.B

    net late1 [track 9] 0.34 late1.Y drive_reset1_n.A drive_sense1.B late1_inv.A stage2.in

    net late2 [track 10] 0.34 drive_reset1_n.B late2_inv.A late2.Y stage5.in

    net reset1 [track 11] 0.34 riser.reset1 drive_reset1.Y
    net enable_n [track 11] 0.34 drive_int1.C drive_int2.C enable.Y

    net sense1 [track 12] 0.34 riser.sense1 drive_sense1.Y drive_sense1_n.A
    net late3 [track 12] 0.34 drive_int1.B late3_inv.A late3.Y

    net sense1_n [track 13] 0.34 riser.sense1_n drive_sense1_n.Y
    net run_late [track 13] 0.34 drive_dump.B enable.B run_late.Y

    net integrate1_n [track 14] 0.34 riser.integrate1_n drive_int1_n.Y
    net run [track 14] 0.34 drive_dump.A enable.A run.Y stage6.in

    net late3_n [track 15] 0.34 drive_int2.B late3_inv.Y

    net integrate2_n [track 16] 0.34 riser.integrate2_n drive_int2_n.Y
    net late2_n [track 16] 0.34 drive_reset2_n.B late2_inv.Y

    net integrate2 [track 17] 0.34 riser.integrate2 drive_int2.Y drive_int2_n.A
    net carry1 [track 17] 0.34 carry1.X next1.B
    net FOLDS0 [track 17] 0.34 folds0.X
    net FOLDS2 [track 17] 0.34 folds2.X

    net sense2_n [track 18] 0.34 riser.sense2_n drive_sense2_n.Y
    net gray0_n [track 18] 0.34 carry2.B gray0_inv.Y
    net next0 [track 18] 0.34 next0.Y gray0.D

    net sense2 [track 19] 0.34 riser.sense2 drive_sense2.Y drive_sense2_n.A
    net FOLDS1 [track 19] 0.34 folds1.X

    net reset2 [track 20] 0.34 riser.reset2 drive_reset2.Y
}

# Devices from x to the right, each with its source pad tied to the side of its ring named (west,
# east), or down to the ring's bottom side (left, right pad), for which its lower gate strip is
# left out. Neighbours of one height abut; a change of height leaves a gap, because the generator
# spaces the contacts of a ring side by that side's length. A metal1 rail along the bottom sides
# joins the rings, and a row of pfets gets one well.
proc row {x y devices {options {}}} {
    set start $x
    set last 0
    set tallest 0
    foreach {name model w l source} $devices {
        set more [concat $options [dict get {west {viagl 100} east {viagr 100} left {botc 0} right {botc 0} outer {botc 0} - {}} $source]]
        lassign [margins $model $more] bottom top
        set height [expr {$w + $bottom + $top}]
        set width [expr {[dict get [dict merge {nf 1} $more] nf] * ($l + 0.29) + 1.14}]
        if {$last && $height != $last} {set x [expr {$x + 0.45}]}
        device $name $model $w $l $x $y $more
        switch $source {
            west - east {tie $name.[dict get {west left east right} $source] $name.$source}
            left - right - outer {
                foreach pad [expr {$source eq "outer" ? {left right} : $source}] {
                    lassign $::at($name.$pad) px py
                    rect m1 [expr {$px - 0.115}] $y [expr {$px + 0.115}] $py
                }
            }
        }
        pad mcon [expr {$x + $width / 2.0}] $y 0.17 0.17
        set x [expr {$x + $width}]
        set last $height
        set tallest [expr {max($tallest, $height)}]
    }
    hwire m1 $y $start $x 0.23
    if {[string match p* $model]} {
        rect nwell [expr {$start - 0.265}] [expr {$y - 0.265}] [expr {$x + 0.265}] [expr {$y + $tallest + 0.265}]
    }
}

# Input pair: fingers A B B A A B B A (A on sense, B on VRAMP) without rings of their own, between
# two dummies whose rings tap the common well. Sources go up to the tail, gates up to the inputs and
# drains down to the loads, each half the mirror image of the other. The fingers' channels line up
# with the dummies'.
proc input_pair {} {
    device dummy1 pfet_01v8_lvt 5 1 $::pair_x $::pair_y {viagl 100 viagr 100}
    set x [expr {[lindex $::at(dummy1.east) 0] + 0.245}]
    foreach name {inp1 inm1 inm2 inp2 inp3 inm3 inm4 inp4} {
        device $name pfet_01v8_lvt 5 1 $x [expr {$::pair_y + 0.33}] {guard 0}
        set x [expr {$x + 1.93}]
    }

    # the fingers' well boxes are 1.94 um wide and overlap by 10 nm
    device dummy2 pfet_01v8_lvt 5 1 [expr {$x + 0.01 + 0.245}] $::pair_y {viagl 100 viagr 100}

    # contacts at the pads' ends nearest their lanes, drains down and sources up
    foreach name {inp1 inm1 inm2 inp2 inp3 inm3 inm4 inp4} drain {left left left left right right right right} {
        set source [dict get {left right right left} $drain]
        lset ::at($name.$drain) 1 [expr {$::pair_y + 1.03}]
        lset ::at($name.$source) 1 [expr {$::pair_y + 5.63}]
    }

    # dummies off, on the ring
    foreach name {dummy1 dummy2} outer {west east} {
        tie $name.left $name.west
        tie $name.right $name.east
        tie $name.low $name.$outer
    }
}

# first- and second-stage tails, sources on the ring sides that two units share
proc tails {} {
    row $::tails_x $::tails_y {
        tail1 pfet_01v8 4 2 west
        tail2 pfet_01v8 4 2 east
        tail3 pfet_01v8 4 2 west
        tail4 pfet_01v8 4 2 east
        tail5 pfet_01v8 4 2 west
        tail6 pfet_01v8 4 2 east
    }
}

# hysteresis source: three long devices in series, stacked from the output up to VDD
proc hysteresis {} {
    device hyst3 pfet_01v8 2.4 20 $::hyst_x $::hyst_y {viagr 100}
    device hyst2 pfet_01v8 2.4 20 $::hyst_x [expr {$::hyst_y + 4.06}]
    device hyst1 pfet_01v8 2.4 20 $::hyst_x [expr {$::hyst_y + 8.12}] {viagl 100}
    tie hyst1.left hyst1.west

    # series nodes and gates on metal2, clear of the gate strips
    path hyst3.left hyst2.left
    path hyst2.right hyst1.right
    path hyst3.low hyst2.low hyst1.low
}

# Poly loads: strips D A B B A D for a common centroid, each load two strips in series joined at
# the bottom, pre_a and pre_b at the tops of the outer A and the second B, with a top on VSS
# between them. The other tops and both ends of the dummies go to the ring, which is VSS.
proc loads {} {
    box_at $::loads_x $::loads_y $::loads_x $::loads_y
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 loads w 0.35 l 66.5 nx 6 guard 1
    set top [expr {$::loads_y + 71.79}]
    foreach k {0 1 2 3 4 5} {
        set strip($k) [expr {$::loads_x + 0.74 + 0.83 * $k}]
    }
    foreach k {0 2 4 5} {
        rect li [expr {$strip($k) - 0.175}] [expr {$top - 0.79}] [expr {$strip($k) + 0.175}] $top
    }
    foreach k {0 5} {
        rect li [expr {$strip($k) - 0.175}] $::loads_y [expr {$strip($k) + 0.175}] [expr {$::loads_y + 1.0}]
    }
    set bottom [expr {$::loads_y + 1.65}]
    rect li $strip(2) [expr {$bottom - 0.25}] $strip(3) [expr {$bottom + 0.25}]
    path [list $strip(1) $bottom] [list $strip(4) $bottom]
    stack $strip(1) $bottom m1 m2
    stack $strip(4) $bottom m1 m2

    set ::at(loads.a) [list $strip(1) [expr {$top - 1.65}] pad]
    set ::at(loads.b) [list $strip(3) [expr {$top - 1.65}] pad]
    set ::at(loads.ring) [list [expr {$::loads_x + 5.63}] $::stage2_y li]
}

# Second-stage inputs in a well of their own, which is tail2, two fingers each around a shared
# drain. The drains turn under the shift pair to the diode loads' gate strips, the highest point of
# those nodes.
proc shift_pair {} {
    row [expr {$::block_x - 2.72}] $::shift_y {
        shift_b pfet_01v8 1 0.5 outer
        shift_a pfet_01v8 1 0.5 outer
    } {nf 2}
    set turn [expr {$::stage2_y + 2.61}]
    path shift_b.middle [list [lindex $::at(shift_b.middle) 0] $turn] [list [lindex $::at(amp_a.high) 0] $turn] amp_a.high
    path shift_a.middle [list [lindex $::at(shift_a.middle) 0] $turn] [list [lindex $::at(amp_b.high) 0] $turn] amp_b.high

    # Each pair of gate strips is joined, and contacted where a drain of the input pair on the
    # same node comes down, since two contacts side by side would be too close.
    foreach name {shift_b shift_a} node {inm4.right inp4.right} {
        lassign $::at($name.high) x0 y
        set x [lindex $::at($node) 0]
        hwire m1 $y $x0 [expr {max($x + 0.13, [lindex $::at($name.high2) 0])}] 0.23
        set ::at($name.gate) [list $x $y m1]
    }

    # tail2 rises from the ring between two fingers of the input pair
    set ::at(rail.tail2) [list [lindex $::at(shift_a.east) 0] $::shift_y m1]
}

# A cross-coupled pair of a stage: each device's gate from the other side's node, one link under
# the gate strips at the height of the pads and the other over the row.
proc cross {near_a far_a near_b far_b over} {
    lassign $::at($near_a) x0 y0
    lassign $::at($far_b) x1 y1
    path $near_a [list $x1 $y0] $far_b
    lassign $::at($near_b) x2 y2
    lassign $::at($far_a) x3 y3
    path $near_b [list $x2 $over] [list $x3 $over] $far_a
}

# Diode loads with their boost devices, and the gain devices that they drive. The a side is on the
# left in every stage, so that the b side's latch node ends next to the output group.
proc second_stage {} {
    row [expr {$::block_x - 7.24}] $::stage2_y {
        gain_a nfet_01v8_lvt 1 0.5 left
        amp_a nfet_01v8_lvt 1 1 left
        boost_a nfet_01v8_lvt 0.6 1 right
        boost_b nfet_01v8_lvt 0.6 1 left
        amp_b nfet_01v8_lvt 1 1 right
        gain_b nfet_01v8_lvt 1 0.5 right
    }
    diode amp_a right
    diode amp_b left
    hwire m1 [lindex $::at(amp_a.high) 1] [lindex $::at(gain_a.high) 0] [lindex $::at(amp_a.high) 0] 0.23
    hwire m1 [lindex $::at(amp_b.high) 1] [lindex $::at(amp_b.high) 0] [lindex $::at(gain_b.high) 0] 0.23
    join_pads amp_a.right boost_a.left
    join_pads boost_b.right amp_b.left
    cross boost_a.left boost_a.high boost_b.right boost_b.high [expr {$::stage2_y + 2.1}]

    # rail out to the loads' ring and to VSS
    set ::at(rail.vss.stage2) [list $::vss_spine $::stage2_y m1]
    hwire m1 $::stage2_y [expr {[lindex $::at(loads.ring) 0] - 0.2}] $::vss_spine 0.23
    pad mcon {*}[point loads.ring] 0.17 0.17
}

# mid diodes with their boost devices, and the steering devices of the latch
proc third_stage {} {
    row [expr {$::block_x - 6.54}] $::stage3_y {
        steer_a pfet_01v8_lvt 0.5 0.35 right
        mid_a pfet_01v8_lvt 1 0.5 left
        midboost_a pfet_01v8_lvt 0.42 0.5 right
        midboost_b pfet_01v8_lvt 0.42 0.5 left
        mid_b pfet_01v8_lvt 1 0.5 right
        steer_b pfet_01v8_lvt 0.5 0.35 left
    }
    diode mid_a right
    diode mid_b left
    join_pads mid_a.right midboost_a.left
    join_pads midboost_b.right mid_b.left
    cross midboost_a.left midboost_a.high mid_b.left midboost_b.high [expr {$::stage3_y + 2.05}]

    # steering gates from the mid nodes, turning between the rings, and the gain drains down to them
    foreach steer {steer_a steer_b} mid {mid_a mid_b} gain {gain_a.right gain_b.left} {
        lassign $::at($steer.high) x0 y0
        lassign $::at($mid.high) x1 y1
        set drain [lindex $::at($gain) 0]
        set turn [expr {($x0 + $x1) / 2.0 + ($x1 > $x0 ? 0.235 : -0.235)}]
        hwire m1 $y0 $drain $turn 0.23
        vwire m1 $turn $y0 $y1 0.23
        hwire m1 $y1 $turn $x1 0.23
        path $gain [list $drain $y0]
        stack $drain $y0 m1 m2 flat
    }
}

# latch diodes and cross devices, the latch nodes from the steering drains
proc latch_stage {} {
    row [expr {$::block_x - 3.61}] $::stage4_y {
        diode_a nfet_01v8 0.6 0.15 left
        cross_a nfet_01v8 0.42 0.15 right
        cross_b nfet_01v8 0.42 0.15 left
        diode_b nfet_01v8 0.6 0.15 right
    }
    diode diode_a right
    diode diode_b left
    join_pads diode_a.right cross_a.left
    join_pads cross_b.right diode_b.left
    lassign $::at(cross_a.left) x y
    set ::at(cross_a.link) [list $x [expr {$::stage4_y + 0.6}] pad]
    cross cross_a.link cross_a.high diode_b.left cross_b.high [expr {$::stage4_y + 1.75}]

    foreach steer {steer_a.left steer_b.right} diode {diode_a diode_b} {
        set y [lindex $::at($diode.high) 1]
        set drain [lindex $::at($steer) 0]
        hwire m1 $y $drain [lindex $::at($diode.high) 0] 0.23
        path $steer [list $drain $y]
        stack $drain $y m1 m2 flat
    }
}

# Output group right of the stages: the mirror and pull devices over their sense devices, then the
# inverters with the hold switches that they drive, a row of pfets over the inverters' n halves.
# Drive and outb are the slowest nodes of the chain, because small devices drive them, so they are
# kept to a few microns of metal1. The pfets of that row are aligned at the top, take their gates
# from the lower strip and their sources up to a rail along the top, which leaves the gap between
# the rows free for the gate links.
proc output_stage {} {
    row $::output_x $::stage3_y {
        mirror pfet_01v8_lvt 1 0.5 outer
        pull pfet_01v8_lvt 1 0.5 outer
    } {nf 2}
    row [expr {[lindex $::at(pull.east) 0] - 3.46}] $::stage4_y {
        sense_b nfet_01v8_lvt 0.42 0.3 right
    }
    row [lindex $::at(sense_b.east) 0] $::stage4_y {
        sense_a nfet_01v8_lvt 0.42 0.3 west
    } {topc 0}

    # two fingers each, drains shared between them; the mirror's gates and drain joined over its pads
    lassign $::at(mirror.high) x0 y
    lassign $::at(mirror.middle) x1 y1
    hwire m1 $y $x0 [lindex $::at(pull.high2) 0] 0.23
    vwire m1 $x1 $y1 $y 0.23
    set gap [expr {$::stage3_y - 0.45}]
    path sense_b.left [list [lindex $::at(sense_b.left) 0] $gap] [list $x1 $gap] mirror.middle

    # inverters and hold switches, tops aligned; COMP's pair apart from the outb group
    set top [expr {$::stage3_y + 2.31}]
    set x [expr {[lindex $::at(pull.east) 0] + 0.45}]
    foreach {name model w space} {
        invp pfet_01v8_lvt 0.42 0 neut_b pfet_01v8_lvt 0.42 0 hold_b pfet_01v8_lvt 0.42 0
        outp pfet_01v8 1 0.45 hold_a pfet_01v8_lvt 0.42 0.45 neut_a pfet_01v8_lvt 0.42 0
    } {
        set l [expr {[string match *lvt $model] ? 0.35 : 0.15}]
        set x [expr {$x + $space}]
        set y [expr {$top - $w - 1.31}]
        device $name $model $w $l $x $y {topc 0}
        pad mcon [expr {$x + ($l + 1.43) / 2.0}] $top 0.17 0.17
        set x [expr {$x + $l + 1.43}]
    }
    set first [lindex $::at(invp.west) 0]
    rect nwell [expr {$first - 0.265}] [expr {$::stage3_y - 0.265}] [expr {$x + 0.265}] [expr {$top + 0.265}]
    foreach name {invp outp} {
        lassign $::at($name.left) x0 y0
        rect m1 [expr {$x0 - 0.115}] $y0 [expr {$x0 + 0.115}] $top
    }
    # the n inverter under the p one's gate, which is longer
    row [expr {$first + 0.1}] $::stage4_y {
        invn nfet_01v8_lvt 0.42 0.15 left
    }
    row [lindex $::at(outp.west) 0] $::stage4_y {
        outn nfet_01v8 0.5 0.15 left
    }
    foreach name {invp outp invn outn} {escape $name.right $name.east}
    join_pads neut_b.left neut_b.right
    join_pads neut_a.left neut_a.right

    # rails: the third stage's along the bottom up to the pull device, then up to the top one
    set edge $::output_x
    hwire m1 $::stage3_y [lindex $::at(steer_b.east) 0] [lindex $::at(pull.east) 0] 0.23
    hwire m1 $top $edge $::vdd_spine 0.23
    path [list $edge $::stage3_y] [list $edge $top]
    stack $edge $::stage3_y m1 m2 flat
    stack $edge $top m1 m2 flat
    rect nwell [lindex $::at(steer_b.east) 0] [expr {$::stage3_y - 0.265}] $::output_x [expr {$::stage3_y + 2.575}]
    hwire m1 $::stage4_y [lindex $::at(diode_b.east) 0] $::vss_spine 0.23
    set ::at(rail.vdd.stage3) [list $::vdd_spine $top m1]
    set ::at(rail.vss.stage4) [list $::vss_spine $::stage4_y m1]

    # latch nodes: latch_b along the gate strips, latch_a over the latch stage on metal3
    lassign $::at(diode_b.high) x0 y
    lassign $::at(sense_b.high) x1 y1
    hwire m1 $y $x0 $x1 0.23
    vwire m1 $x1 $y1 $y 0.23
    lassign $::at(diode_a.high) x0 y0
    lassign $::at(sense_a.low) x1 y1
    stack $x0 $y0 m1 m3 flat
    stack $x1 $y1 m1 m3 flat
    rect m3 [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y0 + 0.15}]
    rect m3 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y0 + 0.15}]

    # drive: pull and sense_a to the inverters' gates, which face each other across the gap
    lassign $::at(invp.low) gate y0
    lassign $::at(invn.high) - y1
    path pull.middle [list $gate [lindex $::at(pull.middle) 1]] invp.low
    lassign $::at(sense_a.right) x1 y2
    vwire m1 $x1 $y2 $y1 0.23
    hwire m1 $y1 $x1 $gate 0.23
    vwire m1 $gate $y1 $y0 0.23

    # outb: the p inverter's drain along the gate strips of its hold switches and down to the output
    # pair's gates, the n inverter's drain along the gate strips of the lower row
    lassign $::at(invp.right.out) x0 y0
    lassign $::at(hold_b.low) - y
    set step [expr {([lindex $::at(hold_b.east) 0] + [lindex $::at(outp.west) 0]) / 2.0}]
    lassign $::at(outp.low) gate y2
    lassign $::at(outn.high) - y3
    vwire m1 $x0 $y $y0 0.23
    hwire m1 $y $x0 $step 0.23
    vwire m1 $step $y2 $y 0.23
    hwire m1 $y2 $step $gate 0.23
    vwire m1 $gate $y3 $y2 0.23
    lassign $::at(invn.right.out) x1 y1
    vwire m1 $x1 $y1 $y3 0.23
    hwire m1 $y3 $x1 $gate 0.23

    # COMP: drains, along its hold switches' gate strips, and down to its track on metal3
    lassign $::at(outp.right.out) x0 y0
    lassign $::at(outn.right.out) - y1
    vwire m1 $x0 $y1 $y0 0.23
    hwire m1 $y $x0 [lindex $::at(neut_a.low) 0] 0.23
    stack $x0 $y0 m1 m3
    vwire m3 $x0 [expr {$::comp_y - 0.17}] [expr {$y0 + 0.15}] 0.3
}

# comparator lanes; VDD comes down its spine at the right edge to the integrator's track
proc comparator_channel {} {
    set ::at(vdd.spine) [list $::vdd_spine $::vdd_y m3]

    net sense [lane 1] 0.4 inp1.high inp2.high inp3.high inp4.high $::sense_end
    net VRAMP [lane 2] 0.4 0 inm1.high inm2.high inm3.high inm4.high
    net tail [lane 3] 0.4 inp1.right inm1.right inm2.right inp2.right inp3.left inm3.left inm4.left inp4.left \
        tail1.right tail2.left tail3.right tail4.left
    net tail2 [lane 4] 0.4 tail5.right tail6.left rail.tail2
    net VDD [lane 5] 0.6 dummy1.west tail6.east hyst3.east vdd.spine
    net VBCMP [lane 6] 0.4 0 tail1.high tail2.high tail3.high tail4.high tail5.high tail6.high hyst3.low

    net pre_a [lane 7] 0.4 inp1.left inp2.left inp3.right inp4.right loads.a shift_a.gate neut_b.left hold_a.right
    net pre_b [lane 8] 0.4 inm1.left inm2.left inm3.right inm4.right loads.b shift_b.gate hold_b.right neut_a.right
    net hyst [lane 9] 0.4 hold_b.left hold_a.left hyst3.right
}

proc comparator {} {
    input_pair
    tails
    hysteresis
    loads
    second_stage
    shift_pair
    third_stage
    latch_stage
    output_stage
    comparator_channel
}

proc core {} {
    load core -force
    switches
    logic_row
    delay_devices
    comparator
    channel
    mim_array
    gds write build/layout/core
}

drc off
gds readonly true
gds rescale false
gds read $cells_gds
if {[catch core problem]} {
    puts stderr "layout: $problem"
    exit 1
}
quit -noprompt

set cells_gds $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# floorplan, in um
# From left to right: the comparator place, the gate risers and switches, the MIM array. Below them
# the routing channel, and under it the standard-cell row between the first delay stage, which
# takes parity, and the other five. SENSE (metal4), COMP, VDD and VSS (channel tracks) end at the
# right edge of the comparator place.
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

set ports {VDD VSS COMP INTEGRATE CLEAR FOLDS2 FOLDS1 FOLDS0 integrate1 integrate2}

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
# drain pads (left, right) and of the gate strips (low, high), at the generator's fixed offsets.
proc device {name model w l x y {ring {}}} {
    box_at $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 1 viagl 0 viagr 0 {*}$ring
    set edge [expr {[string match p* $model] ? 0.83 : 0.785}]
    set width [expr {$l + 1.43}]
    set height [expr {$w + 2 * $edge}]
    set middle [expr {$y + $edge + $w / 2.0}]
    set ::at($name.left) [list [expr {$x + 0.57}] $middle m1]
    set ::at($name.right) [list [expr {$x + $width - 0.57}] $middle m1]
    set ::at($name.low) [list [expr {$x + $width / 2.0}] [expr {$y + 0.51}] m1]
    set ::at($name.high) [list [expr {$x + $width / 2.0}] [expr {$y + $height - 0.51}] m1]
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

    # SENSE on the left, to the comparator place; X on the right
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
    hwire m4 $y [lindex $::comparator_place 2] $sense_x 0.4
    name_net SENSE m4 [expr {[lindex $::comparator_place 2] + 0.3}] $y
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
    set left [lindex $::comparator_place 2]
    set right [expr {[unit_x 5] + $::unit}]
    net VDD $::vdd_y 0.6 $left riser.well {*}[array names ::at vpwr.*] {*}[array names ::at delay.vdd.*]
    net VSS $::vss_y 0.6 $left {*}[array names ::at vgnd.*] {*}[array names ::at delay.vss.*] $right

    net parity [track 1] 0.34 stage1.in drive_sense1.A drive_int1.A parity_inv.A parity.X carry1.A carry2.A
    net carry2 [track 1] 0.34 carry2.X next2.B
    net next2 [track 1] 0.34 next2.X gray2.D
    net integrate_n [track 1] 0.34 integrate_inv.Y run.A
    net slow2 [track 1] 0.34 mid2.A stage2.out

    net COMP [track 2] 0.34 $left clock.A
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

proc integrator {} {
    load integrator -force
    switches
    logic_row
    delay_devices
    channel
    mim_array
    gds write build/layout/integrator
}

drc off
gds readonly true
gds rescale false
gds read $cells_gds
if {[catch integrator problem]} {
    puts stderr "layout: $problem"
    exit 1
}
quit -noprompt

source [file join [file dirname [file normalize [info script]]] draw.tcl]
# units are microns, origin at the lower-left corner
namespace eval ::fold_logic_lib {
    namespace import ::draw::*
    # row 0 origin, its vss rail at the cell's bottom edge
    variable y_row0 0.24
    # row 1 is flipped, its vss rail at the cell's top edge
    variable y_row1 5.68
    variable height 5.92
    # first tap cell, after the early inverter
    variable x_tap 2.95
    # first logic cell of each row
    variable x_logic 3.41
    variable width 27.33
}

proc ::fold_logic_lib::um {x} {
    return [expr {int(round($x / 0.005))}]
}

proc ::fold_logic_lib::box_um {x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

# a port shape, labelled at the end in the schematic's port order
proc ::fold_logic_lib::shape {layer x0 y0 x1 y1} {
    set shape [list $layer]
    foreach v [list $x0 $y0 $x1 $y1] {
        lappend shape [expr {round($v * 1000) / 1000.0}]
    }
    return $shape
}

# li1 to met1, centred
proc ::fold_logic_lib::mcon {x y} {
    contact $x $y viali 0.085 locali 0.085 0.085 metal1 0.145 0.145
}

# met1 to met2, centred
proc ::fold_logic_lib::via1 {x y} {
    contact $x $y via1 0.13 metal1 0.16 0.16 metal2 0.13 0.16
}

# li1 to met2, stacked
proc ::fold_logic_lib::stack {x y} {
    mcon $x $y
    via1 $x $y
}

# a port's met2 column, 0.26 wide, returned as its shape
proc ::fold_logic_lib::pin_column {x y0 y1} {
    wire2 $x $y0 $y1
    return [shape metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1]
}

# vertical met2, 0.26 wide
proc ::fold_logic_lib::wire2 {x y0 y1} {
    rect metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# horizontal met1 track, 0.23 wide
proc ::fold_logic_lib::track1 {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

# row coordinates to cell coordinates
proc ::fold_logic_lib::y0 {y} {
    variable y_row0
    return [expr {$y_row0 + $y}]
}

proc ::fold_logic_lib::y1 {y} {
    variable y_row1
    return [expr {$y_row1 - $y}]
}

# a kit cell with its origin at x on row 0, or flipped on row 1
proc ::fold_logic_lib::place {cell inst x row} {
    variable y_row0
    variable y_row1
    box values 0 0 0 0
    getcell $cell
    identify $inst
    select cell $inst
    lassign [box values] x0 y0 x1 y1
    if {$row == 0} {
        move to [expr {[um $x] + $x0}] [expr {[um $y_row0] + $y0}]
    } else {
        upsidedown
        move to [expr {[um $x] + $x0}] [expr {[um $y_row1] - $y1}]
    }
}

# a run of kit fill cells from x
proc ::fold_logic_lib::fill {x row sites prefix} {
    set n 0
    foreach size {8 4 2 1} {
        while {$sites >= $size} {
            place sky130_fd_sc_hd__fill_$size ${prefix}_$n $x $row
            set x [expr {$x + 0.46 * $size}]
            set sites [expr {$sites - $size}]
            incr n
        }
    }
}

# a generated device upright, its gate centred at x y
proc ::fold_logic_lib::device {parent inst x y args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    set def [instance list celldef $inst]
    load $def
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    select area nmos,pmos
    lassign [select bbox] g0 h0 g1 h1
    select clear
    load $parent
    select cell $inst
    move to [expr {[um $x] - ($g0 + $g1) / 2 + $x0}] [expr {[um $y] - ($h0 + $h1) / 2 + $y0}]
    return $def
}

proc fold_logic_cell {name} {
    return [::fold_logic_lib::draw $name]
}

proc ::fold_logic_lib::draw {name} {
    variable height
    variable width
    variable x_tap
    variable x_logic
    set x $x_logic
    load $name -force
    # internal units while drawing, the caller's settings back at the end
    set units_was [lindex [units] 0]
    set snap_was [snap]
    units internal
    snap internal
    set ports {}
    set devices {}

    # The early inverter copies the msb's gain stage, upright with gates facing as
    # M4 and M5 are in the slice, so that it switches where the gain stage does.
    # xearly_n, as M5
    lappend devices [device $name xearly_n 1.0 1.16 \
        sky130::sky130_fd_pr__nfet_01v8 xearly_n w 1.0 l 0.15 nf 1 guard 0 topc 1 botc 0]
    # xearly_p, as M4
    lappend devices [device $name xearly_p 1.0 3.62 \
        sky130::sky130_fd_pr__pfet_01v8 xearly_p w 2.0 l 0.15 nf 1 guard 0 topc 0 botc 1]
    # gates joined across the gap
    rect poly 0.835 2.0 1.165 2.2
    rect metal1 0.855 1.82 1.145 2.415
    # amp0 enters at the left edge, straight onto the gates
    via1 1.0 2.1
    rect metal2 0 1.97 1.0 2.23
    dict set ports amp0 [shape metal2 0 1.97 1.13 2.23]
    # well joining the pfet's to the tap cells'
    rect nwell 0 2.1 $x_tap 4.375
    # no vdd rail here, it would cross the pfet
    rect metal1 0 [y0 -0.24] $x_tap [y0 0.24]
    rect metal1 0 [y1 -0.24] $x_tap [y1 0.24]
    # nmos source down to vss
    rect metal1 0.665 0.3 0.895 0.7
    # pmos source over the top to the tap cell's vdd
    rect metal1 0.665 4.5 0.895 5.01
    rect metal1 0.665 4.78 2.63 5.01
    rect metal1 2.4 [y0 2.48] 2.63 5.01
    rect metal1 2.4 [y0 2.48] $x_tap [y0 2.96]
    # drains, on to D below
    rect metal1 1.475 0.895 1.705 2.9
    rect metal1 1.105 2.67 1.705 2.9
    rect metal1 1.105 0.895 1.705 1.165

    # Row 0, latch and fold select. Each select and its inverse come from their own gate
    # in parallel, strong enough for the 90 um of wire to the fold switches.
    place sky130_fd_sc_hd__tapvpwrvgnd_1 tap_0 $x_tap 0
    place sky130_fd_sc_hd__dfxbp_1 xearly $x 0
    place sky130_fd_sc_hd__tapvpwrvgnd_1 tap_1 [expr {$x + 8.74}] 0
    # phi_f drops from xfold1 onto xrelease below it
    place sky130_fd_sc_hd__fill_1 fill_early [expr {$x + 9.2}] 0
    set f1 [expr {$x + 9.66}]
    place sky130_fd_sc_hd__and2_4 xfold1 $f1 0
    set i1 [expr {$f1 + 3.22}]
    place sky130_fd_sc_hd__nand2_2 xfold1b $i1 0
    set f2 [expr {$i1 + 2.3}]
    place sky130_fd_sc_hd__and2b_4 xfold2 $f2 0
    set i2 [expr {$f2 + 3.68}]
    place sky130_fd_sc_hd__nand2b_2 xfold2b $i2 0
    place sky130_fd_sc_hd__tapvpwrvgnd_1 tap_2 [expr {$i2 + 3.22}] 0
    fill [expr {$i2 + 3.68}] 0 3 fill_0

    # row 1, preset timing
    place sky130_fd_sc_hd__tapvpwrvgnd_1 tap_3 $x_tap 1
    set p $x
    place sky130_fd_sc_hd__and2b_4 xpreset $p 1
    set m [expr {$p + 3.68}]
    place sky130_fd_sc_hd__clkdlybuf4s50_1 xmsb_delay $m 1
    set q [expr {$m + 3.68}]
    place sky130_fd_sc_hd__and2_1 xmsb_preset $q 1
    set r [expr {$q + 2.3}]
    place sky130_fd_sc_hd__clkdlybuf4s50_1 xrelease $r 1
    place sky130_fd_sc_hd__tapvpwrvgnd_1 tap_5 [expr {$r + 3.68}] 1
    set b [expr {$r + 4.14}]
    place sky130_fd_sc_hd__buf_4 xmsb_preset_buffer $b 1
    fill [expr {$b + 2.76}] 1 16 fill_1

    # early_d into D
    rect metal1 1.105 0.895 [expr {$x + 1.655}] 1.165
    mcon [expr {$x + 1.51}] [y0 0.81]

    # phi_m, on the latch clock and the preset gate
    set xm [expr {$x + 0.265}]
    stack $xm [y0 1.45]
    via1 $xm [y1 1.8]
    track1 $xm [expr {$p + 0.905}] [y1 1.8]
    mcon [expr {$p + 0.79}] [y1 1.16]
    rect metal1 [expr {$p + 0.675}] [y1 1.16] [expr {$p + 0.905}] [y1 1.8]
    dict set ports phi_m [pin_column $xm [y0 1.29] $height]

    # msb_early, on a low track under the fold gates
    set xe [expr {$x + 8.53}]
    stack $xe [y0 0.6]
    track1 $xe [expr {$i2 + 0.745}] [y0 0.6]
    foreach xp [list [expr {$f1 + 0.79}] [expr {$i1 + 0.465}] [expr {$i2 + 0.63}]] {
        mcon $xp [y0 1.16]
        rect metal1 [expr {$xp - 0.115}] [y0 0.6] [expr {$xp + 0.115}] [y0 1.16]
    }
    mcon [expr {$f2 + 3.03}] [y0 0.795]
    wire2 $xe 0 [y0 0.76]
    dict set ports msb_early [shape metal2 [expr {$xe - 0.13}] 0 [expr {$xe + 0.13}] [y0 0.76]]

    # phi_f, on the four fold gates and the release delay
    set xf [expr {$f1 + 0.31}]
    mcon $xf [y0 1.45]
    rect metal1 [expr {$f1 + 0.165}] [y0 1.305] [expr {$f1 + 0.455}] [y0 2.06]
    via1 $xf [y0 1.9]
    track1 [expr {$f1 + 0.165}] [expr {$i2 + 2.865}] [y0 1.8]
    foreach {xp yp} [list [expr {$i1 + 1.39}] 1.2 [expr {$f2 + 0.79}] 1.16 [expr {$i2 + 2.75}] 1.175] {
        mcon $xp [y0 $yp]
        rect metal1 [expr {$xp - 0.115}] [y0 $yp] [expr {$xp + 0.115}] [y0 1.8]
    }
    stack $xf [y1 1.18]
    dict set ports phi_f [pin_column $xf [y0 1.74] $height]

    # s1, s1b, s2 and s2b, down to the cell's bottom edge
    foreach {name xs ys} [list s1 [expr {$f1 + 2.995}] 1.2 s1b [expr {$i1 + 2.075}] 1.2 \
            s2 [expr {$f2 + 2.585}] 1.2 s2b [expr {$i2 + 1.67}] 1.2] {
        stack $xs [y0 $ys]
        dict set ports $name [pin_column $xs 0 [y0 [expr {$ys + 0.16}]]]
    }

    # preset
    set xs [expr {$p + 2.585}]
    stack $xs [y1 1.2]
    dict set ports preset [pin_column $xs [y1 1.36] $height]

    # release, on a low track from the delay back to the preset gate
    track1 [expr {$p + 2.885}] [expr {$r + 3.615}] [y1 0.6]
    mcon [expr {$r + 3.47}] [y1 0.6]
    mcon [expr {$p + 3.03}] [y1 0.795]

    # phi_l
    set xs [expr {$m + 0.31}]
    stack $xs [y1 1.18]
    dict set ports phi_l [pin_column $xs [y1 1.34] $height]

    # msb_delay
    track1 [expr {$m + 3.325}] [expr {$q + 1.31}] [y1 1.2]
    mcon [expr {$m + 3.47}] [y1 1.2]
    mcon [expr {$q + 1.165}] [y1 1.2]

    # phi_r
    set xs [expr {$q + 0.31}]
    mcon [expr {$q + 0.23}] [y1 1.6]
    rect metal1 [expr {$q + 0.085}] [y1 1.455] [expr {$q + 0.47}] [y1 2.06]
    via1 $xs [y1 1.9]
    dict set ports phi_r [pin_column $xs [y1 2.06] $height]

    # msb_preset_logic over the release delay to its buffer, then msb_preset
    set xs [expr {$q + 2.09}]
    mcon $xs [y1 1.2]
    rect metal1 [expr {$xs - 0.115}] [y1 1.2] [expr {$xs + 0.115}] [y1 1.8]
    track1 [expr {$xs - 0.115}] [expr {$b + 0.395}] [y1 1.8]
    mcon [expr {$b + 0.28}] [y1 1.195]
    rect metal1 [expr {$b + 0.165}] [y1 1.195] [expr {$b + 0.395}] [y1 1.8]
    set xs [expr {$b + 1.78}]
    stack $xs [y1 1.175]
    dict set ports msb_preset [pin_column $xs [y1 1.335] $height]

    # supply straps over the end fill
    set xv [expr {$x + 23.1}]
    set xg [expr {$x + 23.6}]
    rect metal2 [expr {$xv - 0.15}] 0 [expr {$xv + 0.15}] $height
    rect metal2 [expr {$xg - 0.15}] 0 [expr {$xg + 0.15}] $height
    rect via1 [expr {$xv - 0.13}] [expr {[y0 2.72] - 0.13}] [expr {$xv + 0.13}] [expr {[y0 2.72] + 0.13}]
    foreach y [list [y0 0] [y1 0]] {
        rect via1 [expr {$xg - 0.13}] [expr {$y - 0.13}] [expr {$xg + 0.13}] [expr {$y + 0.13}]
    }
    dict set ports vdd [shape metal2 [expr {$xv - 0.15}] 0 [expr {$xv + 0.15}] $height]
    dict set ports vss [shape metal2 [expr {$xg - 0.15}] 0 [expr {$xg + 0.15}] $height]

    # ports in the schematic's order
    set order {phi_l phi_r phi_m phi_f amp0 msb_preset preset s1 s1b s2 s2b msb_early vdd vss}
    foreach port $order {
        lassign [dict get $ports $port] layer x0 y0 x1 y1
        box_um $x0 $y0 $x1 $y1
        label $port c $layer
        port make
    }

    writeall force {*}$devices $name
    snap $snap_was
    units $units_was
    set result {}
    foreach port $order {
        dict set result $port [dict get $ports $port]
    }
    dict set result width $width
    dict set result height $height
    return $result
}

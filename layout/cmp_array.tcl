set layout_dir [file dirname [file normalize [info script]]]
source $layout_dir/draw.tcl
source $layout_dir/cmp_slice.tcl
source $layout_dir/frontend.tcl
source $layout_dir/fold_logic.tcl

namespace eval top {
    namespace import ::draw::*
    variable root [file dirname $::layout_dir]
    # slice row
    variable row_y 48.5
    # the row's rails and latches, above the bottom rail
    variable upper $row_y
    variable msb_x 35.33
    # msb and its dummy stand apart from the end cells, where the preset rail changes net
    variable gap 1.5
}

proc top::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

# met3 pads of 0.5 um meet the minimum area where a via stands alone
proc top::via2 {x y} {
    contact $x $y via2 0.14 metal2 0.2 0.16 metal3 0.25 0.25
}

proc top::via3 {x y} {
    contact $x $y via3 0.16 metal3 0.25 0.25 metal4 0.2 0.2
}

# met2 column from y0 to y1 at x, 0.2 wide
proc top::column {x y0 y1 {width 0.2}} {
    rect metal2 [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1
}

# met3 track from x0 to x1 at y, 0.3 wide
proc top::track {x0 x1 y {layer metal3} {width 0.3}} {
    rect $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
}

# A cell instance with its origin at x y. Given its width, it is mirrored left to right
# within the frame from x to x + width, so that local u lands at x + width - u.
proc top::place {cell inst x y {width ""}} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $inst
    if {$width ne ""} {
        select cell $inst
        lassign [box values] x0 y0 x1 y1
        sideways
        # sideways turns about the bounding box's centre, where u lands at x0 + x1 - u
        # kept on the 0.01 um grid, where the kit's contact cuts are generated alike
        set shift [expr {2 * round((2 * round($x / 0.005) + round($width / 0.005) - $x0 - $x1) / 2.0) * 0.005}]
        if {$shift >= 0} {move e [format %.3fum $shift]} else {move w [format %.3fum [expr {-$shift}]]}
    }
    select clear
}

# a port of the array: a labelled shape on metal, numbered in the schematic's order
proc top::label_port {name layer x0 y0 x1 y1} {
    variable order
    rect $layer $x0 $y0 $x1 $y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}

# each comparator's parameters, read from the schematic so that the drawing follows it
# key=value words as a dict
proc top::pairs {words} {
    set found {}
    foreach pair $words {
        lassign [split $pair =] key value
        dict set found $key $value
    }
    return $found
}

proc top::slice_parameters {} {
    variable root
    set file [open $root/spice/cmp_array.spice]
    set text [read $file]
    close $file
    set found {}
    # defaults from the symbol's template, which the netlister also uses
    set file [open $root/xschem/cmp_slice.sym]
    regexp {template="name=\S+ ([^"]*)"} [read $file] -> template
    close $file
    set defaults [pairs $template]
    foreach {line name values} [regexp -all -inline -line {^x(msb|c\d+) (?:\S+ ){8}cmp_slice (.*)$} $text] {
        dict set found $name [dict merge $defaults [pairs $values]]
    }
    return $found
}

# Rails that cross a gap in the slice row, as the slices draw them. The well goes no
# lower than the higher of the two cells' wells, so that it leaves no notch.
proc top::bridge {x0 x1 left right} {
    variable row_y
    variable upper
    rect metal1 $x0 $row_y $x1 [expr {$row_y + 0.48}]
    rect metal1 $x0 [expr {$upper + 10.76}] $x1 [expr {$upper + 11.24}]
    rect metal1 $x0 [expr {$upper + 7.73}] $x1 [expr {$upper + 8.52}]
    rect metal3 $x0 [expr {$upper + 9.35}] $x1 [expr {$upper + 9.75}]
    set bottom [expr {max([dict get $left nwell_bottom], [dict get $right nwell_bottom])}]
    rect nwell $x0 [expr {$row_y + $bottom}] $x1 [expr {$upper + 9.695}]
}

# Cs1 or Cs2 centred on cx cy. The kit's cell has its top plate on met4 over the capm,
# cx - 11.635 to cx + 10.175, and its bottom plate's met4 strip at cx + 11.53 to
# cx + 12.01; mirrored, both turn about cx.
proc top::capacitor {name cx cy {mirrored 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22.2 l 22.2
    select cell $name
    if {$mirrored} {sideways}
    lassign [box values] x0 y0 x1 y1
    set x_low [expr {2 * round(($cx / 0.005 - ($x1 - $x0) / 2.0) / 2) * 0.005}]
    set y_low [expr {2 * round(($cy / 0.005 - ($y1 - $y0) / 2.0) / 2) * 0.005}]
    move to [format %.3fum $x_low] [format %.3fum $y_low]
    select clear
}

# the pin of a placed cell, mirrored or not, in the array's coordinates
proc top::pin_of {ports name x y {width ""}} {
    lassign [dict get $ports $name] layer x0 y0 x1 y1
    if {$width ne ""} {
        return [list $layer [expr {$x + $width - $x1}] [expr {$y + $y0}] [expr {$x + $width - $x0}] [expr {$y + $y1}]]
    }
    return [list $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc top::draw {} {
    variable row_y
    variable upper
    variable msb_x
    variable gap
    variable order
    set order {vinp vinn vcm fine phi_si phi_sib phi_sc phi_scb phi_r phi_rb phi_m phi_f phi_l}
    foreach prefix {vcal dec} {
        for {set k 0} {$k < 16} {incr k} {lappend order $prefix$k}
    }
    lappend order vdd vss

    # cells
    set parameters [slice_parameters]
    set fine [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {dict get $parameters c$k}]
    # the fine slices and end cells share one nmos top, the msb has its own
    set upper [expr {$row_y + [cmp_slice_fit_row [list [list [dict get $parameters msb]] $fine]]}]
    set y_fine [cmp_slice_nmos_top $fine]
    set cell(msb) [cmp_slice_cell slice_msb [dict get $parameters msb]]
    # the fine slices at one pitch, that of the widest
    set pitch 0
    for {set k 1} {$k < 16} {incr k} {
        set devices($k) [cmp_slice_devices slice_$k [dict get $parameters c$k] $y_fine]
        set pitch [expr {max($pitch, [dict get $devices($k) narrowest])}]
    }
    for {set k 1} {$k < 16} {incr k} {
        set cell($k) [cmp_slice_finish slice_$k $devices($k) $pitch]
    }
    # the end cells' dummies copy the middle of the row
    set cell(end) [slice_end_cell slice_end [dict get $parameters c8] $y_fine]
    set cell(sample) [sample_switch_cell sample_switch]
    set cell(fold) [fold_switch_cell fold_switch]
    set cell(reset) [reset_switch_cell reset_switch]
    set cell(logic) [fold_logic_cell fold_logic]

    load cmp_array -force
    select top cell
    box 0 0 0 0

    # One row at one pitch and orientation, so that every slice sees the same
    # neighbours and implant shadows. End cells of dummy devices stand at both ends of
    # the fine slices; the msb and its dummy close the row outside them.
    set msb_w [dict get $cell(msb) width]
    set end_w [dict get $cell(end) width]
    set x(0) $msb_x
    set x_end_left [expr {$msb_x + $msb_w + $gap}]
    set x(1) [expr {$x_end_left + $end_w}]
    for {set k 2} {$k < 16} {incr k} {set x($k) [expr {$x(1) + ($k - 1) * $pitch}]}
    set x_end_right [expr {$x(15) + $pitch}]
    set x_dummy [expr {$x_end_right + $end_w + $gap}]
    place slice_msb xmsb $x(0) $row_y
    place slice_end end_left $x_end_left $row_y
    for {set k 1} {$k < 16} {incr k} {place slice_$k xc$k $x($k) $row_y}
    place slice_end end_right $x_end_right $row_y
    place slice_msb xdummy $x_dummy $row_y
    bridge [expr {$msb_x + $msb_w}] $x_end_left $cell(msb) $cell(end)
    bridge [expr {$x_end_right + $end_w}] $x_dummy $cell(end) $cell(msb)
    set row_top [expr {$row_y + [dict get $cell(msb) height]}]
    set top_edge [expr {$row_top + 12.0}]

    # vcal and decision columns up to the top edge
    for {set k 0} {$k < 16} {incr k} {
        set c [expr {$k == 0 ? $cell(msb) : $cell($k)}]
        foreach {pin net} [list vcal vcal$k out dec$k] {
            lassign [dict get $c $pin] layer x0 y0 x1 y1
            label_port $net metal2 [expr {$x($k) + $x0}] $row_top [expr {$x($k) + $x1}] $top_edge
        }
    }

    # The dummy's trim gate shares the msb's vcal, over the row on met4 and well above the
    # clock rail: 140 um of met3 beside the rail put 3.1 fF from phi_l on vcal0, whose
    # trim mux output is 10 to 23 kohm.
    set vcal_x [expr {([lindex [dict get $cell(msb) vcal] 1] + [lindex [dict get $cell(msb) vcal] 3]) / 2}]
    set y_dummy_vcal [expr {$row_top + 6.0}]
    column [expr {$x_dummy + $vcal_x}] $row_top $y_dummy_vcal 0.14
    foreach xv [list [expr {$x(0) + $vcal_x}] [expr {$x_dummy + $vcal_x}]] {
        via2 $xv $y_dummy_vcal
        via3 $xv $y_dummy_vcal
    }
    track [expr {$x(0) + $vcal_x - 0.2}] [expr {$x_dummy + $vcal_x + 0.2}] $y_dummy_vcal metal4

    # Under the row, tracks on met3 from the row down: the bus, a1 and a2, then the
    # switches' gate lines. The bus track runs only under the fine slices, away from
    # their outputs and clocks, which lie at the top of the row.
    set axis [expr {($x_end_left + $x_end_right + $end_w) / 2}]
    foreach {name depth} {bus 1.0 a 2.0 rb 3.0 s2b_jog 3.8 s1b_jog 4.6} {
        set y_$name [expr {$row_y - $depth}]
    }
    # the switches' tops 0.8 um under the lowest jog
    set y_sw [expr {$y_s1b_jog - 0.8 - [dict get $cell(fold) height]}]
    foreach {name depth} {s1 0.75 s1b 1.55 r 2.35 s2 3.15 s2b 3.95 vcm 4.75} {
        set y_$name [expr {$y_sw - $depth}]
    }

    # fine slice inputs down to the bus
    for {set k 1} {$k < 16} {incr k} {
        set in_x($k) [expr {$x($k) + ([lindex [dict get $cell($k) in] 1] + [lindex [dict get $cell($k) in] 3]) / 2}]
        column $in_x($k) $y_bus $row_y
        via2 $in_x($k) $y_bus
    }
    track [expr {$in_x(1) - 0.2}] [expr {$in_x(15) + 0.2}] $y_bus
    # msb and dummy inputs down to a1 and a2
    set msb_in [expr {([lindex [dict get $cell(msb) in] 1] + [lindex [dict get $cell(msb) in] 3]) / 2}]
    foreach xs [list $x(0) $x_dummy] {
        column [expr {$xs + $msb_in}] $y_a $row_y
        via2 [expr {$xs + $msb_in}] $y_a
    }

    # S1 and S2 alike, mirrored about the row's centre with the bus between them, so
    # that Cs1 and Cs2 see the same switch and the same wire; the bus reset between them
    set fold_w [dict get $cell(fold) width]
    set x_reset [expr {$axis - 1.4}]
    set x_s1 [expr {$x_reset - 2.0 - $fold_w}]
    set x_s2 [expr {$x_reset + 2.8 + 2.0}]
    place fold_switch xs1 $x_s1 $y_sw
    place reset_switch xreset $x_reset $y_sw
    place fold_switch xs2 $x_s2 $y_sw $fold_w
    lassign [dict get $cell(fold) b] - - b0 - b1
    set y_pin [expr {$y_sw + ($b0 + $b1) / 2}]
    set fold_h [dict get $cell(fold) height]
    set reset_h [dict get $cell(reset) height]
    lassign [dict get $cell(fold) vdd] - - fold_vdd0 - fold_vdd1
    lassign [dict get $cell(reset) vdd] - - reset_vdd0
    # bus side of S1, reset and S2 up to the bus track
    set x_b1 [expr {$x_s1 + $fold_w + 0.5}]
    rect metal2 [expr {$x_s1 + $fold_w - 0.1}] [expr {$y_pin - 0.16}] [expr {$x_b1 + 0.1}] [expr {$y_pin + 0.16}]
    column $x_b1 [expr {$y_pin - 0.16}] $y_bus
    via2 $x_b1 $y_bus
    set x_b2 [expr {$x_reset + 2.8 + 1.0}]
    rect metal2 [expr {$x_reset + 2.7}] [expr {$y_pin - 0.16}] [expr {$x_s2 + 0.1}] [expr {$y_pin + 0.16}]
    column $x_b2 [expr {$y_pin - 0.16}] $y_bus
    via2 $x_b2 $y_bus
    # capacitor sides up to a1 and a2
    set x_a1 [expr {$x_s1 - 0.5}]
    set x_a2 [expr {$x_s2 + $fold_w + 0.5}]
    rect metal2 [expr {$x_a1 - 0.1}] [expr {$y_pin - 0.16}] [expr {$x_s1 + 0.1}] [expr {$y_pin + 0.16}]
    rect metal2 [expr {$x_s2 + $fold_w - 0.1}] [expr {$y_pin - 0.16}] [expr {$x_a2 + 0.1}] [expr {$y_pin + 0.16}]
    foreach xa [list $x_a1 $x_a2] {
        column $xa [expr {$y_pin - 0.16}] $y_a
        via2 $xa $y_a
    }
    track [expr {$x(0) + $msb_in - 0.2}] [expr {$x_a1 + 0.2}] $y_a
    track [expr {$x_a2 - 0.2}] [expr {$x_dummy + $msb_in + 0.2}] $y_a
    # vcm side of the reset down to its track
    set x_v [expr {$x_reset - 0.5}]
    rect metal2 [expr {$x_v - 0.1}] [expr {$y_pin - 0.16}] [expr {$x_reset + 0.1}] [expr {$y_pin + 0.16}]
    column $x_v $y_vcm [expr {$y_pin + 0.16}]
    via2 $x_v $y_vcm
    # gates: on down to its track below the switches; onb up, then beside the switch
    # down to its track, except the reset's, whose phi_rb comes from the left above
    set gate 2.27
    set g1 [expr {$x_s1 + $gate}]
    set gr [expr {$x_reset + $gate}]
    set g2 [expr {$x_s2 + $fold_w - $gate}]
    foreach {xg y_low} [list $g1 $y_s1 $gr $y_r $g2 $y_s2] {
        column $xg $y_low $y_sw 0.32
        via2 $xg $y_low
    }
    column $gr [expr {$y_sw + $reset_h}] $y_rb 0.32
    via2 $gr $y_rb
    set x_s1b [expr {$x_s1 - 1.0}]
    set x_s2b [expr {$x_s2 + $fold_w + 1.0}]
    foreach {xg x_down y_jog y_end} [list $g1 $x_s1b $y_s1b_jog $y_s1b $g2 $x_s2b $y_s2b_jog $y_s2b] {
        column $xg [expr {$y_sw + $fold_h}] $y_jog 0.32
        via2 $xg $y_jog
        track [expr {min($xg, $x_down) - 0.2}] [expr {max($xg, $x_down) + 0.2}] $y_jog
        via2 $x_down $y_jog
        column $x_down $y_end $y_jog
        via2 $x_down $y_end
    }
    # rails across the gaps between the three switches
    rect metal1 $x_s1 $y_sw [expr {$x_s2 + $fold_w}] [expr {$y_sw + 0.48}]
    rect metal1 [expr {$x_s1 + $fold_w}] [expr {$y_sw + $reset_vdd0}] $x_s2 [expr {$y_sw + $fold_vdd1}]

    # Fold and preset logic left of the msb, mirrored so that amp0 enters on the side
    # that faces the msb, whose amp output reaches it over the row's top.
    set logic_w [dict get $cell(logic) width]
    set x_logic [expr {$msb_x - 2.0 - $logic_w}]
    place fold_logic xlogic $x_logic $row_y $logic_w
    foreach name {phi_m phi_f phi_l phi_r preset msb_preset s1 s1b s2 s2b vdd vss amp0} {
        lassign [pin_of $cell(logic) $name $x_logic $row_y $logic_w] layer x0 y0 x1 y1
        set lx($name) [expr {($x0 + $x1) / 2}]
        set ly($name) [list $y0 $y1]
    }
    set logic_top [expr {$row_y + [dict get $cell(logic) height]}]
    set rail_preset [expr {$upper + 6.04}]
    set rail_clk [expr {$upper + 9.55}]
    set preset_m4 [expr {$upper + 7.0}]
    set msb_preset_m4 [expr {$upper + 8.0}]
    # amp0 from the top of the msb
    set amp_x [expr {$x(0) + ([lindex [dict get $cell(msb) amp] 1] + [lindex [dict get $cell(msb) amp] 3]) / 2}]
    set y_amp [expr {$row_top + 0.8}]
    set x_amp [expr {$msb_x - 1.0}]
    column $amp_x $row_top $y_amp 0.14
    via2 $amp_x $y_amp
    track [expr {$x_amp - 0.2}] [expr {$amp_x + 0.2}] $y_amp
    via2 $x_amp $y_amp
    set amp_y [expr {([lindex $ly(amp0) 0] + [lindex $ly(amp0) 1]) / 2}]
    column $x_amp [expr {$amp_y - 0.13}] $y_amp
    rect metal2 [expr {$x_logic + $logic_w - 1.0}] [expr {$amp_y - 0.13}] [expr {$x_amp + 0.1}] [expr {$amp_y + 0.13}]
    # msb's preset rail from its left end, and on met4 over the row to the dummy's
    column $lx(msb_preset) $logic_top $msb_preset_m4 0.26
    via2 $lx(msb_preset) $rail_preset
    track [expr {$lx(msb_preset) - 0.2}] [expr {$msb_x + 0.1}] $rail_preset
    via2 $lx(msb_preset) $msb_preset_m4
    via3 $lx(msb_preset) $msb_preset_m4
    set x_dummy_drop [expr {$x_dummy - 0.4}]
    track [expr {$lx(msb_preset) - 0.2}] [expr {$x_dummy_drop + 0.2}] $msb_preset_m4 metal4
    via3 $x_dummy_drop $msb_preset_m4
    rect metal3 [expr {$x_dummy_drop - 0.2}] [expr {$rail_preset - 0.2}] [expr {$x_dummy_drop + 0.2}] [expr {$msb_preset_m4 + 0.2}]
    rect metal3 [expr {$x_dummy_drop - 0.2}] [expr {$rail_preset - 0.2}] [expr {$x_dummy + 0.1}] [expr {$rail_preset + 0.2}]
    # fine slices' preset rail from the gap after the msb, on met4 over the msb
    set x_preset_drop [expr {$x_end_left - 0.34}]
    column $lx(preset) $logic_top $preset_m4 0.26
    via2 $lx(preset) $preset_m4
    via3 $lx(preset) $preset_m4
    track [expr {$lx(preset) - 0.2}] [expr {$x_preset_drop + 0.2}] $preset_m4 metal4
    via3 $x_preset_drop $preset_m4
    rect metal3 [expr {$x_preset_drop - 0.2}] [expr {$rail_preset - 0.2}] [expr {$x_preset_drop + 0.2}] [expr {$preset_m4 + 0.2}]
    rect metal3 [expr {$x_preset_drop - 0.2}] [expr {$rail_preset - 0.2}] [expr {$x_end_left + 0.1}] [expr {$rail_preset + 0.2}]
    # the row's clock rail from the msb's left end
    via2 $lx(phi_l) $rail_clk
    track [expr {$lx(phi_l) - 0.2}] [expr {$msb_x + 0.1}] $rail_clk

    # gate lines from the logic down to their tracks under the switches
    foreach {name y_end x_end} [list s1 $y_s1 $g1 s1b $y_s1b $x_s1b s2 $y_s2 $g2 s2b $y_s2b $x_s2b] {
        column $lx($name) $y_end [lindex $ly($name) 1] 0.26
        via2 $lx($name) $y_end
        track [expr {$lx($name) - 0.2}] [expr {$x_end + 0.2}] $y_end
    }
    # The reset's two phases come from the left edge, phi_r shared with the logic.
    set x_r [expr {$x_logic - 1.5}]
    set x_rb [expr {$x_logic - 2.5}]
    track [expr {$x_r - 0.2}] [expr {$gr + 0.2}] $y_r
    via2 $x_r $y_r
    track [expr {$x_rb - 0.2}] [expr {$gr + 0.2}] $y_rb
    via2 $x_rb $y_rb
    set y_phi_r [expr {$logic_top + 4.5}]
    via2 $lx(phi_r) $y_phi_r
    track [expr {$x_r - 0.2}] [expr {$lx(phi_r) + 0.2}] $y_phi_r
    via2 $x_r $y_phi_r
    label_port phi_r metal2 [expr {$x_r - 0.1}] $y_r [expr {$x_r + 0.1}] $top_edge
    label_port phi_rb metal2 [expr {$x_rb - 0.1}] $y_rb [expr {$x_rb + 0.1}] $top_edge
    foreach name {phi_m phi_f phi_l} {
        label_port $name metal2 [expr {$lx($name) - 0.13}] [lindex $ly($name) 0] [expr {$lx($name) + 0.13}] $top_edge
    }
    column $lx(phi_r) [lindex $ly(phi_r) 0] [expr {$y_phi_r + 0.2}] 0.26

    # Sampling: Cs1 and Cs2 alike, mirrored about the row's centre, with their bottom
    # plates' straps facing each other; each pair of sampling switches outside its
    # capacitor, the second pair mirrored.
    set cap_dx 20.0
    set cap_y 16.8
    set cx1 [expr {$axis - $cap_dx}]
    set cx2 [expr {$axis + $cap_dx}]
    capacitor xcs1 $cx1 $cap_y
    capacitor xcs2 $cx2 $cap_y 1
    set sample_w [dict get $cell(sample) width]
    set x_sample1 [expr {$cx1 - 12.03 - 3.0 - $sample_w}]
    set x_sample2 [expr {2 * $axis - $x_sample1 - $sample_w}]
    set y_low_switch 7.0
    set y_high_switch 18.5
    place sample_switch xsample_inp $x_sample1 $y_low_switch
    place sample_switch xsample_ref $x_sample1 $y_high_switch
    place sample_switch xsample_inn $x_sample2 $y_low_switch $sample_w
    place sample_switch xsample_vcm $x_sample2 $y_high_switch $sample_w
    # top plates up to a1 and a2
    foreach {cx x_track} [list $cx1 $x_a1 $cx2 $x_a2] {
        rect metal4 [expr {$cx - 0.5}] [expr {$cap_y + 10.0}] [expr {$cx + 0.5}] [expr {$y_a + 0.2}]
        via3 $cx $y_a
    }
    # switch outputs onto the top plates
    set plate_left [expr {$cx1 - 11.635}]
    set plate_right [expr {$cx2 + 11.635}]
    foreach y_switch [list $y_low_switch $y_high_switch] {
        set y_out [expr {$y_switch + 4.9}]
        set x_via [expr {$x_sample1 + $sample_w + 1.0}]
        rect metal2 [expr {$x_sample1 + $sample_w - 0.5}] [expr {$y_out - 0.5}] [expr {$x_via + 0.3}] [expr {$y_out + 0.5}]
        via2 $x_via $y_out
        via3 $x_via $y_out
        rect metal4 [expr {$x_via - 0.3}] [expr {$y_out - 0.5}] [expr {$plate_left + 0.5}] [expr {$y_out + 0.5}]
        set x_via [expr {$x_sample2 - 1.0}]
        rect metal2 [expr {$x_via - 0.3}] [expr {$y_out - 0.5}] [expr {$x_sample2 + 0.5}] [expr {$y_out + 0.5}]
        via2 $x_via $y_out
        via3 $x_via $y_out
        rect metal4 [expr {$plate_right - 0.5}] [expr {$y_out - 0.5}] [expr {$x_via + 0.3}] [expr {$y_out + 0.5}]
    }

    # Phases on met4 under everything, each switch's gates down to them on met3.
    # No phase runs beside its complement, because the other pair stays static in
    # either mode and so shields it.
    set trunk(phi_si) 0.6
    set trunk(phi_sc) 1.3
    set trunk(phi_sib) 2.0
    set trunk(phi_scb) 2.7
    set y_vdd_trunk 3.6
    set y_vss_trunk 4.7
    set x_left [expr {$x_logic - 6.0}]
    set x_vss_left [expr {$x_left + 0.6}]
    set x_vdd_left [expr {$x_left + 1.8}]
    set x_right [expr {$x_dummy + $msb_w + 4.0}]
    set x_vdd_right [expr {$x_right - 1.8}]
    set x_vss_right [expr {$x_right - 0.6}]
    set offsets {0.6 1.4 2.2 3.0}
    set k 0
    foreach {y_switch phase_pair} [list $y_low_switch {phi_si phi_sib} $y_high_switch {phi_sc phi_scb}] {
        foreach phase $phase_pair pin {phi phib} {
            set y_pin_s [expr {$y_switch + ($pin eq "phi" ? 9.16 : 6.4)}]
            set dx [lindex $offsets $k]
            set xl [expr {$x_sample1 - $dx}]
            set xr [expr {$x_sample2 + $sample_w + $dx}]
            rect metal2 [expr {$xl - 0.2}] [expr {$y_pin_s - 0.16}] [expr {$x_sample1 + 0.1}] [expr {$y_pin_s + 0.16}]
            rect metal2 [expr {$x_sample2 + $sample_w - 0.1}] [expr {$y_pin_s - 0.16}] [expr {$xr + 0.2}] [expr {$y_pin_s + 0.16}]
            foreach xv [list $xl $xr] {
                via2 $xv $y_pin_s
                rect metal3 [expr {$xv - 0.15}] $trunk($phase) [expr {$xv + 0.15}] $y_pin_s
                via3 $xv $trunk($phase)
            }
            incr k
        }
    }
    set x_first [expr {$x_sample1 - 3.0 - 0.2}]
    set x_last [expr {$x_sample2 + $sample_w + 3.0 + 0.2}]
    foreach phase {phi_si phi_sib phi_sc phi_scb} {
        track $x_first $x_last $trunk($phase) metal4
        label_port $phase metal4 $x_first [expr {$trunk($phase) - 0.15}] [expr {$x_first + 0.6}] [expr {$trunk($phase) + 0.15}]
    }
    # inputs on the switches' input bars
    foreach {y_switch name} [list $y_low_switch vinp $y_high_switch fine] {
        label_port $name metal2 [expr {$x_sample1 - 4.0}] [expr {$y_switch + 0.62}] [expr {$x_sample1 + 0.1}] [expr {$y_switch + 1.22}]
    }
    label_port vinn metal2 [expr {$x_sample2 + $sample_w - 0.1}] [expr {$y_low_switch + 0.62}] [expr {$x_sample2 + $sample_w + 4.0}] [expr {$y_low_switch + 1.22}]
    # vcm from the reset across to the vcm switch's input
    set x_vcm [expr {$x_sample2 + $sample_w + 5.0}]
    track [expr {$x_v - 0.2}] [expr {$x_vcm + 0.2}] $y_vcm
    rect metal3 [expr {$x_vcm - 0.2}] [expr {$y_high_switch + 0.72}] [expr {$x_vcm + 0.2}] $y_vcm
    via2 $x_vcm [expr {$y_high_switch + 0.92}]
    label_port vcm metal2 [expr {$x_sample2 + $sample_w - 0.1}] [expr {$y_high_switch + 0.62}] [expr {$x_vcm + 0.2}] [expr {$y_high_switch + 1.22}]

    # Supplies: a met2 strap each at both edges, joined by met4 trunks at the bottom.
    set y_strap_top [expr {$upper + 8.52}]
    rect metal2 [expr {$x_vss_left - 0.4}] $y_vss_trunk [expr {$x_vss_left + 0.4}] $y_strap_top
    rect metal2 [expr {$x_vdd_left - 0.4}] $y_vdd_trunk [expr {$x_vdd_left + 0.4}] $y_strap_top
    rect metal2 [expr {$x_vdd_right - 0.4}] $y_vdd_trunk [expr {$x_vdd_right + 0.4}] $y_strap_top
    rect metal2 [expr {$x_vss_right - 0.4}] $y_vss_trunk [expr {$x_vss_right + 0.4}] $y_strap_top
    track [expr {$x_vdd_left - 0.4}] [expr {$x_vdd_right + 0.4}] $y_vdd_trunk metal4 0.6
    track [expr {$x_vss_left - 0.4}] [expr {$x_vss_right + 0.4}] $y_vss_trunk metal4 0.6
    foreach {xs ys} [list $x_vdd_left $y_vdd_trunk $x_vdd_right $y_vdd_trunk $x_vss_left $y_vss_trunk $x_vss_right $y_vss_trunk] {
        via2 $xs $ys
        via3 $xs $ys
    }
    label_port vdd metal2 [expr {$x_vdd_left - 0.4}] [expr {$y_strap_top - 1.0}] [expr {$x_vdd_left + 0.4}] $y_strap_top
    label_port vss metal2 [expr {$x_vss_left - 0.4}] [expr {$y_strap_top - 1.0}] [expr {$x_vss_left + 0.4}] $y_strap_top
    # capacitors' bottom plates onto the vss trunk
    foreach xb [list [expr {$cx1 + 11.77}] [expr {$cx2 - 11.77}]] {
        rect metal4 [expr {$xb - 0.24}] $y_vss_trunk [expr {$xb + 0.24}] [expr {$cap_y - 10.0}]
    }
    # row rails out to the straps at both ends
    set row_end [expr {$x_dummy + $msb_w}]
    foreach {y0 y1 x_strap_l x_strap_r} [list $row_y [expr {$row_y + 0.48}] $x_vss_left $x_vss_right \
            [expr {$upper + 7.73}] [expr {$upper + 8.52}] $x_vdd_left $x_vdd_right] {
        rect metal1 [expr {$x_strap_l - 0.4}] $y0 $msb_x $y1
        rect metal1 $row_end $y0 [expr {$x_strap_r + 0.4}] $y1
        foreach xs [list $x_strap_l $x_strap_r] {
            for {set yv [expr {$y0 + 0.24}]} {$yv < $y1 - 0.2} {set yv [expr {$yv + 0.6}]} {via1 $xs $yv}
        }
    }
    # the logic's supply pins onto the row's rails
    column $lx(vdd) [lindex $ly(vdd) 1] [expr {$upper + 8.3}] 0.3
    via1 $lx(vdd) [expr {$upper + 8.12}]
    via1 $lx(vss) [expr {$row_y + 0.24}]
    # switches' rails to the left straps
    rect metal1 [expr {$x_vss_left - 0.4}] $y_sw $x_s1 [expr {$y_sw + 0.48}]
    rect metal1 [expr {$x_vdd_left - 0.4}] [expr {$y_sw + $fold_vdd0}] $x_s1 [expr {$y_sw + $fold_vdd1}]
    via1 $x_vss_left [expr {$y_sw + 0.24}]
    via1 $x_vdd_left [expr {$y_sw + ($fold_vdd0 + $fold_vdd1) / 2}]
    # sampling switches' supplies to the straps at their sides
    foreach y_switch [list $y_low_switch $y_high_switch] {
        rect metal1 [expr {$x_vss_left - 0.4}] $y_switch $x_sample1 [expr {$y_switch + 0.48}]
        rect metal1 [expr {$x_sample2 + $sample_w}] $y_switch [expr {$x_vss_right + 0.4}] [expr {$y_switch + 0.48}]
        via1 $x_vss_left [expr {$y_switch + 0.24}]
        via1 $x_vss_right [expr {$y_switch + 0.24}]
        set y_v [expr {$y_switch + 9.62}]
        rect metal2 $x_vdd_left [expr {$y_v - 0.16}] [expr {$x_sample1 + 0.1}] [expr {$y_v + 0.16}]
        rect metal2 [expr {$x_sample2 + $sample_w - 0.1}] [expr {$y_v - 0.16}] $x_vdd_right [expr {$y_v + 0.16}]
    }

    save cmp_array
    writeall force
    gds write cmp_array.gds
}

top::draw
quit -noprompt

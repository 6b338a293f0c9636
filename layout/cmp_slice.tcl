source [file join [file dirname [file normalize [info script]]] draw.tcl]
namespace eval ::cmp_slice_lib {
    namespace import ::draw::*
    # narrowest slice, the latch plus one tap cell
    variable latch_width 7.82
    # vdd rail centre, on the flipped latch's VPWR
    variable y_vdd 8.28
    # vss rail centre at the top, on the latch's VGND
    variable y_gnd 11.0
    variable height 11.24
    # tops of the pfet diffusions, low enough for M1's gate via under the vdd rail
    variable y_pdiff 7.04
    # met3 rails
    variable preset_rail {5.84 6.24}
    variable clk_rail {9.35 9.75}
    # left edge of M3 in every cell
    variable x_m3 0.2
}

proc ::cmp_slice_lib::box_um {x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

# internal database units in one micron, for reading select bbox
proc ::cmp_slice_lib::units_per_um {} {
    box_um 0 0 1 1
    return [lindex [box values] 2]
}

proc ::cmp_slice_lib::pin {name layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    return [list $layer $x0 $y0 $x1 $y1]
}

# li1 to met1, centred
proc ::cmp_slice_lib::mcon {x y} {
    contact $x $y viali 0.085 locali 0.085 0.085 metal1 0.145 0.115
}

# met2 to met3, centred
proc ::cmp_slice_lib::via2 {x y} {
    contact $x $y via2 0.14 metal2 0.185 0.185 metal3 0.185 0.185
}

# contacts of a generated device, read back from its saved cell
proc ::cmp_slice_lib::device_shapes {def} {
    writeall force $def
    set file [open $def.mag]
    set text [read $file]
    close $file
    # magic writes lambda units of 0.01 um, or half that under magscale 1 2
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> num den]} {
        set unit [expr {0.01 * $num / $den}]
    }
    set layer ""
    set all {}
    set contacts {}
    set diff {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        if {$layer in {checkpaint labels properties}} continue
        set r [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        lappend all $r
        if {$layer eq "viali"} {lappend contacts $r}
        if {$layer in {ndiff pdiff}} {lappend diff $r}
    }
    return [list $all $contacts $diff]
}

# place a kit device with the lower-left corner of its bounding box at x y
proc ::cmp_slice_lib::device {name model x y args} {
    box_um 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    set def [instance list celldef]
    lassign [device_shapes $def] all contacts diff
    set bx0 1e9; set by0 1e9; set bx1 -1e9; set by1 -1e9
    foreach r $all {
        lassign $r a b c d
        set bx0 [expr {min($bx0, $a)}]; set by0 [expr {min($by0, $b)}]
        set bx1 [expr {max($bx1, $c)}]; set by1 [expr {max($by1, $d)}]
    }
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    set dx [expr {$x - $bx0}]
    set dy [expr {$y - $by0}]
    set dy0 1e9; set dy1 -1e9
    foreach r $diff {
        set dy0 [expr {min($dy0, [lindex $r 1] + $dy)}]
        set dy1 [expr {max($dy1, [lindex $r 3] + $dy)}]
    }
    set sd {}; set top {}; set bottom {}
    foreach r [lsort -real -index 0 $contacts] {
        lassign $r a b c d
        set s [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
        if {[lindex $s 1] >= $dy1} {
            lappend top $s
        } elseif {[lindex $s 3] <= $dy0} {
            lappend bottom $s
        } else {
            lappend sd $s
        }
    }
    return [dict create x0 $x y0 $y x1 [expr {$x + $bx1 - $bx0}] y1 [expr {$y + $by1 - $by0}] \
        dy0 $dy0 dy1 $dy1 sd $sd top $top bottom $bottom]
}

# offsets from a device's bounding box to its diffusion, for placing by diffusion
proc ::cmp_slice_lib::diff_offset {model args} {
    set name probe_[incr ::cmp_slice_lib::probe]
    set d [device $name $model 0 0 {*}$args]
    select cell $name
    delete
    return [list [dict get $d y0] [dict get $d dy0] [dict get $d dy1] [dict get $d x1]]
}

# place a device by the top of its diffusion, returns its shapes
proc ::cmp_slice_lib::device_at {name model x ytop args} {
    lassign [diff_offset $model {*}$args] y0 dy0 dy1 w
    return [device $name $model $x [expr {$ytop - $dy1}] {*}$args]
}

proc ::cmp_slice_lib::centre {r} {
    lassign $r a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# source and drain strip of a device, met1 as the generator draws it
proc ::cmp_slice_lib::strip {dev i} {
    lassign [lindex [dict get $dev sd] $i] a b c d
    return [list [expr {$a - 0.03}] [expr {$b - 0.06}] [expr {$c + 0.03}] [expr {$d + 0.06}]]
}

# extend a strip straight up or down to a y
proc ::cmp_slice_lib::strip_to {dev i y} {
    lassign [strip $dev $i] a b c d
    rect metal1 $a [expr {min($b, $y)}] $c [expr {max($d, $y)}]
}

# met1 bar over all gate contacts on one side; returns its extent
proc ::cmp_slice_lib::gate_bar {dev side {x0 {}} {x1 {}}} {
    set pads [dict get $dev $side]
    lassign [lindex $pads 0] a b
    lassign [lindex $pads end] - - c d
    set a [expr {$a - 0.06}]
    set c [expr {$c + 0.06}]
    set b [expr {$b - 0.03}]
    set d [expr {$d + 0.03}]
    if {$x0 ne ""} {set a [expr {min($a, $x0)}]}
    if {$x1 ne ""} {set c [expr {max($c, $x1)}]}
    rect metal1 $a $b $c $d
    return [list $a $b $c $d]
}

# via1 on a strip, within its diffusion
proc ::cmp_slice_lib::strip_via {dev i y} {
    lassign [centre [lindex [dict get $dev sd] $i]] x
    via1 $x $y
    return $x
}

# bottom vss rail with substrate taps, over the whole width
proc ::cmp_slice_lib::vss_rail {width} {
    rect metal1 0 0 $width 0.48
    rect locali 0 0.07 $width 0.41
    rect psubdiff 0 0.1 $width 0.38
    for {set x 0.23} {$x + 0.2 < $width} {set x [expr {$x + 0.46}]} {
        rect psubdiffcont [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] 0.325
        rect viali [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] 0.325
    }
}

# vdd rail and the top vss rail over the whole width, with the well under the
# latch and the pmos; the tap cell beside the latch taps the whole well
proc ::cmp_slice_lib::upper_rails {width nwell_bottom} {
    variable y_vdd
    variable y_gnd
    variable height
    # the well overhangs each side as the kit cells' does, so that neighbours merge
    rect nwell -0.19 $nwell_bottom [expr {$width + 0.19}] [expr {$y_vdd + 1.415}]
    rect metal1 0 [expr {$y_vdd - 0.55}] $width [expr {$y_vdd + 0.24}]
    rect metal1 0 [expr {$y_gnd - 0.24}] $width $height
}

proc ::cmp_slice_lib::met3_rails {width} {
    variable preset_rail
    variable clk_rail
    rect metal3 0 [lindex $preset_rail 0] $width [lindex $preset_rail 1]
    rect metal3 0 [lindex $clk_rail 0] $width [lindex $clk_rail 1]
}

proc ::cmp_slice_lib::rail_ports {width} {
    variable y_vdd
    variable y_gnd
    variable height
    variable preset_rail
    variable clk_rail
    set ports [dict create]
    dict set ports vss [pin vss metal1 0 0 $width 0.48]
    dict set ports vss_top [pin vss metal1 0 [expr {$y_gnd - 0.24}] $width $height]
    dict set ports vdd [pin vdd metal1 0 [expr {$y_vdd - 0.55}] $width [expr {$y_vdd + 0.24}]]
    dict set ports preset [pin preset metal3 0 [lindex $preset_rail 0] $width [lindex $preset_rail 1]]
    dict set ports clk [pin clk metal3 0 [lindex $clk_rail 0] $width [lindex $clk_rail 1]]
    return $ports
}

# kit cell, flipped so that VPWR lies on the vdd rail and VGND on the top rail
proc ::cmp_slice_lib::flipped_cell {cell name x} {
    variable y_vdd
    box_um 0 0 0 0
    getcell $cell
    select cell ${cell}_0
    identify $name
    select cell $name
    upsidedown
    lassign [select bbox] a b
    set per_um [units_per_um]
    set a [expr {double($a) / $per_um}]
    select cell $name
    # bounding box starts 0.24 below the rail centre before and after the flip
    move to [format %.3fum [expr {$x + $a}]] [format %.3fum [expr {$y_vdd - 0.24}]]
}

# A comparator in two steps: its devices first, which fix the width it needs, then its
# rails, latch and wiring at the given width. The array draws the fine slices' devices
# before any rail, so that all of them take the widest one's pitch. Cells that stand
# side by side take one nmos top, y_ndiff, since each cell's well overhangs its sides.
proc cmp_slice_devices {name parameters {y_ndiff {}}} {
    return [::cmp_slice_lib::devices $name $parameters $y_ndiff]
}

proc cmp_slice_finish {name devices width} {
    return [::cmp_slice_lib::finish $name $devices $width]
}

# a comparator at the narrowest width that its devices and the latch allow
proc cmp_slice_cell {name parameters} {
    set devices [cmp_slice_devices $name $parameters]
    return [cmp_slice_finish $name $devices [dict get $devices narrowest]]
}

proc slice_end_cell {name parameters {y_ndiff {}}} {
    return [::cmp_slice_lib::slice_end $name $parameters $y_ndiff]
}

# the highest nmos top that every one of the given comparators allows
proc cmp_slice_nmos_top {parameter_sets} {
    return [::cmp_slice_lib::nmos_top $parameter_sets]
}

# Raises all but the bottom rail by the same amount in every cell of the row, where the
# tallest M3 finger needs more height; returns the amount. Each group of comparators
# shares one nmos top.
proc cmp_slice_fit_row {groups} {
    return [::cmp_slice_lib::fit_row $groups]
}

proc ::cmp_slice_lib::fit_row {groups} {
    variable y_vdd
    variable y_gnd
    variable height
    variable y_pdiff
    variable preset_rail
    variable clk_rail
    set lift 0
    foreach group $groups {
        set top [nmos_top $group]
        foreach parameters $group {
            set need [expr {[dict get $parameters w3] / [dict get $parameters fingers3] + 0.75 - $top}]
            set lift [expr {max($lift, ceil($need / 0.01 - 1e-6) * 0.01)}]
        }
    }
    set y_vdd [expr {$y_vdd + $lift}]
    set y_gnd [expr {$y_gnd + $lift}]
    set height [expr {$height + $lift}]
    set y_pdiff [expr {$y_pdiff + $lift}]
    set preset_rail [lmap y $preset_rail {expr {$y + $lift}}]
    set clk_rail [lmap y $clk_rail {expr {$y + $lift}}]
    return $lift
}

# Top of the nmos diffusions: under the gain stage pmos with the gates' contacts between
# them, and 0.34 um from M1's well, which reaches 0.31 um below its diffusion. With
# several fingers M1's sources also clear the drain bar that runs under them.
proc ::cmp_slice_lib::nmos_top {parameter_sets} {
    variable y_pdiff
    set top 1e9
    foreach parameters $parameter_sets {
        dict with parameters {}
        set m1_gap [expr {$fingers > 1 ? 1.06 : 0.65}]
        set top [expr {min($top, $y_pdiff - max(1.14 + $wgp, $wp / $fingers + $m1_gap))}]
    }
    return $top
}

# a given nmos top, or the comparator's own
proc ::cmp_slice_lib::top_for {name parameters y_ndiff} {
    set own [nmos_top [list $parameters]]
    if {$y_ndiff eq ""} {return $own}
    if {$y_ndiff > $own + 1e-6} {
        error "$name: nmos top at $y_ndiff um, above the $own um that its devices allow"
    }
    return $y_ndiff
}

# rounds a width up to whole sites of the kit's cells
proc ::cmp_slice_lib::sites {width} {
    return [expr {ceil($width / 0.46 - 1e-6) * 0.46}]
}

# The first stage: M3, then M2 beside it, and M1 over M2. The nmos diffusions share
# one top, y_ndiff, so that M2 and M3 meet at s without a jog.
proc ::cmp_slice_lib::first_stage {parameters y_ndiff} {
    variable y_pdiff
    variable x_m3
    dict with parameters {}
    set off {guard 0 full_metal 1}
    if {$y_ndiff - $w3 / $fingers3 < 0.75} {
        error "M3 finger of [expr {$w3 / $fingers3}] um does not fit the height"
    }
    # current source, gate contacts on top only, sources run down to vss
    set m3 [device_at m3 sky130_fd_pr__nfet_01v8_lvt $x_m3 $y_ndiff \
        w [expr {$w3 / $fingers3}] l $l3 nf $fingers3 topc 1 botc 0 {*}$off]
    # input nmos beside M3 in the same orientation, so that the pair sees the same
    # implant shadow and poly direction in every slice, and s stays short
    set x_m2 [expr {[dict get $m3 x1] + 0.3}]
    set m2 [device_at m2 sky130_fd_pr__nfet_01v8_lvt $x_m2 $y_ndiff \
        w [expr {$wn / $fingers}] l $l2 nf $fingers topc 0 botc 1 {*}$off]
    # input pmos, its last drain strip over M2's
    set m1w [lindex [diff_offset sky130_fd_pr__pfet_01v8_lvt \
        w [expr {$wp / $fingers}] l $lp nf $fingers topc 1 botc 0 {*}$off] 3]
    set m2_end [lindex [strip $m2 end] 2]
    set m1 [device_at m1 sky130_fd_pr__pfet_01v8_lvt [expr {$m2_end + 0.21 - $m1w}] $y_pdiff \
        w [expr {$wp / $fingers}] l $lp nf $fingers topc 1 botc 0 {*}$off]
    return [list $m3 $m2 $m1]
}

proc ::cmp_slice_lib::devices {name parameters y_ndiff} {
    variable latch_width
    variable y_pdiff
    load $name -force
    box_um 0 0 0 0
    set wgn [dict get $parameters wgn]
    set wgp [dict get $parameters wgp]
    set lg [dict get $parameters lg]
    set off {guard 0 full_metal 1}

    set y_ndiff [top_for $name $parameters $y_ndiff]
    if {[catch {first_stage $parameters $y_ndiff} stage]} {
        error "cmp_slice_cell $name: $stage"
    }
    lassign $stage m3 m2 m1
    set x_in [expr {[dict get $m2 x1] + 0.26}]

    # gain stage nmos, its gate faces M4's
    set x_m5 [expr {$x_in + 0.3}]
    set m5 [device_at m5 sky130_fd_pr__nfet_01v8 $x_m5 $y_ndiff \
        w $wgn l $lg nf 1 topc 1 botc 0 {*}$off]
    # preset switch, its amp side next to M5's drain
    set x_m6 [expr {[dict get $m5 x1] + 0.27}]
    set m6 [device_at m6 sky130_fd_pr__nfet_01v8 $x_m6 $y_ndiff \
        w 0.84 l 0.15 nf 1 topc 0 botc 1 {*}$off]
    # compensation device, both sides on x
    set x_m9 [expr {[dict get $m6 x1] + 0.27}]
    set m9 [device_at m9 sky130_fd_pr__nfet_01v8 $x_m9 $y_ndiff \
        w 0.42 l 0.15 nf 1 topc 0 botc 1 {*}$off]
    # preset inverter nmos, preset_b on its left strip
    set xr [expr {[lindex [strip $m9 1] 2] + 0.14}]
    set x_m8 [expr {$xr + 0.23}]
    set m8 [device_at m8 sky130_fd_pr__nfet_01v8 $x_m8 $y_ndiff \
        w 0.42 l 0.15 nf 1 topc 1 botc 0 {*}$off]

    # gain stage pmos over M5, gates facing
    set m5x [lindex [centre [lindex [dict get $m5 top] 0]] 0]
    set m4w [lindex [diff_offset sky130_fd_pr__pfet_01v8 \
        w $wgp l $lg nf 1 topc 0 botc 1 {*}$off] 3]
    set m4 [device_at m4 sky130_fd_pr__pfet_01v8 [expr {$m5x - $m4w / 2.0}] $y_pdiff \
        w $wgp l $lg nf 1 topc 0 botc 1 {*}$off]
    # preset inverter pmos over M8
    set m8x [lindex [centre [lindex [dict get $m8 top] 0]] 0]
    set m7w [lindex [diff_offset sky130_fd_pr__pfet_01v8 \
        w 0.42 l 0.15 nf 1 topc 0 botc 1 {*}$off] 3]
    set m7 [device_at m7 sky130_fd_pr__pfet_01v8 [expr {$m8x - $m7w / 2.0}] $y_pdiff \
        w 0.42 l 0.15 nf 1 topc 0 botc 1 {*}$off]

    # Never narrower than the latch and its tap. The next cell's M3 stands 0.2 um in
    # from its left edge, so 0.07 um beyond M8 keeps the diffusions 0.27 um apart.
    set narrowest [sites [expr {max($latch_width, [dict get $m8 x1] + 0.07)}]]
    return [dict create m1 $m1 m2 $m2 m3 $m3 m4 $m4 m5 $m5 m6 $m6 m7 $m7 m8 $m8 m9 $m9 \
        fingers [dict get $parameters fingers] fingers3 [dict get $parameters fingers3] \
        y_ndiff $y_ndiff x_in $x_in m8x $m8x narrowest $narrowest]
}

proc ::cmp_slice_lib::finish {name devices width} {
    variable y_vdd
    variable y_gnd
    variable height
    variable preset_rail
    dict with devices {}
    if {$width < $narrowest} {
        error "cmp_slice_cell $name: needs $narrowest um, not $width"
    }
    load $name
    box_um 0 0 0 0
    # x bar above the nmos diffusions
    set xb0 [expr {$y_ndiff + 0.16}]
    set xb1 [expr {$y_ndiff + 0.45}]

    # latch and its tap at the top, away from the input
    flipped_cell sky130_fd_sc_hd__dfxtp_1 x1 0
    flipped_cell sky130_fd_sc_hd__tapvpwrvgnd_1 tap 7.36

    vss_rail $width
    set nwell_bottom [expr {min([dict get $m1 y0], [dict get $m4 y0], [dict get $m7 y0])}]
    upper_rails $width $nwell_bottom
    met3_rails $width
    set y_rail_vdd [expr {$y_vdd - 0.2}]

    # Several M2 fingers under 0.26 um get every other gate contact on top from the
    # kit's generator, where the x bar would run. Their drains then reach x on met2
    # over those contacts, s runs on a met2 row of its own below, and the x bar
    # starts beyond the input column.
    set split [llength [dict get $m2 top]]
    set bottom_bar [gate_bar $m2 bottom {} [expr {$x_in + 0.16}]]
    if {$split} {
        set top_bar [gate_bar $m2 top {} [expr {$x_in + 0.16}]]
        set s_y [expr {[lindex $bottom_bar 3] + 0.3}]
        set x_y [expr {[lindex $top_bar 1] - 0.3}]
        if {$x_y - $s_y < 0.46} {
            error "cmp_slice_cell $name: M2 finger too short for both its via rows"
        }
        set in_mid [expr {([lindex $top_bar 1] + [lindex $top_bar 3]) / 2.0}]
        via1 $x_in $in_mid
        set xu0 [expr {max($y_ndiff + 0.6, $in_mid + 0.3)}]
    } else {
        # s at the middle of the shorter finger, within both diffusions
        set s_y [expr {max([lindex [centre [lindex [dict get $m2 sd] 0]] 1], [lindex [centre [lindex [dict get $m3 sd] 0]] 1])}]
        set xu0 [expr {$y_ndiff + 0.6}]
    }
    if {$s_y - 0.16 < [dict get $m3 dy0]} {
        error "cmp_slice_cell $name: M3 finger too short to reach s"
    }
    # M1's drains meet on a bar of their own above the x bar, clear of M3's gate
    # where the fingered M1 overhangs M3, and as tall as a via where M2's drains land
    set xu1 [expr {$xu0 + ($split ? 0.32 : 0.29)}]
    set xu_y [expr {($xu0 + $xu1) / 2.0}]

    # M3: sources to vss, drains to s, gate to vcal
    for {set i 0} {$i <= $fingers3} {incr i 2} {strip_to $m3 $i 0.3}
    set s_x0 1e9; set s_x1 -1e9
    for {set i 1} {$i <= $fingers3} {incr i 2} {
        set x [strip_via $m3 $i $s_y]
        set s_x0 [expr {min($s_x0, $x)}]
    }
    # M2: sources to s, drains to x, gate to in
    for {set i 0} {$i <= $fingers} {incr i 2} {
        set x [strip_via $m2 $i $s_y]
        set s_x1 [expr {max($s_x1, $x)}]
    }
    rect metal2 $s_x0 [expr {$s_y - 0.13}] $s_x1 [expr {$s_y + 0.13}]
    for {set i 1} {$i <= $fingers} {incr i 2} {
        if {$split} {
            set x [strip_via $m2 $i $x_y]
            rect metal2 [expr {$x - 0.13}] $x_y [expr {$x + 0.13}] $xu_y
            via1 $x $xu_y
        } else {
            strip_to $m2 $i $xb1
        }
    }
    set in_low [expr {[lindex $bottom_bar 1] - 0.09}]
    rect metal1 [expr {$x_in - 0.16}] $in_low [expr {$x_in + 0.16}] [lindex $bottom_bar 3]
    via1 $x_in [expr {$in_low + 0.16}]
    # M3 gate to vcal, from its first finger straight up to the top edge
    set g [gate_bar $m3 top]
    set vcal_x [lindex [centre [lindex [dict get $m3 top] 0]] 0]
    set vcal_y [expr {[lindex $g 1] + 0.16}]
    rect metal1 [expr {$vcal_x - 0.16}] [lindex $g 1] [expr {$vcal_x + 0.16}] [expr {[lindex $g 1] + 0.32}]
    via1 $vcal_x $vcal_y
    rect metal2 [expr {$vcal_x - 0.07}] $vcal_y [expr {$vcal_x + 0.07}] $height

    # M1: drains down to their bar, sources to vdd through met2, gate to in
    for {set i 1} {$i <= $fingers} {incr i 2} {strip_to $m1 $i $xu0}
    set last [expr {$fingers % 2 ? $fingers : $fingers - 1}]
    lassign [strip $m2 $last] a - c
    if {!$split} {strip_to $m2 $last $xu1}
    set xu_x0 [expr {min([lindex [strip $m2 1] 0], [lindex [strip $m1 1] 0])}]
    rect metal1 $xu_x0 $xu0 $c $xu1
    set vdd_y [lindex [centre [lindex [dict get $m1 sd] 0]] 1]
    set v_x0 1e9; set v_x1 -1e9
    for {set i 0} {$i <= $fingers} {incr i 2} {
        set x [strip_via $m1 $i $vdd_y]
        set v_x0 [expr {min($v_x0, $x)}]
        set v_x1 [expr {max($v_x1, $x)}]
    }
    if {$fingers > 1} {rect metal2 $v_x0 [expr {$vdd_y - 0.13}] $v_x1 [expr {$vdd_y + 0.13}]}
    rect metal2 [expr {$v_x0 - 0.13}] $vdd_y [expr {$v_x0 + 0.13}] $y_rail_vdd
    via1 $v_x0 $y_rail_vdd
    set g [gate_bar $m1 top {} [expr {$x_in + 0.16}]]
    set in_high [expr {[lindex $g 1] + 0.16}]
    rect metal1 [expr {$x_in - 0.16}] [lindex $g 1] [expr {$x_in + 0.16}] [expr {[lindex $g 1] + 0.32}]
    via1 $x_in $in_high
    rect metal2 [expr {$x_in - 0.1}] 0 [expr {$x_in + 0.1}] $in_high

    # x bar joins M2 and M1 drains, the gain stage gates, M6's drain and M9
    if {$split} {
        set xb_x0 [expr {$x_in + 0.31}]
    } else {
        set xb_x0 [lindex [strip $m2 1] 0]
    }
    set xb_x1 [lindex [strip $m9 1] 2]
    rect metal1 $xb_x0 $xb0 $xb_x1 $xb1
    # M5 and M4: gates joined across the gap, sources to the rails
    set g5 [gate_bar $m5 top]
    set g4 [gate_bar $m4 bottom]
    rect metal1 [lindex $g5 0] [lindex $g5 1] [lindex $g5 2] [lindex $g4 3]
    # with M2's drains on met2, the drain bar reaches x at the gain stage's gates
    if {$split} {rect metal1 $c $xu0 [lindex $g5 2] $xu1}
    strip_to $m5 0 0.3
    strip_to $m4 0 $y_rail_vdd
    # amp on met2, from M5's drain through M4's drain up to the top edge
    set amp_y5 [lindex [centre [lindex [dict get $m5 sd] 1]] 1]
    set amp_y4 [lindex [centre [lindex [dict get $m4 sd] 1]] 1]
    set amp_x [strip_via $m5 1 $amp_y5]
    strip_via $m4 1 $amp_y4
    rect metal2 [expr {$amp_x - 0.07}] $amp_y5 [expr {$amp_x + 0.07}] $height
    # M6: amp side to M5's drain at diffusion level, x side up to the bar
    lassign [strip $m5 1] x0 a - b
    lassign [strip $m6 0] - c x1 d
    rect metal1 $x0 [expr {max($a, $c)}] $x1 [expr {min($b, $d)}]
    strip_to $m6 1 $xb1
    # M9: both sides on x
    strip_to $m9 0 $xb1
    strip_to $m9 1 $xb1
    # M8 and M7: gates joined and tied to the preset rail, preset_b bar on the left
    set g8 [gate_bar $m8 top]
    set g7 [gate_bar $m7 bottom]
    rect metal1 [lindex $g8 0] [lindex $g8 1] [lindex $g8 2] [lindex $g7 3]
    strip_to $m8 1 0.3
    strip_to $m7 1 $y_rail_vdd
    set pre_y [expr {([lindex $preset_rail 0] + [lindex $preset_rail 1]) / 2.0}]
    via1 $m8x $pre_y
    via2 $m8x $pre_y
    set g9 [gate_bar $m9 bottom]
    lassign [strip $m8 0] a - c
    rect metal1 [expr {$a - 0.23}] [lindex $g9 1] $a [lindex [strip $m7 0] 3]
    rect metal1 [lindex $g9 0] [lindex $g9 1] $a [lindex $g9 3]
    # M6 gate down from the preset rail
    set g6 [gate_bar $m6 bottom]
    set m6x [lindex [centre [lindex [dict get $m6 bottom] 0]] 0]
    set p_low [expr {[lindex $g6 1] - 0.09}]
    rect metal1 [expr {$m6x - 0.16}] $p_low [expr {$m6x + 0.16}] [lindex $g6 3]
    via1 $m6x [expr {$p_low + 0.16}]
    via2 $m6x $pre_y
    rect metal2 [expr {$m6x - 0.07}] [expr {$p_low + 0.16}] [expr {$m6x + 0.07}] $pre_y

    # latch pins, positions in the kit cell flipped about the vdd rail
    set clk_y [expr {$y_gnd - 1.45}]
    mcon 0.265 $clk_y
    via1 0.265 $clk_y
    via2 0.265 $clk_y
    set d_y [expr {$y_gnd - 0.9}]
    mcon 1.51 $d_y
    rect metal1 1.365 [expr {$d_y - 0.145}] [expr {$amp_x + 0.16}] [expr {$d_y + 0.145}]
    via1 $amp_x $d_y
    set q_y [expr {$y_gnd - 1.8}]
    mcon 7.05 $q_y
    via1 7.05 $q_y
    rect metal2 6.98 $q_y 7.12 $height

    # top vss rail tied to the bottom one, over M9
    set strap_x [lindex [centre [lindex [dict get $m9 bottom] 0]] 0]
    via1 $strap_x 0.24
    via1 $strap_x [expr {$y_gnd}]
    rect metal2 [expr {$strap_x - 0.15}] 0.24 [expr {$strap_x + 0.15}] $y_gnd

    set ports [rail_ports $width]
    dict set ports in [pin in metal2 [expr {$x_in - 0.1}] 0 [expr {$x_in + 0.1}] $in_high]
    dict set ports vcal [pin vcal metal2 [expr {$vcal_x - 0.07}] $vcal_y [expr {$vcal_x + 0.07}] $height]
    dict set ports amp [pin amp metal2 [expr {$amp_x - 0.07}] $amp_y5 [expr {$amp_x + 0.07}] $height]
    dict set ports out [pin out metal2 6.98 $q_y 7.12 $height]
    dict set ports nwell_bottom $nwell_bottom
    dict set ports width $width
    dict set ports height $height
    box_um 0 0 $width $height
    save $name
    return $ports
}

# dummy first-stage devices of the given comparator, every terminal on its rail
proc ::cmp_slice_lib::slice_end {name parameters y_ndiff} {
    variable y_vdd
    variable height
    load $name -force
    box_um 0 0 0 0
    set y_ndiff [top_for $name $parameters $y_ndiff]
    if {[catch {first_stage $parameters $y_ndiff} stage]} {
        error "slice_end_cell $name: $stage"
    }
    lassign $stage m3 m2 m1
    set width [sites [expr {max(3.68, [dict get $m2 x1] + 0.2, [dict get $m1 x1] + 0.2)}]]

    vss_rail $width
    flipped_cell sky130_fd_sc_hd__tapvpwrvgnd_1 tap [expr {$width - 0.46}]
    set nwell_bottom [dict get $m1 y0]
    upper_rails $width $nwell_bottom
    met3_rails $width
    lassign [gate_bar $m3 top] - - - t
    rect metal1 [lindex [strip $m3 0] 0] 0.3 [lindex [strip $m3 end] 2] $t
    gate_bar $m2 bottom
    rect metal1 [lindex [strip $m2 0] 0] 0.3 [lindex [strip $m2 end] 2] [lindex [strip $m2 end] 3]
    lassign [gate_bar $m1 top] - - - t
    rect metal1 [lindex [strip $m1 0] 0] [lindex [strip $m1 0] 1] [lindex [strip $m1 end] 2] [expr {$y_vdd - 0.2}]

    set ports [rail_ports $width]
    dict set ports nwell_bottom $nwell_bottom
    dict set ports width $width
    dict set ports height $height
    box_um 0 0 $width $height
    save $name
    return $ports
}

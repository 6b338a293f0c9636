source [file join [file dirname [file normalize [info script]]] draw.tcl]
namespace eval frontend {
    namespace import ::draw::*
    variable ports {}
    variable port_order {}
}

proc frontend::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# port on a metal shape, kept for the returned dict
proc frontend::pin {name layer x0 y0 x1 y1} {
    variable ports
    variable port_order
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
    dict set ports $name [list $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

proc frontend::start {name order} {
    variable ports
    variable port_order
    set ports {}
    set port_order $order
    load $name -force
    select top cell
    box 0 0 0 0
}

proc frontend::finish {name width height} {
    variable ports
    save $name
    set children [cellname list children $name]
    if {[llength $children] > 0} {writeall force {*}$children}
    dict set ports width [snap $width]
    dict set ports height [snap $height]
    return $ports
}

# Places a kit device centred on (cx, cy) and returns its geometry in um.
proc frontend::mos {gen name cx cy w l nf} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name w $w l $l nf $nf guard 0 viagate 0
    select cell $name
    set bbox [select bbox]
    set dx [snap [expr {$cx - ([lindex $bbox 2] - [lindex $bbox 0]) * 0.0025}]]
    set dy [snap [expr {$cy - ([lindex $bbox 3] - [lindex $bbox 1]) * 0.0025}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [expr {max(0.48, $l + 0.29)}]
    }
    set pmos [string match *pfet* $gen]
    set offset [expr {$pmos ? 0.32 : 0.275}]
    set columns {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [snap [expr {$cx + ($k - $nf / 2.0) * $pitch}]]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [snap [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]]
    }
    return [dict create columns $columns gates $gates l $l \
        bottom [snap [expr {$cy - $w / 2.0}]] top [snap [expr {$cy + $w / 2.0}]] \
        padtop [snap [expr {$cy + $w / 2.0 + $offset}]] \
        padbottom [snap [expr {$cy - $w / 2.0 - $offset}]] \
        alternate [expr {$nf > 1 && $l < 0.26}] \
        left [snap [expr {[lindex $columns 0] - 0.145}]] \
        right [snap [expr {[lindex $columns end] + 0.145}]]]
}

# Joins all gates along the pad row on one side, top or bottom, returns the li bar.
proc frontend::gate_bar {device side {x0 ""} {x1 ""}} {
    set l [dict get $device l]
    set gates [dict get $device gates]
    set pad [dict get $device pad$side]
    set half [expr {max(0.165, $l / 2.0)}]
    if {$x0 eq ""} {set x0 [expr {[lindex $gates 0] - $half}]}
    if {$x1 eq ""} {set x1 [expr {[lindex $gates end] + $half}]}
    if {[dict get $device alternate]} {
        # l under 0.26 puts every other gate contact on the far side, poly joins them here
        foreach g $gates {
            rect poly [expr {$g - $l / 2.0}] [dict get $device $side] [expr {$g + $l / 2.0}] $pad
        }
        rect poly [expr {[lindex $gates 0] - $l / 2.0}] [expr {$pad - 0.165}] \
            [expr {[lindex $gates end] + $l / 2.0}] [expr {$pad + 0.165}]
    }
    rect locali $x0 [expr {$pad - 0.085}] $x1 [expr {$pad + 0.085}]
    return [list $x0 [expr {$pad - 0.085}] $x1 [expr {$pad + 0.085}]]
}

# source or drain column k as a met1 strip from the diffusion to y
proc frontend::column {device k y} {
    set x [lindex [dict get $device columns] $k]
    if {$y > [dict get $device top]} {
        rect metal1 [expr {$x - 0.115}] [dict get $device bottom] [expr {$x + 0.115}] $y
    } else {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [dict get $device top]
    }
}

proc frontend::mcon {x y} {
    contact $x $y mcon 0.085 locali 0.085 0.085 metal1 0.115 0.145
}

proc frontend::via2 {x y} {
    contact $x $y via2 0.14 metal2 0.225 0.16 metal3 0.2 0.2
}

proc frontend::via3 {x y} {
    contact $x $y via3 0.16 metal3 0.2 0.2 metal4 0.2 0.2
}

# li to met2 at one point
proc frontend::stack {x y} {
    mcon $x $y
    via1 $x $y
}

# tap row centred on y under a met1 rail of 0.48
proc frontend::tap {kind x0 x1 y} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diff $x0 [expr {$y - 0.175}] $x1 [expr {$y + 0.175}]
    rect locali [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect $cont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
}

# Two-finger lvt transmission gate, the shared drain (bus) on met2 at the right edge and
# the outer diffusions (far) on met2 at the left edge. Body ties are the vss and vdd rails.
proc frontend::tgate {name far bus wn wp lp} {
    start $name {a b on onb vdd vss}
    set xc 1.2
    set width 2.8
    set yn [expr {$wn / 2.0 + 1.12}]
    set yp [expr {$yn + $wn / 2.0 + 1.14 + $wp / 2.0}]
    # nmos and pmos on one axis, so that one met1 strip joins their shared drains
    set nmos [mos sky130_fd_pr__nfet_01v8_lvt xnmos $xc $yn $wn 0.15 2] ;# nmos half
    set pmos [mos sky130_fd_pr__pfet_01v8_lvt xpmos $xc $yp $wp $lp 2] ;# pmos half
    set nbar [expr {$yn - $wn / 2.0 - 0.5}]
    set pbar [expr {$yp + $wp / 2.0 + 0.45}]
    set rail [expr {$pbar + 0.28 + 0.16}]
    set height [expr {$rail + 0.6}]

    # rails and body ties
    tap p 0.3 [expr {$width - 0.3}] 0.24
    rect metal1 0 0 $width 0.48
    tap n 0.35 [expr {$width - 0.35}] [expr {$rail + 0.24}]
    rect metal1 0 $rail $width [expr {$rail + 0.48}]
    rect nwell 0.15 [expr {[dict get $nmos top] + 0.6}] [expr {$width - 0.15}] $height

    # outer diffusions: left columns as one strip, right columns over bars
    rect metal1 [expr {$xc - 0.755}] $nbar [expr {$xc - 0.365}] [expr {$pbar + 0.28}]
    rect metal1 [expr {$xc - 0.755}] $nbar [expr {$xc + 0.595}] [expr {$nbar + 0.28}]
    column $nmos 2 $nbar
    rect metal1 [expr {$xc - 0.755}] $pbar [expr {$xc + 0.755}] [expr {$pbar + 0.28}]
    column $pmos 2 [expr {$pbar + 0.28}]

    # shared drain between the devices
    set yb [expr {[dict get $nmos top] + 0.57}]
    rect metal1 [expr {$xc - 0.115}] [dict get $nmos top] [expr {$xc + 0.115}] [dict get $pmos bottom]
    via1 $xc $yb
    via1 [expr {$xc - 0.56}] $yb

    # gates to the lower and upper edges
    set gx [expr {$xc + 1.07}]
    gate_bar $nmos top "" [expr {$gx + 0.15}]
    rect locali [expr {$gx - 0.15}] [expr {$yn - 0.16}] [expr {$gx + 0.15}] [dict get $nmos padtop]
    stack $gx $yn
    gate_bar $pmos top "" [expr {$gx + 0.15}]
    rect locali [expr {$gx - 0.15}] [expr {$yp - 0.16}] [expr {$gx + 0.15}] [dict get $pmos padtop]
    stack $gx $yp

    pin $far metal2 0 [expr {$yb - 0.16}] [expr {$xc - 0.4}] [expr {$yb + 0.16}]
    pin $bus metal2 [expr {$xc - 0.16}] [expr {$yb - 0.16}] $width [expr {$yb + 0.16}]
    pin on metal2 [expr {$gx - 0.16}] 0 [expr {$gx + 0.16}] [expr {$yn + 0.16}]
    pin onb metal2 [expr {$gx - 0.16}] [expr {$yp - 0.16}] [expr {$gx + 0.16}] $height
    pin vdd metal1 0 $rail $width [expr {$rail + 0.48}]
    pin vss metal1 0 0 $width 0.48
    return [finish $name $width $height]
}

# b, the bus side, is the shared drain on the right edge; a mirrored copy is the twin
proc fold_switch_cell {name} {
    return [frontend::tgate $name a b 2 3 0.35]
}

# a, the bus side, is the shared drain on the right edge
proc reset_switch_cell {name} {
    return [frontend::tgate $name b a 2 2 0.35]
}

proc frontend::slot {s} {
    return [expr {0.6 + 0.44 * $s}]
}

# MIM capacitor with its capm lower-left corner at (x, y)
proc frontend::mim {name x y w l} {
    box [snap [expr {$x - 0.2}]]um [snap [expr {$y - 0.2}]]um [snap [expr {$x - 0.2}]]um [snap [expr {$y - 0.2}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmin $w lmin $l
}

# Small devices stand in one row below a channel of met2 tracks, one track a net. Every
# terminal rises on met1 in its own slot of 0.44 um to its track, except vss, which drops
# to the rail, and in, which drops to the in bar. The switch pair sits at the right end.
proc sample_switch_cell {name} {
    frontend::start $name {in out phi phib vdd vss}
    set top 3.8
    set width 31.5
    set height 10.0
    set tracks {step lift delayed_b boost phib middle hold bottom control top phi vdd}
    set rail_y 0.24
    set in_y 0.92
    set out_y0 4.4
    set out_y1 5.4
    foreach net $tracks k [lsearch -all $tracks *] {
        set track($net) [expr {4.56 + 0.46 * $k}]
        set span($net) {}
    }

    # slot, device, type, width, gate, left and right diffusion
    set row {}
    lappend row 0  tap_top    ntap 0    top       top       top     ;# top well tie
    lappend row 2  xcharge    pfet 1    boost     vdd       top     ;# charge
    lappend row 5  xconnect   pfet 2    control   top       boost   ;# connect
    lappend row 8  xrelease   pfet 1    boost     top       control ;# release
    lappend row 11 xenable    nfet 2    phi       control   bottom  ;# enable
    lappend row 14 xfollow    nfet 0.42 boost     control   bottom  ;# follow
    lappend row 17 xground    nfet 1    hold      bottom    vss     ;# ground
    lappend row 20 xinput     nfet 0.5  boost     in        bottom  ;# input
    lappend row 23 xcascode   nfet 2    vdd       boost     middle  ;# cascode
    lappend row 26 xdischarge nfet 2    phib      middle    vss     ;# discharge
    lappend row 29 xhold_n    nfet 2    middle    hold      vss     ;# hold nmos
    lappend row 32 xhold_f    nfet 1    phib      vdd       hold    ;# hold on phib
    lappend row 35 xstep_p    nfet 0.42 lift      vdd       step    ;# step follower
    lappend row 38 xstep_n    nfet 0.42 delayed_b step      vss     ;# step pull-down
    lappend row 41 xdelay_n   nfet 0.42 phib      delayed_b vss     ;# delay inverter
    lappend row 44 xlift_n    nfet 0.42 delayed_b lift      vss     ;# lift inverter
    lappend row 47 xdelay_p   pfet 0.42 phib      delayed_b vdd     ;# delay inverter
    lappend row 50 xlift_p    pfet 0.42 delayed_b lift      vdd     ;# lift inverter
    lappend row 53 xhold_p    pfet 1    phi       hold      vdd     ;# hold pmos
    lappend row 56 tap_vdd    ntap 0    vdd       vdd       vdd     ;# vdd well tie
    set risers {}
    foreach {s device type w gate left right} $row {
        if {$type eq "ntap"} {
            # body tie of the nwell, rises to its net like a terminal
            set x [expr {[frontend::slot $s] + 0.22}]
            frontend::rect nsubdiff [expr {$x - 0.205}] [expr {$top - 0.42}] [expr {$x + 0.205}] $top
            frontend::rect nsubdiffcont [expr {$x - 0.085}] [expr {$top - 0.33}] [expr {$x + 0.085}] [expr {$top - 0.09}]
            frontend::rect locali [expr {$x - 0.165}] [expr {$top - 0.37}] [expr {$x + 0.165}] [expr {$top - 0.05}]
            frontend::rect mcon [expr {$x - 0.085}] [expr {$top - 0.33}] [expr {$x + 0.085}] [expr {$top - 0.09}]
            frontend::rect metal1 [expr {$x - 0.115}] [expr {$top - 0.39}] [expr {$x + 0.115}] [expr {$top - 0.03}]
            lappend risers $gate $x [expr {$top - 0.2}]
            continue
        }
        set gen [expr {$type eq "nfet" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
        set cx [expr {[frontend::slot $s] + 0.66}]
        set dev [frontend::mos $gen $device $cx [expr {$top - $w / 2.0}] $w 0.15 1]
        # gate over li to its own slot on the left
        set gx [frontend::slot $s]
        set pad [dict get $dev padtop]
        frontend::gate_bar $dev top [expr {$gx - 0.085}]
        frontend::mcon $gx $pad
        lappend risers $gate $gx $pad
        foreach net [list $left $right] k {0 1} {
            set x [lindex [dict get $dev columns] $k]
            switch $net {
                vss {frontend::column $dev $k $rail_y}
                in {
                    frontend::column $dev $k $in_y
                    frontend::via1 $x $in_y
                }
                default {lappend risers $net $x $top}
            }
        }
    }

    # in and out pair side by side, so that in and out run straight along the row
    set g_boost [frontend::slot 58]
    set g_phib [frontend::slot 59]
    set xp [expr {$g_phib + 1.0}]
    set xn [expr {$xp + 2.3}]
    set pmos [frontend::mos sky130_fd_pr__pfet_01v8 xpmos $xp [expr {$top - 1.0}] 2 0.15 2] ;# switch pmos
    set nmos [frontend::mos sky130_fd_pr__nfet_01v8 xnmos $xn [expr {$top - 1.0}] 2 0.15 4] ;# switch nmos
    set out_x0 [expr {$xp - 0.64}]
    frontend::rect metal2 $out_x0 $out_y0 $width $out_y1
    foreach {dev columns_in columns_out} [list $pmos {1} {0 2} $nmos {1 3} {0 2 4}] {
        foreach k $columns_in {
            frontend::column $dev $k $in_y
            frontend::via1 [lindex [dict get $dev columns] $k] $in_y
        }
        foreach k $columns_out {
            set x [lindex [dict get $dev columns] $k]
            frontend::column $dev $k [expr {$out_y1 - 0.2}]
            frontend::via1 $x [expr {$out_y0 + 0.28}]
            frontend::via1 $x [expr {$out_y1 - 0.38}]
            frontend::rect metal1 [expr {$x - 0.16}] [expr {$out_y0 + 0.12}] [expr {$x + 0.16}] [expr {$out_y1 - 0.22}]
        }
    }
    # pmos gate from the top, nmos gate from the bottom under the pmos
    frontend::gate_bar $pmos top [expr {$g_phib - 0.085}]
    frontend::mcon $g_phib [dict get $pmos padtop]
    lappend risers phib $g_phib [dict get $pmos padtop]
    frontend::gate_bar $nmos bottom
    set g0 [lindex [dict get $nmos gates] 0]
    frontend::rect locali [expr {$g0 - 0.165}] 0.755 [expr {$g0 + 0.165}] [dict get $nmos padbottom]
    frontend::rect locali [expr {$g_boost - 0.085}] 0.755 [expr {$g0 + 0.165}] 0.925
    frontend::mcon $g_boost 0.84
    lappend risers boost $g_boost 0.84

    # capacitors over the channel
    frontend::mim xcapacitor 2.4 1.3 8 8 ;# boost capacitor
    frontend::mim xcompensate 22.0 5.0 1.72 1.72 ;# charge compensation
    # bottom plate tab, top plate over met4 to a met3 island 1.34 um clear of capm
    frontend::rect metal3 1.65 [expr {$track(bottom) - 0.2}] 2.3 [expr {$track(bottom) + 0.2}]
    frontend::via2 1.9 $track(bottom)
    lappend span(bottom) 1.9
    frontend::via2 0.45 $track(top)
    frontend::via3 0.45 $track(top)
    frontend::rect metal3 0.2 [expr {$track(top) - 0.25}] 0.7 [expr {$track(top) + 0.25}]
    frontend::rect metal4 0.25 [expr {$track(top) - 0.2}] 3.0 [expr {$track(top) + 0.2}]
    lappend span(top) 0.45
    frontend::rect metal3 22.3 [expr {$track(step) - 0.2}] 22.7 4.9
    frontend::via2 22.5 $track(step)
    lappend span(step) 22.5
    # compensation top plate goes over the plate's own via3 column to the out bar
    frontend::rect metal4 22.6 6.0 23.0 7.7
    frontend::rect metal4 22.6 7.3 28.0 7.7
    frontend::rect metal4 27.6 4.7 28.0 7.7
    frontend::via3 27.8 4.9
    frontend::via2 27.8 4.9
    frontend::rect metal3 27.55 4.65 28.05 5.15

    # risers and tracks
    foreach {net x y} $risers {
        frontend::rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $track($net)
        frontend::via1 $x $track($net)
        lappend span($net) $x
        lappend near($net) $x
    }
    # neighbouring risers of one net share one pad
    foreach net [array names near] {
        set xs [lsort -real $near($net)]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.6} {
                frontend::rect metal1 [expr {$a - 0.16}] [expr {$track($net) - 0.16}] [expr {$b + 0.16}] [expr {$track($net) + 0.16}]
            }
        }
    }
    foreach net {phi phib vdd} {lappend span($net) 0.16}
    foreach net $tracks {
        set xs [lsort -real $span($net)]
        set x0 [expr {[lindex $xs 0] - 0.16}]
        set x1 [expr {[lindex $xs end] + 0.16}]
        if {$net in {phi phib vdd}} {
            frontend::pin $net metal2 0 [expr {$track($net) - 0.16}] $x1 [expr {$track($net) + 0.16}]
        } else {
            frontend::rect metal2 $x0 [expr {$track($net) - 0.16}] $x1 [expr {$track($net) + 0.16}]
        }
    }

    # wells and the vss rail
    frontend::rect nwell [expr {[frontend::slot 0] + 0.015 - 0.18}] 0.7 [expr {[frontend::slot 10] + 0.325}] [expr {$top + 0.6}]
    frontend::rect nwell [expr {[frontend::slot 48] - 0.325}] 0.7 [expr {$xp + 0.805}] [expr {$top + 0.6}]
    frontend::tap p 0.3 [expr {$width - 0.3}] $rail_y
    frontend::pin vss metal1 0 0 $width 0.48
    frontend::pin in metal2 0 [expr {$in_y - 0.3}] [expr {$xn + 0.64}] [expr {$in_y + 0.3}]
    frontend::pin out metal2 $out_x0 $out_y0 $width $out_y1
    return [frontend::finish $name $width $height]
}

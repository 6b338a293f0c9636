namespace eval draw {
    namespace export rect contact via1
}

# a rectangle in microns on the 0.005 um grid, its corners in either order
proc draw::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum [expr {round($v / 0.005) * 0.005}]}]
    paint $layer
}

# a cut centred on x y, with its pads on the layers below and above, each given by half width and half height
proc draw::contact {x y cut half lower lower_x lower_y upper upper_x upper_y} {
    rect $lower [expr {$x - $lower_x}] [expr {$y - $lower_y}] [expr {$x + $lower_x}] [expr {$y + $lower_y}]
    rect $upper [expr {$x - $upper_x}] [expr {$y - $upper_y}] [expr {$x + $upper_x}] [expr {$y + $upper_y}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# met1 to met2, centred
proc draw::via1 {x y} {
    contact $x $y via1 0.13 metal1 0.16 0.16 metal2 0.16 0.16
}

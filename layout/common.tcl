# drawing helpers shared by the amplifier's layout scripts

# A script may move its whole drawing by origin_x, for the thick-oxide marker that GDS output grows
# past the outermost hv diffusion.
set origin_x 0.0

# a coordinate on the 5 nm grid, and the same in um for Magic's box
proc snap {value} { expr {round($value * 200.0) / 200.0} }
proc um {value} { return "[format %.3f [snap $value]]um" }

proc paint_rect {layer x1 y1 x2 y2} {
    box [um [expr {$x1 + $::origin_x}]] [um $y1] [um [expr {$x2 + $::origin_x}]] [um $y2]
    paint $layer
}

proc rect {layer x1 y1 x2 y2} { paint_rect $layer $x1 $y1 $x2 $y2 }

# wires by centre line and width, either end first
proc hwire {layer y x1 x2 w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

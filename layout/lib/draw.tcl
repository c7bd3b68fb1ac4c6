# ============================================================================
# draw.tcl  drawing helpers of every layout script
# ============================================================================
# Coordinates in um, snapped to the 5 nm grid.

proc g {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

# a rectangle of w x h centred on x y
proc crect {layer x y w h} {
    rect $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}]
}

# the box as a point, where getcell and the generators put a cell's lower left corner
proc at {x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
}

# Video amplifier: A1, As1, the offset store and A2 placed in one row and wired in two channels

file mkdir build/layout
snap internal
gds readonly true
gds rescale false
foreach block {boost a1 offset_store a2} {
    gds read build/layout/$block.gds
}
load amplifier -force

# helpers

proc um {value} { return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via3 over a landing area, with metal3 and metal4 on it
proc via3 {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# pin rectangles of a placed block, read from the table its script wrote
proc read_pins {block x0 y0} {
    global pins size
    set file [open build/layout/$block.pins]
    foreach line [split [string trim [read $file]] "\n"] {
        lassign $line name x1 y1 x2 y2
        if {$name eq "bbox"} {
            set size($block) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        } else {
            set pins($block,$name) [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
        }
    }
    close $file
}

proc place {block x0 y0} {
    box [um $x0] [um $y0] [um $x0] [um $y0]
    getcell $block child 0 0 parent [um $x0] [um $y0]
    read_pins $block $x0 $y0
}

# A pin is extended by 2 um of metal3 out of its block and the via3 sits on that extension, so
# no cut of ours lands on the via stacks that some blocks keep under their pins.
proc landing {block name toward} {
    global pins
    lassign $pins($block,$name) x1 y1 x2 y2
    if {$toward < $y1} {
        via3 $x1 [expr {$y1 - 2.0}] $x2 $y1
        return [list $x1 [expr {$y1 - 2.0}] $x2 $y1]
    }
    via3 $x1 $y2 $x2 [expr {$y2 + 2.0}]
    return [list $x1 $y2 $x2 [expr {$y2 + 2.0}]]
}

# a pin dropped or lifted on metal4 to the horizontal track at y
proc stub {block name y} {
    lassign [landing $block $name $y] x1 y1 x2 y2
    if {$y < $y1} {
        rect metal4 $x1 [expr {$y - 0.75}] $x2 $y2
    } else {
        rect metal4 $x1 $y1 $x2 [expr {$y + 0.75}]
    }
    return [list $x1 $x2]
}

# the pin brought to the outline on metal4 and labelled there as a port of the amplifier
proc port_stub {block name y net index} {
    lassign [landing $block $name $y] x1 y1 x2 y2
    if {$y < $y1} {
        rect metal4 $x1 $y $x2 $y2
        box [um $x1] [um $y] [um $x2] [um [expr {$y + 1.0}]]
    } else {
        rect metal4 $x1 $y1 $x2 $y
        box [um $x1] [um [expr {$y - 1.0}]] [um $x2] [um $y]
    }
    label $net FreeSans 0.5um 0 0 0 c metal4
    port make $index
}

# a metal3 track at y joining the listed metal4 stubs, each given as {x1 x2}
proc track {y w spans} {
    set left 1e9
    set right -1e9
    foreach span $spans {
        lassign $span x1 x2
        via3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
        set left [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
    }
    rect metal3 $left [expr {$y - $w / 2.0}] $right [expr {$y + $w / 2.0}]
}

proc port_label {net index x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net FreeSans 0.5um 0 0 0 c metal3
    port make $index
}

# a metal4 riser at x, width w, from the bottom track at y1 to the top track at y2
proc riser {x w y1 y2} {
    rect metal4 $x [expr {$y1 - 0.75}] [expr {$x + $w}] [expr {$y2 + 0.75}]
    return [list $x [expr {$x + $w}]]
}

# placement
# One row on a common base line. The gaps between blocks carry the metal4 risers of the nets
# that have pins on both edges (x, r, y and vdd), so no riser crosses a block.
set gap 9.0
set x 0.0
foreach block {boost a1 offset_store a2} {
    set file [open build/layout/$block.pins]
    lassign [lindex [split [string trim [read $file]] "\n"] 0] - bx1 by1 bx2 by2
    close $file
    place $block $x 0.0
    set origin($block) $x
    set x [expr {$x + $bx2 + $gap}]
}
set right_edge [expr {$x - $gap}]
set height 0.0
foreach block {boost a1 offset_store a2} { set height [expr {max($height, [lindex $size($block) 1])}] }
set gap_left(a1) [expr {$origin(a1) - $gap}]
set gap_left(offset_store) [expr {$origin(offset_store) - $gap}]
set gap_left(a2) [expr {$origin(a2) - $gap}]

# channel tracks
# Bottom channel below the row, top channel above the tallest block.
set bottom(vss) -6.0
set bottom(x) -10.5
set bottom(r) -13.5
set bottom(y) -16.5
set bottom(boostn) -19.5
set bottom(vdd) -22.5
set bottom_edge -26.0
set top(vdd) [expr {$height + 6.5}]
set top(boostp) [expr {$height + 11.0}]
set top(x) [expr {$height + 14.0}]
set top(r) [expr {$height + 17.0}]
set top(y) [expr {$height + 20.0}]
set top_edge [expr {$height + 24.0}]

# risers, two to a gap
set riser(x) [riser [expr {$gap_left(a1) + 2.0}] 2.0 $bottom(x) $top(x)]
set riser(r) [riser [expr {$gap_left(a1) + 5.5}] 2.0 $bottom(r) $top(r)]
set riser(y) [riser [expr {$gap_left(offset_store) + 2.0}] 2.0 $bottom(y) $top(y)]
set riser(vdd) [riser [expr {$gap_left(a2) + 2.0}] 4.0 $bottom(vdd) $top(vdd)]

# supplies
track $bottom(vss) 5.0 [list [stub boost vss $bottom(vss)] [stub a1 vss $bottom(vss)] \
    [stub offset_store vss $bottom(vss)] [stub a2 vss $bottom(vss)]]
track $top(vdd) 5.0 [list [stub boost vdd $top(vdd)] [stub a1 vdd $top(vdd)] [stub a2 vdd $top(vdd)] $riser(vdd)]
track $bottom(vdd) 2.0 [list [stub offset_store vdd $bottom(vdd)] $riser(vdd)]

# inputs and the held node
track $bottom(x) 1.5 [list [stub a1 inp $bottom(x)] $riser(x)]
track $top(x) 1.5 [list [stub boost inp $top(x)] $riser(x)]
track $bottom(r) 1.5 [list [stub a1 inn $bottom(r)] [stub a2 r $bottom(r)] $riser(r)]
track $top(r) 1.5 [list [stub boost inn $top(r)] [stub offset_store r $top(r)] $riser(r)]
track $bottom(y) 1.5 [list [stub a2 y $bottom(y)] $riser(y)]
track $top(y) 1.5 [list [stub a1 out $top(y)] [stub offset_store y $top(y)] $riser(y)]

# boost drive
track $bottom(boostn) 1.5 [list [stub boost boostn $bottom(boostn)] [stub a1 boostn $bottom(boostn)]]
track $top(boostp) 1.5 [list [stub boost boostp $top(boostp)] [stub a1 boostp $top(boostp)]]

# ports, in the schematic's order
lassign $riser(x) x1 x2
port_label x 1 $x1 [expr {$bottom(x) - 0.75}] $x2 [expr {$bottom(x) + 0.75}]
port_stub a2 out $top_edge out 2
port_stub a2 vcom $bottom_edge vcom 3
port_stub offset_store sy $bottom_edge sy 4
port_stub offset_store syb $bottom_edge syb 5
port_stub a2 rf $top_edge rf 6
port_stub a2 rfb $top_edge rfb 7
port_stub a1 ibtail $bottom_edge ib1 8
port_stub a1 ibcas $bottom_edge ib2 9
port_stub boost ib $bottom_edge ib3 10
port_stub a2 vbn $top_edge ib4 11
lassign $pins(boost,vdd) x1
port_label vdd 12 $x1 [expr {$top(vdd) - 2.5}] [expr {$x1 + 2.0}] [expr {$top(vdd) + 2.5}]
lassign $pins(boost,vss) x1
port_label vss 13 $x1 [expr {$bottom(vss) - 2.5}] [expr {$x1 + 2.0}] [expr {$bottom(vss) + 2.5}]
port_stub a2 vddo $top_edge vddo 14
port_stub a2 vsso $top_edge vsso 15

select top cell
cellname filepath amplifier build/layout
save
gds write build/layout/amplifier.gds
quit -noprompt

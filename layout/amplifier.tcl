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

source [file join [file dirname [info script]] common.tcl]

# via3 over a landing area, with metal3 and metal4 on it
proc via3 {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# pin rectangles of a placed block, read from the table its script wrote; a flipped block has
# its pins mirrored about its own height
proc read_pins {block x0 y0 flip} {
    global pins size
    set file [open build/layout/$block.pins]
    foreach line [split [string trim [read $file]] "\n"] {
        lassign $line name x1 y1 x2 y2
        if {$name eq "bbox"} {
            set size($block) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
            set height $y2
        } elseif {$flip} {
            set pins($block,$name) [list [expr {$x0 + $x1}] [expr {$y0 + $height - $y2}] \
                [expr {$x0 + $x2}] [expr {$y0 + $height - $y1}]]
        } else {
            set pins($block,$name) [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
        }
    }
    close $file
}

proc place {block x0 y0 flip} {
    box [um $x0] [um $y0] [um $x0] [um $y0]
    getcell $block child 0 0 parent [um $x0] [um $y0]
    if {$flip} {
        upsidedown
    }
    read_pins $block $x0 $y0 $flip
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
# One row on a common base line. A1 and the offset store are flipped so that Y, the loop's
# dominant-pole node, joins A1, S_Y and A2 on one short track below the row. The gaps between
# blocks carry the metal4 risers of the nets that have pins on both edges.
set gap 9.0
set x 0.0
foreach {block flip} {boost 0 a1 1 offset_store 1 a2 0} {
    set file [open build/layout/$block.pins]
    lassign [lindex [split [string trim [read $file]] "\n"] 0] - bx1 by1 bx2 by2
    close $file
    place $block $x 0.0 $flip
    set origin($block) $x
    set x [expr {$x + $bx2 + $gap}]
}
set height 0.0
foreach block {boost a1 offset_store a2} { set height [expr {max($height, [lindex $size($block) 1])}] }
foreach block {a1 offset_store a2} { set gap_left($block) [expr {$origin($block) - $gap}] }

# channel tracks
# Bottom channel below the row, top channel above the tallest block.
set bottom(y) -5.0
set bottom(vss) -9.0
set bottom(r) -13.0
set bottom(vdd) -16.0
set bottom(boostn) -19.0
set bottom(boostp) -22.0
set bottom_edge -25.5
# The boost drive sits next to the blocks and the VSS track shields X and R from it: As1's
# outputs settle slowly after a boost, and 1.2 fF of parallel run between them and R moved the
# stored offset by up to 0.5 mV.
set top(vdd) [expr {$height + 6.5}]
set top(boostn) [expr {$height + 11.0}]
set top(boostp) [expr {$height + 14.0}]
set top(vss) [expr {$height + 18.0}]
set top(x) [expr {$height + 22.0}]
set top(r) [expr {$height + 25.0}]
set top_edge [expr {$height + 28.5}]

# risers
set riser(boostn) [riser [expr {$gap_left(a1) + 1.5}] 2.0 $bottom(boostn) $top(boostn)]
set riser(boostp) [riser [expr {$gap_left(a1) + 5.0}] 2.0 $bottom(boostp) $top(boostp)]
set riser(r) [riser [expr {$gap_left(offset_store) + 1.5}] 2.0 $bottom(r) $top(r)]
set riser(vdd) [riser [expr {$gap_left(offset_store) + 4.5}] 3.0 $bottom(vdd) $top(vdd)]
set riser(vss) [riser [expr {$gap_left(a2) + 1.5}] 5.0 $bottom(vss) $top(vss)]

# supplies
track $bottom(vss) 4.0 [list [stub boost vss $bottom(vss)] [stub a2 vss $bottom(vss)] $riser(vss)]
track $top(vss) 4.0 [list [stub a1 vss $top(vss)] [stub offset_store vss $top(vss)] $riser(vss)]
track $top(vdd) 4.0 [list [stub boost vdd $top(vdd)] [stub offset_store vdd $top(vdd)] \
    [stub a2 vdd $top(vdd)] $riser(vdd)]
track $bottom(vdd) 2.0 [list [stub a1 vdd $bottom(vdd)] $riser(vdd)]

# loop nodes
track $bottom(y) 1.5 [list [stub a1 out $bottom(y)] [stub offset_store y $bottom(y)] [stub a2 y $bottom(y)]]
track $top(x) 1.5 [list [stub a1 inp $top(x)] [stub boost inp $top(x)]]
track $top(r) 1.5 [list [stub a1 inn $top(r)] [stub boost inn $top(r)] $riser(r)]
track $bottom(r) 1.5 [list [stub offset_store r $bottom(r)] [stub a2 r $bottom(r)] $riser(r)]

# boost drive
track $top(boostn) 1.5 [list [stub a1 boostn $top(boostn)] $riser(boostn)]
track $bottom(boostn) 1.5 [list [stub boost boostn $bottom(boostn)] $riser(boostn)]
track $top(boostp) 1.5 [list [stub boost boostp $top(boostp)] $riser(boostp)]
track $bottom(boostp) 1.5 [list [stub a1 boostp $bottom(boostp)] $riser(boostp)]

# ports, in the schematic's order
lassign $pins(boost,inp) x1 y1 x2
port_label x 1 $x1 [expr {$top(x) - 0.75}] $x2 [expr {$top(x) + 0.75}]
port_stub a2 out $top_edge out 2
port_stub a2 vcom $bottom_edge vcom 3
port_stub offset_store sy $top_edge sy 4
port_stub offset_store syb $top_edge syb 5
port_stub a2 rf $top_edge rf 6
port_stub a2 rfb $top_edge rfb 7
port_stub a1 ibtail $top_edge ib1 8
port_stub a1 ibcas $top_edge ib2 9
port_stub boost ib $bottom_edge ib3 10
port_stub a2 vbn $top_edge ib4 11
lassign $pins(boost,vdd) x1
port_label vdd 12 $x1 [expr {$top(vdd) - 2.0}] [expr {$x1 + 2.0}] [expr {$top(vdd) + 2.0}]
lassign $pins(boost,vss) x1
port_label vss 13 $x1 [expr {$bottom(vss) - 2.0}] [expr {$x1 + 2.0}] [expr {$bottom(vss) + 2.0}]
port_stub a2 vddo $top_edge vddo 14
port_stub a2 vsso $top_edge vsso 15

select top cell
cellname filepath amplifier build/layout
save
gds write build/layout/amplifier.gds
quit -noprompt

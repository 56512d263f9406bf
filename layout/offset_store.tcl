# A1 offset store: Caz on r, the S_Y transmission gate and its charge dummies

file mkdir build/layout
load offset_store -force
select top cell
select area
delete
box 0 0 0 0
snap internal

# helpers

source [file join [file dirname [info script]] common.tcl]

proc fmt {v} { format %.3f [snap $v] }

# Cuts are queued and painted last, because metal painted over a contact in
# Magic replaces it.
set cuts {}
proc rect {layer x1 y1 x2 y2} {
    if {[string match via* $layer]} {
        lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
        return
    }
    paint_rect $layer $x1 $y1 $x2 $y2
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# single via with square pads on both metals
proc via {cut x y {pad 0.2}} {
    switch $cut {
        via1 { set layers {metal1 metal2} }
        via2 { set layers {metal2 metal3} }
    }
    foreach layer $layers { square $layer $x $y $pad }
    square $cut $x $y 0.1
}

# metal3 up to metal5, and on to the top metal for a top plate
proc stack {x y top} {
    square metal3 $x $y 0.6
    square metal4 $x $y 0.6
    square via3 $x $y 0.45
    square metal5 $x $y 0.7
    square via4 $x $y 0.45
    if {$top} {
        square metal6 $x $y 0.7
        square via5 $x $y 0.31
    }
}

# Devices are placed by the lower left corner of their active area, with the
# gate contact below it. Offsets are those of the generator's output.
proc mos {type name ax ay w l} {
    global dev
    if {$type eq "nmos"} {
        set x $ax
        set y [expr {$ay - 0.37}]
    } else {
        set x [expr {$ax - 0.62}]
        set y [expr {$ay - 0.62}]
    }
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    set p [sg13g2::sg13_hv_${type}_defaults]
    foreach {key value} [list w $w l $l nf 1 topc 0 botc 1 doports 0] {
        dict set p $key $value
    }
    magic::gencell sg13g2::sg13_hv_$type $name {*}$p
    dict set dev $name [dict create ax $ax ay $ay w $w l $l]
}
proc g {name key} { dict get $::dev $name $key }

# strip 0 is the left source/drain, strip 1 the right one
proc strip {name k} { expr {[g $name ax] + 0.15 + $k * ([g $name l] + 0.38)} }
proc gate {name} { expr {[g $name ax] + 0.34 + [g $name l] / 2.0} }
proc right {name} { expr {[g $name ax] + [g $name l] + 0.68} }
proc stripTop {name} { expr {[g $name ay] + [g $name w] - 0.03} }
proc gatePad {name} { expr {[g $name ay] - 0.22} }

# floor plan

set yActive 4.2
set xNmos 7.5
set gap 0.5
set ringMargin 0.4
set ringBottom 0.59
set wellGap 1.8
set yCap 8.4
set capSide 25.6
set capPlate 26.8
set height [expr {$yCap + $capPlate + 2.4}]
set pinHeight 2.0

# switch and dummies, each dummy beside its own switch device with its gate
# contact on the same side

mos nmos xdummy_n $xNmos $yActive 0.5 0.6
mos nmos xsy_n [expr {[right xdummy_n] + $gap}] $yActive 1 0.6
set nmosLeft [expr {$xNmos - $ringMargin}]
set nmosRight [expr {[right xsy_n] + $ringMargin}]

set pmosLeft [expr {$nmosRight + $wellGap}]
mos pmos xsy_p [expr {$pmosLeft + $ringMargin}] $yActive 2.5 0.5
mos pmos xdummy_p [expr {[right xsy_p] + $gap}] $yActive 1.25 0.5
set pmosRight [expr {[right xdummy_p] + $ringMargin}]

set ringLow [expr {$yActive - $ringBottom}]
# The rings sit further from the ungated ends than the generator's own:
# pSD must clear an NFET gate by 0.4 um, and the PMOS implant reaches 0.4 um
# past its active.
set nmosHigh [expr {$yActive + 1.0 + 0.6}]
set pmosHigh [expr {$yActive + 2.5 + 0.75}]

# offset store capacitor

box 0 0 0 0
set p [sg13g2::cap_cmim_defaults]
dict set p w $capSide
dict set p l $capSide
dict set p doports 0
magic::gencell sg13g2::cap_cmim xcaz {*}$p
select cell xcaz
lassign [box values] x1 y1 x2 y2
move e [fmt [expr {-$x1}]]um
move n [fmt [expr {$yCap - $y1}]]um
select clear
set capTop [expr {$yCap + $capPlate}]

# r: dummy strips and the inner switch strips, each device pair up to its own
# stack. The two stacks meet through the top plate, so r never crosses y.

# The NMOS bar runs on over half of the switch NMOS's gate (sy), as it crosses the dummy's
# gate (syb), so that r couples to sy and syb alike: their swings are opposite and cancel on r.
set yBarN [expr {$yActive + 0.32}]
hwire metal2 $yBarN [expr {[strip xdummy_n 0] - 0.1}] [expr {[gate xsy_n] + 0.14}] 0.3
set yBarP [expr {[stripTop xdummy_p] - 0.15}]
hwire metal2 $yBarP [expr {[strip xsy_p 1] - 0.1}] [expr {[strip xdummy_p 1] + 0.1}] 0.3

set yStack 6.6
set xStackN [strip xdummy_n 1]
set xStackP [strip xdummy_p 1]
foreach {x yBar} [list $xStackN $yBarN $xStackP $yBarP] {
    via via2 $x $yBar 0.15
    vwire metal3 $x $yBar $yStack 0.4
    stack $x $yStack 1
    vwire metal6 $x [expr {$yStack - 0.7}] [expr {$yCap + 1.2}] 1.64
}

# r pin, through the top plate
set xR 20.0
set yPinStack [expr {$height - 1.0}]
stack $xR $yPinStack 1
vwire metal6 $xR [expr {$capTop - 1.3}] [expr {$yPinStack + 0.7}] 1.64

# y: outer strips of the two switch devices, up to the top edge under the
# bottom plate

set yY [expr {$yActive + 0.65}]
set xY 11.8
hwire metal2 $yY [expr {[strip xsy_n 1] - 0.1}] [expr {[strip xsy_p 0] + 0.1}] 0.3
via via2 $xY $yY
vwire metal3 $xY $yY [expr {$height - $pinHeight}] 0.6

# sy and syb below the row. sy runs on metal2 at yA, the line nearer the row, and syb on
# metal2 at yB, jumping over sy on metal3 at the switch PMOS. With syb on the nearer line r took
# about 0.04 fF more from syb than from sy through these lines; the rest of the store's 0.11 fF
# imbalance came from the NMOS bar above. Together the two leave r within 0.01 fF of equal.

set yA 3.1
set yB 2.45
set xSyb 7.0
set xSy [gate xsy_n]
set xVdd 16.2
set xVss 2.4

foreach name {xsy_n xdummy_p} {
    vwire metal2 [gate $name] [gatePad $name] [expr {$yA - 0.15}] 0.28
}
hwire metal2 $yA [expr {$xSy - 0.2}] [expr {[gate xdummy_p] + 0.14}] 0.3
via via2 $xSy $yA
vwire metal3 $xSy $yA $pinHeight 0.4

set yJump 3.7
set xJump [gate xsy_p]
vwire metal2 [gate xdummy_n] [gatePad xdummy_n] [expr {$yB - 0.15}] 0.28
vwire metal2 $xJump [gatePad xsy_p] $yJump 0.28
via via2 $xJump $yJump
vwire metal3 $xJump $yJump $yB 0.4
via via2 $xJump $yB
hwire metal2 $yB [expr {$xSyb - 0.2}] [expr {$xJump + 0.2}] 0.3
vwire metal2 $xSyb $yB 0.8 0.4
via via2 $xSyb 1.0

# vss: the substrate ring out to a metal3 trunk, which also takes the bottom
# plate through a stack just below the capacitor

set yVssLink 4.5
hwire metal1 $yVssLink [expr {$xVss - 0.2}] $nmosLeft 0.3
via via1 $xVss $yVssLink
via via2 $xVss $yVssLink
vwire metal3 $xVss $pinHeight [expr {$yCap - 0.7}] 0.8
stack $xVss [expr {$yCap - 0.7}] 0
rect metal5 [expr {$xVss - 0.7}] [expr {$yCap - 0.7}] [expr {$xVss + 0.7}] [expr {$yCap + 0.3}]

# vdd: well ring down to its pin
set yVddVia [expr {$ringLow - 0.5}]
vwire metal1 $xVdd $yVddVia $ringLow 0.3
via via1 $xVdd $yVddVia
vwire metal2 $xVdd $yVddVia 0.8 0.4
via via2 $xVdd 1.0

# substrate ring and n-well with its tie ring

box [fmt $nmosLeft]um [fmt $ringLow]um [fmt $nmosRight]um [fmt $nmosHigh]um
sg13g2::hvsubconn_guard_draw
box [fmt $pmosLeft]um [fmt $ringLow]um [fmt $pmosRight]um [fmt $pmosHigh]um
sg13g2::hvnwell_draw

# The devices' own thick-oxide markers leave a 0.84 um band on the well ring
# above the short PMOS dummy (TGO.f), so one block covers both rings.
set oxide [lmap v [list [expr {$nmosLeft - 0.42}] [expr {$ringLow - 0.42}] \
        [expr {$pmosRight + 0.42}] [expr {$pmosHigh + 0.42}]] {fmt $v}]
property MASKHINTS_THKOX [join $oxide]

foreach cut $cuts {
    lassign $cut layer x1 y1 x2 y2
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# ports on metal3, in the subcircuit's order

set pins {}
proc pin {name x1 y1 x2 y2} {
    global pins
    rect metal3 $x1 $y1 $x2 $y2
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name FreeSans 0.5 0 0 0 c metal3
    port make [expr {[llength $pins] + 1}]
    lappend pins [list $name $x1 $y1 $x2 $y2]
}
# sy sits off centre on its jumper to stay 1.5 um clear of syb
set yTopPin [expr {$height - $pinHeight}]
pin y [expr {$xY - 1.0}] $yTopPin [expr {$xY + 1.0}] $height
pin r [expr {$xR - 1.0}] $yTopPin [expr {$xR + 1.0}] $height
pin sy [expr {$xSy - 0.3}] 0 [expr {$xSy + 1.7}] $pinHeight
pin syb [expr {$xSyb - 1.0}] 0 [expr {$xSyb + 1.0}] $pinHeight
pin vdd [expr {$xVdd - 2.0}] 0 [expr {$xVdd + 2.0}] $pinHeight
pin vss [expr {$xVss - 2.0}] 0 [expr {$xVss + 2.0}] $pinHeight

# write out

units microns
select top cell
lassign [box values] llx lly urx ury
puts "offset_store bbox $llx $lly $urx $ury"

# A path given to save would rename the cell, so set its folder instead.
cellname filepath offset_store build/layout
save
gds write build/layout/offset_store.gds

set out [open build/layout/offset_store.pins w]
puts $out "bbox [fmt $llx] [fmt $lly] [fmt $urx] [fmt $ury]"
foreach p $pins {
    lassign $p name x1 y1 x2 y2
    puts $out "$name [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]"
}
close $out

quit -noprompt

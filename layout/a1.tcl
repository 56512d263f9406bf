# A1 input stage, folded cascode OTA with NMOS inputs (IHP SG13G2, sg13_hv)

file mkdir build/layout
load a1 -force
snap internal

source [file join [file dirname [info script]] common.tcl]

# GDS output adds a thick-oxide marker 0.27 um past every hv diffusion, and the
# ring diffusion is outermost, so the drawing is moved right by that much to
# put the GDS origin at the lower left corner.
set origin_x 0.27

# helpers

proc bx {x1 y1 x2 y2} {
    box [um [expr {$x1 + $::origin_x}]] [um $y1] [um [expr {$x2 + $::origin_x}]] [um $y2]
}

proc m1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc m2 {x1 y1 x2 y2} { rect metal2 $x1 $y1 $x2 $y2 }
proc m3 {x1 y1 x2 y2} { rect metal3 $x1 $y1 $x2 $y2 }


# via with landing pads on both metals
proc via {cut x y {w 0.2} {h 0.2} {pad 0.1}} {
    switch $cut {
        via1 { set lo metal1; set hi metal2 }
        via2 { set lo metal2; set hi metal3 }
    }
    set x1 [expr {$x - $w / 2.0}]; set x2 [expr {$x + $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]; set y2 [expr {$y + $h / 2.0}]
    rect $lo [expr {$x1 - $pad}] [expr {$y1 - $pad}] [expr {$x2 + $pad}] [expr {$y2 + $pad}]
    rect $hi [expr {$x1 - $pad}] [expr {$y1 - $pad}] [expr {$x2 + $pad}] [expr {$y2 + $pad}]
    rect $cut $x1 $y1 $x2 $y2
}
proc v1 {x y {w 0.2} {h 0.2}} { via via1 $x $y $w $h }
proc v2 {x y {w 0.2} {h 0.2}} { via via2 $x $y $w $h }
proc v12 {x y {w 0.2} {h 0.2}} { via via1 $x $y $w $h; via via2 $x $y $w $h }

# via2 onto a device strip, under a metal3 bus of height h centred at y
proc v2strip {x y h} { rect via2 [expr {$x - 0.1}] [expr {$y - $h / 2.0 + 0.05}] [expr {$x + 0.1}] [expr {$y + $h / 2.0 - 0.05}] }

# substrate and well tap bars; the box is the contact area
proc ptap {x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    sg13g2::hvsubconn_draw
}
proc ntap {x1 y1 x2 y2} {
    rect hvnsc $x1 $y1 $x2 $y2
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    if {$x2 - $x1 > $y2 - $y1} {
        m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

# Devices are placed from their lower left corner. Strip and gate centres follow
# from the generator's fixed offsets, which were read off its output for these
# lengths: a strip sits 0.15 um into the diffusion, a gate 0.19 um past a strip,
# and a pad 0.22 um beyond the diffusion end.
proc mos {name type x y w l nf args} {
    global dev
    bx $x $y $x $y
    set p [sg13g2::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach {k v} $args { dict set p $k $v }
    magic::gencell sg13g2::$type $name {*}$p
    set botc [dict get $p botc]
    if {[string match *pmos $type]} {
        set x0 [expr {$x + 0.62}]
        set y0 [expr {$y + 0.62}]
    } else {
        set x0 $x
        set y0 [expr {$y + ($botc ? 0.37 : 0.18)}]
    }
    set pitch [expr {$l + 0.38}]
    set strips {}
    set gates {}
    if {[dict get $p doverlap]} {
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$x0 + 0.15 + $k * $pitch}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [expr {$x0 + 0.34 + $l / 2.0 + $k * $pitch}]
        }
    } else {
        for {set k 0} {$k < $nf} {incr k} {
            set left [expr {$x0 + 0.15 + $k * ($l + 0.89)}]
            lappend strips $left [expr {$left + $pitch}]
            lappend gates [expr {$left + 0.19 + $l / 2.0}]
        }
    }
    dict set dev $name strips $strips
    dict set dev $name gates $gates
    dict set dev $name y0 $y0
    dict set dev $name y1 [expr {$y0 + $w}]
    dict set dev $name l $l
}

proc strip {name k} { lindex [dict get $::dev $name strips] $k }
proc gate {name k} { lindex [dict get $::dev $name gates] $k }
proc y0 {name} { dict get $::dev $name y0 }
proc y1 {name} { dict get $::dev $name y1 }
proc toppad {name} { expr {[y1 $name] + 0.22} }
proc botpad {name} { expr {[y0 $name] - 0.22} }

# metal1 stub from a strip down (or up) to a rail at yr
proc stub {name k yr} {
    set x [strip $name $k]
    if {$yr < [y0 $name]} {
        m1 [expr {$x - 0.15}] $yr [expr {$x + 0.15}] [expr {[y0 $name] + 0.3}]
    } else {
        m1 [expr {$x - 0.15}] [expr {[y1 $name] - 0.3}] [expr {$x + 0.15}] $yr
    }
}

# metal1 bar over a row of gate pads at height y, from x1 to x2
proc gatebar {y x1 x2} { hwire metal1 $y $x1 $x2 0.21 }

# ABAB pairs: the first two islands point one way, the last two the other, so
# each device has one island of each orientation and both ends are sources.
set sourceA {0 5}
set sourceB {2 7}
set drainA {1 4}
set drainB {3 6}

proc xspan {name ks {pad 0.1}} {
    set xs [lmap k $ks {strip $name $k}]
    list [expr {[tcl::mathfunc::min {*}$xs] - $pad}] [expr {[tcl::mathfunc::max {*}$xs] + $pad}]
}

# floor plan (um)

set yRail 3.0
set yTop 30.0
set yNtapB 32.3
set yNtapT 49.8
set yTopEdge 53.0
set xRingL 0.24
set xRingR 42.6
set xNtapL 1.9
set xNtapR 39.1

set xBoostn 1.8
set xTail 6.5
set xFold1 8.7
set xFold2 23.5
set xInn 25.5
set xInp 26.7
set xIbtail 27.9
set xOut 29.1
set xMirror 30.3
set xBot1 31.5
set xColumn 32.3
set xBot2 40.4
set xIbcas 41.6
set xIbtailPort 10.3

set yNmosRow 3.75
set yPmos 32.98

# NMOS devices

mos xbt sg13_hv_nmos 3.0 $yNmosRow 15 0.6 2 topc 1 botc 0 viagate 0
mos xtail sg13_hv_nmos 11.12 $yNmosRow 4 1 7 topc 1 botc 0 viagate 0

# input pair: rows ABBAABBA over BAABBAAB with their gates facing the channel
set xArray 12.03
mos xin_b sg13_hv_nmos $xArray 9.65 8 0.6 8 topc 1 botc 0
mos xin_t sg13_hv_nmos $xArray 19.46 8 0.6 8 topc 0 botc 1
set xDummyL [expr {$xArray - 1.58}]
set xDummyR [expr {$xArray + 8.44}]
mos dum_bl sg13_hv_nmos $xDummyL 9.65 8 0.6 1 topc 1 botc 0 viagate 0
mos dum_br sg13_hv_nmos $xDummyR 9.65 8 0.6 1 topc 1 botc 0 viagate 0
mos dum_tl sg13_hv_nmos $xDummyL 19.46 8 0.6 1 topc 0 botc 1 viagate 0
mos dum_tr sg13_hv_nmos $xDummyR 19.46 8 0.6 1 topc 0 botc 1 viagate 0

# mirror, cascodes and bias, ABAB pairs
mos xm12 sg13_hv_nmos $xColumn $yNmosRow 4 1 4 topc 1 botc 0 viagate 0 doverlap 0
mos xnc sg13_hv_nmos [expr {$xColumn + 7.35 - 5.68}] 8.75 1 5 1 topc 1 botc 0 viagate 0
mos xc34 sg13_hv_nmos $xColumn 10.8 4 0.6 4 topc 1 botc 0 viagate 0 doverlap 0
mos xdfc sg13_hv_nmos 31.0 26.63 2 1 2 topc 0 botc 1 viagate 0

# PMOS devices

mos xbf sg13_hv_pmos 2.08 $yPmos 15 0.5 4 topc 1 botc 0 viagate 0 doverlap 0
mos xf sg13_hv_pmos 8.78 $yPmos 7 1 4 topc 1 botc 0 viagate 0 doverlap 0
mos xc12 sg13_hv_pmos 16.83 $yPmos 5 0.5 4 topc 1 botc 0 viagate 0 doverlap 0
mos xpf sg13_hv_pmos 30.38 $yPmos 2 1 1 topc 1 botc 0 viagate 0
mos xpc sg13_hv_pmos 33.14 $yPmos 1 4 1 topc 1 botc 0 viagate 0

# substrate ring and the input pair's guard ring

ptap $xRingL [expr {$yRail - 0.17}] $xRingR [expr {$yRail + 0.17}]
ptap $xRingL [expr {$yTop - 0.17}] $xRingR [expr {$yTop + 0.17}]
ptap [expr {$xRingL - 0.17}] $yRail [expr {$xRingL + 0.17}] $yTop
ptap [expr {$xRingR - 0.17}] $yRail [expr {$xRingR + 0.17}] $yTop

set ringL 9.8
set ringR 22.4
set ringB 9.0
set ringT 28.66
bx $ringL $ringB $ringR $ringT
sg13g2::hvsubconn_guard_draw
set xMid [expr {($ringL + $ringR) / 2.0}]
m1 [expr {$xMid - 0.5}] $ringT [expr {$xMid + 0.5}] $yTop

# n-well and its tap ring

rect nwell 0.86 31.26 [expr {$xNtapR + 0.86}] 50.84
ntap $xNtapL [expr {$yNtapB - 0.17}] $xNtapR [expr {$yNtapB + 0.17}]
ntap $xNtapL [expr {$yNtapT - 0.17}] $xNtapR [expr {$yNtapT + 0.17}]
ntap [expr {$xNtapL - 0.17}] $yNtapB [expr {$xNtapL + 0.17}] $yNtapT
ntap [expr {$xNtapR - 0.17}] $yNtapB [expr {$xNtapR + 0.17}] $yNtapT

# vss sources

foreach k {0 2} { stub xbt $k $yRail }
foreach k {0 2 4 6} { stub xtail $k $yRail }
foreach k [concat $sourceA $sourceB] { stub xm12 $k $yRail }
stub xdfc 1 $yTop

# xnc source goes right to the ring, kept low to clear the ibcas via
set x [strip xnc 1]
m1 [expr {$x - 0.15}] [expr {[y0 xnc] + 0.07}] $xRingR [expr {[y0 xnc] + 0.57}]

# dummies: gate, source and drain onto the guard ring
foreach {d side} {dum_bl L dum_br R dum_tl L dum_tr R} {
    if {[string match *_b* $d]} { set yp [toppad $d] } else { set yp [botpad $d] }
    set xa [expr {[strip $d 0] - 0.15}]
    set xb [expr {[strip $d 1] + 0.15}]
    if {$side eq "L"} { set xa $ringL } else { set xb $ringR }
    gatebar $yp $xa $xb
    foreach k {0 1} { stub $d $k $yp }
}

# vdd sources

foreach name {xbf xf} {
    foreach k [concat $sourceA $sourceB] { stub $name $k $yNtapB }
}
stub xpf 1 $yNtapB
stub xpc 1 $yNtapB

# input pair rows: three metal3 buses over each row. The fold buses are ordered
# so that each of them has the same neighbours over the two rows.

set busHeight 1.2
foreach {row order} {xin_t {tail fold1 fold2} xin_b {fold1 fold2 tail}} {
    foreach net $order off {1.6 4.0 6.4} {
        set ybus($row,$net) [expr {[y0 $row] + $off}]
    }
}
set xRowLeft [expr {[strip xin_b 0] - 0.15}]
set xRowRight [expr {[strip xin_b 8] + 0.15}]
foreach row {xin_t xin_b} {
    for {set k 0} {$k <= 8} {incr k} {
        if {$k % 2} {
            set net tail
        } elseif {($k % 4 == 0) == ($row eq "xin_t")} {
            set net fold1
        } else {
            set net fold2
        }
        v2strip [strip $row $k] $ybus($row,$net) $busHeight
    }
    hwire metal3 $ybus($row,fold1) [expr {$xFold1 - 0.3}] $xRowRight $busHeight
    hwire metal3 $ybus($row,fold2) $xRowLeft [expr {$xFold2 + 0.3}] $busHeight
    hwire metal3 $ybus($row,tail) [expr {$xTail - 0.3}] $xRowRight $busHeight
    foreach {net xv} [list fold1 $xFold1 fold2 $xFold2 tail $xTail] {
        rect via2 [expr {$xv - 0.15}] [expr {$ybus($row,$net) - 0.5}] [expr {$xv + 0.15}] [expr {$ybus($row,$net) + 0.5}]
    }
}

# channel between the rows: inp on metal3 at both pad rows, inn on a metal2 bar
set yPadBottom [toppad xin_b]
set yPadTop [botpad xin_t]
set yInn [expr {($yPadBottom + $yPadTop) / 2.0}]
set padWidth 0.38
set inpBottom {1 2 5 6}
set inpTop {0 3 4 7}
for {set k 0} {$k < 8} {incr k} {
    set xb [gate xin_b $k]
    set xt [gate xin_t $k]
    if {$k in $inpBottom} {
        m2 [expr {$xb - $padWidth / 2}] [expr {$yPadBottom - 0.145}] [expr {$xb + $padWidth / 2}] [expr {$yPadBottom + 0.25}]
        rect via2 [expr {$xb - 0.1}] [expr {$yPadBottom - 0.1}] [expr {$xb + 0.1}] [expr {$yPadBottom + 0.1}]
    } else {
        m2 [expr {$xb - $padWidth / 2}] [expr {$yPadBottom - 0.145}] [expr {$xb + $padWidth / 2}] [expr {$yInn + 0.15}]
    }
    if {$k in $inpTop} {
        m2 [expr {$xt - $padWidth / 2}] [expr {$yPadTop - 0.25}] [expr {$xt + $padWidth / 2}] [expr {$yPadTop + 0.145}]
        rect via2 [expr {$xt - 0.1}] [expr {$yPadTop - 0.1}] [expr {$xt + 0.1}] [expr {$yPadTop + 0.1}]
    } else {
        m2 [expr {$xt - $padWidth / 2}] [expr {$yInn - 0.15}] [expr {$xt + $padWidth / 2}] [expr {$yPadTop + 0.145}]
    }
}
set xInpJoin 11.0
hwire metal3 $yPadBottom [expr {$xInpJoin - 0.2}] [expr {[gate xin_b 6] + 0.2}] 0.4
hwire metal3 $yPadTop [expr {$xInpJoin - 0.2}] [expr {$xInp + 0.3}] 0.4
vwire metal3 $xInpJoin [expr {$yPadBottom - 0.2}] [expr {$yPadTop + 0.2}] 0.4
set xInnVia 22.7
hwire metal2 $yInn [expr {[gate xin_b 0] - $padWidth / 2}] [expr {$xInnVia + 0.15}] 0.3
rect via2 [expr {$xInnVia - 0.1}] [expr {$yInn - 0.1}] [expr {$xInnVia + 0.1}] [expr {$yInn + 0.1}]
hwire metal3 $yInn [expr {$xInnVia - 0.25}] [expr {$xInn + 0.3}] 0.3

# fold1 and fold2 rise on equal metal2 verticals, mirrored about the array
set yPdiff [expr {$yPmos + 0.62}]
set yPmosFold1 [expr {$yPdiff + 0.7}]
set yPmosMirror [expr {$yPdiff + 1.7}]
set yPmosOut [expr {$yPdiff + 2.7}]
set yPmosFold2 [expr {$yPdiff + 3.7}]
set yFoldLo [expr {$ybus(xin_b,fold1) - 0.6}]
set yFoldHi [expr {$yPmosFold2 + 0.35}]
vwire metal2 $xFold1 $yFoldLo $yFoldHi 0.5
vwire metal2 $xFold2 $yFoldLo $yFoldHi 0.5

# tail: one metal3 bus over xbt and the tail row, up to the array on metal2
set yTailBus 5.9
hwire metal3 $yTailBus [expr {[strip xbt 1] - 0.3}] [expr {[strip xtail 5] + 0.3}] 1.0
v2strip [strip xbt 1] $yTailBus 1.0
foreach k {1 3 5} { v2strip [strip xtail $k] $yTailBus 1.0 }
rect via2 [expr {$xTail - 0.15}] [expr {$yTailBus - 0.4}] [expr {$xTail + 0.15}] [expr {$yTailBus + 0.4}]
vwire metal2 $xTail [expr {$yTailBus - 0.5}] [expr {max($ybus(xin_b,tail), $ybus(xin_t,tail)) + 0.6}] 0.5

# ibtail: tail row gates and the xdt diode, on to the port and to xdf/xdc
set yIbtailBar [toppad xtail]
gatebar $yIbtailBar [expr {$xIbtailPort - 0.2}] [expr {$xIbtail + 0.2}]
stub xtail 7 $yIbtailBar
v1 $xIbtailPort $yIbtailBar
v1 $xIbtail $yIbtailBar
set yXdfcBar [botpad xdfc]
vwire metal2 $xIbtail $yIbtailBar $yXdfcBar 0.4
v1 $xIbtail $yXdfcBar
gatebar $yXdfcBar [expr {$xIbtail - 0.2}] [expr {[gate xdfc 1] + 0.3}]

# boostn: xbt gates
set yBoostnBar [toppad xbt]
gatebar $yBoostnBar [expr {$xBoostn - 0.2}] [expr {[gate xbt 1] + 0.3}]
v1 $xBoostn $yBoostnBar

# mirror xm1/xm2 drains, bot1 out to the left and bot2 to the right
set yMirBot1 [expr {[y0 xm12] + 1.3}]
set yMirBot2 [expr {[y0 xm12] + 2.7}]
hwire metal3 $yMirBot1 [expr {$xBot1 - 0.25}] [lindex [xspan xm12 $drainA] 1] 0.8
hwire metal3 $yMirBot2 [lindex [xspan xm12 $drainB] 0] [expr {$xBot2 + 0.25}] 0.8
foreach k $drainA { v2strip [strip xm12 $k] $yMirBot1 0.8 }
foreach k $drainB { v2strip [strip xm12 $k] $yMirBot2 0.8 }
rect via2 [expr {$xBot1 - 0.15}] [expr {$yMirBot1 - 0.3}] [expr {$xBot1 + 0.15}] [expr {$yMirBot1 + 0.3}]
rect via2 [expr {$xBot2 - 0.15}] [expr {$yMirBot2 - 0.3}] [expr {$xBot2 + 0.15}] [expr {$yMirBot2 + 0.3}]

# cascodes xc3/xc4
set yCasBot1 [expr {[y0 xc34] + 0.5}]
set yCasBot2 [expr {[y0 xc34] + 1.5}]
set yCasMirror [expr {[y0 xc34] + 2.5}]
set yCasOut [expr {[y0 xc34] + 3.45}]
hwire metal3 $yCasBot1 [expr {$xBot1 - 0.25}] [lindex [xspan xc34 $sourceA] 1] 0.6
hwire metal3 $yCasBot2 [lindex [xspan xc34 $sourceB] 0] [expr {$xBot2 + 0.25}] 0.6
hwire metal3 $yCasMirror [expr {$xMirror - 0.25}] [lindex [xspan xc34 $drainA] 1] 0.6
hwire metal3 $yCasOut [expr {$xOut - 0.25}] [lindex [xspan xc34 $drainB] 1] 0.6
foreach k $sourceA { v2strip [strip xc34 $k] $yCasBot1 0.6 }
foreach k $sourceB { v2strip [strip xc34 $k] $yCasBot2 0.6 }
foreach k $drainA { v2strip [strip xc34 $k] $yCasMirror 0.6 }
foreach k $drainB { v2strip [strip xc34 $k] $yCasOut 0.6 }
foreach {xv yv} [list $xBot1 $yCasBot1 $xBot2 $yCasBot2 $xMirror $yCasMirror $xOut $yCasOut] {
    rect via2 [expr {$xv - 0.15}] [expr {$yv - 0.2}] [expr {$xv + 0.15}] [expr {$yv + 0.2}]
}
vwire metal2 $xBot1 [expr {$yMirBot1 - 0.4}] [expr {$yCasBot1 + 0.3}] 0.5
vwire metal2 $xBot2 [expr {$yMirBot2 - 0.4}] [expr {$yCasBot2 + 0.3}] 0.5

# mirror gates, wide-swing from the xc3 drain
set yMirrorBar [toppad xm12]
gatebar $yMirrorBar [expr {$xMirror - 0.2}] [expr {[gate xm12 3] + 0.4}]
v1 $xMirror $yMirrorBar
vwire metal2 $xMirror $yMirrorBar [expr {$yPmosMirror + 0.35}] 0.5

# ibcas: xnc diode and the xc3/xc4 gates
set yXncBar [toppad xnc]
set yXc34Bar [toppad xc34]
stub xnc 0 $yXncBar
gatebar $yXncBar [expr {[strip xnc 0] - 0.15}] [expr {$xIbcas + 0.2}]
gatebar $yXc34Bar [expr {[gate xc34 0] - 0.3}] [expr {$xIbcas + 0.2}]
v1 $xIbcas $yXncBar
v1 $xIbcas $yXc34Bar
vwire metal2 $xIbcas 0.8 $yXc34Bar 0.4

# PMOS buses: fold1 and fold2 span the same length across xbf, xf and xc12,
# with mirror and out between them so that each sees its own cascode output
set xPmosBusL [expr {[strip xbf 0] - 0.35}]
set xPmosBusR [expr {$xFold2 + 0.25}]
hwire metal3 $yPmosFold1 $xPmosBusL $xPmosBusR 0.7
hwire metal3 $yPmosFold2 $xPmosBusL $xPmosBusR 0.7
foreach name {xbf xf} {
    foreach k $drainA { v2strip [strip $name $k] $yPmosFold1 0.7 }
    foreach k $drainB { v2strip [strip $name $k] $yPmosFold2 0.7 }
}
foreach k $sourceA { v2strip [strip xc12 $k] $yPmosFold1 0.7 }
foreach k $sourceB { v2strip [strip xc12 $k] $yPmosFold2 0.7 }
rect via2 [expr {$xFold1 - 0.15}] [expr {$yPmosFold1 - 0.25}] [expr {$xFold1 + 0.15}] [expr {$yPmosFold1 + 0.25}]
rect via2 [expr {$xFold2 - 0.15}] [expr {$yPmosFold2 - 0.25}] [expr {$xFold2 + 0.15}] [expr {$yPmosFold2 + 0.25}]

hwire metal3 $yPmosMirror [lindex [xspan xc12 $drainA] 0] [expr {$xMirror + 0.25}] 0.7
hwire metal3 $yPmosOut [lindex [xspan xc12 $drainB] 0] [expr {$xOut + 0.25}] 0.7
foreach k $drainA { v2strip [strip xc12 $k] $yPmosMirror 0.7 }
foreach k $drainB { v2strip [strip xc12 $k] $yPmosOut 0.7 }
rect via2 [expr {$xMirror - 0.15}] [expr {$yPmosMirror - 0.25}] [expr {$xMirror + 0.15}] [expr {$yPmosMirror + 0.25}]
rect via2 [expr {$xOut - 0.15}] [expr {$yPmosOut - 0.25}] [expr {$xOut + 0.15}] [expr {$yPmosOut + 0.25}]

# pfold and pcas: xdf/xdc drains run straight up into the xpf/xpc drains
foreach {k name} {0 xpf 2 xpc} {
    vwire metal2 [strip xdfc $k] [expr {[y1 xdfc] - 0.1}] [expr {[y0 $name] + 0.1}] 0.2
}
set yXpfBar [toppad xpf]
set yXpcBar [toppad xpc]
stub xpf 0 $yXpfBar
stub xpc 0 $yXpcBar
gatebar $yXpfBar [expr {[strip xpf 0] - 0.15}] [expr {[gate xpf 0] + 0.3}]
gatebar $yXpcBar [expr {[strip xpc 0] - 0.15}] [expr {[gate xpc 0] + 1.8}]

# pfold to the xf gates and pcas to the xc12 gates, on metal3 above xc12
set yXfBar [toppad xf]
set yXc12Bar [toppad xc12]
set xPfoldVia 17.15
set xPcasVia 23.3
gatebar $yXfBar [expr {[gate xf 0] - 0.3}] [expr {$xPfoldVia + 0.2}]
v12 $xPfoldVia $yXfBar
gatebar $yXc12Bar [expr {[gate xc12 0] - 0.2}] [expr {$xPcasVia + 0.2}]
v1 $xPcasVia $yXc12Bar

set yPcasWire 40.0
set x [strip xpf 0]
vwire metal2 $x [expr {[y1 xpf] - 0.1}] [expr {$yXfBar + 0.2}] 0.2
v2 $x $yXfBar
hwire metal3 $yXfBar [expr {$xPfoldVia - 0.2}] [expr {$x + 0.2}] 0.4
set x [strip xpc 0]
vwire metal2 $x [expr {[y1 xpc] - 0.1}] [expr {$yPcasWire + 0.2}] 0.2
v2 $x $yPcasWire
hwire metal3 $yPcasWire [expr {$xPcasVia - 0.2}] [expr {$x + 0.2}] 0.4
v2 $xPcasVia $yPcasWire
vwire metal2 $xPcasVia $yXc12Bar $yPcasWire 0.4

# boostp: xbf gates, tapped above the strip ends
set yBoostpBar [toppad xbf]
set xBoostp [gate xbf 1]
set yBoostpVia [expr {$yBoostpBar + 0.4}]
gatebar $yBoostpBar [expr {[gate xbf 0] - 0.2}] [expr {[gate xbf 3] + 0.2}]
m1 [expr {$xBoostp - 0.2}] $yBoostpBar [expr {$xBoostp + 0.2}] [expr {$yBoostpVia + 0.2}]
v12 $xBoostp $yBoostpVia

# ports, in the subcircuit's order

set pins {}
proc pin {name x1 y1 x2 y2} {
    global pins
    m3 $x1 $y1 $x2 $y2
    bx $x1 $y1 $x2 $y2
    label $name c metal3
    port make [expr {[llength $pins] + 1}]
    set dx $::origin_x
    lappend pins [list $name [snap [expr {$x1 + $dx}]] [snap $y1] [snap [expr {$x2 + $dx}]] [snap $y2]]
}

# inp jogs on metal2 so that its pad clears the inn pad
set yInpJog 4.5
set xInpPad 29.4
vwire metal3 $xInp $yInpJog $yPadTop 0.6
v2 $xInp $yInpJog 0.3 0.3
hwire metal2 $yInpJog $xInp $xInpPad 0.5
vwire metal2 $xInpPad 0.8 $yInpJog 0.5
v2 $xInpPad 1.0 0.3 0.3
pin inp [expr {$xInpPad - 1.0}] 0 [expr {$xInpPad + 1.0}] 2.0

vwire metal3 $xInn 2.0 [expr {$yInn + 0.15}] 0.6
pin inn [expr {$xInn - 1.0}] 0 [expr {$xInn + 1.0}] 2.0

vwire metal2 $xOut [expr {$yCasOut - 0.3}] [expr {$yTopEdge - 1.0}] 0.5
v2 $xOut [expr {$yTopEdge - 1.2}] 0.3 0.3
pin out [expr {$xOut - 1.0}] [expr {$yTopEdge - 2.5}] [expr {$xOut + 1.0}] $yTopEdge

vwire metal2 $xBoostn 0.8 $yBoostnBar 0.4
v2 $xBoostn 1.0 0.3 0.3
pin boostn [expr {$xBoostn - 1.0}] 0 [expr {$xBoostn + 1.0}] 2.0

pin boostp [expr {$xBoostp - 1.0}] [expr {$yBoostpVia - 0.2}] [expr {$xBoostp + 1.0}] $yTopEdge

vwire metal2 $xIbtailPort 0.8 $yIbtailBar 0.4
v2 $xIbtailPort 1.0 0.3 0.3
pin ibtail [expr {$xIbtailPort - 1.0}] 0 [expr {$xIbtailPort + 1.0}] 2.0

v2 $xIbcas 1.0 0.3 0.3
pin ibcas [expr {$xIbcas - 1.0}] 0 [expr {$xIbcas + 1.0}] 2.0

set xVdd 12.0
v12 $xVdd $yNtapT 3.6 0.2
pin vdd [expr {$xVdd - 2.0}] [expr {$yNtapT - 0.3}] [expr {$xVdd + 2.0}] $yTopEdge

set xVss 15.0
v12 $xVss $yRail 3.6 0.2
pin vss [expr {$xVss - 2.0}] 0 [expr {$xVss + 2.0}] [expr {$yRail + 0.3}]

# write out

units microns
select top cell
lassign [box values] llx lly urx ury
set bbox [list [expr {$llx - $origin_x}] $lly [expr {$urx + $origin_x}] $ury]

# gds write goes first because save renames the cell after its path
gds write build/layout/a1.gds
save build/layout/a1

set f [open build/layout/a1.pins w]
puts $f "bbox [join [lmap v $bbox {format %.3f $v}] { }]"
foreach p $pins {
    puts $f [join [list [lindex $p 0] {*}[lmap v [lrange $p 1 end] {format %.3f $v}]] { }]
}
close $f
quit -noprompt

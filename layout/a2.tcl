# A2 output stage, drawn from the sg13g2 device generators

file mkdir build/layout
load a2 -force
select top cell
select area
delete
box 0 0 0 0
snap internal

source [file join [file dirname [info script]] common.tcl]

# device sizes: type, width per finger, length, fingers
set size {
    xpout     {pmos 10   0.5 60}
    xprep_a   {pmos 10   0.5 6}
    xprep_b   {pmos 10   0.5 6}
    xnout     {nmos 10   0.6 20}
    xnrep_a   {nmos 10   0.6 2}
    xnrep_b   {nmos 10   0.6 2}
    xrp       {pmos 1    0.5 1}
    xrp_dummy {pmos 0.5  0.5 1}
    xrn       {nmos 1    0.6 1}
    xrn_dummy {nmos 0.5  0.6 1}
    xpref     {pmos 14   0.5 1}
    xnref     {nmos 13.75 0.6 2}
    xsink     {nmos 4    2   1}
    xtail     {pmos 1    2   1}
    xsa       {pmos 8    1   1}
    xsb       {pmos 8    1   1}
    xla       {nmos 2    4   1}
    xlb       {nmos 2    4   1}
    xch       {pmos 14   0.5 10}
    xcl       {nmos 10   0.6 1}
    xga       {nmos 1    0.6 1}
    xgb       {nmos 10   0.6 2}
    xgs       {pmos 2    2   1}
    xgk       {nmos 7    0.6 3}
    xfl       {pmos 10   0.5 16}
    xfs       {pmos 2    2   1}
    xpb       {pmos 2    2   1}
    xnb       {nmos 5.2  0.6 1}
    xboost    {pmos 2    2   1}
}

# MIM unit sides in um, width by length where they differ
set mim_side {xcp {27 26} xcn {26 26} xcn_short {26 16.25} xcs 25 xgc 15 xlc 15}

# drawing helpers

proc patch {layer x y hw hh} {
    rect $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
}

# via area with both metals grown around it
proc via {cut lower upper x1 y1 x2 y2 {grow 0.06}} {
    rect $lower [expr {$x1-$grow}] [expr {$y1-$grow}] [expr {$x2+$grow}] [expr {$y2+$grow}]
    rect $upper [expr {$x1-$grow}] [expr {$y1-$grow}] [expr {$x2+$grow}] [expr {$y2+$grow}]
    rect $cut $x1 $y1 $x2 $y2
}
proc via2 {x1 y1 x2 y2} { via via2 m2 m3 $x1 $y1 $x2 $y2 }

# MOS by the centre of its core, with a guard ring
# The offsets used below (finger pitch l + 0.38, gate contact 0.22 beyond the
# channel, ring 0.45 beyond the outer columns) are those of the kit's hv generator.
proc mos {name cx cy} {
    global size geometry
    lassign [dict get $size $name] kind w l nf
    box 0 0 0 0
    set p [sg13g2::sg13_hv_${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 1
    dict set p conn_gates 1
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 100
    dict set p doports 0
    magic::gencell sg13g2::sg13_hv_$kind $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [um [expr {$cx - ($x1+$x2)/2.0}]]
    move n [um [expr {$cy - ($y1+$y2)/2.0}]]
    select clear
    set pitch [expr {$l + 0.38}]
    dict set geometry $name [dict create kind $kind w $w l $l nf $nf cx $cx cy $cy \
        pitch $pitch xo [expr {$nf*$pitch/2.0}]]
}

proc halfwidth {name} {
    global size
    lassign [dict get $size $name] kind w l nf
    return [expr {$nf*($l + 0.38)/2.0}]
}

proc prop {name key} { global geometry; return [dict get $geometry $name $key] }

# source/drain column k, from the left
proc column {name k} {
    return [expr {[prop $name cx] - [prop $name xo] + $k*[prop $name pitch]}]
}

# last column of a parity (sources even, drains odd)
proc last_column {name parity} {
    set nf [prop $name nf]
    if {$nf % 2 == $parity} { return $nf }
    return [expr {$nf - 1}]
}

# gate bar centre, top or bottom
proc gate_y {name side} {
    set d [expr {[prop $name w]/2.0 + 0.22}]
    if {$side eq "t"} { return [expr {[prop $name cy] + $d}] }
    return [expr {[prop $name cy] - $d}]
}

# via1 on column k, over cy+y1 to cy+y2
proc column_via {name k y1 y2} {
    set x [column $name $k]
    set cy [prop $name cy]
    rect via1 [expr {$x-0.1}] [expr {$cy+$y1}] [expr {$x+0.1}] [expr {$cy+$y2}]
}

# metal2 strap with vias on every other column
proc strap {name first y1 y2 x1 x2} {
    set cy [prop $name cy]
    rect m2 $x1 [expr {$cy+$y1}] $x2 [expr {$cy+$y2}]
    for {set k $first} {$k <= [prop $name nf]} {incr k 2} {
        column_via $name $k [expr {$y1+0.06}] [expr {$y2-0.06}]
    }
}

# metal2 out of column k to x
# It is only as tall as its via, so that it clears the gate pads of the 0.5 um wide dummies.
proc breakout {name k y1 y2 xto} {
    set x [column $name $k]
    set cy [prop $name cy]
    rect m2 [expr {min($x-0.15,$xto)}] [expr {$cy+$y1}] [expr {max($x+0.15,$xto)}] [expr {$cy+$y2}]
    column_via $name $k $y1 $y2
}

# outer column to its guard ring
proc tie {name k} {
    set x [column $name $k]
    set cy [prop $name cy]
    set h [expr {[prop $name w]/2.0 - 0.07}]
    if {$k == 0} {
        set xr [expr {[prop $name cx] - [prop $name xo] - 0.45}]
    } else {
        set xr [expr {[prop $name cx] + [prop $name xo] + 0.45}]
    }
    rect m1 [expr {min($x,$xr)}] [expr {$cy-$h}] [expr {max($x,$xr)}] [expr {$cy+$h}]
}

# diode: column to the gate contact
proc diode {name k side} {
    set x [column $name $k]
    set cy [prop $name cy]
    set h [expr {[prop $name w]/2.0 - 0.07}]
    if {$side eq "t"} {
        rect m1 [expr {$x-0.13}] [expr {$cy+$h-0.1}] [expr {$x+0.13}] [gate_y $name t]
    } else {
        rect m1 [expr {$x-0.13}] [gate_y $name b] [expr {$x+0.13}] [expr {$cy-$h+0.1}]
    }
}

# single finger with source and drain joined
proc short {name} {
    set cy [prop $name cy]
    rect m1 [expr {[column $name 0]-0.13}] [expr {$cy-0.1}] [expr {[column $name 1]+0.13}] [expr {$cy+0.1}]
}

# gate bar filled to its full height
# Between fingers the generator's bar is narrower, and a via2 landing there leaves notches.
proc bar {name side {x1 ""} {x2 ""}} {
    if {$x1 eq ""} { set x1 [column $name 0] }
    if {$x2 eq ""} { set x2 [column $name [prop $name nf]] }
    hwire m2 [gate_y $name $side] $x1 $x2 0.29
}

# via2 with its metal pads
proc via2_pad {x y {hw 0.1} {hh 0.1} {grow 0.045}} {
    via via2 m2 m3 [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}] $grow
}

# stack from metal3 to a bottom plate, or to a top plate on metal6
proc stack {x y top} {
    patch m3 $x $y 0.6 0.6
    patch m4 $x $y 0.6 0.6
    patch via3 $x $y 0.45 0.45
    patch m5 $x $y 0.7 0.7
    patch via4 $x $y 0.45 0.45
    if {$top} {
        patch m6 $x $y 0.7 0.7
        patch via5 $x $y 0.31 0.31
    }
}

# MIM unit by its lower left corner; a side given as {w l} draws a rectangle
proc mim {name side x y} {
    box 0 0 0 0
    set p [sg13g2::cap_cmim_defaults]
    dict set p w [lindex $side 0]
    dict set p l [lindex $side end]
    dict set p doports 0
    magic::gencell sg13g2::cap_cmim $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [um [expr {$x - $x1}]]
    move n [um [expr {$y - $y1}]]
    select clear
}

# rppd fingers of 0.5 um by 25 um in a row, by the lower left corner of their guard ring
# The generator draws every finger as a resistor of its own. The pad offsets below are those of
# its cell at this size, drawn without vias on the ends.
proc resistors {name fingers x y} {
    global geometry
    box 0 0 0 0
    set p [sg13g2::rppd_defaults]
    dict set p w 0.5
    dict set p l 25
    dict set p nx $fingers
    dict set p bar 0
    dict set p vias 0
    dict set p doports 0
    magic::gencell sg13g2::rppd $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [um [expr {$x - $x1}]]
    move n [um [expr {$y - $y1}]]
    select clear
    dict set geometry $name [dict create x $x y $y]
}

# centre of finger k's end pad, and of the bottom or top pad row
proc pad_x {name k} { return [expr {[prop $name x] + 1.27 + $k*0.98}] }
proc pad_y {name side} {
    if {$side eq "t"} { return [expr {[prop $name y] + 26.70}] }
    return [expr {[prop $name y] + 1.20}]
}

# metal1 across the ends of fingers k and k+1
proc link {name k side} {
    set y [pad_y $name $side]
    rect m1 [expr {[pad_x $name $k]-0.23}] [expr {$y-0.145}] [expr {[pad_x $name [expr {$k+1}]]+0.23}] [expr {$y+0.145}]
}

# fingers first to last in series, both ends of the chain on the start side
proc chain {name first last start} {
    set other [expr {$start eq "t" ? "b" : "t"}]
    for {set k $first} {$k < $last} {incr k} {
        link $name $k [expr {($k - $first) % 2 == 0 ? $other : $start}]
    }
}

# a chain end up to metal3, and on metal3 to row, there down to a metal2 line unless the row is
# itself on metal3
proc tap {name k side row {line m2}} {
    set x [pad_x $name $k]
    set y [pad_y $name $side]
    patch m1 $x $y 0.23 0.2
    patch via1 $x $y 0.1 0.1
    via2_pad $x $y 0.1 0.1 0.1
    vwire m3 $x $y $row 0.36
    if {$line eq "m2"} { via2_pad $x $row 0.1 0.1 0.08 }
}

# outline
set top_edge 75.0

# capacitor arrays
# Cells sit 0.6 apart, so that the top plates of neighbouring units keep their spacing.
set band_bottom 44.65
set band_top 47.25
set xcp_cell [expr {[lindex [dict get $mim_side xcp] 1] + 1.2}]
set xcp_width [expr {[lindex [dict get $mim_side xcp] 0] + 1.2}]
set xcn_cell [expr {[lindex [dict get $mim_side xcn] 1] + 1.2}]
set xcn_short_cell [expr {[lindex [dict get $mim_side xcn_short] 1] + 1.2}]
set xcn_width [expr {[lindex [dict get $mim_side xcn] 0] + 1.2}]
set xcp_columns [list 0.4 [expr {0.4 + $xcp_width + 0.6}]]
set xcn_x0 [expr {[lindex $xcp_columns 1] + $xcp_width + 0.6}]
set xcn_columns [list $xcn_x0 [expr {$xcn_x0 + $xcn_width + 0.6}] [expr {$xcn_x0 + 2*($xcn_width + 0.6)}]]
set i 0
foreach yy [list [expr {$band_bottom - $xcp_cell}] $band_top] {
    foreach xx $xcp_columns {
        mim xcp$i [dict get $mim_side xcp] $xx $yy
        incr i
    }
}
# The two left NMOS columns are short below the band, clear of the servo capacitor.
set xcn_bottom {}
set i 0
foreach xx $xcn_columns kind {xcn_short xcn_short xcn} {
    set cell [expr {[lindex [dict get $mim_side $kind] 1] + 1.2}]
    lappend xcn_bottom [expr {$band_bottom - $cell}]
    mim xcn$i [dict get $mim_side $kind] $xx [expr {$band_bottom - $cell}]
    incr i
    mim xcn$i [dict get $mim_side xcn] $xx $band_top
    incr i
}
# The servo's second loop capacitor opens a column of its own right of the NMOS array.
set servo_x [expr {[lindex $xcn_columns 2] + $xcn_width + 0.6}]
mim xcs0 [dict get $mim_side xcs] 65.3 0.4
mim xcs1 [dict get $mim_side xcs] $servo_x 0.4
mim xgc [dict get $mim_side xgc] 18.6 0.4
mim xlc [dict get $mim_side xlc] 38.2 0.4

# output row, centred on the capacitor band
# Each output device has half of its replica at either end, so that a linear gradient in any
# direction gives the replica the same shift as the output device. PMOS wells of vdd and vddo
# keep 1.9 apart, and the NMOS row starts 4.65 from the last PMOS well as before.
set out_row [expr {($band_bottom + $band_top)/2.0}]
set well_gap 1.9
mos xprep_a [expr {1.08 + [halfwidth xprep_a] + 1.28}] $out_row
mos xpout [expr {[prop xprep_a cx] + [halfwidth xprep_a] + 2*1.28 + $well_gap + [halfwidth xpout]}] $out_row
mos xprep_b [expr {[prop xpout cx] + [halfwidth xpout] + 2*1.28 + $well_gap + [halfwidth xprep_b]}] $out_row
mos xnrep_a [expr {[prop xprep_b cx] + [halfwidth xprep_b] + 1.28 + 4.65 + 0.97 + [halfwidth xnrep_a]}] $out_row
mos xnout [expr {[prop xnrep_a cx] + [halfwidth xnrep_a] + 2.3 + [halfwidth xnout]}] $out_row
mos xnrep_b [expr {[prop xnout cx] + [halfwidth xnout] + 2.3 + [halfwidth xnrep_b]}] $out_row

# refresh row above
# xpref sits over xprep_b, and its well merges with those of xrp and its dummy. xnref sits over
# xnrep_a, and the NMOS switch and its dummy over xnout.
mos xpref [prop xprep_b cx] 62.7
mos xrp [expr {[prop xpref cx] + [prop xpref xo] + 1.28 - 0.6 + 1.28 + [halfwidth xrp]}] 56.5
mos xrp_dummy [expr {[prop xrp cx] + 2.84}] 56.5
mos xnref [prop xnrep_a cx] 60.8
mos xrn [expr {[prop xnref cx] + [halfwidth xnref] + 0.97 + 0.38 + 1.42}] 55.5
mos xrn_dummy [expr {[prop xrn cx] + 2.92}] 55.5

# clamp row pair, lower left
mos xch 7.0 29.0
mos xfl 23.0 30.0
mos xfs 35.79 33.0
mos xgs 40.13 33.0
mos xcl 3.0 11.0
mos xgb 7.5 11.0
mos xga 11.5 14.0
mos xgk 15.5 11.0

# servo and bias, lower right
mos xsa 74.0 30.0
mos xsb 77.34 30.0
mos xtail 83.78 32.5
mos xpb 88.12 33.0
mos xla 70.5 15.0
mos xlb [expr {[prop xla cx] + [halfwidth xla] + 2.24 + [halfwidth xlb]}] 15.0
mos xsink 84.0 15.0
mos xnb 88.5 15.0
mos xboost 96.5 34.0

# output devices, drains in the upper half
tie xpout 0
tie xpout [prop xpout nf]
strap xpout 0 -4.8 -0.25 [expr {[column xpout 0]-0.15}] [expr {[column xpout [prop xpout nf]]+0.15}]
strap xpout 1 0.25 4.8 [expr {[column xpout 1]-0.15}] [expr {[column xpout [expr {[prop xpout nf]-1}]]+0.15}]
strap xnout 0 -4.8 -0.25 [expr {[column xnout 0]-0.15}] [expr {[column xnout [prop xnout nf]]+0.15}]
strap xnout 1 0.25 4.8 [expr {[column xnout 1]-0.15}] [expr {[column xnout [expr {[prop xnout nf]-1}]]+0.15}]

# gp and gn: stacks in the capacitor band, to both gate bars
set gp_x [expr {[lindex $xcp_columns 1] + $xcp_width/2.0}]
set gn_x [expr {[lindex $xcn_columns 1] + $xcn_width/2.0}]
foreach {x dev} [list $gp_x xpout $gn_x xnout] {
    bar $dev t
    bar $dev b
    vwire m3 $x [expr {[gate_y $dev b]-0.3}] [expr {[gate_y $dev t]+0.3}] 0.6
    via2_pad $x [gate_y $dev b] 0.2
    via2_pad $x [gate_y $dev t] 0.2
    stack $x $out_row 1
}

# vddo, out and vsso trunks
# xpout's drains reach xnout over the replica halves on metal4, kept in the band between the
# capacitor rows: under the bottom plates it put 14 fF from OUT onto Y.
set out_link [list [expr {$band_bottom+0.55}] [expr {$band_top-0.55}]]
set vddo_pin {19.5 29.5}
set out_pin {53.2 57.2}
set vsso_pin [list [expr {$gn_x + 1.0}] [expr {[column xnout [prop xnout nf]]}]]
set out_pad [list [expr {[column xnout 1] - 0.15}] [expr {$gn_x - 1.0}]]
rect m3 [lindex $vddo_pin 0] [expr {$out_row-4.8}] [lindex $vddo_pin 1] $top_edge
via2 [expr {[lindex $vddo_pin 0]+0.1}] [expr {$out_row-4.65}] [expr {[lindex $vddo_pin 1]-0.1}] [expr {$out_row-0.4}]
rect m3 [lindex $out_pin 0] [lindex $out_link 0] [lindex $out_pin 1] $top_edge
via2 [expr {[lindex $out_pin 0]+0.1}] [expr {$out_row+0.4}] [expr {[lindex $out_pin 1]-0.1}] [expr {$out_row+4.65}]
rect m3 [lindex $out_pad 0] [lindex $out_link 0] [lindex $out_pad 1] [expr {$out_row+4.8}]
via2 [expr {[lindex $out_pad 0]+0.1}] [expr {$out_row+0.4}] [expr {[lindex $out_pad 1]-0.1}] [expr {$out_row+4.65}]
rect m4 [lindex $out_pin 0] [lindex $out_link 0] [lindex $out_pad 1] [lindex $out_link 1]
rect via3 [expr {[lindex $out_pin 0]+0.2}] [expr {[lindex $out_link 0]+0.2}] [expr {[lindex $out_pin 1]-0.2}] [expr {[lindex $out_link 1]-0.2}]
rect via3 [expr {[lindex $out_pad 0]+0.2}] [expr {[lindex $out_link 0]+0.2}] [expr {[lindex $out_pad 1]-0.2}] [expr {[lindex $out_link 1]-0.2}]
rect m3 [lindex $vsso_pin 0] [expr {$out_row-4.8}] [lindex $vsso_pin 1] $top_edge
via2 [expr {[lindex $vsso_pin 0]+0.1}] [expr {$out_row-4.65}] [expr {[lindex $vsso_pin 1]-0.1}] [expr {$out_row-0.4}]

# top plates strapped across the column gaps and the band
foreach {x1 yy} [list [lindex $xcp_columns 1] [expr {$band_bottom - $xcp_cell/2.0}] \
                      [lindex $xcp_columns 1] [expr {$band_top + $xcp_cell/2.0}] \
                      [lindex $xcn_columns 1] [expr {$band_bottom - $xcn_short_cell/2.0}] \
                      [lindex $xcn_columns 1] [expr {$band_top + $xcn_cell/2.0}] \
                      [lindex $xcn_columns 2] [expr {$band_bottom - $xcn_short_cell/2.0}] \
                      [lindex $xcn_columns 2] [expr {$band_top + $xcn_cell/2.0}]] {
    hwire m6 $yy [expr {$x1-2.2}] [expr {$x1+1.6}] 1.64
}
foreach x [list $gp_x $gn_x] {
    vwire m6 $x [expr {$band_bottom-2.8}] [expr {$band_top+2.8}] 1.64
}

# bottom plates on y: the gaps between cells filled, and the band crossed at both ends and
# between the arrays
set columns [concat $xcp_columns $xcn_columns]
set widths [list $xcp_width $xcp_width $xcn_width $xcn_width $xcn_width]
set bottoms [list [expr {$band_bottom-$xcp_cell}] [expr {$band_bottom-$xcp_cell}] {*}$xcn_bottom]
for {set k 0} {$k < 4} {incr k} {
    set gx [expr {[lindex $columns $k] + [lindex $widths $k]}]
    set low [expr {max([lindex $bottoms $k], [lindex $bottoms [expr {$k+1}]])}]
    rect m5 $gx $low [lindex $columns [expr {$k+1}]] $band_bottom
    rect m5 $gx $band_top [lindex $columns [expr {$k+1}]] [expr {$band_top+$xcp_cell}]
}
set right_edge [expr {[lindex $xcn_columns 2] + $xcn_width}]
rect m5 0 $band_bottom [expr {[lindex $xcp_columns 0]+1.5}] $band_top
rect m5 [expr {[lindex $xcp_columns 1]+$xcp_width-1.5}] $band_bottom [expr {$xcn_x0+1.5}] $band_top
rect m5 [expr {$right_edge-1.5}] $band_bottom $right_edge $band_top

# replica halves: sources and ring in the upper half, drains on mid in the lower half
foreach dev {xprep_a xprep_b xnrep_a xnrep_b} {
    tie $dev 0
    tie $dev [prop $dev nf]
    strap $dev 0 0.25 4.8 [expr {[column $dev 0]-0.15}] [expr {[column $dev [prop $dev nf]]+0.15}]
    strap $dev 1 -4.8 -0.25 [expr {[column $dev 1]-0.15}] [expr {[column $dev [expr {[prop $dev nf]-1}]]+0.15}]
    bar $dev t
    bar $dev b
}

# NMOS rings joined on metal1
foreach {left right} {xnrep_a xnout xnout xnrep_b} {
    rect m1 [expr {[prop $left cx]+[prop $left xo]+0.5}] 45.0 [expr {[prop $right cx]-[prop $right xo]-0.5}] 47.0
}

# mid: each half down to a track under the row, which also takes the servo input
set mid_track 38.0
foreach dev {xprep_a xprep_b xnrep_a xnrep_b} {
    set x [prop $dev cx]
    via2 [expr {$x-0.2}] [expr {$out_row-4.65}] [expr {$x+0.2}] [expr {$out_row-0.4}]
    vwire m3 $x [expr {$mid_track-0.3}] [expr {$out_row-0.25}] 0.6
    via2_pad $x $mid_track 0.2 0.2
}
hwire m2 $mid_track [expr {[prop xprep_a cx]-0.3}] [expr {[prop xnrep_b cx]+0.3}] 0.4

# vdd: the PMOS replica rings down to the vdd track on metal1 stubs
set vdd_track 38.9
foreach {dev x} [list xprep_a [expr {[prop xprep_a cx]-[prop xprep_a xo]-0.55}] \
                      xprep_b [expr {[prop xprep_b cx]+[prop xprep_b xo]+0.55}]] {
    rect m1 [expr {$x-0.15}] [expr {$vdd_track-0.2}] [expr {$x+0.15}] [expr {[prop $dev cy]-[prop $dev w]/2.0-0.45}]
    via via1 m1 m2 [expr {$x-0.1}] [expr {$vdd_track-0.1}] [expr {$x+0.1}] [expr {$vdd_track+0.1}] 0.06
}

# vbp: replica gates on a track under the row, xprep_b's upper bar up to the diode
set vbp_track 37.1
set vbp_a [expr {[column xprep_a 0]+0.6}]
vwire m3 $vbp_a [expr {$vbp_track-0.2}] [expr {[gate_y xprep_a b]+0.2}] 0.4
via2_pad $vbp_a [gate_y xprep_a b]
via2_pad $vbp_a $vbp_track 0.1 0.1 0.1
set vbp_bus [gate_y xpref b]
set vbp_up [expr {[column xprep_b 0]+0.6}]
via2_pad $vbp_up [gate_y xprep_b t]
vwire m3 $vbp_up [expr {[gate_y xprep_b t]-0.2}] [expr {$vbp_bus+0.2}] 0.4
via2_pad $vbp_up $vbp_bus

# vbp diode, its ring over xprep_b's ring
tie xpref 0
diode xpref 1 b
set vbp_x [expr {[column xrp 0] - 0.78}]
hwire m2 $vbp_bus [expr {$vbp_up-0.2}] [expr {$vbp_x+0.2}] 0.29
breakout xrp 0 -0.1 0.1 [expr {$vbp_x-0.2}]
rect m2 [expr {$vbp_x-0.2}] [expr {$vbp_bus-0.145}] [expr {$vbp_x+0.2}] [expr {[prop xrp cy]+0.1}]
set bridge_x [expr {[prop xpref cx]-[prop xpref xo]-0.6}]
rect m1 [expr {$bridge_x-0.2}] [expr {[prop xprep_b cy]+[prop xprep_b w]/2.0+0.57}] [expr {$bridge_x+0.2}] [expr {[prop xpref cy]-[prop xpref w]/2.0-0.55}]

# PMOS refresh switch and dummy on gp
# gp leaves the end of the upper xpout bar and runs below the refresh row, over xprep_b.
set gp_track 53.2
set gp_drop [expr {[prop xrp cx] + 1.42}]
breakout xrp 1 -0.1 0.1 [column xrp_dummy 0]
breakout xrp_dummy 0 -0.1 0.1 [column xrp 1]
short xrp_dummy
set gp_end [column xpout [prop xpout nf]]
rect m2 [expr {$gp_end-0.2}] [expr {[gate_y xpout t]-0.145}] [expr {$gp_end+0.2}] [expr {$gp_track+0.2}]
hwire m2 $gp_track [expr {$gp_end-0.2}] [expr {$gp_drop+0.2}] 0.4
rect m2 [expr {$gp_drop-0.2}] [expr {$gp_track-0.2}] [expr {$gp_drop+0.2}] [expr {[prop xrp cy]+0.1}]

# NMOS refresh switch and dummy on gn
set gn_drop [expr {[prop xrn cx] + 1.46}]
breakout xrn 1 -0.1 0.1 [column xrn_dummy 0]
breakout xrn_dummy 0 -0.1 0.1 [column xrn 1]
short xrn_dummy
rect m2 [expr {$gn_drop-0.2}] [expr {[gate_y xnout t]-0.145}] [expr {$gn_drop+0.2}] [expr {[prop xrn cy]+0.1}]

# rf and rfb lines
# rfb runs above rf, so that each NMOS gate reaches its line on metal2 without crossing the other.
set rf_line 59.5
set rfb_line 60.3
foreach {dev line} {xrp rfb xrp_dummy rf} {
    set x [prop $dev cx]
    set yl [set ${line}_line]
    via2_pad $x [gate_y $dev t]
    vwire m3 $x [expr {[gate_y $dev t]-0.15}] [expr {$yl+0.15}] 0.4
    via2_pad $x $yl
}
foreach {dev line} {xrn rf xrn_dummy rfb} {
    vwire m2 [prop $dev cx] [expr {[gate_y $dev t]-0.145}] [expr {[set ${line}_line]+0.1}] 0.29
}
hwire m2 $rfb_line [expr {[prop xrp cx]-0.2}] [expr {[prop xrn_dummy cx]+0.2}] 0.2
hwire m2 $rf_line [expr {[prop xrp_dummy cx]-0.2}] [expr {[prop xrn cx]+0.2}] 0.2
set rfb_pin [list [expr {[prop xrp cx]-1.0}] [expr {[prop xrp cx]+1.0}]]
set rf_pin [list [expr {[prop xrp_dummy cx]-1.0}] [expr {[prop xrp_dummy cx]+1.0}]]
vwire m3 [prop xrp cx] $rfb_line $top_edge 0.4
vwire m3 [prop xrp_dummy cx] $rf_line $top_edge 0.4

# vbn diode, NMOS switch and replica gates
# xnrep_a's upper bar feeds the diode and the switch; both lower bars reach the track below the
# row, and xnrep_b joins it there.
tie xnref 0
tie xnref [prop xnref nf]
diode xnref 1 b
bar xnref t
bar xnref b
set vbn_line [gate_y xnref b]
set vbn_x [expr {[column xrn 0] - 0.7}]
breakout xrn 0 -0.1 0.1 [expr {$vbn_x-0.2}]
rect m2 [expr {$vbn_x-0.2}] [expr {$vbn_line-0.145}] [expr {$vbn_x+0.2}] [expr {[prop xrn cy]+0.1}]
hwire m2 $vbn_line [column xnref 0] [expr {$vbn_x+0.2}] 0.29
rect m2 [expr {[column xnrep_a 0]-0.2}] [expr {[gate_y xnrep_a t]-0.145}] [expr {[column xnrep_a 0]+0.2}] [expr {$vbn_line+0.145}]
via2_pad [prop xnref cx] [gate_y xnref t]
set vbn_pin [list [expr {[prop xnref cx]-1.0}] [expr {[prop xnref cx]+1.0}]]
vwire m3 [prop xnref cx] [expr {[gate_y xnref t]-0.15}] $top_edge 0.4
set vbn_under 36.2
set vbn_b [expr {[column xnrep_b [prop xnrep_b nf]] + 0.5}]
hwire m2 [gate_y xnrep_b b] [column xnrep_b 0] [expr {$vbn_b+0.2}] 0.29
via2_pad $vbn_b [gate_y xnrep_b b]
vwire m3 $vbn_b [expr {$vbn_under-0.2}] [expr {[gate_y xnrep_b b]+0.2}] 0.4
via2_pad $vbn_b $vbn_under 0.1 0.1 0.1

# refresh-row rings joined on metal1, the NMOS ones down to xnrep_a's ring
rect m1 [expr {[prop xpref cx]+[prop xpref xo]+0.5}] 56.9 [expr {[prop xrp cx]-[prop xrp xo]-0.5}] 57.4
rect m1 [expr {[prop xrp cx]+[prop xrp xo]+0.5}] 55.6 [expr {[prop xrp_dummy cx]-[prop xrp_dummy xo]-0.5}] 56.0
rect m1 [expr {[prop xnref cx]+[prop xnref xo]+0.5}] 55.2 [expr {[prop xrn cx]-[prop xrn xo]-0.5}] 55.6
rect m1 [expr {[prop xrn cx]+[prop xrn xo]+0.5}] 55.2 [expr {[prop xrn_dummy cx]-[prop xrn_dummy xo]-0.5}] 55.6
set bridge_x [expr {[prop xnref cx]+0.6}]
rect m1 [expr {$bridge_x-0.2}] [expr {[prop xnrep_a cy]+[prop xnrep_a w]/2.0+0.6}] [expr {$bridge_x+0.2}] [expr {[prop xnref cy]-[prop xnref w]/2.0-0.55}]

# y: clamp sources, xch well, bottom plates
set y_column 2.0
tie xch 0
tie xch [prop xch nf]
strap xch 0 [expr {-[prop xch w]/2.0+0.2}] -0.25 [expr {$y_column-0.4}] [expr {[column xch [prop xch nf]]+0.15}]
strap xcl 0 -4.8 -0.25 [expr {$y_column-0.4}] [expr {[column xcl 0]+0.15}]
vwire m3 $y_column 0 [expr {[prop xch cy]-2.0}] 0.6
via2_pad $y_column [expr {[prop xch cy]-3.5}] 0.2 0.2 0.06
via2_pad $y_column [expr {[prop xcl cy]-2.5}] 0.2 0.2 0.06
stack $y_column 15.6 0
rect m5 [expr {$y_column-0.7}] 15.6 [expr {$y_column+0.7}] [expr {$band_bottom-$xcp_cell+0.3}]

# vss: clamp drains and the clamp NMOS rings
set vss_column 5.25
strap xch 1 0.25 [expr {[prop xch w]/2.0-0.2}] [expr {[column xch 1]-0.15}] [expr {[column xch [expr {[prop xch nf]-1}]]+0.15}]
strap xfl 1 0.25 4.8 [expr {[column xfl 1]-0.15}] [expr {[column xfl [expr {[prop xfl nf]-1}]]+0.15}]
rect m2 [column xch 1] [expr {[prop xfl cy]+0.25}] [column xfl 1] [expr {[prop xfl cy]+4.8}]
vwire m3 $vss_column 0.6 [expr {[prop xfl cy]+3.0}] 0.6
via2_pad $vss_column [expr {[prop xfl cy]+2.5}] 0.2 0.2 0.06
rect m1 [expr {[prop xcl cx]+[prop xcl xo]+0.5}] 9.4 [expr {[prop xgb cx]-[prop xgb xo]-0.5}] 10.6
via via1 m1 m2 [expr {$vss_column-0.2}] 9.6 [expr {$vss_column+0.2}] 10.4 0.06
via2_pad $vss_column 10.0 0.2 0.3 0.06
rect m1 [expr {[prop xgb cx]+[prop xgb xo]+0.5}] 12.9 [expr {[prop xga cx]-[prop xga xo]-0.5}] 13.3
rect m1 [expr {[prop xga cx]+[prop xga xo]+0.5}] 13.0 [expr {[prop xgk cx]-[prop xgk xo]-0.5}] 13.4
tie xgk 0
strap xgk 0 0.25 3.3 [expr {[column xgk 0]-0.15}] [expr {[column xgk 2]+0.15}]

# gh
diode xgb 1 t
bar xgb t
bar xch b
rect m2 7.3 [gate_y xgb t] 7.7 [gate_y xch b]
set gh_track 18.6
set gh_column 36.5
hwire m2 $gh_track 7.3 [expr {$gh_column+0.2}] 0.4
vwire m3 $gh_column 11.4 [expr {[prop xgs cy]+0.2}] 0.4
via2_pad $gh_column $gh_track 0.1 0.1 0.1
breakout xgs 0 -0.1 0.1 [expr {$gh_column-0.2}]
via2_pad $gh_column [prop xgs cy] 0.1 0.1 0.0
stack $gh_column 12.0 1

# ghs
strap xgb 0 -4.8 -0.25 [expr {[column xgb 0]-0.15}] [expr {[column xgb 2]+0.15}]
strap xgk 1 -3.3 -0.25 [expr {[column xgb 2]}] [expr {[column xgk 3]+0.15}]
breakout xga 1 -0.1 0.1 12.9
rect m2 12.5 [expr {[prop xgk cy]-0.5}] 12.9 [expr {[prop xga cy]+0.1}]

# gl
set gl_track 4.5
set gl_column 32.5
bar xcl b
rect m2 2.8 [expr {$gl_track-0.2}] 3.2 [gate_y xcl b]
hwire m2 $gl_track 2.8 [expr {$gh_column+0.2}] 0.4
via2_pad $gh_column $gl_track 0.1 0.1 0.1
stack $gh_column $gl_track 1
tie xfl 0
tie xfl [prop xfl nf]
strap xfl 0 -4.8 -0.25 [expr {[column xfl 0]-0.15}] 33.8
vwire m3 $gl_column [expr {$gl_track-0.2}] [expr {[prop xfl cy]-2.3}] 0.4
via2_pad $gl_column $gl_track 0.1 0.1 0.1
via2_pad $gl_column [expr {[prop xfl cy]-2.5}] 0.1 0.2 0.06
breakout xfs 0 -0.1 0.1 33.4
rect m2 33.4 [expr {[prop xfl cy]-1.0}] 33.8 [expr {[prop xfs cy]+0.1}]

# vdd: track under the output row, trunk to the top
set vdd_pin {14.1 16.1}
set vdd_drop 10.2
column_via xcl 1 [expr {[prop xga cy]-[prop xcl cy]-0.1}] [expr {[prop xga cy]-[prop xcl cy]+0.1}]
hwire m2 [prop xga cy] [expr {[column xcl 1]-0.15}] [expr {$vdd_drop+0.2}] 0.4
breakout xga 0 -0.1 0.1 $vdd_drop
vwire m3 $vdd_drop [prop xga cy] $vdd_track 0.4
via2_pad $vdd_drop [prop xga cy] 0.1 0.1 0.1
via2_pad $vdd_drop $vdd_track 0.1 0.1 0.1
tie xfs 1
tie xgs 1
rect m1 [expr {[prop xfs cx]+[prop xfs xo]+0.5}] 32.0 [expr {[prop xgs cx]-[prop xgs xo]-0.5}] 32.4
rect m1 34.8 [expr {[prop xfs cy]+[prop xfs w]/2.0+0.55}] 35.4 [expr {[prop xfs cy]+[prop xfs w]/2.0+1.2}]
via via1 m1 m2 34.9 [expr {[prop xfs cy]+[prop xfs w]/2.0+0.8}] 35.3 [expr {[prop xfs cy]+[prop xfs w]/2.0+1.0}] 0.06
via via2 m2 m3 34.9 [expr {[prop xfs cy]+[prop xfs w]/2.0+0.8}] 35.3 [expr {[prop xfs cy]+[prop xfs w]/2.0+1.0}] 0.06
vwire m3 35.1 [expr {[prop xfs cy]+[prop xfs w]/2.0+0.74}] [expr {$vdd_track+0.2}] 0.4
via2_pad 35.1 $vdd_track 0.1 0.1 0.1
hwire m2 $vdd_track 1.5 81.8 0.4
vwire m3 [expr {[lindex $vdd_pin 0]+0.5}] $vdd_track $top_edge 1.0
rect m3 [lindex $vdd_pin 0] [expr {$out_row+6.5}] [lindex $vdd_pin 1] $top_edge
via2_pad [expr {[lindex $vdd_pin 0]+0.5}] $vdd_track 0.3 0.1 0.1

# r
set r_column 11.5
bar xfl b
vwire m3 $r_column 0 22.0 0.4
hwire m3 22.0 $r_column 17.0 0.4
vwire m3 17.0 22.0 [gate_y xfl b] 0.4
via2_pad $r_column [gate_y xga b]
via2_pad 17.0 [gate_y xfl b]

# vbn down to the bias sink and the clamp sink
set vbn_track 20.0
set vbn_drop [expr {[column xnrep_a [prop xnrep_a nf]] + 0.7}]
hwire m2 [gate_y xnrep_a b] [column xnrep_a 0] [expr {$vbn_drop+0.2}] 0.29
via2_pad $vbn_drop [gate_y xnrep_a b] 0.2
vwire m3 $vbn_drop [expr {$vbn_track-0.2}] [expr {[gate_y xnrep_a b]+0.2}] 0.4
via2_pad $vbn_drop $vbn_track 0.1 0.1 0.1
via2_pad $vbn_drop $vbn_under 0.1 0.1 0.1
hwire m2 $vbn_under [expr {$vbn_drop-0.2}] [expr {$vbn_b+0.2}] 0.4
hwire m2 $vbn_track 16.3 [expr {[prop xnb cx]+0.2}] 0.4
rect m2 [expr {[prop xnb cx]-0.2}] [gate_y xnb t] [expr {[prop xnb cx]+0.2}] $vbn_track
via2_pad 16.5 $vbn_track 0.1 0.1 0.1
bar xgk t
vwire m3 16.5 [gate_y xgk t] [expr {$vbn_track+0.2}] 0.4
via2_pad 16.5 [gate_y xgk t]

# stail: the input pair's wells and the tail drain
rect m1 [expr {[prop xsa cx]+[prop xsa xo]+0.5}] 26.0 [expr {[prop xsb cx]-[prop xsb xo]-0.5}] 27.0
rect m1 78.62 [expr {[prop xtail cy]-0.3}] 79.4 [expr {[prop xtail cy]+0.3}]
breakout xtail 0 -0.1 0.1 78.9
rect via1 78.95 [expr {[prop xtail cy]-0.1}] 79.15 [expr {[prop xtail cy]+0.1}]

# sa: mirror diode and gates
set sa_line [gate_y xla b]
breakout xsa 0 -0.1 0.1 72.0
via2_pad 72.2 [prop xsa cy] 0.1 0.1 0.1
vwire m3 72.2 $sa_line [prop xsa cy] 0.4
via2_pad 72.2 $sa_line
diode xla 1 b
hwire m2 $sa_line [expr {[prop xla cx]-1.0}] [expr {[prop xlb cx]+1.0}] 0.29
tie xla 0
tie xlb 0

# servo: amplifier output and sink gate
set servo_line 19.0
breakout xsb 1 -0.1 0.1 80.0
via2_pad 79.8 [prop xsb cy] 0.1 0.1 0.1
vwire m3 79.8 $servo_line [prop xsb cy] 0.4
via2_pad 79.8 $servo_line
breakout xlb 1 -0.1 0.1 80.7
rect m2 80.3 [expr {[prop xlb cy]-0.1}] 80.7 $servo_line
hwire m2 $servo_line 79.6 [expr {[prop xsink cx]+0.2}] 0.4
rect m2 [expr {[prop xsink cx]-0.2}] [gate_y xsink t] [expr {[prop xsink cx]+0.2}] $servo_line

# vcom
set vcom_column 74.0
via2_pad $vcom_column [gate_y xsa b]
vwire m3 $vcom_column 0 [gate_y xsa b] 0.4

# mid to the servo input
rect m2 [expr {[prop xsb cx]-0.2}] [gate_y xsb t] [expr {[prop xsb cx]+0.2}] $mid_track

# vbp to the sink
set vbp_drop2 70.5
set vbp_line 12.0
hwire m2 $vbp_track [expr {$vbp_a-0.2}] [expr {$vbp_drop2+0.2}] 0.4
via2_pad $vbp_drop2 $vbp_track 0.1 0.1 0.1
via2_pad $vbp_drop2 [gate_y xprep_b b]
vwire m3 $vbp_drop2 $vbp_line [expr {[gate_y xprep_b b]+0.2}] 0.4
via2_pad $vbp_drop2 $vbp_line 0.1 0.1 0.1
breakout xsink 0 -0.1 0.1 81.6
rect m2 81.4 $vbp_line 81.8 [expr {[prop xsink cy]+0.1}]
hwire m2 $vbp_line [expr {$vbp_drop2-0.2}] 81.8 0.4
tie xsink 1

# pbias
diode xpb 0 b
tie xtail 1
tie xpb 1
rect m1 [expr {[prop xtail cx]+[prop xtail xo]+0.5}] 32.4 [expr {[prop xpb cx]-[prop xpb xo]-0.5}] 32.8
hwire m2 [gate_y xpb b] [column xfs 0] [column xpb 1] 0.29
breakout xnb 0 -0.1 0.1 86.7
via2_pad 86.9 [prop xnb cy] 0.1 0.1 0.1
vwire m3 86.9 [prop xnb cy] [gate_y xpb b] 0.4
via2_pad 86.9 [gate_y xpb b]
tie xnb 1

# vdd to the tail and the bias diode
rect m1 81.3 33.2 [expr {[prop xtail cx]-[prop xtail xo]-0.5}] 34.3
via via1 m1 m2 81.5 33.7 81.7 34.1 0.06
via2_pad 81.6 33.9 0.1 0.2 0.06
vwire m3 81.6 33.7 $vdd_track 0.4
via2_pad 81.6 $vdd_track 0.1 0.1 0.1

# servo NMOS rings, vss trunk on the right
set vss_trunk {90.8 91.8}
set vss_top 39.5
rect m1 [expr {[prop xla cx]+[prop xla xo]+0.5}] 15.8 [expr {[prop xlb cx]-[prop xlb xo]-0.5}] 16.2
rect m1 [expr {[prop xlb cx]+[prop xlb xo]+0.5}] 16.0 [expr {[prop xsink cx]-[prop xsink xo]-0.5}] 16.4
rect m1 [expr {[prop xsink cx]+[prop xsink xo]+0.5}] 16.5 [expr {[prop xnb cx]-[prop xnb xo]-0.5}] 16.9
rect m1 [expr {[prop xnb cx]+[prop xnb xo]+0.5}] 15.4 91.2 16.6
via via1 m1 m2 90.9 15.6 91.1 16.4 0.06
via via2 m2 m3 90.9 15.6 91.1 16.4 0.06
rect m3 [lindex $vss_trunk 0] 0 [lindex $vss_trunk 1] [expr {$vss_top+0.3}]

# vss to the output row's NMOS rings, from a metal1 stub under xnout's ring corner
set vss_stub [expr {[column xnout 0]-0.55}]
rect m1 [expr {$vss_stub-0.15}] [expr {$vss_top-0.2}] [expr {$vss_stub+0.15}] [expr {[prop xnout cy]-[prop xnout w]/2.0-0.45}]
via via1 m1 m2 [expr {$vss_stub-0.1}] [expr {$vss_top-0.1}] [expr {$vss_stub+0.1}] [expr {$vss_top+0.1}] 0.06
hwire m2 $vss_top [expr {$vss_stub-0.2}] [lindex $vss_trunk 1] 0.4
via2_pad [expr {[lindex $vss_trunk 0]+0.5}] $vss_top 0.1 0.1 0.06
rect m3 87.8 0 [lindex $vss_trunk 1] 2.0

# vss along the bottom, with the capacitor bottoms
hwire m2 1.0 [expr {$vss_column-0.3}] [lindex $vss_trunk 1] 0.8
via2_pad $vss_column 1.0 0.2 0.2 0.06
via2_pad 91.3 1.0 0.2 0.2 0.06
stack 58.5 1.1 0
via2_pad 58.5 1.0 0.2 0.2 0.06
rect m5 54.4 0.4 64.3 1.8
rect m5 34.8 7.5 38.2 9.0

# gh and gl top plates
hwire m6 12.0 [expr {$gh_column-3.3}] [expr {$gh_column+0.7}] 1.64
hwire m6 $gl_track [expr {$gh_column-0.7}] [expr {$gh_column+3.3}] 1.64

# servo loop compensation and the pair's source resistors
# The 38 fingers sit in two rows at the right edge, the lower row under the second capacitor
# unit: the zero resistor (fingers 0 to 5) and xsa's source resistor (6 to 21) below, xsb's
# source resistor above. Each chain has both ends on the side that faces the lines at rows 27.6
# to 30.0, which run in from the pair on metal2 and drop to the chain ends on metal3.
resistors xrz_xrsa 22 [expr {$servo_x + 0.5}] 0.0
resistors xrsb 16 [expr {$servo_x + 2.5}] 30.8
chain xrz_xrsa 0 5 t
chain xrz_xrsa 6 21 t
chain xrsb 0 15 b
set stb_row 27.6
set sta_row 28.4
set stail_row 29.2
set servo_row [prop xsb cy]

# servo to the zero resistor
hwire m2 $servo_row 79.8 [expr {[pad_x xrz_xrsa 0]+0.1}] 0.2
tap xrz_xrsa 0 t $servo_row

# sz: zero resistor to the top plates, bottom plates on vss
# Its metal6 line passes below the NMOS array's lower right unit.
set sz_x [expr {$servo_x - 4.4}]
set sz_row 13.5
stack $sz_x $sz_row 1
hwire m6 $sz_row 89.0 [expr {$servo_x + 2.0}] 1.64
hwire m3 $sz_row $sz_x [pad_x xrz_xrsa 5] 0.4
tap xrz_xrsa 5 t $sz_row m3
rect m5 91.3 0.4 [expr {$servo_x + 0.6}] 10.0
rect m5 64.0 0.4 65.8 1.8

# sta and stb: the pair's sources to their resistors
breakout xsa 1 [expr {$sta_row-[prop xsa cy]-0.1}] [expr {$sta_row-[prop xsa cy]+0.1}] [expr {[pad_x xrz_xrsa 21]+0.1}]
tap xrz_xrsa 21 t $sta_row
breakout xsb 0 [expr {$stb_row-[prop xsb cy]-0.1}] [expr {$stb_row-[prop xsb cy]+0.1}] [expr {[pad_x xrsb 15]+0.1}]
tap xrsb 15 b $stb_row

# stail from the tail drain to both resistors
via2_pad 80.5 [prop xtail cy] 0.1 0.1 0.1
vwire m3 80.5 $stail_row [prop xtail cy] 0.4
via2_pad 80.5 $stail_row 0.1 0.1 0.1
hwire m2 $stail_row 80.3 [expr {[pad_x xrz_xrsa 6]+0.1}] 0.2
tap xrz_xrsa 6 t $stail_row
tap xrsb 0 b $stail_row

# resistor rings on vss
hwire m2 1.0 91.5 [expr {$servo_x + 1.2}] 0.8
rect m1 [expr {$servo_x + 0.8}] 0.38 [expr {$servo_x + 1.2}] 1.4
rect via1 [expr {$servo_x + 0.9}] 0.9 [expr {$servo_x + 1.1}] 1.1
rect m1 [expr {$servo_x + 19.0}] 27.4 [expr {$servo_x + 19.3}] 31.3

# start-up PMOS: source and well on vcom, drain on the servo line, gate on mid
set vcom_line 23.0
set vcom_jog 93.5
tie xboost 0
via2_pad $vcom_column $vcom_line 0.1 0.1 0.1
hwire m2 $vcom_line $vcom_column $vcom_jog 0.4
via2_pad $vcom_jog $vcom_line 0.1 0.1 0.1
vwire m3 $vcom_jog $vcom_line [prop xboost cy] 0.4
via2_pad $vcom_jog [prop xboost cy] 0.1 0.1 0.1
breakout xboost 0 -0.1 0.1 $vcom_jog
breakout xboost 1 -0.1 0.1 99.5
via2_pad 99.5 [prop xboost cy] 0.1 0.1 0.1
vwire m3 99.5 $servo_row [prop xboost cy] 0.4
via2_pad 99.5 $servo_row 0.1 0.1 0.1
via2_pad [prop xboost cx] [gate_y xboost t]
vwire m3 [prop xboost cx] [expr {[gate_y xboost t]-0.15}] [expr {$mid_track+0.2}] 0.4
via2_pad [prop xboost cx] $mid_track 0.1 0.1 0.1

# pins in the subcircuit's port order, on metal3 at the top or bottom edge
set pin [dict create \
    y    [list [expr {$y_column-1.0}] 0 [expr {$y_column+1.0}] 2.0] \
    out  [list {*}$out_pin] \
    r    [list [expr {$r_column-1.0}] 0 [expr {$r_column+1.0}] 2.0] \
    vcom [list [expr {$vcom_column-1.0}] 0 [expr {$vcom_column+1.0}] 2.0] \
    rf   [list {*}$rf_pin] \
    rfb  [list {*}$rfb_pin] \
    vbn  [list {*}$vbn_pin] \
    vdd  [list [lindex $vdd_pin 0] [expr {[lindex $vdd_pin 0]+4.0}]] \
    vss  [list [expr {[lindex $vss_trunk 1]-4.0}] 0 [lindex $vss_trunk 1] 2.0] \
    vddo [list {*}$vddo_pin] \
    vsso [list {*}$vsso_pin]]
foreach name [dict keys $pin] {
    set p [dict get $pin $name]
    if {[llength $p] == 2} {
        dict set pin $name [list [lindex $p 0] [expr {$top_edge-2.0}] [lindex $p 1] $top_edge]
    }
}

set i 1
foreach name [dict keys $pin] {
    lassign [dict get $pin $name] x1 y1 x2 y2
    rect m3 $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c metal3
    port make $i
    incr i
}

select top cell
lassign [box values] llx lly urx ury
set f [open build/layout/a2.pins w]
puts $f "bbox [format %.3f $llx] [format %.3f $lly] [format %.3f $urx] [format %.3f $ury]"
foreach name [dict keys $pin] {
    lassign [dict get $pin $name] x1 y1 x2 y2
    puts $f "$name [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]"
}
close $f

# The .mag is saved flat, so that it does not depend on generator cells that are not on disk.
set top [pwd]
cd build/layout
gds write a2.gds
flatten a2_flat
load a2_flat
cellname rename a2 a2_drawn
save a2
cd $top
quit -noprompt

load boost -force
file mkdir build/layout

# As1 slew-boost offset amplifier, drawn from the sg13g2 device generators.
# The ib mirrors form the bottom row and the signal devices the top row.

# Outline and rows
set width 83.5
set ibTop 9.5
set signalBottom [expr {$ibTop + 2.8}]
set height [expr {$signalBottom + 11.8}]
set gap 0.5

# M3 tracks: four over the ib row for the nets that leave it, three over
# the bottom of the signal row for the others
proc track {k} {expr {4.4 + 0.6 * $k}}
proc lane {j} {expr {$::signalBottom + 0.9 + 0.6 * $j}}

# Drawing helpers
source [file join [file dirname [info script]] common.tcl]

proc via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# 0.3 um straps that run 0.15 um past both ends, so that they cover the vias there
proc vstrap {layer x y1 y2} {
    vwire $layer $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}] 0.3
}
proc hstrap {layer y x1 x2} {
    hwire $layer $y [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}] 0.3
}

proc active_width {l nf} {expr {$nf * $l + 0.68 + ($nf - 1) * 0.38}}

# Devices are placed by the lower left corner of their active area. The
# generator's bounding box is the active area and poly for NMOS and the
# n-well for PMOS, which fixes the offsets below.
array set dev {}

proc mos {type name ax ay w l nf topc botc} {
    global dev
    set aw [active_width $l $nf]
    if {$type eq "nmos"} {
        set x [expr {$ax}]
        set y [expr {$ay - ($botc ? 0.37 : 0.18)}]
    } else {
        set x [expr {$ax - 0.62}]
        set y [expr {$ay - 0.62}]
    }
    box [um $x] [um $y] [um $x] [um $y]
    set p [sg13g2::sg13_hv_${type}_defaults]
    foreach {key value} [list w $w l $l nf $nf topc $topc botc $botc \
            viasrc 0 viadrn 0 viagate 0] {
        dict set p $key $value
    }
    magic::gencell sg13g2::sg13_hv_$type $name {*}$p
    select cell $name
    set got [lrange [box values] 0 1]
    if {abs([lindex $got 0] - $x) > 0.001 || abs([lindex $got 1] - $y) > 0.001} {
        error "$name placed at $got, expected $x $y"
    }
    select clear
    set dev($name) [list $ax $ay $w $l $nf $aw]
}

# Source and drain strip centres, j = 0 on the left
proc strip {name j} {
    lassign $::dev($name) ax ay w l nf aw
    expr {$ax + 0.15 + $j * ($l + 0.38)}
}

# Gate centre of finger j
proc gate {name {j 0}} {
    lassign $::dev($name) ax ay w l nf aw
    expr {$ax + 0.34 + $l / 2.0 + $j * ($l + 0.38)}
}
proc right {name} {lassign $::dev($name) ax ay w l nf aw; expr {$ax + $aw}}

# M1 strip of a source or drain, stretched to y
proc stretch {name j y} {
    lassign $::dev($name) ax ay w
    set x [strip $name $j]
    set y1 [expr {$ay + 0.07}]
    set y2 [expr {$ay + $w - 0.07}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $y1)}] [expr {$x + 0.13}] [expr {max($y, $y2)}]
}

# Bottom gate pads widened into a 0.3 um bar
proc gate_bar {x1 x2} {
    rect metal1 $x1 [expr {$::signalBottom - 0.44}] $x2 [expr {$::signalBottom - 0.14}]
}
proc pad_left {name {j 0}} {expr {[gate $name $j] - [lindex $::dev($name) 3] / 2.0 + 0.02}}
proc pad_right {name {j 0}} {expr {[gate $name $j] + [lindex $::dev($name) 3] / 2.0 - 0.02}}

# Taps: diffusion, one contact row and metal1
proc tap {kind x1 x2 y1 y2} {
    rect hv${kind}subdiff $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect metal1 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
    rect hv${kind}subdiffcont [expr {$x1 + 0.1}] [expr {$yc - 0.08}] [expr {$x2 - 0.1}] [expr {$yc + 0.08}]
}

# Net connections. A signal-row strip drops to its track from a via at
# the bottom of the strip, a gate bar drops from the bar, and an ib-row
# drain drops from near the top of its strip. Nets that stay in the
# signal row go up to a lane instead.
proc from_strip {x k} {
    set y [expr {$::signalBottom + 0.3}]
    via via1 $x $y
    vstrap metal2 $x $y [track $k]
    via via2 $x [track $k]
}
proc from_bar {x k} {
    set y [expr {$::signalBottom - 0.29}]
    via via1 $x $y
    vstrap metal2 $x $y [track $k]
    via via2 $x [track $k]
}
proc from_drain {x k {y ""}} {
    if {$y eq ""} {set y [expr {$::ibTop - 0.35}]}
    via via1 $x $y
    vstrap metal2 $x $y [track $k]
    via via2 $x [track $k]
}
proc up_strip {x j} {
    set y [lane $j]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y
    via via2 $x $y
}
proc up_bar {x j} {
    set y [expr {$::signalBottom - 0.29}]
    via via1 $x $y
    vstrap metal2 $x $y [lane $j]
    via via2 $x [lane $j]
}
proc to_tap {x} {
    set y [expr {$::signalBottom + 0.3}]
    set ytap [expr {$::ibTop + 1.25}]
    via via1 $x $y
    vstrap metal2 $x $y $ytap
    via via1 $x $ytap
}
proc run {k x1 x2} {hstrap metal3 [track $k] $x1 $x2}
proc run_lane {j x1 x2} {hstrap metal3 [lane $j] $x1 $x2}

# ib row, tops aligned and gates on one bar. The wider gap before xdp
# keeps its drain riser clear of the innd riser from xnn.
set x 1.0
foreach {name w nf space} {xot 6.4 2 0.5 xkp 3.2 1 0.5 xmk 3.2 1 0.5 xkn 3.2 1 0.5 \
        xd 8 2 1.5 xdp 3.2 1 0.5} {
    mos nmos $name $x [expr {$ibTop - $w}] $w 4 $nf 1 0
    set x [expr {[right $name] + $space}]
}
mos nmos xbl $x [expr {$ibTop - 0.3}] 0.3 40 1 1 0

rect metal1 [pad_left xot] [expr {$ibTop + 0.14}] [pad_right xbl] [expr {$ibTop + 0.44}]

# ib row sources to the vss tap below
foreach name {xot xd} {
    stretch $name 0 1.0
    stretch $name 2 1.0
}
foreach name {xkp xmk xkn xdp xbl} {
    stretch $name 1 1.0
}

# xd diode to the bar; xbl drain extended down to clear the bar
rect metal1 [expr {[strip xd 1] - 0.13}] [expr {$ibTop - 0.1}] [expr {[strip xd 1] + 0.13}] [expr {$ibTop + 0.14}]
stretch xbl 0 [expr {$ibTop - 1.0}]

# Substrate taps and their side straps
tap p 0.3 [expr {$width - 0.3}] 0.4 0.9
rect metal1 0 0.3 $width 1.0
tap p 0.3 [expr {$width - 0.3}] [expr {$ibTop + 1.0}] [expr {$ibTop + 1.5}]
rect metal1 0 0.3 0.4 [expr {$ibTop + 1.55}]
rect metal1 [expr {$width - 0.4}] 0.3 $width [expr {$ibTop + 1.55}]

# Signal row: offset pair with xoa in the middle of xob
set x 1.0
for {set i 0} {$i < 9} {incr i} {
    if {$i == 4} {set name xoa} else {set name xob_[expr {$i < 4 ? $i + 1 : $i}]}
    mos nmos $name $x $signalBottom 8 1 1 0 1
    set x [expr {[right $name] + $gap}]
}

# Maximum selector and level shifters
set x [expr {[right xob_8] + 1.0}]
foreach name {xfp xmp xmn xfn} {
    mos nmos $name $x $signalBottom 10 1 1 0 1
    set x [expr {[right $name] + $gap}]
}
set x [expr {[right xfn] + 1.0}]
mos nmos xnd $x $signalBottom 1 0.6 1 0 1

# Minimum selector in the min well
set wellMin [expr {[right xnd] + 0.78}]
set x [expr {$wellMin + 0.62}]
foreach name {xnp xnn} {
    mos pmos $name $x $signalBottom 10 1 1 0 1
    set x [expr {[right $name] + $gap}]
}
set wellMinEnd [expr {[right xnn] + 0.62}]

# xsh in the maxs well
set wellMaxs [expr {$wellMinEnd + 1.8}]
mos pmos xsh [expr {$wellMaxs + 0.62}] $signalBottom 10 1 1 0 1
set wellMaxsEnd [expr {[right xsh] + 0.62}]

# pb mirrors and output mirrors in the vdd well
set wellVdd [expr {$wellMaxsEnd + 1.8}]
set x [expr {$wellVdd + 0.62}]
foreach {name w l nf} {xpd 4 4 1 xshs 4 4 1 xns 4 4 1 xth 3.75 4 2 xop 1 0.5 1 xon 1 0.5 1} {
    mos pmos $name $x $signalBottom $w $l $nf 0 1
    set x [expr {[right $name] + $gap}]
}
set wellVddEnd [expr {[right xon] + 0.62}]

# Wells and n-taps
set yTap [expr {$signalBottom + 10.6}]
set yBus [expr {$yTap - 0.05}]
set wellBottom [expr {$signalBottom - 0.62}]
foreach {x1 x2} [list $wellMin $wellMinEnd $wellMaxs $wellMaxsEnd $wellVdd $wellVddEnd] {
    rect nwell $x1 $wellBottom $x2 [expr {$yTap + 1.12}]
    tap n [expr {$x1 + 0.62}] [expr {$x2 - 0.62}] $yTap [expr {$yTap + 0.5}]
}

# vdd bus along the top, bridged on metal2 over the min and maxs wells
rect metal1 0.9 $yBus [expr {$wellMin - 0.3}] [expr {$yBus + 0.6}]
rect metal1 [expr {$wellVdd + 0.62}] $yBus [expr {$wellVddEnd - 0.62}] [expr {$yBus + 0.6}]
set yBridge [expr {$yBus + 0.3}]
hstrap metal2 $yBridge [expr {$wellMin - 0.6}] [expr {$wellVdd + 0.92}]
via via1 [expr {$wellMin - 0.6}] $yBridge
via via1 [expr {$wellVdd + 0.92}] $yBridge
foreach name {xob_1 xob_2 xob_3 xob_4 xob_5 xob_6 xob_7 xob_8 xfp xmp xmn xfn} {
    stretch $name 0 $yBus
}
foreach {name j} {xpd 1 xshs 1 xns 1 xth 0 xth 2 xop 1 xon 1} {
    stretch $name $j $yBus
}

# Well ties on the selector sources
foreach name {xnp xnn xsh} {
    stretch $name 1 [expr {$yTap + 0.05}]
}

# Gate bars
gate_bar [pad_left xob_1] [pad_right xob_4]
gate_bar [pad_left xoa] [pad_right xoa]
gate_bar [pad_left xob_5] [pad_right xob_8]
gate_bar [pad_left xfp] [pad_right xmp]
gate_bar [pad_left xmn] [pad_right xfn]
gate_bar [expr {[strip xnd 0] - 0.13}] [pad_right xnd]
stretch xnd 0 [expr {$signalBottom - 0.14}]
foreach name {xnp xnn xsh} {
    gate_bar [pad_left $name] [pad_right $name]
}
gate_bar [expr {[strip xpd 0] - 0.13}] [pad_right xth 1]
stretch xpd 0 [expr {$signalBottom - 0.14}]
gate_bar [expr {[strip xop 0] - 0.13}] [pad_right xon]
stretch xop 0 [expr {$signalBottom - 0.14}]

# Track 0: inpd and pb
from_drain [strip xkp 0] 0
from_strip [strip xfp 1] 0
from_bar [gate xnp] 0
run 0 [strip xkp 0] [gate xnp]
from_drain [strip xdp 0] 0
from_bar [gate xpd] 0
run 0 [strip xdp 0] [gate xpd]

# Track 1: max
from_drain [strip xmk 0] 1
from_strip [strip xmp 1] 1
from_strip [strip xmn 1] 1
from_bar [gate xsh] 1
run 1 [strip xmk 0] [gate xsh]

# otail on its own metal3 strap along the offset pair sources, fed from
# the xot drain below
set yOtail [expr {$signalBottom + 0.3}]
set otail {}
foreach name {xob_1 xob_2 xob_3 xob_4 xoa xob_5 xob_6 xob_7 xob_8} {
    set x [strip $name 1]
    rect metal2 [expr {$x - 0.15}] [expr {$yOtail - 0.25}] [expr {$x + 0.15}] [expr {$yOtail + 0.25}]
    via via1 $x $yOtail
    via via2 $x $yOtail
    lappend otail $x
}
hstrap metal3 $yOtail [lindex $otail 0] [lindex $otail end]
set x [strip xot 1]
via via1 $x [expr {$ibTop - 0.35}]
vstrap metal2 $x [expr {$ibTop - 0.35}] $yOtail
via via2 $x $yOtail

# Track 2: boostn
from_drain [strip xbl 0] 2 [expr {$ibTop - 0.75}]
from_strip [strip xnd 0] 2
from_strip [strip xon 0] 2
run 2 [strip xnd 0] [strip xon 0]

# Track 3: innd
from_drain [strip xkn 0] 3
from_strip [strip xfn 1] 3
from_bar [gate xnn] 3
run 3 [strip xkn 0] [gate xnn]

# Lane 0: min
up_bar [gate xob_2] 0
up_bar [gate xob_7] 0
up_strip [strip xnp 1] 0
up_strip [strip xnn 1] 0
up_strip [strip xns 0] 0
run_lane 0 [gate xob_2] [strip xns 0]

# Lane 1: maxs
up_bar [gate xoa] 1
up_strip [strip xsh 1] 1
up_strip [strip xshs 0] 1
run_lane 1 [gate xoa] [strip xshs 0]

# Lane 2: boostp
up_strip [strip xoa 0] 2
up_strip [strip xth 1] 2
up_bar [gate xop] 2
run_lane 2 [strip xoa 0] [gate xop]

# Drains on vss
foreach x [list [strip xnd 1] [strip xnp 0] [strip xnn 0] [strip xsh 0]] {
    to_tap $x
}

# Port risers. Pads sit on the top and bottom edges with their via
# centred 1.25 um in.
set padTop [expr {$height - 2.5}]
set yPad [expr {$height - 1.25}]

# inp and inn rise from the selector gate bars over xfp and xfn
set xInp [gate xfp]
set xInn [gate xfn]
foreach x [list $xInp $xInn] {
    via via1 $x [expr {$signalBottom - 0.29}]
    vstrap metal2 $x [expr {$signalBottom - 0.29}] $yPad
    via via2 $x $yPad
}

# boostp continues up from its bar
set xBoostp [gate xop]
vstrap metal2 $xBoostp [lane 2] $yPad
via via2 $xBoostp $yPad

# boostn drops from its track over the empty side of xbl
set xBoostn 60.0
vstrap metal2 $xBoostn 1.25 [track 2]
via via2 $xBoostn [track 2]
via via2 $xBoostn 1.25

# ib from the xd diode strip
set xIb [strip xd 1]
rect metal2 [expr {$xIb - 0.15}] 1.6 [expr {$xIb + 0.15}] 2.2
via via1 $xIb 1.9
via via2 $xIb 1.9

# Supplies: five via stacks from each metal1 bus
set xVdd 54.5
set xVss 4.5
foreach {xc y} [list $xVdd [expr {$yBus + 0.3}] $xVss 0.65] {
    hstrap metal2 $y [expr {$xc - 2.0}] [expr {$xc + 2.0}]
    for {set i -2} {$i <= 2} {incr i} {
        via via1 [expr {$xc + $i}] $y
        via via2 [expr {$xc + $i}] $y
    }
}

# Ports on metal3, in the subcircuit's order
set pads {}
proc pad {name x1 y1 x2 y2} {
    global pads
    rect metal3 $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal3
    select area label
    port make
    select clear
    lappend pads $name [list $x1 $y1 $x2 $y2]
}
pad inp [expr {$xInp - 1.25}] $padTop [expr {$xInp + 1.25}] $height
pad inn [expr {$xInn - 1.25}] $padTop [expr {$xInn + 1.25}] $height
pad boostn [expr {$xBoostn - 1.25}] 0 [expr {$xBoostn + 1.25}] 2.5
pad boostp [expr {$xBoostp - 1.25}] $padTop [expr {$xBoostp + 1.25}] $height
pad ib [expr {$xIb - 1.25}] 0 [expr {$xIb + 1.25}] 2.5
pad vdd [expr {$xVdd - 2.5}] $padTop [expr {$xVdd + 2.5}] $height
pad vss [expr {$xVss - 2.5}] 0 [expr {$xVss + 2.5}] 2.5

# Thick oxide over the whole block so that no gaps open between devices
property MASKHINTS_THKOX "0 0 $width $height"

select top cell
set bbox [box values]
puts "boost bbox $bbox"

# A path given to save would rename the cell, so set its folder instead
cellname filepath boost build/layout
save
gds write build/layout/boost.gds

set out [open build/layout/boost.pins w]
puts $out "bbox [join [lmap v $bbox {format %.3f $v}]]"
foreach {name r} $pads {
    puts $out "$name [join [lmap v $r {format %.3f $v}]]"
}
close $out

quit -noprompt

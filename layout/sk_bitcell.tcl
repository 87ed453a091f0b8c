# ----------------------------------------------------------------------------
# sk_bitcell.tcl -- bit-cell layout, kit generators and mirrored wiring
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sk_bitcell.tcl

drc off
crashbackups stop
set out build/layout
file mkdir $out
cellname create sk_bitcell
load sk_bitcell

# ----------------------------------------------------------------------------
# Drawing helpers (um, mirror axis at x = 0)
# ----------------------------------------------------------------------------

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Left shape at x1..x2 and its mirror image
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# Wire along a centre line
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}
proc bwire {layer x1 y1 x2 y2 {width 0.2}} {
    wire $layer $x1 $y1 $x2 $y2 $width
    wire $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2 $width
}

# Cuts: a pad of each metal, then the cut over it; sizes are {across along}
array set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
proc pad {metal x y size} {
    lassign $size across along
    rect $metal [expr {$x - $across / 2.0}] [expr {$y - $along / 2.0}] \
        [expr {$x + $across / 2.0}] [expr {$y + $along / 2.0}]
}
proc via {cut x y {low {0.31 0.23}} {high {}}} {
    global metals
    if {$high eq ""} { set high $low }
    lassign $metals($cut) lower upper
    pad $lower $x $y $low
    pad $upper $x $y $high
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc bvia {cut x y {low {0.31 0.23}} {high {}}} {
    via $cut $x $y $low $high
    via $cut [expr {-$x}] $y $low $high
}

# Stacked cuts from metal "from" up to metal "to". Islands are 0.26 by
# 0.56 um for the minimum area; "mixed" lays Metal4 upright and the others flat.
proc island {level shape} {
    if {$level == 1} { return [expr {$shape eq "tall" ? {0.23 0.31} : {0.31 0.23}}] }
    if {$shape eq "tall" || ($shape eq "mixed" && $level == 4)} { return {0.26 0.56} }
    return {0.56 0.26}
}
proc stack {x y from to {shape mixed}} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y [island $level $shape] [island [expr {$level + 1}] $shape]
    }
}
proc bstack {x y from to {shape mixed}} {
    stack $x $y $from $to $shape
    stack [expr {-$x}] $y $from $to $shape
}

# Kit device with its origin at (x, y)
proc device {name generator x y args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args viasrc 0 viadrn 0 viagate 0]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}
proc pair {left right generator x y args} {
    device $left $generator [expr {-$x}] $y {*}$args
    device $right $generator $x $y {*}$args
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Row L holds stage 2's NMOS and the tail switch, the pair block the input
# pair as a cross-quad, P1 stage 2's PMOS and the resets, P2 the latch PMOS
# and the stage-2 limiter. The latch NMOS sit in the outer columns and the
# clock inverter in the left column.

set edge     7.8
set height   8.8
set rowL     1.0
set rowPair  3.4
set rowP1    6.0
set rowP2    7.65
set wellLow  4.7
set rowTop    4.2
set rowBottom 2.6
set cross1    3.85
set cross2    3.25

set top    {nf 1 l 0.13 topc 1 botc 0}
set bottom {nf 1 l 0.13 topc 0 botc 1}
set input  {nf 1 l 0.45 w 0.15}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# input pair: A top left and bottom right, B top right and bottom left,
# dummies at the row ends; top-row gates face up, bottom-row gates down
device XMa1 sg13_lv_nmos -0.75 [expr {$rowTop + 0.1}] {*}$input topc 1 botc 0
device XMb2 sg13_lv_nmos 0.75 [expr {$rowTop + 0.1}] {*}$input topc 1 botc 0
pair XDtl XDtr sg13_lv_nmos 2.25 [expr {$rowTop + 0.1}] {*}$input topc 1 botc 0
device XMb1 sg13_lv_nmos -0.75 [expr {$rowBottom - 0.1}] {*}$input topc 0 botc 1
device XMa2 sg13_lv_nmos 0.75 [expr {$rowBottom - 0.1}] {*}$input topc 0 botc 1
pair XDbl XDbr sg13_lv_nmos 2.25 [expr {$rowBottom - 0.1}] {*}$input topc 0 botc 1

# row L
device XM1 sg13_lv_nmos 0 [expr {$rowL + 0.05}] {*}$top w 0.5
pair XMe XMf sg13_lv_nmos 2.6 $rowL {*}$top w 0.3
pair XMc XMd sg13_lv_nmos 4.7 $rowL {*}$top w 0.3
pair XMs2 XMr2 sg13_lv_nmos 5.9 $rowL {*}$top w 0.15

# latch NMOS
pair XMq4 XMqb4 sg13_lv_nmos 5.9 2.3 {*}$top w 0.3
pair XMq3 XMqb3 sg13_lv_nmos 5.9 3.5 {*}$top w 0.3

# P1 and P2
device XMt sg13_lv_pmos 0 $rowP1 {*}$top w 0.3
pair XMg XMh sg13_lv_pmos 2.6 $rowP1 {*}$top w 0.3
pair XM3 XM4 sg13_lv_pmos 4.7 $rowP1 {*}$top w 0.3
pair XMs1 XMr1 sg13_lv_pmos 5.9 $rowP1 {*}$top w 0.3
device XMl sg13_lv_pmos 0 $rowP2 nf 1 w 0.15 l 4 topc 0 botc 1
pair XMq2 XMqb2 sg13_lv_pmos 4.7 $rowP2 {*}$bottom w 0.3
pair XMq1 XMqb1 sg13_lv_pmos 5.9 $rowP2 {*}$bottom w 0.3

# clock inverter
device XMi2 sg13_lv_nmos -7.1 $rowL {*}$top w 0.15
device XMi1 sg13_lv_pmos -7.1 $rowP1 {*}$top w 0.3

# integration capacitors; the generator's 2 um floor is above the kit's 1.14 um rule
foreach {name x} {XC5 -2.95 XC6 2.95} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 1.2 l 1.2 wmin 1.14 lmin 1.14 cap_surround 0]
    getcell $cell child 0 0 parent [um $x] [um $rowPair]
    identify $name
}

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------

rect m1 -$edge 0 $edge 0.45
rect psd [expr {-$edge + 0.1}] 0.05 [expr {$edge - 0.1}] 0.35
rect psc [expr {-$edge + 0.2}] 0.12 [expr {$edge - 0.2}] 0.28

rect nwell -$edge $wellLow $edge $height
rect m1 -$edge [expr {$height - 0.5}] $edge $height
rect nsd [expr {-$edge + 0.3}] 8.26 [expr {$edge - 0.3}] 8.56
rect nsc [expr {-$edge + 0.4}] 8.33 [expr {$edge - 0.4}] 8.49

# ----------------------------------------------------------------------------
# VSS: sources, dummies, limiter gate, capacitor plates
# ----------------------------------------------------------------------------

rect m1 0.125 0.4 0.385 1.135
both m1 -2.475 0.4 -2.215 0.985
both m1 -5.745 0.785 -4.825 0.945
both m1 -5.085 0.4 -4.825 0.985
rect m1 -6.945 0.4 -6.685 0.945

both m1 -5.55 0.785 -5.35 2.285
both m1 -5.775 2.125 -5.35 2.285

# dummies and capacitor plates: a Metal3 drop to the rail and a Metal4
# riser to the limiter gate on each side
both m1 -2.825 [expr {$rowTop - 0.2}] -1.675 [expr {$rowTop + 0.385}]
both m1 -2.825 [expr {$rowBottom - 0.385}] -1.675 [expr {$rowBottom + 0.2}]
both m1 -2.4 $rowBottom -2.1 $rowTop
bstack -1.9 $rowBottom 1 5 tall
bwire m3 -1.9 0.25 -1.9 $rowBottom 0.26
bstack -1.9 0.25 1 3 wide
bwire m4 -1.9 $rowBottom -1.9 6.5 0.26
wire m4 1.9 6.5 1.9 7.445 0.26
wire m4 1.5 7.445 1.9 7.445 0.26
rect m1 1.35 7.34 1.65 7.55
via via1 1.5 7.445 {0.3 0.21} {0.56 0.26}
stack 1.5 7.445 2 4 wide

# ----------------------------------------------------------------------------
# VDD: P2 sources up, P1 sources beside their gates
# ----------------------------------------------------------------------------

rect m1 2.09 7.67 2.35 8.35
rect m1 -7.485 5.825 -7.225 5.985
both m1 -4.575 7.665 -4.315 8.35
both m1 -6.285 7.665 -6.025 8.35
both m1 -4.37 5.825 -4.17 7.825
both m1 -6.45 5.825 -6.25 7.825
both m1 -6.45 5.825 -6.025 5.985
rect m1 -6.975 5.825 -6.25 5.985

# ----------------------------------------------------------------------------
# Input pair: gates, the n1 and n2 cross-over, tail
# ----------------------------------------------------------------------------

# INP over the top row and round the left, INN round the right and under
# the bottom row in Metal2
set inpTop [expr {$rowTop + 0.605}]
rect m1 -3.355 $inpTop -0.545 [expr {$inpTop + 0.2}]
rect m1 0.545 $inpTop 3.355 [expr {$inpTop + 0.2}]
both m1 -0.955 [expr {$rowTop + 0.225}] -0.545 [expr {$inpTop + 0.2}]
bvia via1 -3.2 [expr {$inpTop + 0.1}]
bwire m2 -3.2 [expr {$inpTop + 0.1}] -3.2 2.0
rect m1 -3.355 1.74 0.955 1.94
rect m1 0.545 1.74 0.955 2.375
via via1 -3.2 1.84
wire m2 3.2 2.0 -0.75 2.0
rect m2 -0.905 1.9 -0.595 2.385
rect m1 -0.955 2.165 -0.545 2.375
via via1 -0.75 2.27

# cut pads of the outer fingers, pushed away from the gate heads
both m1 -1.39 [expr {$rowTop - 0.25}] -1.1 [expr {$rowTop + 0.105}]
both m1 -1.39 [expr {$rowBottom - 0.105}] -1.1 [expr {$rowBottom + 0.25}]

# n1 runs top left to bottom right, n2 top right to bottom left: each takes
# the upper track on its own side and the lower track on the other, and the
# two cross at the axis, n1 in Metal2 and n2 in Metal4
foreach row [list $rowTop $rowBottom] track [list $cross1 $cross2] {
    bvia via1 -1.245 $row {0.23 0.31}
    bwire m2 -1.245 $row -1.245 $track 0.23
    bvia via2 -1.245 $track {0.23 0.31} {0.31 0.23}
}
bwire m3 -4.7 $cross1 -0.3 $cross1
bwire m3 -1.245 $cross2 -0.3 $cross2
rect m2 -0.415 [expr {$cross2 - 0.115}] -0.185 [expr {$cross1 + 0.155}]
rect m2 -0.415 [expr {$cross2 - 0.115}] 0.455 [expr {$cross2 + 0.115}]
via via2 -0.3 $cross1 {0.23 0.31} {0.31 0.23}
via via2 0.3 $cross2 {0.31 0.23}
via via3 0.3 $cross1 {0.31 0.23} {0.26 0.56}
wire m4 0.3 $cross1 0.3 $cross2 0.26
wire m4 0.3 $cross2 -0.3 $cross2 0.26
via via3 -0.3 $cross2 {0.31 0.23} {0.26 0.56}

# tail: inner pads joined in each row and between rows, down in Metal3 to
# the tail switch
rect m1 -0.435 [expr {$rowTop - 0.08}] 0.435 [expr {$rowTop + 0.08}]
rect m1 -0.435 [expr {$rowBottom - 0.08}] 0.435 [expr {$rowBottom + 0.08}]
rect m1 -0.1 $rowBottom 0.1 $rowTop
rect m1 -0.37 $rowBottom 0.1 [expr {$rowBottom + 0.155}]
stack -0.255 $rowBottom 1 3 tall
wire m3 -0.255 0.955 -0.255 $rowBottom 0.26
stack -0.255 0.955 1 3 tall

# ----------------------------------------------------------------------------
# n1 and n2: stage-2 gate to reset drain, capacitor feed on the way
# ----------------------------------------------------------------------------

both m1 -4.85 1.195 -4.55 1.5
bvia via1 -4.7 1.35
bwire m2 -4.7 1.35 -4.7 5.83
bstack -4.7 $cross1 2 5 tall
both m5 -5.01 3.315 -4.39 3.935
both via5 -5.01 3.315 -4.39 3.935
both m6 -5.33 2.58 -3.0 4.26

both m1 -5.105 5.67 -4.805 5.985
bvia via1 -4.955 5.83 {0.23 0.31}
both m2 -5.07 5.672 -4.6 5.983

# ----------------------------------------------------------------------------
# Stage 2: n3 and n4, cross-coupled gates, tp and ts
# ----------------------------------------------------------------------------

# drains in row L, and the inverter gate
both m1 -3.005 0.67 -2.705 0.985
bvia via1 -2.855 0.83 {0.23 0.31}
both m1 -4.595 0.67 -4.295 0.985
bvia via1 -4.445 0.83 {0.23 0.31}
both m2 -5.3 0.675 -2.74 0.985
bwire m2 -5.2 0.83 -5.2 1.35
bwire m2 -5.2 1.35 -5.9 1.35
both m1 -6.05 1.155 -5.75 1.5
bvia via1 -5.9 1.35

# drain in P1, then over to the inverter gate
both m1 -3.005 5.67 -2.705 5.985
bvia via1 -2.855 5.83 {0.23 0.31}
bwire m2 -2.855 5.83 -2.855 5.45 0.23
bvia via2 -2.855 5.45 {0.23 0.31} {0.31 0.23}
bwire m3 -2.855 5.45 -5.9 5.45
bvia via2 -5.9 5.45
bwire m2 -5.9 5.45 -5.9 6.3
both m1 -6.05 6.195 -5.75 6.5
bvia via1 -5.9 6.3 {0.3 0.21}

# cross-coupled gates: a Metal4 riser from each side's NMOS gate to its PMOS
# gate, then Metal5 over the axis to the other side's drains
both m1 -2.75 1.195 -2.45 1.5
bstack -2.6 1.35 1 4
both m1 -2.75 6.195 -2.45 6.5
bvia via1 -2.6 6.3 {0.3 0.21}
both m2 -2.75 6.195 -2.45 6.675
bvia via2 -2.6 6.3 {0.3 0.21} {0.56 0.26}
bvia via3 -2.6 6.3 {0.56 0.26} {0.26 0.56}
wire m4 -2.6 1.35 -2.6 6.1 0.26
wire m4 2.6 1.35 2.6 6.6 0.26
bvia via3 -3.25 5.45 {0.56 0.26} {0.26 0.56}
both m3 -3.58 5.32 -2.7 5.58
bstack -3.25 0.83 2 4 wide
wire m4 -3.25 0.83 -3.25 6.6 0.26
wire m4 3.25 0.83 3.25 6.1 0.26
via via4 -2.6 6.1 {0.26 0.56} {0.56 0.26}
via via4 3.25 6.1 {0.26 0.56} {0.56 0.26}
wire m5 -2.6 6.1 3.25 6.1
via via4 2.6 6.6 {0.26 0.56} {0.56 0.26}
via via4 -3.25 6.6 {0.26 0.56} {0.56 0.26}
wire m5 -3.25 6.6 2.6 6.6

# tp: below P1
rect m1 -2.475 5.3 2.475 5.5
rect m1 0.125 5.5 0.385 5.985
both m1 -2.475 5.5 -2.215 5.985

# ts: stage-2 tail switch to the limiter
rect m1 -0.41 5.69 -0.1 5.995
via via1 -0.255 5.88
wire m2 -0.255 5.88 -0.255 7.0
wire m2 -0.255 7.0 -2.22 7.0
wire m2 -2.22 7.0 -2.22 7.83
rect m1 -2.35 7.67 -2.09 8.03
via via1 -2.22 7.83 {0.23 0.31}

# ----------------------------------------------------------------------------
# Clock: bottom Metal4 line with the edge pin, up the left column, Metal3 over P1
# ----------------------------------------------------------------------------

rect m1 -1.155 1.335 1.155 1.545
bvia via1 -1.0 1.44 {0.31 0.21} {0.56 0.26}
bvia via2 -1.0 1.44 {0.56 0.26}
bvia via3 -1.0 1.44 {0.56 0.26} {0.26 0.56}
bwire m4 -1.0 0.3 -1.0 1.44 0.26
wire m4 -$edge 0.3 $edge 0.3
wire m3 -7.2 6.75 7.2 6.75

# resets
both m1 -4.85 6.195 -4.55 6.5
bvia via1 -4.7 6.3 {0.3 0.21}
both m2 -4.85 6.195 -4.55 6.865
bvia via2 -4.7 6.75 {0.3 0.23}

# inverter gates
rect m1 -7.25 1.155 -6.95 1.5
via via1 -7.1 1.35
rect m1 -7.25 6.195 -6.95 6.5
via via1 -7.1 6.3 {0.3 0.21}
wire m2 -7.1 0.3 -7.1 6.75
via via2 -7.1 6.75 {0.23 0.31} {0.31 0.23}
rect m2 -7.25 6.195 -6.95 6.905

# Flat islands at the CLK line, because upright ones come within 0.04 um of
# the next cell's in a column, where cells meet at their VSS rails.
stack -7.1 0.3 2 4 wide

# clkb: inverter drains, Metal5 to the stage-2 tail switch
rect m1 -7.75 0.785 -7.55 7.6
rect m1 -7.75 0.785 -7.255 0.945
rect m1 -7.75 5.825 -7.485 5.985
stack -7.65 7.6 1 5 tall
rect m5 -7.78 7.32 -7.52 8.2
wire m5 -7.65 8.1 7.65 8.1
rect m1 -0.13 6.195 0.6 6.405
via via1 0.45 6.3 {0.3 0.21}
stack 0.45 6.3 2 4
wire m4 0.45 6.3 0.45 8.1 0.26
via via4 0.45 8.1 {0.26 0.56} {0.56 0.26}

# ----------------------------------------------------------------------------
# SR latch: inverters, NANDs and the Metal5 cross-couple
# ----------------------------------------------------------------------------

# sn and rn: inverter drain in row L up Metal2, PMOS side in Metal1
both m1 -6.335 0.63 -6.035 0.945
bvia via1 -6.185 0.79 {0.23 0.31}
both m2 -6.7 0.63 -6.07 0.945
bwire m2 -6.6 0.79 -6.6 7.0
both m1 -6.05 3.695 -5.75 4.0
bvia via1 -5.9 3.9
bwire m2 -5.9 3.9 -6.6 3.9
bwire m2 -6.6 7.0 -5.45 7.0
both m1 -5.55 5.825 -5.35 7.455
both m1 -5.775 5.825 -5.35 5.985
both m1 -6.03 7.295 -5.35 7.455
bvia via1 -5.45 7.0

# xq and xqb
both m1 -6.55 2.125 -6.35 3.485
both m1 -6.55 2.125 -6.025 2.285
both m1 -6.55 3.325 -6.025 3.485

# Q (left) and QB (right): NAND NMOS drain, Metal4 riser, PMOS drains
both m1 -5.775 3.325 -5.07 3.485
bstack -5.2 3.4 1 4 tall
bwire m4 -5.2 3.4 -5.2 7.77 0.26
both m1 -5.775 7.665 -4.825 7.875
bvia via1 -5.2 7.77 {0.31 0.21} {0.56 0.26}
bstack -5.2 7.77 2 4

# gates of the other side's NAND: Mq4 and Mq2 take QB, Mqb4 and Mqb2 take Q
both m1 -6.05 2.495 -5.75 2.85
bstack -5.9 2.75 1 5 tall
both m1 -4.85 7.145 -4.55 7.455
bvia via1 -4.7 7.25 {0.3 0.21}
bstack -4.7 7.25 2 4
bwire m4 -4.7 7.25 -4.7 5.6

# QB at 5.6 and Q at 7.1 over the axis, each beside its own side's stage-2
# node, and each to the edge for its pin
via via4 -5.2 7.1 {0.26 0.56} {0.56 0.26}
wire m5 -5.2 7.1 $edge 7.1
wire m5 5.9 2.75 5.9 7.1
via via4 4.7 7.1 {0.26 0.56} {0.56 0.26}
via via4 5.2 5.6 {0.26 0.56} {0.56 0.26}
wire m5 5.2 5.6 -$edge 5.6
wire m5 -5.9 2.75 -5.9 5.6
via via4 -4.7 5.6 {0.26 0.56} {0.56 0.26}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

pin VSS m1 -$edge 0 $edge 0.45
pin VDD m1 -$edge [expr {$height - 0.5}] $edge $height
pin INP m1 -2.5 $inpTop -2.0 [expr {$inpTop + 0.2}]
pin INN m1 2.0 $inpTop 2.5 [expr {$inpTop + 0.2}]
pin CLK m4 -$edge 0.2 [expr {-$edge + 0.4}] 0.4
pin Q m5 [expr {$edge - 0.4}] 7.0 $edge 7.2
pin QB m5 -$edge 5.5 [expr {-$edge + 0.4}] 5.7
pin n1 m3 -3.6 [expr {$cross1 - 0.1}] -3.2 [expr {$cross1 + 0.1}]
pin n2 m3 3.2 [expr {$cross1 - 0.1}] 3.6 [expr {$cross1 + 0.1}]
pin n3 m3 -4.2 5.35 -3.8 5.55
pin n4 m3 3.8 5.35 4.2 5.55

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

select top cell
cd $out
catch {cellname delete "(UNNAMED)"}
writeall force
gds write sk_bitcell.gds
puts "FEEDBACK [feedback count]"
for {set i 0} {$i < [feedback count]} {incr i} { puts "FB [feedback why $i]" }
quit -noprompt

# ----------------------------------------------------------------------------
# sk_column.tcl -- column of 64 abutted bit cells and two end dummies
# ----------------------------------------------------------------------------
# Run from the project root after layout/sk_bitcell.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sk_column.tcl

drc off
crashbackups stop
set out build/layout
if {![file exists $out/sk_bitcell.mag]} {
    puts "ERROR $out/sk_bitcell.mag is missing; draw the bit cell first"
    quit -noprompt
}
cd $out
load sk_bitcell
cellname create sk_column
load sk_column

# ----------------------------------------------------------------------------
# Drawing helpers (um)
# ----------------------------------------------------------------------------

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# cut with flat islands of both metals, 0.56 by 0.26 um for the minimum area
array set metals {via2 {m2 m3} via3 {m3 m4}}
proc via {cut x y} {
    global metals
    foreach metal $metals($cut) {
        rect $metal [expr {$x - 0.28}] [expr {$y - 0.13}] [expr {$x + 0.28}] [expr {$y + 0.13}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Cell k sits at y = k * pitch, odd cells upside down, so cells 2j and 2j+1
# share a VDD rail and cells 2j+1 and 2j+2 a VSS rail. A dummy cell at
# k = -1 and one at k = 64 give cells 0 and 63 the neighbours of every other
# cell; each shares its VSS rail with the end cell. VSS is strapped on the
# left, VDD and the VCM trunk on the right; CLKC pins are on the left edge
# and Q pins on the right edge.

set cells   64
set first   -1
set last    $cells
set pitch   8.8
set edge    7.8
set side    10.1
set strap   1.2
set trunkLow  8.2
set trunkHigh 8.6

# bit-cell coordinates of what the column reaches
set vssRail {0 0.45}
set vddRail {8.3 8.8}
set clkY    0.3
set qY      7.1
set inputY  4.905
set inputX  3.2
set tapX    7.7
set tapTop  0.35
set tieX    [expr {-$side + $strap / 2}]
set tieY    2.0

# y in the column of a bit-cell y in cell k
proc at {k y} {
    global pitch
    if {$k % 2} { return [expr {($k + 1) * $pitch - $y}] }
    return [expr {$k * $pitch + $y}]
}

# ----------------------------------------------------------------------------
# Bit cells
# ----------------------------------------------------------------------------

proc instance {k} {
    global cells
    if {$k < 0} { return xdummy0 }
    if {$k >= $cells} { return xdummy1 }
    return xcell$k
}

for {set k $first} {$k <= $last} {incr k} {
    if {$k % 2} {
        getcell sk_bitcell v child 0 0 parent 0 [um [expr {($k + 1) * $pitch}]]
    } else {
        getcell sk_bitcell child 0 0 parent 0 [um [expr {$k * $pitch}]]
    }
    identify [instance $k]
}

# The substrate taps of two cells that meet at a VSS rail are 0.1 um apart,
# under the active spacing, so the gap between them is filled.
for {set k 0} {$k <= $last} {incr k 2} {
    set y [expr {$k * $pitch}]
    rect psd -$tapX [expr {$y - $tapTop}] $tapX [expr {$y + $tapTop}]
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

set bottom [expr {$first * $pitch}]
set top    [expr {($last + 1) * $pitch}]
rect m2 -$side $bottom [expr {-$side + $strap}] $top
rect m2 [expr {$side - $strap}] $bottom $side $top

# rail ends out to the straps, with a via1 field under each strap
for {set k $first} {$k <= $last} {incr k} {
    foreach {rail x1 x2} [list $vssRail -$side -$edge $vddRail $edge $side] {
        lassign $rail low high
        set y1 [at $k $low]
        set y2 [at $k $high]
        rect m1 $x1 $y1 $x2 $y2
        set inner [expr {$x1 < 0 ? $x1 + $strap - 0.15 : $x2 - $strap + 0.15}]
        set outer [expr {$x1 < 0 ? $x1 + 0.15 : $x2 - 0.15}]
        rect via1 $inner [expr {min($y1, $y2) + 0.08}] $outer [expr {max($y1, $y2) - 0.08}]
    }
}

# ----------------------------------------------------------------------------
# VCM: Metal3 across every cell onto the INP and INN pads, trunk on the right
# ----------------------------------------------------------------------------
# The line runs the full width of the cell, so that it crosses n1 to n4 at
# mirrored places and loads each pair equally.

rect m3 $trunkLow $bottom $trunkHigh $top
for {set k $first} {$k <= $last} {incr k} {
    set y [at $k $inputY]
    rect m3 [expr {-$edge + 0.15}] [expr {$y - 0.13}] $trunkHigh [expr {$y + 0.13}]
    foreach x [list -$inputX $inputX] {
        rect m2 [expr {$x - 0.155}] [expr {$y - 0.115}] [expr {$x + 0.155}] [expr {$y + 0.115}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

for {set k 0} {$k < $cells} {incr k} {
    set y [at $k $clkY]
    rect m4 -$side [expr {$y - 0.1}] [expr {-$edge + 0.2}] [expr {$y + 0.1}]
    pin CLKC$k m4 -$side [expr {$y - 0.1}] [expr {-$side + 0.4}] [expr {$y + 0.1}]

    set y [at $k $qY]
    rect m5 [expr {$edge - 0.2}] [expr {$y - 0.1}] $side [expr {$y + 0.1}]
    pin Q$k m5 [expr {$side - 0.4}] [expr {$y - 0.1}] $side [expr {$y + 0.1}]
}

pin VSS m2 -$side $bottom [expr {-$side + $strap}] $top
pin VDDA_SW m2 [expr {$side - $strap}] $bottom $side $top
pin VCM m3 $trunkLow $bottom $trunkHigh $top

# ----------------------------------------------------------------------------
# Dummy clocks on VSS
# ----------------------------------------------------------------------------
# The CLK line runs on Metal4 out to the VSS strap and drops to it at tieY,
# between the rails. Q and QB of the dummies are left open.

foreach k [list $first $last] {
    set y [at $k $clkY]
    set tie [at $k $tieY]
    rect m4 [expr {$tieX - 0.13}] [expr {$y - 0.1}] [expr {-$edge + 0.2}] [expr {$y + 0.1}]
    rect m4 [expr {$tieX - 0.13}] $y [expr {$tieX + 0.13}] $tie
    via via2 $tieX $tie
    via via3 $tieX $tie
}

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

select top cell
save sk_column
gds write sk_column.gds
puts "FEEDBACK [feedback count]"
for {set i 0} {$i < [feedback count]} {incr i} { puts "FB [feedback why $i]" }
quit -noprompt

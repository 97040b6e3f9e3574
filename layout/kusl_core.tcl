# KUSL core layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_core
drc off
load $cell -force

# Place a leaf with its own origin at x y
proc place {name leaf x y} {
    getcell $leaf child 0 0 parent $x $y
    identify $name
    select clear
}

# Wires on the routing layers, centred on their line; vias centred on a point
proc m3 {x y1 y2 {w 0.3}} {
    kusl::rect metal3 [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}
proc m3h {y x1 x2 {w 0.3}} {
    kusl::rect metal3 [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}
proc m4 {y x1 x2 {w 0.3}} {
    kusl::rect metal4 [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}
proc cut {layer x y {w 0.3} {h 0.3}} {
    kusl::rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# A pin reached from above: via2 onto the leaf's Metal2, and via3 when Metal4 arrives
proc drop {x y {up 3} {w 0.3}} {
    cut via2 $x $y $w 0.26
    if {$up == 4} { cut via3 $x $y 0.4 0.4 }
}

# Route from pin a to pin b: Metal3 up or down at xa to y, Metal4 across to xb, Metal3 to b
proc route {xa ya y xb yb} {
    drop $xa $ya
    drop $xb $yb
    m3 $xa $ya $y
    cut via3 $xa $y
    m4 $y $xa $xb
    cut via3 $xb $y
    m3 $xb $y $yb
}

# Pins of the timing block that move with its devices, at the block's place below
set sleep_x 49.53
set clr_x 47.53

# Leaves, read from their own GDS so that every layer stays as drawn and checked
gds readonly true
gds rescale false
foreach leaf {kusl_timing kusl_isrc kusl_conv kusl_sa kusl_sr kusl_adrv kusl_tree kusl_ref} {
    gds read $leaf.gds
}
load $cell
place xtiming kusl_timing 1.0 1.2
place xisrc kusl_isrc 6.7 28.3
place xconv kusl_conv 36.14 37.0
place xsa kusl_sa 48.5 28.3
place xsr kusl_sr 66.3 28.3
place xadrv kusl_adrv 0.0 51.5
place xtree kusl_tree 17.79 56.0
place xref kusl_ref 55.5 56.0

# DEC and REF: straight down from the trees to the converter, 1.64 um apart, then across to the
# StrongARM and to the reference's copy leg, between two grounded Metal4 shields
m3 34.03 57.85 48.2 0.26
drop 34.03 57.85
drop 34.03 48.3 3 0.26
m3 35.67 57.85 48.2 0.26
drop 35.67 57.85
drop 35.67 48.3 3 0.26
cut via3 34.03 51.0
m4 51.0 34.03 56.3
cut via3 53.7 51.0
m3 53.7 51.0 50.13
drop 53.7 50.13
cut via3 56.3 51.0
m3 56.3 51.0 57.17
drop 56.3 57.17
cut via3 35.67 52.2
m4 52.2 35.67 55.7
cut via3 55.7 52.2
m3 55.7 52.2 50.63
drop 55.7 50.63
foreach y {50.0 53.2} {
    m4 $y 33.5 59.3
    cut via3 37.6 $y
    cut via3 59.3 $y
}

# Current source to converter, clock-derived controls down to the timing block
drop 26.7 36.73 4
m4 36.73 26.7 44.22
cut via3 44.22 36.73
m3 44.22 36.73 48.33
drop 44.22 48.33
drop 26.7 43.43 4
m4 43.43 26.7 3.3
cut via3 3.3 43.43
m3 3.3 43.43 22.93
drop 3.3 22.93
drop 26.7 49.43 4
m4 49.43 26.7 28.0
cut via3 28.0 49.43
m3 28.0 49.43 10.53
cut via3 28.0 10.53
m4 10.53 28.0 $sleep_x
drop $sleep_x 10.53 4
drop 26.7 42.43 4
m4 42.43 26.7 25.4
cut via3 25.4 42.43
m3 25.4 42.43 20.13
drop 25.4 20.13
drop 29.34 38.33
m3 29.34 38.33 26.3
cut via3 29.34 26.3
m4 26.3 29.34 12.8
cut via3 12.8 26.3
m3 12.8 26.3 22.43
drop 12.8 22.43

# FIRE_B from the timing block up over the StrongARM's left edge
drop 27.9 3.83 4
m4 3.83 27.9 46.9
cut via3 46.9 3.83
m3 46.9 3.83 48.63
m3h 48.63 46.9 46.4
drop 46.4 48.63
kusl::pin FIRE_B metal3 46.75 20.0 47.05 20.6 output

# StrongARM outputs and the power-up clear into the SR latch, both outputs down, across and up
# over nearly equal lengths
drop 64.7 34.13
m3 64.7 34.13 31.9
cut via3 64.7 31.9
m4 31.9 64.7 68.1
cut via3 68.1 31.9
m3 68.1 31.9 36.83
drop 68.1 36.83
drop 64.0 34.63
m3 64.0 34.63 32.5
cut via3 64.0 32.5
m4 32.5 64.0 68.65
cut via3 68.65 32.5
m3 68.65 32.5 37.33
drop 68.65 37.33
drop $clr_x 1.83 4
m4 1.83 $clr_x 67.2
cut via3 67.2 1.83
m3 67.2 1.83 35.33
drop 67.2 35.33

# RUN from the SR latch down its right side and along the bottom edge to the timing block's EN_B gate
drop 94.35 29.43
m3 94.35 29.43 1.2
cut via3 94.35 1.2
m4 1.2 94.35 3.63
cut via3 3.63 1.2
m3 3.63 1.2 10.03
drop 3.63 10.03

# Select lines: address drivers to the tree, one Metal3 column each
set column 12.6
foreach {net ya yt} {
    SELB3 52.55 59.84  SELB2 53.35 63.57  SEL3 54.15 60.64  SEL2 54.95 64.37
    SEL1 55.75 68.1  SEL0 56.55 71.83  SELB1 57.35 67.3  SELB0 58.15 71.03
} {
    drop 11.77 $ya 4
    m4 $ya 11.77 $column
    cut via3 $column $ya
    m3 $column $ya $yt
    cut via3 $column $yt
    m4 $yt $column 18.04
    drop 18.04 $yt 4
    kusl::pin $net metal3 [expr {$column - 0.15}] [expr {($ya + $yt) / 2}] [expr {$column + 0.15}] [expr {($ya + $yt) / 2 + 0.6}]
    set column [expr {$column + 0.6}]
}

# Junction landing pads on Metal5
proc pad {net x y} {
    cut via2 $x $y 0.3 0.26
    cut via3 $x $y 0.4 0.4
    cut via4 $x $y 0.4 0.4
    kusl::pin $net metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}
for {set i 0} {$i < 16} {incr i} {
    pad BL$i [expr {19.45 + 1.87 * $i}] 72.39
}
pad RT 49.37 72.39
pad SL 56.87 72.85
pad RB 64.25 72.85
m3 49.37 72.39 74.0
cut via3 49.37 74.0
m4 74.0 49.37 60.65
cut via3 60.65 74.0
m3 60.65 74.0 72.85
drop 60.65 72.85

# Supply straps on Metal3 across the leaves' rails
proc strap {net x ys {w 0.8}} {
    set ys [lsort -real $ys]
    kusl::rect metal3 [expr {$x - $w / 2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + $w / 2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        cut via2 $x $y [expr {$w - 0.2}] 0.26
    }
}
strap VSS 9.0 {0.45 27.55 51.75}
strap VDDG 10.2 {25.55 35.73 59.05}
strap VSS 37.6 {0.45 35.23 56.25}
strap VDDG 41.5 {25.55 49.11 57.05}
strap VSS 59.3 {27.55 56.3 72.0} 0.5
kusl::rect metal2 65.4 27.3 66.3 27.8
cut via2 65.3 51.55 0.3 0.26
m3 65.3 51.55 47.95
m3h 47.95 65.3 66.5
cut via2 66.5 47.95 0.3 0.26
strap VDDG 57.1 {25.55 51.55 69.4} 0.5

# Ports of the core that no pad above names
kusl::pin VSS metal3 8.6 2.0 9.4 2.6
kusl::pin VDDG metal3 9.8 26.0 10.6 26.6
drop 1.5 23.43
kusl::pin CLK metal3 1.3 23.23 1.7 23.63 input
drop 0.47 39.57
kusl::pin IBIAS metal3 0.27 39.37 0.67 39.77
cut via2 5.0 50.55 0.6 0.4
cut via2 6.0 50.55 0.6 0.4
kusl::pin VDD metal3 4.5 50.25 6.5 50.85
kusl::pin SLEEP metal3 27.85 30.0 28.15 30.6 input
foreach {net y} {A3 54.15 A2 54.95 A1 55.75 A0 56.55} {
    drop 0.25 $y
    kusl::pin $net metal3 0.05 [expr {$y - 0.2}] 0.45 [expr {$y + 0.2}] input
}
foreach {net x} {SCR_AP 67.13 SCR_P 67.955} {
    drop $x 70.73
    kusl::pin $net metal3 [expr {$x - 0.2}] 70.53 [expr {$x + 0.2}] 70.93 input
}
drop 81.97 29.93
kusl::pin RD metal3 81.77 29.73 82.17 30.13 output
kusl::pin DEC metal3 33.9 54.0 34.16 54.6
kusl::pin REF metal3 35.54 54.0 35.8 54.6

save $cell
writeall force
gds write $cell.gds
quit -noprompt

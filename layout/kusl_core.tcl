# KUSL core layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_core
drc off
load $cell -force

# Floorplan along the read path. Bottom row: timing, StrongARM, SR latch, abutting, so FIRE_B and
# the latch outputs cross only the gaps between them. Middle row: current source, converter over the
# StrongARM, reference legs. Top row: address drivers and the trees, whose DEC and REF drop straight
# onto the converter. Leaf origins, um.
set origin [dict create \
    kusl_timing {0.3 0.5} kusl_sa {26.8 0.5} kusl_sr {42.4 1.5} \
    kusl_isrc {7.63 19.35} kusl_conv {36.3 20.5} kusl_ref {46.6 18.6} \
    kusl_tree {17.95 42.8} kusl_adrv {0.3 42.8}]

# Leaf pins used here: Metal2 label centres in leaf coordinates (Metal3 where a leaf says so)
set pins [dict create \
    kusl_timing {CLK {0.3 12.53} CLR {25.0 14.98} EN_B {14.7 17.35} FIRE_B {25.15 16.65} RST {14.15 17.35}
                 RUN {12.65 0.15} SCR_P {6.85 17.35} SLEEP {18.15 17.35} VBP {15.25 17.35}} \
    kusl_sa {FIRE_B {0.2 16.11} INN {8.12 14.38} INP {6.48 15.0} OUTN {14.4 4.33} OUTP {14.4 4.95}} \
    kusl_sr {CLR {8.18 -0.775} OUTN {0.3 5.53} OUTP {0.3 5.03} RD {23.375 11.23} RUN {13.2 -0.775}} \
    kusl_isrc {EN_B {20.0 15.13} IBIAS {-6.23 11.27} SLEEP {20.0 21.13} TAIL {20.0 8.43} VBP {20.0 14.13}} \
    kusl_conv {DEC {-2.11 11.3} REF {-0.47 11.3} RST {-6.8 1.33} TAIL {8.08 11.33}} \
    kusl_ref {DEC {0.65 1.17} RB {12.3 9.25} RT {5.15 16.85} SCR_AP {11.63 14.73} SCR_P {12.455 14.73} SL {1.37 16.85}} \
    kusl_tree {DEC {16.24 1.85} REF {17.88 1.85} RT {31.58 16.39}} \
    kusl_adrv {}]

# A pin's place in the core
proc at {leaf net} {
    lassign [dict get $::origin $leaf] x0 y0
    lassign [dict get $::pins $leaf $net] x y
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}
proc ax {leaf net} { return [lindex [at $leaf $net] 0] }
proc ay {leaf net} { return [lindex [at $leaf $net] 1] }

# Place a leaf at its origin
proc place {name leaf} {
    lassign [dict get $::origin $leaf] x y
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

# A Metal2 pin reached from above: via2, and via3 when Metal4 arrives
proc drop {x y {up 3} {w 0.3}} {
    cut via2 $x $y $w 0.26
    if {$up == 4} { cut via3 $x $y 0.4 0.4 }
}

# From a to b: Metal3 at xa from ya to y, Metal4 across at y, Metal3 at xb down or up to yb
proc route {xa ya y xb yb} {
    m3 $xa $ya $y
    cut via3 $xa $y
    m4 $y $xa $xb
    cut via3 $xb $y
    m3 $xb $y $yb
}

# Leaves, read from their own GDS so that every layer stays as drawn and checked
gds readonly true
gds rescale false
foreach leaf {kusl_timing kusl_isrc kusl_conv kusl_sa kusl_sr kusl_adrv kusl_tree kusl_ref} {
    gds read $leaf.gds
}
load $cell
foreach {name leaf} {xtiming kusl_timing xsa kusl_sa xsr kusl_sr xisrc kusl_isrc xconv kusl_conv
                     xref kusl_ref xtree kusl_tree xadrv kusl_adrv} {
    place $name $leaf
}

# DEC and REF: straight down from the trees to the converter, on over it, and a short step onto the
# StrongARM's inputs, which sit 0.91 um further left; DEC also reaches the reference's copy leg
set dec_x [ax kusl_tree DEC]
set ref_x [ax kusl_tree REF]
set step_dec 17.2
set step_ref 16.6
drop $dec_x [ay kusl_tree DEC]
drop $ref_x [ay kusl_tree REF]
drop [ax kusl_conv DEC] [ay kusl_conv DEC] 3 0.26
drop [ax kusl_conv REF] [ay kusl_conv REF] 3 0.26
m3 $dec_x [ay kusl_tree DEC] $step_dec 0.26
m3 $ref_x [ay kusl_tree REF] $step_ref 0.26
foreach {net y} [list INP $step_dec INN $step_ref] {
    set x [expr {$net eq "INP" ? $dec_x : $ref_x}]
    cut via3 $x $y
    m4 $y $x [ax kusl_sa $net]
    cut via3 [ax kusl_sa $net] $y
    m3 [ax kusl_sa $net] $y [expr {[ay kusl_sa $net] - 0.1}]
    drop [ax kusl_sa $net] [ay kusl_sa $net]
}
set branch_y [ay kusl_ref DEC]
cut via3 $dec_x $branch_y
m4 $branch_y $dec_x [ax kusl_ref DEC]
drop [ax kusl_ref DEC] $branch_y 4

# TAIL from the current source over the converter's top to its pin
set tail_y 32.8
drop [ax kusl_isrc TAIL] [ay kusl_isrc TAIL]
route {*}[at kusl_isrc TAIL] $tail_y {*}[at kusl_conv TAIL]
drop [ax kusl_conv TAIL] [ay kusl_conv TAIL]

# Bias, source switch and sleep: from the current source's pins on Metal4, down onto the timing
# block's Metal3 pins over the current source. VBP comes down 1.9 um away from EN_B and steps
# across just above the timing block, to keep the two lines from coupling.
set vbp_x 17.15
set vbp_step 19.0
foreach {net x} [list VBP $vbp_x EN_B [ax kusl_timing EN_B] SLEEP [ax kusl_timing SLEEP]] {
    drop [ax kusl_isrc $net] [ay kusl_isrc $net] 4
    m4 [ay kusl_isrc $net] [ax kusl_isrc $net] $x
    cut via3 $x [ay kusl_isrc $net]
    if {$x != [ax kusl_timing $net]} {
        route $x [ay kusl_isrc $net] $vbp_step {*}[at kusl_timing $net]
    } else {
        m3 $x [ay kusl_isrc $net] [ay kusl_timing $net]
    }
}

# Converter reset: up from the timing block, under the current source, to the converter's pin
set rst_y 18.4
route {*}[at kusl_timing RST] $rst_y {*}[at kusl_conv RST]
drop [ax kusl_conv RST] [ay kusl_conv RST]

# SCR_P from its pin at the reference legs to the timing block's replica capacitor switch: up from the
# timing block on Metal3, east on Metal4 above VBP's step, down a step at x 30.2 past the converter's
# reset riser, east on Metal4 under the reference legs, where no fast net runs, and up on Metal3
# at x 60.0 between RB's pad and the VDDG strap
set scrp_hi 19.6
set scrp_lo 18.4
set scrp_jog 30.2
set scrp_col 60.0
lassign [at kusl_timing SCR_P] px py
route $px $py $scrp_hi $scrp_jog $scrp_lo
cut via3 $scrp_jog $scrp_lo
m4 $scrp_lo $scrp_jog $scrp_col
cut via3 $scrp_col $scrp_lo
lassign [at kusl_ref SCR_P] rx ry
m3 $scrp_col $scrp_lo $ry
cut via3 $scrp_col $ry
m4 $ry $rx $scrp_col
cut via3 $rx $ry

# FIRE_B across the gap to the StrongARM's tail
lassign [at kusl_timing FIRE_B] fx fy
lassign [at kusl_sa FIRE_B] sx sy
m3h $fy $fx $sx
m3 $sx $fy $sy
drop $sx $sy
kusl::pin FIRE_B metal3 [expr {$sx - 0.15}] [expr {$sy + 0.6}] [expr {$sx + 0.15}] [expr {$sy + 1.2}] output

# StrongARM outputs into the SR latch, whose inputs sit the other way up: OUTP on Metal2 in the gap
# between the leaves, OUTN around it on Metal3, so the two cross once at the SR latch's pin
lassign [at kusl_sa OUTP] ax1 ay1
lassign [at kusl_sr OUTP] bx1 by1
set gap [expr {([lindex [dict get $origin kusl_sr] 0] + [lindex [dict get $origin kusl_sa] 0] + 14.6) / 2}]
kusl::rect metal2 $ax1 [expr {$ay1 - 0.13}] [expr {$gap + 0.13}] [expr {$ay1 + 0.13}]
kusl::rect metal2 [expr {$gap - 0.13}] [expr {$ay1 - 0.13}] [expr {$gap + 0.13}] [expr {$by1 + 0.13}]
kusl::rect metal2 [expr {$gap - 0.13}] [expr {$by1 - 0.13}] $bx1 [expr {$by1 + 0.13}]
lassign [at kusl_sa OUTN] ax2 ay2
lassign [at kusl_sr OUTN] bx2 by2
drop $ax2 $ay2
m3h $ay2 $ax2 $bx2
m3 $bx2 $ay2 $by2
drop $bx2 $by2

# Power-up clear (Metal4) and RUN (Metal2) between the timing block and the SR latch, below the bottom
# row, a layer apart to keep them from coupling; the SR latch takes both on Metal1 from below
set clr_x 26.2
set clr_y -0.3
set run_y -0.85
proc stack {x y} {
    cut via3 $x $y
    cut via2 $x $y 0.3 0.26
    cut metal3 $x $y 0.4 0.4
    cut metal2 $x $y 0.4 0.4
    kusl::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    cut metal1 $x $y 0.26 0.46
}
lassign [at kusl_timing CLR] cx1 cy1
set cx1 [expr {$cx1 + 0.15}]
drop $cx1 $cy1
m3h $cy1 $cx1 $clr_x
m3 $clr_x $cy1 $clr_y
cut via3 $clr_x $clr_y
lassign [at kusl_sr CLR] cx2 cy2
m4 $clr_y $clr_x $cx2
stack $cx2 $clr_y
kusl::rect metal1 [expr {$cx2 - 0.13}] [expr {$clr_y - 0.13}] [expr {$cx2 + 0.13}] $cy2
lassign [at kusl_timing RUN] rx1 ry1
lassign [at kusl_sr RUN] rx2 ry2
m3 $rx1 $ry1 $run_y
cut via2 $rx1 $run_y 0.3 0.26
cut metal3 $rx1 $run_y 0.4 0.4
cut metal2 $rx1 $run_y 0.4 0.4
kusl::rect metal2 $rx1 [expr {$run_y - 0.13}] $rx2 [expr {$run_y + 0.13}]
cut metal2 $rx2 $run_y 0.4 0.4
kusl::rect via1 [expr {$rx2 - 0.13}] [expr {$run_y - 0.13}] [expr {$rx2 + 0.13}] [expr {$run_y + 0.13}]
cut metal1 $rx2 $run_y 0.26 0.46
kusl::rect metal1 [expr {$rx2 - 0.13}] [expr {$run_y - 0.13}] [expr {$rx2 + 0.13}] $ry2

# Select lines: address drivers to the tree, one Metal3 column each, in an order whose Metal4 stubs
# never meet
set column [expr {[lindex [dict get $origin kusl_adrv] 0] + 12.6}]
set adrv_y [lindex [dict get $origin kusl_adrv] 1]
set tree_y [lindex [dict get $origin kusl_tree] 1]
set adrv_x [expr {[lindex [dict get $origin kusl_adrv] 0] + 11.77}]
set tree_x [expr {[lindex [dict get $origin kusl_tree] 0] + 0.25}]
foreach {net ya yt} {
    SELB2 1.85 7.57  SEL2 3.45 8.37  SEL1 4.25 12.1  SELB3 1.05 3.84
    SEL0 5.05 15.83  SEL3 2.65 4.64  SELB1 5.85 11.3  SELB0 6.65 15.03
} {
    set ya [expr {$adrv_y + $ya}]
    set yt [expr {$tree_y + $yt}]
    drop $adrv_x $ya 4
    m4 $ya $adrv_x $column
    cut via3 $column $ya
    m3 $column $ya $yt
    cut via3 $column $yt
    m4 $yt $column $tree_x
    drop $tree_x $yt 4
    kusl::pin $net metal3 [expr {$column - 0.15}] [expr {($ya + $yt) / 2 - 0.3}] [expr {$column + 0.15}] [expr {($ya + $yt) / 2 + 0.3}]
    set column [expr {$column + 0.6}]
}

# Junction landing pads on Metal5, 1 um square, set low on their via stacks to stay inside the tree's
# outline; the reference's RT joins the dummy tree's on Metal5 too
proc pad {net x y} {
    cut via2 $x $y 0.3 0.26
    cut via3 $x $y 0.4 0.4
    cut via4 $x $y 0.4 0.4
    kusl::pin $net metal5 [expr {$x - 0.5}] [expr {$y - 0.7}] [expr {$x + 0.5}] [expr {$y + 0.3}]
}
lassign [dict get $origin kusl_tree] tx ty
for {set i 0} {$i < 16} {incr i} {
    pad BL$i [expr {$tx + 1.66 + 1.87 * $i}] [expr {$ty + 16.39}]
}
pad RT [ax kusl_tree RT] [ay kusl_tree RT]
pad SL [ax kusl_ref SL] [ay kusl_ref SL]
pad RB [ax kusl_ref RB] [ay kusl_ref RB]
lassign [at kusl_ref RT] qx qy
cut via2 $qx $qy 0.3 0.26
cut via3 $qx $qy 0.4 0.4
cut via4 $qx $qy 0.4 0.4
kusl::rect metal5 [expr {$qx - 0.2}] [expr {$qy - 0.2}] [expr {$qx + 0.2}] [expr {[ay kusl_tree RT] + 0.2}]
kusl::rect metal5 [expr {min($qx, [ax kusl_tree RT]) - 0.2}] [expr {[ay kusl_tree RT] - 0.2}] [expr {max($qx, [ax kusl_tree RT]) + 0.2}] [expr {[ay kusl_tree RT] + 0.2}]

# Supply straps on Metal3 across the leaves' rails
proc strap {net x ys {w 0.8}} {
    set ys [lsort -real $ys]
    kusl::rect metal3 [expr {$x - $w / 2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + $w / 2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        cut via2 $x $y [expr {$w - 0.2}] 0.26
    }
}
# the bottom row's VSS rails line up; join them across the gaps
kusl::rect metal2 25.5 0.5 26.9 1.0
kusl::rect metal2 41.3 0.5 42.5 1.0
# rails by leaf, as each draws them: VSS and VDDG heights above the leaf's origin
proc rail {leaf y} { return [expr {[lindex [dict get $::origin $leaf] 1] + $y}] }
set bottom_vss [rail kusl_sa 0.25]
strap VSS 5.0 [list $bottom_vss [rail kusl_isrc -0.75] [rail kusl_adrv 0.25]]
strap VDDG 6.3 [list [rail kusl_timing 17.25] [rail kusl_isrc 7.43] [rail kusl_adrv 7.55]]
strap VSS 37.6 [list $bottom_vss [rail kusl_conv -1.77] [rail kusl_tree 0.25]]
strap VDDG 39.0 [list [rail kusl_sa 16.78] [rail kusl_conv 12.11] [rail kusl_tree 1.05]]
strap VDDG 20.0 [list [rail kusl_isrc 7.43] [rail kusl_tree 1.05]]
strap VDDG 50.0 [list [rail kusl_ref 13.4] [rail kusl_tree 1.05]]
strap VSS 57.0 [list $bottom_vss [rail kusl_ref 0.3] [rail kusl_ref 16.0]]
strap VDDG 61.0 [list [rail kusl_sr 12.05] [rail kusl_ref 13.4]]

# Ports of the core that no pad above names
kusl::pin VSS metal3 4.6 2.0 5.4 2.6
kusl::pin VDDG metal3 5.9 20.0 6.7 20.6
lassign [at kusl_timing CLK] kx ky
drop $kx $ky
kusl::pin CLK metal3 [expr {$kx - 0.2}] [expr {$ky - 0.2}] [expr {$kx + 0.2}] [expr {$ky + 0.2}] input
lassign [at kusl_isrc IBIAS] ix iy
drop $ix $iy
kusl::pin IBIAS metal3 [expr {$ix - 0.2}] [expr {$iy - 0.2}] [expr {$ix + 0.2}] [expr {$iy + 0.2}]
set vdd_y [expr {[lindex [dict get $origin kusl_isrc] 1] + 22.25}]
cut via2 10.0 $vdd_y 0.6 0.4
cut via2 11.0 $vdd_y 0.6 0.4
kusl::pin VDD metal3 9.5 [expr {$vdd_y - 0.3}] 11.5 [expr {$vdd_y + 0.3}]
set sy [ay kusl_isrc SLEEP]
kusl::pin SLEEP metal3 [expr {[ax kusl_timing SLEEP] - 0.15}] [expr {$sy - 2.0}] [expr {[ax kusl_timing SLEEP] + 0.15}] [expr {$sy - 1.4}] input
foreach {net y} {A3 2.65 A2 3.45 A1 4.25 A0 5.05} {
    set y [expr {$adrv_y + $y}]
    set x [expr {[lindex [dict get $origin kusl_adrv] 0] + 0.25}]
    drop $x $y
    kusl::pin $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] input
}
foreach net {SCR_AP SCR_P} {
    lassign [at kusl_ref $net] x y
    drop $x $y
    kusl::pin $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] input
}
lassign [at kusl_sr RD] x y
drop $x $y
kusl::pin RD metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] output
kusl::pin DEC metal3 [expr {$dec_x - 0.13}] 36.0 [expr {$dec_x + 0.13}] 36.6
kusl::pin REF metal3 [expr {$ref_x - 0.13}] 36.0 [expr {$ref_x + 0.13}] 36.6

save $cell
writeall force
gds write $cell.gds
quit -noprompt

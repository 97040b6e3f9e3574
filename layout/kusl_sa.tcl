# KUSL StrongARM latch layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_sa
drc off
load $cell -force

set pm sg13_lv_pmos
set nm sg13_lv_nmos
set width 10.62
set left -2.4
set right [expr {$width + 2.7}]
proc row {args} {
    kusl::row $::cell {*}$args $::below $::above
}

# NMOS row: resets outside, the cross pair OUTP OUTN OUTN OUTP (A B B A) between end dummies
set y 2.9
set below [kusl::band 0.0 {VSS OUTP OUTN XP XN}]
set above [kusl::band 4.05 {OUTN OUTP FIRE_B VSS}]
set x 0.3
foreach {name type w l nf columns gates} {
    XRXP nm 0.5 0.13 1 {XP VSS} {FIRE_B}
    XRP nm 0.5 0.13 1 {OUTP VSS} {FIRE_B}
    XDN1 nm 0.5 0.2 1 {VSS VSS} {VSS}
    XCN nm 0.5 0.2 4 {OUTP VSS OUTN VSS OUTP} {OUTN OUTP OUTP OUTN}
    XDN2 nm 0.5 0.2 1 {VSS VSS} {VSS}
    XRN nm 0.5 0.13 1 {VSS OUTN} {FIRE_B}
    XRXN nm 0.5 0.13 1 {VSS XN} {FIRE_B}
} {
    row $name [set $type] $w $l $nf $x $y $columns $gates
    set x [expr {$x + $nf * ($l + 0.38) + 0.3 + 0.4}]
}
kusl::rect psd -0.5 [expr {$y + 0.1}] 0.0 [expr {$y + 0.8}]
kusl::rect psc -0.43 [expr {$y + 0.17}] -0.07 [expr {$y + 0.73}]
kusl::strap -0.45 {0.0 5.55}
kusl::rect metal1 -0.45 [expr {$y + 0.1}] -0.05 [expr {$y + 0.8}]

# PMOS cross pair: four halves A B B A (A = MCPP, B = MCPN) between end dummies
set y 9.2
set below [kusl::band 6.4 {XP XN OUTP OUTN VDDG}]
set above [kusl::band 11.1 {OUTN OUTP VDDG}]
set x 0
foreach {name w nf columns gates} {
    XDC1 1 1 {VDDG VDDG} {VDDG}
    XCPA1 1 2 {XP OUTP XP} {OUTN OUTN}
    XCPB1 1 2 {XN OUTN XN} {OUTP OUTP}
    XCPB2 1 2 {XN OUTN XN} {OUTP OUTP}
    XCPA2 1 2 {XP OUTP XP} {OUTN OUTN}
    XDC2 1 1 {VDDG VDDG} {VDDG}
} {
    row $name $pm $w 0.13 $nf $x $y $columns $gates
    set x [expr {$x + $nf * 0.51 + 0.92}]
}

# Input pair INP INN INN INP on a shared source, tail halves and dummies at the ends
set y 15.2
set below [kusl::band 12.9 {XN XP TAIL VDDG}]
set above [kusl::band 18.6 {INP INN TAIL FIRE_B}]
set x 0.58
foreach {name w l nf columns gates} {
    XTAIL1 1.5 0.13 1 {VDDG TAIL} {FIRE_B}
    XDI1 2.5 0.26 1 {TAIL TAIL} {TAIL}
    XIN 2.5 0.26 4 {XN TAIL XP TAIL XN} {INP INN INN INP}
    XDI2 2.5 0.26 1 {TAIL TAIL} {TAIL}
    XTAIL2 1.5 0.13 1 {TAIL VDDG} {FIRE_B}
} {
    row $name $pm $w $l $nf $x $y $columns $gates
    set x [expr {$x + $nf * ($l + 0.38) + 0.92}]
}

# N-well over both PMOS rows, tapped to VDDG at the right
kusl::rect nwell 0 9.2 [expr {$width + 0.7}] 18.3
kusl::rect nsd [expr {$width - 0.05}] 9.8 [expr {$width + 0.45}] 16.8
kusl::rect nsc $width 9.9 [expr {$width + 0.4}] 16.7
kusl::strap $width {8.4 12.1 14.4 20.9}

# Straps: both outputs on the right, next to the SR latch
foreach {net x ys} [list \
    FIRE_B -2.2 {5.05 20.1} XP -1.6 {1.5 6.4 13.4} \
    OUTN [expr {$width + 0.9}] {1.0 4.05 7.9 11.1} OUTP [expr {$width + 1.4}] {0.5 4.55 7.4 11.6} \
    XN [expr {$width + 1.9}] {2.0 6.9 12.9} TAIL [expr {$width + 2.4}] {13.9 19.6}] {
    kusl::strap $x $ys
}

# Ports
kusl::pin VSS metal2 $left -1.0 $right -0.5
kusl::strap -0.45 {-1.0 0.0}
kusl::pin VDDG metal2 $left 20.9 $right 21.4
kusl::pin INP metal2 3.0 18.6 4.0 18.86 input
kusl::pin INN metal2 6.6 19.1 7.6 19.36 input
kusl::pin FIRE_B metal2 -2.4 20.1 -1.8 20.36 input
kusl::pin OUTN metal2 [expr {$width + 0.9}] 4.05 [expr {$width + 1.5}] 4.31 output
kusl::pin OUTP metal2 [expr {$width + 1.4}] 4.55 [expr {$width + 2.0}] 4.81 output

kusl::bars
save $cell
writeall force
gds write $cell.gds
quit -noprompt

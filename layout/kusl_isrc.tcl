# KUSL current source layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_isrc
drc off
load $cell -force

set pm sg13_lv_pmos
set nm sg13_lv_nmos

set left -3.4
set right 21.0
proc row {args} {
    kusl::row $::cell {*}$args $::below $::above
}

# NMOS row: reservoir, EN inverter's NMOS, VBP sleep clamp
set nmos_y 2.0
set below [kusl::band 0.0 {VSS EN VBP}]
set above [kusl::band 5.6 {MID EN_B SLEEPD}]
row XKICK $nm 3 2 4 3.0 $nmos_y {VSS VSS VSS VSS VSS} {MID MID MID MID}
row XENN $nm 0.5 0.13 1 13.4 $nmos_y {EN VSS} {EN_B}
row XSLP $nm 0.5 0.13 1 14.6 $nmos_y {VBP VSS} {SLEEPD}
kusl::rect psd 17.0 $nmos_y 18.0 [expr {$nmos_y + 1.0}]
kusl::rect psc 17.2 [expr {$nmos_y + 0.2}] 17.8 [expr {$nmos_y + 0.8}]
kusl::rect metal1 17.2 -0.05 17.5 [expr {$nmos_y + 0.8}]
kusl::via 17.2 0.0 17.5

# PMOS row on VDDG: bias diode, mirror, refill switch, clock switch, EN inverter's PMOS
set pmos_y 10.3
set below [kusl::band 7.3 {VDDG MID TAIL VBP EN}]
set above [kusl::band 14.0 {VBP EN EN_B}]
row XBIAS $pm 2 1 1 2.0 $pmos_y {VBP VDDG} {VBP}
row XSRC $pm 2 1 4 4.1 $pmos_y {VDDG MID VDDG MID VDDG} {VBP VBP VBP VBP}
row XPRE $pm 2 0.13 1 10.4 $pmos_y {MID VDDG} {EN}
row XEN $pm 2 0.13 4 11.8 $pmos_y {MID TAIL MID TAIL MID} {EN_B EN_B EN_B EN_B}
row XENP $pm 1 0.13 1 15.0 $pmos_y {EN VDDG} {EN_B}
kusl::rect nwell 1.7 [expr {$pmos_y - 0.3}] 19.2 [expr {$pmos_y + 3.8}]
kusl::rect nsd 17.9 [expr {$pmos_y + 0.4}] 18.5 [expr {$pmos_y + 2.6}]
kusl::rect nsc 18.0 [expr {$pmos_y + 0.5}] 18.4 [expr {$pmos_y + 2.5}]
kusl::rect metal1 18.0 7.25 18.4 [expr {$pmos_y + 2.5}]
kusl::via 18.0 7.3 18.4

# Header on VDD in its own N-well
set head_y 17.6
set below [kusl::band 15.9 {VDDG VDD}]
set above [kusl::band 21.0 {SLEEP}]
row XHEAD $pm 2.5 0.15 4 4.1 $head_y {VDDG VDD VDDG VDD VDDG} {SLEEP SLEEP SLEEP SLEEP}
kusl::rect nwell 3.8 [expr {$head_y - 0.3}] 9.4 [expr {$head_y + 3.2}]
kusl::rect nsd 7.3 [expr {$head_y + 0.4}] 7.9 [expr {$head_y + 2.8}]
kusl::rect nsc 7.4 [expr {$head_y + 0.5}] 7.8 [expr {$head_y + 2.7}]
kusl::rect metal1 7.4 16.35 7.8 [expr {$head_y + 2.7}]
kusl::via 7.4 16.4 7.8

# Straps joining a net's bars, Metal1 down the left side; EN_B's beside its pin, so its bars stay short
kusl::strap 19.0 {6.1 15.0}
foreach {net x ys} {
    EN -2.2 {0.5 9.3 14.5}
    VBP -1.7 {1.0 8.8 14.0} MID -1.2 {5.6 7.8} VDDG -0.7 {7.3 15.9}
} {
    kusl::strap $x $ys
}

# Bias strap from the IBIAS pin to VBP
magic::gencell sg13g2::rsil XSTRAP w 2 l 0.5 m 1 nx 1 guard 0 bar 0 vias 0
select cell XSTRAP
cellname rename [instance list celldef] ${cell}_xstrap
move to -6.5 10.0
select clear
kusl::rect metal1 -6.48 9.95 -4.52 10.23
kusl::rect via1 -5.0 9.95 -4.52 10.23
kusl::rect metal2 -5.05 9.95 -1.4 10.23
kusl::rect via1 -1.7 9.95 -1.44 10.23
kusl::rect metal1 -6.48 10.97 -4.52 11.25
kusl::rect via1 -6.48 10.97 -5.98 11.25
kusl::pin IBIAS metal2 -6.53 10.97 -5.93 11.57

# Clamp delay: three 10 um rppd segments from SLEEP to SLEEPD and a gate capacitor on SLEEPD,
# left of the straps; the first segment's top reaches SLEEP's bar, the last one's bottom SLEEPD's
set ry 12.0
foreach k {0 1 2} {
    set sx [expr {-6.5 + 1.17 * $k}]
    box $sx $ry $sx $ry
    magic::gencell sg13g2::rppd XSLP$k w 0.5 l 10 m 1 nx 1 guard 0 bar 0 vias 0
    select cell XSLP$k
    cellname rename [instance list celldef] ${cell}_xslp$k
    select clear
}
kusl::rect metal1 -6.48 [expr {$ry + 0.07}] -4.81 [expr {$ry + 0.23}]
kusl::rect metal1 -5.31 [expr {$ry + 10.63}] -3.64 [expr {$ry + 10.79}]
kusl::rect metal1 -6.48 20.95 -6.22 [expr {$ry + 10.79}]
kusl::via -6.48 21.0 -6.22
kusl::rect metal1 -4.14 5.32 -3.88 [expr {$ry + 0.23}]
kusl::via -4.14 6.6 -3.88
kusl::device $cell XSLPC $nm 3 2 1 -6.0 2.0
kusl::rect metal1 -4.79 5.32 -3.88 5.48
foreach x {-5.98 -3.6} {
    kusl::rect metal1 $x -1.05 [expr {$x + 0.26}] 5.11
    kusl::rect via1 $x -1.0 [expr {$x + 0.26}] -0.5
}
kusl::rect psd -7.1 2.2 -6.6 3.2
kusl::rect psc -7.03 2.27 -6.67 3.13
kusl::rect metal1 -7.03 -1.05 -6.67 3.13
kusl::rect via1 -7.03 -1.0 -6.67 -0.5
kusl::rect metal2 -7.1 -1.0 $left -0.5

# Supply rails and taps
kusl::rect metal1 17.2 -1.05 17.5 0.26
kusl::rect via1 17.2 -1.0 17.5 -0.5
kusl::pin VSS metal2 $left -1.0 $right -0.5
kusl::rect metal1 7.4 [expr {$head_y + 2.7}] 7.8 22.55
kusl::rect via1 7.4 22.0 7.8 22.5
kusl::pin VDD metal2 $left 22.0 $right 22.5
kusl::rect metal2 $left 7.3 $right 7.56
kusl::pin VDDG metal2 19.6 7.3 20.4 7.56

# Signal pins at the right end of their bars
kusl::pin TAIL metal2 19.6 8.3 20.4 8.56
kusl::pin EN_B metal2 19.6 15.0 20.4 15.26 input
kusl::pin SLEEP metal2 19.6 21.0 20.4 21.26 input
kusl::pin VBP metal2 19.6 14.0 20.4 14.26 output

kusl::bars
save $cell
writeall force
gds write $cell.gds
quit -noprompt

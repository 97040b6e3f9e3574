# KUSL SR latch layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_sr
drc off
load $cell -force

# Two groups side by side, each with its own straps: the skewed input gates with the CLR
# inverter, then the latch with the RD driver. SETB, RSTB and CLRB cross on shared bars.
set cross [dict create SETB 17.8 RSTB 18.3 CLRB 18.8]
set levels [dict create low 0.0 nmos_y 3.8 gates 6.9 high 9.8 pmos_y 12.0 tops 15.0 rail 19.4]
set straps [dict create]
lassign [kusl::group $cell 0 $levels {
    {VSS CLRB SETB SX RSTB RX}
    {CLR OUTP CLRB OUTN}
    {VDDG CLRB SETB RSTB}
    {CLR OUTP CLRB OUTN}
} {
    XCLN 1 0.13 1 {CLRB VSS} {CLR}
    XSN 1.2 0.13 1 {SETB SX} {OUTP}
    XSNC 2.4 0.13 1 {SX VSS} {CLRB}
    XRN 1.2 0.13 1 {RSTB RX} {OUTN}
    XRNC 2.4 0.13 1 {RX VSS} {CLRB}
} {
    XCLP 2 0.13 1 {CLRB VDDG} {CLR}
    XSP 2 0.13 2 {SETB VDDG SETB} {OUTP OUTP}
    XSPC 0.3 0.13 1 {SETB VDDG} {CLRB}
    XRP 2 0.13 2 {RSTB VDDG RSTB} {OUTN OUTN}
    XRPC 0.3 0.13 1 {RSTB VDDG} {CLRB}
} {CLRB SETB RSTB CLR OUTP OUTN} $cross] x found
dict for {net sx} $found { dict lappend straps $net $sx }
lassign [kusl::group $cell $x $levels {
    {VSS Q QB RD}
    {SETB QB Q RSTB CLRB}
    {VDDG Q QB RD}
    {SETB QB RSTB Q CLRB}
} {
    XQN 0.3 0.13 2 {Q - VSS} {SETB QB}
    XBN 0.6 0.13 3 {QB - - VSS} {Q RSTB CLRB}
    XDN 2.4 0.13 2 {RD - VSS} {QB SETB}
} {
    XQP 0.3 0.13 2 {Q VDDG Q} {SETB QB}
    XBP1 1.5 0.13 2 {QB VDDG QB} {RSTB RSTB}
    XBP 0.3 0.13 2 {QB VDDG QB} {Q CLRB}
    XDP1 2 0.13 1 {RD VDDG} {SETB}
    XDP2 0.5 0.13 1 {RD VDDG} {QB}
} {SETB RSTB CLRB Q QB RD} $cross] right found
dict for {net sx} $found { dict lappend straps $net $sx }

# Shared bars between the groups' straps
dict for {net y} $cross {
    set xs [lsort -real [dict get $straps $net]]
    kusl::rect metal2 [expr {[lindex $xs 0] - 0.05}] $y [expr {[lindex $xs end] + 0.31}] [expr {$y + 0.26}]
}

# Ports: supply rails across the cell, signals on their bars beside the straps
kusl::pin VSS metal2 -0.2 -1.0 $right -0.5
kusl::pin VDDG metal2 -0.2 19.4 $right 19.9
foreach {net y class} {CLR 6.9 input OUTP 7.4 input OUTN 8.4 input RD 1.5 output} {
    set x [lindex [dict get $straps $net] 0]
    kusl::pin $net metal2 $x $y [expr {$x + 0.6}] [expr {$y + 0.26}] $class
}

save $cell
writeall force
gds write $cell.gds
quit -noprompt

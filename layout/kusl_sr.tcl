# KUSL SR latch layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_sr
drc off
load $cell -force

# Skewed input gates, the SR latch cleared by CLR, and the RD driver in one group
set levels [dict create low 0.0 nmos_y 4.8 gates 7.9 high 12.2 pmos_y 16.0 tops 19.0 rail 23.4]
lassign [kusl::group $cell 0 $levels {
    {VSS CLRB SETB SX RSTB RX Q QB RD}
    {CLR OUTP CLRB OUTN SETB QB Q RSTB}
    {VDDG CLRB SETB RSTB Q QB RD}
    {CLR OUTP CLRB OUTN SETB QB RSTB Q}
} {
    XCLN 0.15 0.13 1 {CLRB VSS} {CLR}
    XSN 1.2 0.13 1 {SETB SX} {OUTP}
    XSNC 2.4 0.13 1 {SX VSS} {CLRB}
    XRN 1.2 0.13 1 {RSTB RX} {OUTN}
    XRNC 2.4 0.13 1 {RX VSS} {CLRB}
    XQN 0.3 0.13 2 {Q - VSS} {SETB QB}
    XBN 0.6 0.13 3 {QB - - VSS} {Q RSTB CLRB}
    XDN 2.4 0.13 2 {RD - VSS} {QB SETB}
} {
    XCLP 0.3 0.13 1 {CLRB VDDG} {CLR}
    XSP 2 0.13 2 {SETB VDDG SETB} {OUTP OUTP}
    XSPC 0.3 0.13 1 {SETB VDDG} {CLRB}
    XRP 2 0.13 2 {RSTB VDDG RSTB} {OUTN OUTN}
    XRPC 0.3 0.13 1 {RSTB VDDG} {CLRB}
    XQP 0.3 0.13 2 {Q VDDG Q} {SETB QB}
    XBP1 1.5 0.13 2 {QB VDDG QB} {RSTB RSTB}
    XBP 0.3 0.13 2 {QB VDDG QB} {Q CLRB}
    XDP1 2 0.13 1 {RD VDDG} {SETB}
    XDP2 0.5 0.13 1 {RD VDDG} {QB}
} {CLRB SETB RSTB Q QB RD CLR OUTP OUTN}] right straps

# Ports: supply rails across the cell, signals on their bars beside the straps
kusl::pin VSS metal2 -0.2 -1.0 $right -0.5
kusl::pin VDDG metal2 -0.2 23.4 $right 23.9
foreach {net y class} {CLR 7.9 input OUTP 8.4 input OUTN 9.4 input RD 4.0 output} {
    set x [dict get $straps $net]
    kusl::pin $net metal2 $x $y [expr {$x + 0.6}] [expr {$y + 0.26}] $class
}

save $cell
writeall force
gds write $cell.gds
quit -noprompt

# KUSL SR latch layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_sr
drc off
load $cell -force

# Three groups side by side, each with its own straps: the skewed input gates with the CLR
# inverter, the latch with the RD driver, and the RUN gate. SETB, RSTB and CLRB cross on shared bars.
# OUTP and OUTN keep alike neighbours, away from CLR and CLRB, which move in the first read.
set cross [dict create SETB 17.8 RSTB 18.3 CLRB 18.8]
set levels [dict create low 0.0 nmos_y 3.8 gates 6.9 high 9.8 pmos_y 12.0 tops 15.0 rail 19.4]
set straps [dict create]
lassign [kusl::group $cell 0 $levels {
    {VSS CLRB SETB SX RSTB RX}
    {CLR CLRB VDDG OUTP OUTN}
    {VDDG CLRB SETB RSTB}
    {CLR CLRB VDDG OUTP OUTN}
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
} {CLR CLRB SETB OUTP OUTN RSTB} $cross] x found end
dict for {net sx} $found { dict lappend straps $net $sx }

# VDDG bars between CLR/CLRB and the StrongARM outputs in both gate bands, on the group's N-well tap strap
kusl::rect metal1 [expr {$end + 0.16}] 7.85 [expr {$end + 0.42}] 9.8
foreach y {7.9 16.0} {
    kusl::rect metal2 -0.05 $y [expr {$end + 0.47}] [expr {$y + 0.26}]
    kusl::rect via1 [expr {$end + 0.16}] $y [expr {$end + 0.42}] [expr {$y + 0.26}]
}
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
} {SETB RSTB CLRB Q QB RD} $cross] x found
dict for {net sx} $found { dict lappend straps $net $sx }

# RUN = SETB AND RSTB for the timing block, which turns the source off once it falls
lassign [kusl::group $cell $x $levels {
    {VSS DONE RUN}
    {SETB RSTB DONE}
    {VDDG DONE RUN}
    {SETB RSTB DONE}
} {
    XNDN 0.5 0.13 2 {DONE - VSS} {SETB RSTB}
    XNRUN 1 0.13 1 {RUN VSS} {DONE}
} {
    XPDN 0.5 0.13 2 {DONE VDDG DONE} {SETB RSTB}
    XPRUN 2 0.13 1 {RUN VDDG} {DONE}
} {SETB RSTB DONE RUN} $cross] right found
dict for {net sx} $found { dict lappend straps $net $sx }

# Shared bars between the groups' straps
kusl::crossbars $cross $straps

# Ports: supply rails across the cell, signals on their bars beside the straps
kusl::pin VSS metal2 -0.2 -1.0 $right -0.5
kusl::pin VDDG metal2 -0.2 19.4 $right 19.9
foreach {net y class} {CLR 6.9 input OUTP 8.4 input OUTN 8.9 input RD 1.5 output RUN 1.0 output} {
    set x [lindex [dict get $straps $net] 0]
    kusl::pin $net metal2 $x $y [expr {$x + 0.6}] [expr {$y + 0.26}] $class
}

puts "kusl_sr: RUN strap [dict get $straps RUN], right edge $right"
save $cell
writeall force
gds write $cell.gds
quit -noprompt

# KUSL reference legs layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_ref
drc off
load $cell -force

set pm sg13_lv_pmos
set nm sg13_lv_nmos
set l 0.13
set width 14.9
# Leg geometry (um): parallel-leg segment (five in series), series-leg length, trim length
set seg 6.1
set ser_l 8.7
set trim_l 1.1

namespace eval ref {}

# Place one generated rppd
proc ref::resistor {cell name w l x y} {
    box $x $y $x $y
    magic::gencell sg13g2::rppd $name w $w l $l m 1 nx 1 guard 0 bar 0 vias 0
    select cell $name
    cellname rename [instance list celldef] ${cell}_[string tolower $name]
    select clear
}

# Drop a via at x y
proc ref::via {x y} {
    kusl::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Cover a strip's head
proc ref::head {x y side {half 0.23}} {
    if {$side eq "bottom"} {
        kusl::rect metal1 [expr {$x - $half}] [expr {$y + 0.02}] [expr {$x + $half}] [expr {$y + 0.28}]
    } else {
        kusl::rect metal1 [expr {$x - $half}] [expr {$y - 0.28}] [expr {$x + $half}] [expr {$y - 0.02}]
    }
}

# Draw five segments in series
# The first segment's free end is at side first; the fifth's at the other side
proc ref::leg {cell name x y first} {
    set seg $::seg
    set top [expr {$y + $seg + 0.86}]
    set other [expr {$first eq "top" ? "bottom" : "top"}]
    for {set k 0} {$k < 5} {incr k} {
        ref::resistor $cell ${name}$k 0.5 $seg [expr {$x + 0.8 * $k}] $y
    }
    for {set k 0} {$k < 4} {incr k} {
        set side [expr {$k % 2 == 0 ? $other : $first}]
        set x1 [expr {$x + 0.8 * $k + 0.02}]
        if {$side eq "bottom"} {
            kusl::rect metal1 $x1 [expr {$y + 0.02}] [expr {$x1 + 1.26}] [expr {$y + 0.28}]
        } else {
            kusl::rect metal1 $x1 [expr {$top - 0.28}] [expr {$x1 + 1.26}] [expr {$top - 0.02}]
        }
    }
    ref::head [expr {$x + 0.25}] [expr {$first eq "bottom" ? $y : $top}] $first
    ref::head [expr {$x + 3.45}] [expr {$first eq "bottom" ? $top : $y}] $other
}

# Mirror RPARC's leg about RPAR's
# RT leaves at the top, DEC at the bottom; each switch sits 0.72 um off its leg's far end
ref::leg $cell XRPARC 0.4 1.0 bottom
ref::leg $cell XRPAR 4.9 4.0 top
kusl::device $cell XMPAR $nm 2 $l 1 7.69 1.0 topc 0 botc 1
kusl::device $cell XMPARC $nm 2 $l 1 3.19 10.31
kusl::rect metal1 8.22 1.44 8.48 4.28
kusl::rect metal1 3.72 [expr {1.0 + $seg + 0.58}] 3.98 10.56

# Tie switch sources to VSS
kusl::rect metal1 7.3 1.44 7.97 1.70
kusl::rect metal1 7.3 0.07 7.56 1.70
ref::via 7.43 0.3
kusl::rect metal1 3.21 12.42 3.47 12.89
kusl::rect metal1 2.8 12.63 3.725 12.89
kusl::rect metal1 2.8 12.63 3.06 16.18
ref::via 2.93 16.0

# Bring PEN to MPAR
kusl::rect metal2 8.82 0.81 9.08 12.68
kusl::rect metal2 8.82 12.42 14.28 12.68
kusl::rect metal2 8.77 0.81 9.13 1.07
kusl::rect metal1 7.965 0.81 9.13 1.07
ref::via 8.95 0.94

# Place RSER, VSS end down; its top is RBL
set ser_top [expr {1.5 + $ser_l + 0.86}]
ref::resistor $cell XRSER 1 $ser_l 9.3 1.5
ref::head 9.8 1.5 bottom 0.48
ref::head 9.8 $ser_top top 0.48
kusl::rect metal1 9.67 0.07 9.93 1.78
ref::via 9.8 0.3

# Place the trim beside RSER, tops level: its top joins RBL, its bottom is the RB pin
ref::resistor $cell XRTRIM 2 $trim_l 11.3 [expr {$ser_top - $trim_l - 0.86}]
set trim_bottom [expr {$ser_top - $trim_l - 0.86}]
ref::head 12.3 $trim_bottom bottom 0.98
ref::head 12.3 $ser_top top 0.98
kusl::rect metal1 9.32 [expr {$ser_top - 0.28}] 13.28 [expr {$ser_top - 0.02}]

# Run RT and RBL up
kusl::rect metal1 5.02 [expr {4.0 + $seg + 0.58}] 5.28 17.03
kusl::rect metal1 9.67 [expr {$ser_top - 0.28}] 9.93 17.03

# Draw the bypass and its copy alike
# Gate pads sit under the VDDG rail, sources rise to the VSS rail, drains to the pins
foreach {dev x gate_via} {XMSL 0.2 1 XMBYP 6.0 0} {
    kusl::device $cell $dev $nm 2 $l 4 $x 13.2 topc 0 botc 1
    kusl::rect metal1 [expr {$x + 0.275}] 13.12 [expr {$x + 2.065}] 13.43
    if {$gate_via} { ref::via [expr {$x + 1.17}] 13.27 }
    foreach k {0 2 4} {
        set xc [expr {$x + 0.02 + 0.51 * $k}]
        kusl::rect metal1 $xc 13.64 [expr {$xc + 0.26}] 16.18
        ref::via [expr {$xc + 0.13}] 16.0
    }
    foreach k {1 3} {
        set xc [expr {$x + 0.02 + 0.51 * $k}]
        kusl::rect metal1 $xc 13.64 [expr {$xc + 0.26}] 17.03
    }
    kusl::rect metal1 [expr {$x + 0.53}] 16.36 [expr {$x + 1.81}] 17.03
}
kusl::rect metal1 6.53 16.36 9.93 17.03

# Bring BYP to MBYP
kusl::rect metal1 7.8 13.12 8.86 13.43
kusl::rect metal1 8.6 13.12 8.86 15.26
ref::via 8.73 15.08
kusl::rect metal2 8.55 14.95 11.04 15.21

# Place the three inverters
# PMOS on the VDDG rail, NMOS under the VSS rail; the SCR_AP one is mirrored
foreach {inv x mirror} {AP 10.9 1 PB 12.05 0 PE 13.25 0} {
    set n [dict get {AP XMINAN PB XMPBN PE XMPEN} $inv]
    set p [dict get {AP XMINAP PB XMPBP PE XMPEP} $inv]
    kusl::device $cell $p $pm 1 $l 1 [expr {$x - 0.31}] 13.1
    kusl::device $cell $n $nm 0.5 $l 1 $x 15.2 topc 0 botc 1
    set xs [expr {$x + ($mirror ? 0.53 : 0.02)}]
    set xd [expr {$x + ($mirror ? 0.02 : 0.53)}]
    set xt [expr {$x + ($mirror ? -0.17 : 0.72)}]
    kusl::rect metal1 $xs 13.22 [expr {$xs + 0.26}] 14.34
    ref::via [expr {$xs + 0.13}] 13.40
    kusl::rect metal1 $xs 15.64 [expr {$xs + 0.26}] 16.18
    ref::via [expr {$xs + 0.13}] 16.0
    kusl::rect metal1 [expr {$x + 0.275}] 14.55 [expr {$x + 0.535}] 15.43
    kusl::rect metal1 $xd 13.48 [expr {$xd + 0.26}] 14.34
    kusl::rect metal1 $xd 15.64 [expr {$xd + 0.26}] 16.0
    kusl::rect metal1 $xt [expr {$inv eq "PE" ? 12.37 : 13.48}] [expr {$xt + 0.26}] 16.0
}
ref::via 10.86 15.08
ref::via 14.10 12.55
kusl::rect metal1 12.9 14.95 13.6 15.21

# Tap the N-well
kusl::rect nwell 9.8 13.1 14.4 14.8
kusl::rect nsd 10.05 13.5 10.55 14.5
kusl::rect nsc 10.15 13.6 10.45 14.4
kusl::rect metal1 10.15 13.22 10.45 14.4
ref::via 10.3 13.40

# Tap the substrate
kusl::rect psd 0.2 0.03 [expr {$width - 0.2}] 0.47
kusl::rect psc 0.3 0.1 [expr {$width - 0.3}] 0.4
kusl::rect metal1 0.25 0.07 [expr {$width - 0.19}] 0.43
kusl::rect psd 3.2 13.9 3.8 15.4
kusl::rect psc 3.3 14.0 3.7 15.3
kusl::rect metal1 2.8 14.0 3.7 15.3
kusl::rect psd 14.35 15.2 14.85 15.9
kusl::rect psc 14.45 15.3 14.71 15.8

# Join the two VSS rails
kusl::rect metal1 14.45 0.07 14.71 16.18
ref::via 14.58 0.3
ref::via 14.58 16.0

# Label the rails and pins
kusl::pin VSS metal2 0 0 $width 0.6
kusl::pin VDDG metal2 0 13.1 $width 13.7
kusl::pin VSS metal2 0 15.7 $width 16.3
ref::via 0.65 1.15
kusl::pin DEC metal2 0.4 0.92 0.9 1.42
foreach {name x} {SL 1.37 RT 5.15} {
    ref::via $x 16.85
    kusl::pin $name metal2 [expr {$x - 0.25}] 16.6 [expr {$x + 0.25}] 17.1
}
set rb_y [expr {$trim_bottom + 0.15}]
ref::via 12.3 $rb_y
kusl::pin RB metal2 12.05 [expr {$rb_y - 0.25}] 12.55 [expr {$rb_y + 0.25}]
puts [format "kusl_ref pin RB %.3f %.3f" 12.3 $rb_y]
kusl::rect metal1 11.175 14.6 11.81 14.86
ref::via 11.63 14.73
kusl::pin SCR_AP metal2 11.38 14.48 11.88 14.98 input
ref::via 12.455 14.73
kusl::pin SCR_P metal2 12.205 14.48 12.705 14.98 input

save $cell
writeall force
gds write $cell.gds
quit -noprompt

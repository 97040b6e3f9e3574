# KUSL SR latch layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_sr
drc off
load $cell -force

# One row pair: NMOS gate pads face the PMOS gate pads across a channel of gate tracks, so each
# gate input is a short vertical line; drains drop to local bars below the NMOS row and above the
# PMOS row and meet on one strap per gate. Sources go straight to the rails.
namespace eval sr {}
set ::sr::yng 3.6
set ::sr::ypg 8.0
set ::sr::rail 11.8
set ::sr::pitch 0.51
set ::sr::spans [dict create]
set ::sr::devs [dict create]

# Gate tracks, bottom up
array set trk {M0 3.9 M1 4.4 M2 4.9 M3 5.4 M4 5.9 M5 6.4 M6 6.9 M7 7.4 L0 0.0 L1 0.5 U0 10.6 U1 11.1}

# One device from the kit's generator: NMOS with gate pads on top, PMOS with gate pads below
proc sr::device {name type w nf x} {
    if {$type eq "n"} {
        set y [expr {$::sr::yng - $w - 0.48}]
        set model sg13_lv_nmos
        set pads {topc 1 botc 0}
    } else {
        set y [expr {$::sr::ypg - 0.07}]
        set model sg13_lv_pmos
        set pads {topc 0 botc 1}
    }
    box $x $y $x $y
    magic::gencell sg13g2::$model $name w $w l 0.13 nf $nf m 1 guard 0 {*}$pads \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    cellname rename [instance list celldef] kusl_sr_[string tolower $name]
    select clear
    dict set ::sr::devs $name [list $type $w $nf $x $y]
}

# Metal1 column k of a device: x1 y1 x2 y2
proc sr::column {name k} {
    lassign [dict get $::sr::devs $name] type w nf x y
    if {$type eq "n"} {
        set x1 [expr {$x + 0.02 + $k * $::sr::pitch}]
        return [list $x1 [expr {$y + 0.25}] [expr {$x1 + 0.26}] [expr {$y + 0.11 + $w}]]
    }
    set x1 [expr {$x + 0.33 + $k * $::sr::pitch}]
    return [list $x1 [expr {$y + 0.44}] [expr {$x1 + 0.26}] [expr {$y + 0.30 + $w}]]
}

proc sr::gatex {name k} {
    lassign [dict get $::sr::devs $name] type w nf x y
    if {$type eq "n"} { return [expr {$x + 0.275 + $k * $::sr::pitch}] }
    return [expr {$x + 0.585 + $k * $::sr::pitch}]
}

# Via at a bar crossing; the bar of net at y grows to cover it
proc sr::via {net x y} {
    kusl::rect via1 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]
    sr::reach $net $x $y [expr {$x + 0.26}]
}

proc sr::reach {net x1 y x2} {
    set key [list $net [format %.3f $y]]
    if {[dict exists $::sr::spans $key]} {
        lassign [dict get $::sr::spans $key] a b
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $b)}]
    }
    dict set ::sr::spans $key [list $x1 $x2]
}

proc sr::bars {} {
    dict for {key span} $::sr::spans {
        lassign $key net y
        lassign $span x1 x2
        kusl::rect metal2 [expr {$x1 - 0.05}] $y [expr {$x2 + 0.05}] [expr {$y + 0.26}]
    }
}

# Columns: each to VSS or VDDG (the rail), to a track by name, or - (a stack node, left unwired)
proc sr::columns {name nets} {
    global trk
    lassign [dict get $::sr::devs $name] type
    set k 0
    foreach net $nets {
        lassign [sr::column $name $k] x1 y1 x2 y2
        incr k
        if {$net eq "-"} {
            kusl::rect metal1 $x1 [expr {$y1 - 0.3}] $x2 $y2
            continue
        }
        lassign [split $net :] net t
        if {$type eq "n"} {
            if {$net eq "VSS"} {
                kusl::rect metal1 $x1 -1.05 $x2 $y1
                kusl::rect via1 $x1 -1.0 $x2 -0.74
                continue
            }
            set yb $trk($t)
            kusl::rect metal1 $x1 [expr {$yb - 0.05}] $x2 $y1
        } else {
            if {$net eq "VDDG"} {
                kusl::rect metal1 $x1 $y2 $x2 [expr {$::sr::rail + 0.31}]
                kusl::rect via1 $x1 $::sr::rail $x2 [expr {$::sr::rail + 0.26}]
                continue
            }
            set yb $trk($t)
            kusl::rect metal1 $x1 $y2 $x2 [expr {$yb + 0.31}]
        }
        sr::via $net $x1 $yb
    }
}

# Gate k of a device to a track; a line joins an NMOS pad to the PMOS pad above it
proc sr::gate {name k net t} {
    global trk
    lassign [dict get $::sr::devs $name] type
    set x [sr::gatex $name $k]
    set yb $trk($t)
    if {$type eq "n"} {
        kusl::rect metal1 $x [expr {$::sr::yng - 0.16}] [expr {$x + 0.26}] [expr {$yb + 0.31}]
    } else {
        kusl::rect metal1 $x [expr {$yb - 0.05}] [expr {$x + 0.26}] [expr {$::sr::ypg + 0.16}]
    }
    sr::via $net $x $yb
}

proc sr::line {x net t} {
    global trk
    kusl::rect metal1 $x [expr {$::sr::yng - 0.16}] [expr {$x + 0.26}] [expr {$::sr::ypg + 0.16}]
    if {$t ne ""} { sr::via $net $x $trk($t) }
}

# Metal1 strap at x over the tracks ts of one net, with a via on each
proc sr::strap {net x ts {y1 {}} {y2 {}}} {
    global trk
    set ys {}
    foreach t $ts { lappend ys $trk($t) }
    set ys [lsort -real $ys]
    set lo [expr {[lindex $ys 0] - 0.05}]
    set hi [expr {[lindex $ys end] + 0.31}]
    if {$y1 ne ""} { set lo [expr {min($lo, $y1)}] }
    if {$y2 ne ""} { set hi [expr {max($hi, $y2)}] }
    kusl::rect metal1 $x $lo [expr {$x + 0.26}] $hi
    foreach y $ys { sr::via $net $x $y }
}

# Substrate and N-well taps at x
proc sr::taps {x} {
    kusl::rect psd $x 1.6 [expr {$x + 0.5}] 2.4
    kusl::rect psc [expr {$x + 0.07}] 1.67 [expr {$x + 0.43}] 2.33
    kusl::rect metal1 [expr {$x + 0.1}] -1.05 [expr {$x + 0.4}] 2.4
    kusl::rect via1 [expr {$x + 0.1}] -1.0 [expr {$x + 0.36}] -0.74
    set y [expr {$::sr::ypg - 0.07}]
    kusl::rect nsd [expr {$x + 0.05}] [expr {$y + 0.6}] [expr {$x + 0.55}] [expr {$y + 1.6}]
    kusl::rect nsc [expr {$x + 0.12}] [expr {$y + 0.67}] [expr {$x + 0.48}] [expr {$y + 1.53}]
    kusl::rect metal1 [expr {$x + 0.12}] [expr {$y + 0.6}] [expr {$x + 0.46}] [expr {$::sr::rail + 0.31}]
    kusl::rect via1 [expr {$x + 0.16}] $::sr::rail [expr {$x + 0.42}] [expr {$::sr::rail + 0.26}]
}

# Skewed set and reset gates, one drawing shifted: OUTP and OUTN lines, bars and shields alike.
# Every bar over them spans both gates, so each output crosses the same nets the same number of times.
foreach {side x in out mid} {set 0.6 OUTP SETB SX reset 4.1 OUTN RSTB RX} {
    set s [string toupper [string index $side 0]]
    set t [expr {$side eq "set" ? "M2" : "M3"}]
    sr::device X${s}N n 1.5 1 $x
    sr::device X${s}NC n 2.8 1 [expr {$x + 1.94}]
    sr::device X${s}P p 2.8 2 [expr {$x - 0.31}]
    sr::device X${s}PC p 0.3 1 [expr {$x + 1.63}]
    sr::columns X${s}N [list $out:L1 $mid:L0]
    sr::columns X${s}NC [list $mid:L0 VSS]
    sr::columns X${s}P [list $out:U0 VDDG $out:U0]
    sr::columns X${s}PC [list $out:U0 VDDG]
    sr::line [sr::gatex X${s}N 0] $in $t
    sr::line [sr::gatex X${s}P 1] $in $t
    sr::line [sr::gatex X${s}NC 0] CLRB M0
    sr::strap $out [expr {$x + 1.50}] [list L1 U0 [expr {$side eq "set" ? "M5" : "M7"}]]
}
set xio [expr {[sr::gatex XRP 1] + 0.26}]
foreach {net t} {OUTP M2 OUTN M3 VDDG M1 VDDG M4} {
    sr::reach $net 0.05 $trk($t) $xio
}
sr::reach CLRB 0.6 $trk(M0) 0.86
sr::reach SETB 0.6 $trk(M5) 0.86

# VDDG bars between CLR/CLRB and the StrongARM outputs, tied to the rail at the left edge
# and a VDDG line between the two gates, so that OUTN's lines have the same neighbour as OUTP's
foreach x [list 0.1 [expr {[sr::gatex XRN 0] - 0.775}]] {
    sr::strap VDDG $x {M1 M4} {} [expr {$::sr::rail + 0.31}]
    kusl::rect via1 $x $::sr::rail [expr {$x + 0.26}] [expr {$::sr::rail + 0.26}]
}

sr::taps 7.3

# CLR inverter; CLR comes up from the bottom edge
set x 8.6
sr::device XCLN n 1 1 $x
sr::device XCLP p 2 1 [expr {$x - 0.31}]
sr::columns XCLN {CLRB:L1 VSS}
sr::columns XCLP {CLRB:U0 VDDG}
sr::line [sr::gatex XCLN 0] CLR M1
sr::strap CLR [expr {$x - 0.55}] {M1} -1.05
sr::strap CLRB [expr {$x + 0.97}] {L1 M0 U0}

# RUN = SETB AND RSTB
set x 10.1
sr::device XNDN n 0.5 2 $x
sr::device XPDN p 0.5 2 [expr {$x - 0.31}]
sr::columns XNDN {DONE:L0 - VSS}
sr::columns XPDN {DONE:U1 VDDG DONE:U1}
sr::line [sr::gatex XNDN 0] SETB M5
sr::line [sr::gatex XNDN 1] RSTB M7
sr::strap DONE [expr {$x + 1.48}] {L0 M2 U1}
set x 12.1
sr::device XNRUN n 1 1 $x
sr::device XPRUN p 2 1 [expr {$x - 0.31}]
sr::columns XNRUN {RUN:L1 VSS}
sr::columns XPRUN {RUN:U0 VDDG}
sr::line [sr::gatex XNRUN 0] DONE M2
set xrun [expr {$x + 0.97}]
sr::strap RUN $xrun {L1 U0} -1.05

# QB = NAND(Q, RSTB, CLRB); the stack runs from VSS up to QB
set x 13.5
sr::device XBN n 0.6 3 $x
sr::device XBP1 p 2 2 [expr {$x + 0.2}]
sr::device XBP p 0.3 2 [expr {$x + 2.14}]
sr::columns XBN {VSS - - QB:L1}
sr::columns XBP1 {VDDG QB:U0 VDDG}
sr::columns XBP {QB:U0 VDDG QB:U0}
sr::gate XBN 0 CLRB M0
sr::line [sr::gatex XBN 1] RSTB M7
sr::gate XBN 2 Q M1
sr::gate XBP1 1 RSTB M7
sr::gate XBP 0 Q M1
sr::gate XBP 1 CLRB M0
sr::strap QB [expr {$x + 2.0}] {L1 M3 U0}

# Q = NAND(SETB, QB)
set x [expr {$x + 4.39}]
sr::device XQN n 0.3 2 $x
sr::device XQP p 0.3 2 [expr {$x - 0.31}]
sr::columns XQN {Q:L1 - VSS}
sr::columns XQP {Q:U0 VDDG Q:U0}
sr::line [sr::gatex XQN 0] SETB M5
sr::line [sr::gatex XQN 1] QB M3
sr::strap Q [expr {$x + 1.48}] {L1 M1 U0}

# RD = NAND(SETB, QB), a copy of Q
set x [expr {$x + 1.95}]
sr::device XDN n 2 2 $x
sr::device XDP2 p 0.5 1 [expr {$x - 0.31}]
sr::device XDP1 p 2 1 [expr {$x + 1.12}]
sr::columns XDN {RD:L0 - VSS}
sr::columns XDP2 {RD:U1 VDDG}
sr::columns XDP1 {RD:U1 VDDG}
sr::line [sr::gatex XDN 0] QB M3
sr::gate XDN 1 SETB M5
sr::gate XDP1 0 SETB M5
sr::strap RD [expr {$x + 2.40}] {L0 U1}

set xt [expr {$x + 2.91}]
sr::taps $xt
set right [expr {$xt + 0.9}]

# N-well over the PMOS row and its taps, 0.61 um over the widest PMOS
set wp 2.0
dict for {name dev} $::sr::devs {
    lassign $dev type w
    if {$type eq "p"} { set wp [expr {max($wp, $w)}] }
}
kusl::rect nwell 0.29 [expr {$::sr::ypg - 0.01}] $right [expr {$::sr::ypg + $wp + 0.61}]

# Ports: supply rails across the cell, OUTP and OUTN at the left edge, CLR and RUN at the bottom, RD at the right
sr::reach RD $right $trk(U1) $right
sr::bars
kusl::pin VSS metal2 0 -1.0 $right -0.5
kusl::pin VDDG metal2 0 $::sr::rail $right [expr {$::sr::rail + 0.5}]
kusl::pin OUTP metal2 0 $trk(M2) 0.6 [expr {$trk(M2) + 0.26}] input
kusl::pin OUTN metal2 0 $trk(M3) 0.6 [expr {$trk(M3) + 0.26}] input
kusl::pin CLR metal1 8.05 -1.05 8.31 -0.5 input
kusl::pin RUN metal1 $xrun -1.05 [expr {$xrun + 0.26}] -0.5 output
kusl::pin RD metal2 [expr {$right - 0.6}] $trk(U1) [expr {$right + 0.05}] [expr {$trk(U1) + 0.26}] output

puts "kusl_sr: right edge $right"
save $cell
writeall force
gds write $cell.gds
quit -noprompt

# KUSL StrongARM latch layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_sa
drc off
load $cell -force

# Mirror axis x = c, P side on the left
set c 7.3
set width [expr {2 * $c}]
proc mx {x} { return [expr {2 * $::c - $x}] }

# Mirror images of bars and straps
proc my {y} {
    foreach {a b} [list $::yA_p $::yA_n $::yB_p $::yB_n $::yC_op $::yC_on $::yC_p $::yC_n] {
        if {abs($y - $a) < 1e-6} { return $b }
        if {abs($y - $b) < 1e-6} { return $a }
    }
    return $y
}
proc mrect {layer x1 y1 x2 y2 {bar 0}} {
    kusl::rect $layer $x1 $y1 $x2 $y2
    if {$bar} {
        set y2 [expr {[my $y1] + $y2 - $y1}]
        set y1 [my $y1]
    }
    kusl::rect $layer [mx $x2] $y1 [mx $x1] $y2
}
proc mstrap {x ys} {
    # both straps of a pair span the same heights
    set all [concat $ys [lmap y $ys {my $y}]]
    set lo [expr {[tcl::mathfunc::min {*}$all] - 0.05}]
    set hi [expr {[tcl::mathfunc::max {*}$all] + 0.31}]
    foreach side {0 1} {
        set x1 [expr {$side ? [mx [expr {$x + 0.26}]] : $x}]
        kusl::rect metal1 $x1 $lo [expr {$x1 + 0.26}] $hi
        foreach y $ys { kusl::rect via1 $x1 $y [expr {$x1 + 0.26}] [expr {$y + 0.26}] }
        set ys [lmap y $ys {my $y}]
    }
}

# Metal1 stub and via onto a bar
proc stub {x1 y1 x2 y2 yb key} {
    if {$yb < $y1} {
        kusl::rect metal1 $x1 [expr {$yb - 0.05}] $x2 $y2
    } else {
        kusl::rect metal1 $x1 $y1 $x2 [expr {$yb + 0.31}]
    }
    kusl::rect via1 $x1 $yb $x2 [expr {$yb + 0.26}]
    lappend ::touch($key@[format %.2f $yb]) $x1 $x2
}

# A box of a generated device moved onto its place, turned upside down within height h if flipped
proc onto {box x y flip h} {
    lassign $box x1 y1 x2 y2
    if {$flip} { lassign [list [expr {$h - $y2}] [expr {$h - $y1}]] y1 y2 }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# One device from its diffusion's left end; returns the right end.
# Columns and gates go to their net's bar; - ties a dummy at the device, + leaves a gate to the caller.
# A flipped device has its gates at the bottom.
proc dev {name type w l nf xd y cols gates {flip 0}} {
    set dx [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set x [expr {$xd - $dx}]
    if {$flip} {
        kusl::device $::cell $name $type $w $l $nf $x $y topc 0 botc 1
    } else {
        kusl::device $::cell $name $type $w $l $nf $x $y
    }
    set h [expr {$type eq "sg13_lv_pmos" ? $w + 0.68 : $w + 0.55}]
    for {set k 0} {$k <= $nf} {incr k} {
        lassign [onto [kusl::column $type $w $l $k] $x $y $flip $h] x1 y1 x2 y2
        set net [lindex $cols $k]
        set ::col($name,$k) [list $x1 $y1 $x2 $y2]
        if {$net ne "-"} { stub $x1 $y1 $x2 $y2 [bar $net $name] $net }
    }
    for {set k 0} {$k < $nf} {incr k} {
        lassign [onto [kusl::gate $type $w $l $k] $x $y $flip $h] x1 y1 x2 y2
        set ::pad($name,$k) [list $x1 $y1 $x2 $y2]
        set net [lindex $gates $k]
        if {$net eq "-"} {
            # dummy gate tied to its column
            set kk [expr {$k == 0 ? 0 : $k + 1}]
            lassign $::col($name,$kk) cx1 cy1 cx2 cy2
            kusl::rect metal1 [expr {min($x1, $cx1)}] $y1 [expr {max($x2, $cx2)}] $y2
            kusl::rect metal1 $cx1 [expr {min($y1, $cy1)}] $cx2 [expr {max($y2, $cy2)}]
        } elseif {$net ne "+"} {
            stub $x1 $y1 $x2 $y2 [bar $net $name] $net
        }
    }
    return [expr {$xd + $nf * ($l + 0.38) + 0.3}]
}

# Bar of a net in a row
proc bar {net name} {
    set row [string index $name 0]
    return [dict get $::bars $row $net]
}

# Vias on a bar so far
proc touched {net y} {
    set key $net@[format %.2f $y]
    if {[info exists ::touch($key)]} { return $::touch($key) }
    return {}
}

# Bars of a pair over mirrored spans
proc pairbar {p n yp yn {extra {}}} {
    set xs [concat [touched $p $yp] [lmap x [touched $n $yn] {mx $x}] $extra]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.05}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.05}]
    kusl::rect metal2 $x1 $yp $x2 [expr {$yp + 0.26}]
    kusl::rect metal2 [mx $x2] $yn [mx $x1] [expr {$yn + 0.26}]
}
# A bar over a span symmetric about the axis
proc onebar {net y {extra {}}} {
    set xs [concat [touched $net $y] $extra]
    set xs [concat $xs [lmap x $xs {mx $x}]]
    kusl::rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.05}] $y \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.05}] [expr {$y + 0.26}]
}

# Heights, bottom up
set rail_lo 0.0
set yA_p 0.86
set yA_n 1.48
# The VSS shield sits 0.26 from OUTN's bar, so OUTN's wire to the supplies matches OUTP's beside the rail.
set yA_s 2.00
set y_nmos 2.45
set yB_s 3.65
set yB_n 4.2
set yB_p 4.82
set yB_v 5.38
set y_cross 5.62
set yC_vlo 7.69
set yC_n 8.24
set yC_on 8.86
set yC_op 9.48
set yC_p 10.10
set yC_vhi 10.65
set yC_t 11.20
set y_in 11.29
set yD_v0 13.69
set yD_inn 14.25
set yD_inp 14.87
set yD_v 15.43
set yD_f 15.98
set rail_hi 16.53
set height [expr {$rail_hi + 0.5}]

# Bars of each row by net: N = NMOS row, C = PMOS cross row, I = input row
set bars [dict create \
    N [dict create VSS 0.12 OUTP $yA_p OUTN $yA_n XP $yA_n XN $yA_p] \
    C [dict create VDDG $yC_vlo XP $yC_p OUTP $yC_op OUTN $yC_on XN $yC_n] \
    I [dict create TAIL $yC_t XP $yC_p XN $yC_n VDDG $yC_vhi INP $yD_inp INN $yD_inn FIRE_B $yD_f]]
# Gates of both cross pairs
dict set bars N OUTP_g $yB_p
dict set bars N OUTN_g $yB_n
dict set bars C OUTP_g $yB_p
dict set bars C OUTN_g $yB_n

# Row of devices centred on the axis
proc row {y type specs gaps {flip 0}} {
    set total 0.0
    set i 0
    foreach {name w l nf cols gates} $specs {
        set total [expr {$total + $nf * ($l + 0.38) + 0.3}]
        if {$i < [llength $gaps]} { set total [expr {$total + [lindex $gaps $i]}] }
        incr i
    }
    set xd [expr {$::c - $total / 2.0}]
    set i 0
    foreach {name w l nf cols gates} $specs {
        set xd [dev $name $type $w $l $nf $xd $y $cols $gates $flip]
        if {$i < [llength $gaps]} { set xd [expr {$xd + [lindex $gaps $i]}] }
        incr i
    }
    return [list [expr {$::c - $total / 2.0}] [expr {$::c + $total / 2.0}]]
}

# NMOS row: resets outside, cross pair A B B A (A = MCNP, B = MCNN) in one diffusion between dummies
set nrow [row $y_nmos sg13_lv_nmos {
    NRL 0.5 0.13 2 {XP VSS OUTP} {+ +}
    NCR 0.5 0.2 10 {VSS VSS OUTP VSS OUTN VSS OUTN VSS OUTP VSS VSS} {- + + + + + + + + -}
    NRR 0.5 0.13 2 {OUTN VSS XN} {+ +}
} {0.5 0.5}]

# PMOS cross pair, gates down: A B B A (A = MCPP, B = MCPN) between dummies
set crow [row $y_cross sg13_lv_pmos {
    CDL 1.5 0.13 1 {VDDG VDDG} {-}
    CA1 1.5 0.13 2 {XP OUTP XP} {+ +}
    CB1 1.5 0.13 2 {XN OUTN XN} {+ +}
    CB2 1.5 0.13 2 {XN OUTN XN} {+ +}
    CA2 1.5 0.13 2 {XP OUTP XP} {+ +}
    CDR 1.5 0.13 1 {VDDG VDDG} {-}
} {0.5 0.9 0.5 0.9 0.5} 1]

# Input pair A A B B B B A A (A = MINP, B = MINN) on a shared TAIL, dummies and tail halves outside.
# L 0.16 um and 2 um fingers, the gate area of the 0.26 um pair: at L 0.26 um the pair limited the current that lifts the outputs.
set irow [row $y_in sg13_lv_pmos {
    ITL 1.5 0.13 2 {VDDG TAIL VDDG} {FIRE_B FIRE_B}
    IDL 2.0 0.16 1 {VDDG VDDG} {-}
    IIN 2.0 0.16 8 {TAIL XN TAIL XP TAIL XP TAIL XN TAIL} {INP INP INN INN INN INN INP INP}
    IDR 2.0 0.16 1 {VDDG VDDG} {-}
    ITR 1.5 0.13 2 {VDDG TAIL VDDG} {FIRE_B FIRE_B}
} {0.35 0.5 0.5 0.35}]

# Cross-pair gates: OUTN at the ends, OUTP in the middle
proc joinpads {pads} {
    set x1 1e9
    set x2 -1e9
    foreach p $pads {
        lassign $::pad($p) a y1 b y2
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $b)}]
    }
    kusl::rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}
lassign [joinpads {NCR,3 NCR,4 NCR,5 NCR,6}] nx1 ny1 nx2 ny2
lassign [joinpads {CB1,0 CB1,1 CB2,0 CB2,1}] px1 py1 px2 py2
kusl::rect metal1 [expr {$c - 0.13}] $ny1 [expr {$c + 0.13}] $py2
kusl::rect via1 [expr {$c - 0.13}] $yB_p [expr {$c + 0.13}] [expr {$yB_p + 0.26}]
foreach {n1 n2 p1 p2} {NCR,1 NCR,2 CA1,0 CA1,1 NCR,8 NCR,7 CA2,1 CA2,0} {
    lassign [joinpads [list $n1 $n2]] nx1 ny1 nx2 ny2
    lassign [joinpads [list $p1 $p2]] px1 py1 px2 py2
    # riser at the outer NMOS pad
    if {$px1 < $c} {
        set rx $nx1
        kusl::rect metal1 $px1 $py1 [expr {$rx + 0.26}] $py2
    } else {
        set rx [expr {$nx2 - 0.26}]
        kusl::rect metal1 $rx $py1 $px2 $py2
    }
    kusl::rect metal1 $rx $ny1 [expr {$rx + 0.26}] $py2
    kusl::rect via1 $rx $yB_n [expr {$rx + 0.26}] [expr {$yB_n + 0.26}]
}

# B columns as high as the A drains
foreach name {CB1 CB2} {
    for {set k 0} {$k <= 2} {incr k} {
        lassign $col($name,$k) x1 y1 x2 y2
        kusl::rect metal1 $x1 $y2 $x2 [expr {$yC_op + 0.31}]
    }
}

# Alike stubs on both sides
foreach {name k} {NCR 4 NCR 6 NRR 0 NRL 0} {
    lassign $col($name,$k) x1 y1 x2 y2
    kusl::rect metal1 $x1 [expr {$yA_p - 0.05}] $x2 $y1
}
for {set k 2} {$k <= 5} {incr k} {
    lassign $pad(IIN,$k) x1 y1 x2 y2
    kusl::rect metal1 $x1 $y2 $x2 [expr {$yD_inp + 0.31}]
}

# Shield bars
foreach name {NRL NCR NRR} n {2 10 2} {
    for {set k 0} {$k <= $n} {incr k} {
        if {[lindex [dict get {NRL {XP VSS OUTP} NRR {OUTN VSS XN}
            NCR {VSS VSS OUTP VSS OUTN VSS OUTN VSS OUTP VSS VSS}} $name] $k] ne "VSS"} { continue }
        lassign $col($name,$k) x1 y1 x2 y2
        kusl::rect via1 $x1 $yA_s $x2 [expr {$yA_s + 0.26}]
        lappend touch(VSS@[format %.2f $yA_s]) $x1 $x2
    }
}
foreach p {NCR,0 NCR,9} {
    lassign $pad($p) x1 y1 x2 y2
    stub $x1 $y1 $x2 $y2 $yB_s VSS
}
foreach p {CDL,0 CDR,0} {
    lassign $pad($p) x1 y1 x2 y2
    stub $x1 $y1 $x2 $y2 $yB_v VDDG
}

# Reset gate pads to least area
foreach p {NRL,0 NRL,1 NRR,0 NRR,1} {
    lassign $pad($p) x1 y1 x2 y2
    kusl::rect metal1 $x1 $y1 $x2 [expr {$y2 + 0.2}]
}

# Dummy and tail VDDG columns merged
lassign $col(CDL,1) x1 y1 x2 y2
lassign $col(ITL,2) ax1 ay1 ax2 ay2
mrect metal1 $ax1 [expr {$yC_vhi - 0.05}] $x2 [expr {$yC_vhi + 0.31}]

# Dummy outer columns to the upper VDDG bar
# Only the outer ones rise, away from the A halves' columns.
foreach {name k} {CDL 0 CDR 1} {
    lassign $col($name,$k) x1 y1 x2 y2
    stub $x1 $y1 $x2 $y2 $yC_vhi VDDG
}

# Straps, mirrored
set s_outp 1.77
set s_xp 1.15
set s_fire 0.53
set s_vddg 1.10
mstrap $s_outp [list $yA_p $yB_p $yC_op]
mstrap $s_xp [list $yA_n $yC_p]
mstrap $s_vddg [list $yC_vhi $yD_v0 $yD_v [expr {$rail_hi + 0.12}]]

# FIRE_B down to the resets
# The reset gates reach it in poly, under the inner straps.
lassign $pad(NRL,0) px1 py1 px2 py2
lassign $pad(NRL,1) qx1 qy1 qx2 qy2
set fy1 [expr {$py1 - 0.07}]
set fy2 [expr {$py2 + 0.07}]
mrect poly [expr {$s_fire - 0.02}] $fy1 [expr {$qx2 + 0.02}] $fy2
mrect polycont [expr {$s_fire + 0.05}] $py1 [expr {$s_fire + 0.21}] $py2
mrect metal1 $s_fire [expr {$py1 - 0.02}] [expr {$s_fire + 0.26}] [expr {$yD_f + 0.31}]
mrect via1 $s_fire $yD_f [expr {$s_fire + 0.26}] [expr {$yD_f + 0.26}]

# Inner-node reset drains
lassign $col(NRL,0) x1 y1 x2 y2
mrect metal2 [expr {$s_xp - 0.05}] $yA_n [expr {$x2 + 0.05}] [expr {$yA_n + 0.26}] 1
# XN's bar widened over the rail
# Elsewhere XP carries more wire to the supplies and FIRE_B reaches INP more than INN, about 3 mV of threshold together.
# The bar stands 0.24 um from the rail, the kit's space beside the wide rail (M2.e), and runs to the cell's edge
# (0.14 fF more on XN, about 7 mV per fF at tt): set when the input pair at L 0.13 um had moved the threshold about
# 1 mV up; with the pair at L 0.16 um the threshold is +0.74 mV at tt (offset bench without mismatch, 2026-12-25).
kusl::rect metal2 [mx [expr {$x2 + 0.05}]] 0.74 $width [expr {$yA_p + 0.26}]

# Bars
pairbar OUTP OUTN $yA_p $yA_n [list $s_outp]
kusl::rect metal2 0 $yB_p $width [expr {$yB_p + 0.26}]
kusl::rect metal2 0 $yB_n $width [expr {$yB_n + 0.26}]
pairbar OUTP OUTN $yC_op $yC_on [list $s_outp]
pairbar XP XN $yC_p $yC_n [list $s_xp]
# Both VDDG bars of the cross row reach the straps, as XP's and XN's bars do
onebar VDDG $yC_vlo [list $s_vddg]
onebar VSS $yA_s
onebar VSS $yB_s
onebar VDDG $yB_v
onebar VDDG $yC_vhi [list $s_vddg]
onebar TAIL $yC_t
pairbar INP INN $yD_inp $yD_inn
# VDDG bars around INP and INN
foreach y [list $yD_v0 $yD_v] {
    kusl::rect metal2 [expr {$s_vddg - 0.05}] $y [expr {[mx $s_vddg] + 0.05}] [expr {$y + 0.26}]
}
kusl::rect metal2 0 $yD_f $width [expr {$yD_f + 0.26}]

# Substrate tap under VSS
kusl::rect psd 0.2 0.03 [expr {$width - 0.2}] 0.47
kusl::rect psc 0.3 0.1 [expr {$width - 0.3}] 0.4
kusl::rect metal1 0.25 0.07 [expr {$width - 0.25}] 0.43
kusl::rect via1 0.4 0.12 [expr {$width - 0.4}] 0.38
# N-well over the PMOS rows
kusl::rect nwell 0.3 [expr {$y_cross + 0.06}] [expr {$width - 0.3}] $height
# N-well taps under the VDDG straps
mrect nsd [expr {$s_vddg - 0.04}] [expr {$yD_v0 - 0.1}] [expr {$s_vddg + 0.30}] [expr {$yD_f + 0.15}]
mrect nsc [expr {$s_vddg + 0.03}] [expr {$yD_v0 - 0.03}] [expr {$s_vddg + 0.23}] [expr {$yD_f + 0.08}]

# Ports
kusl::pin VSS metal2 0 $rail_lo $width [expr {$rail_lo + 0.5}]
kusl::pin VDDG metal2 0 $rail_hi $width $height
kusl::pin INP metal2 [expr {$c - 1.02}] $yD_inp [expr {$c - 0.62}] [expr {$yD_inp + 0.26}] input
kusl::pin INN metal2 [expr {$c + 0.62}] $yD_inn [expr {$c + 1.02}] [expr {$yD_inn + 0.26}] input
kusl::pin FIRE_B metal2 0 $yD_f 0.4 [expr {$yD_f + 0.26}] input
kusl::pin OUTP metal2 [expr {$width - 0.4}] $yB_p $width [expr {$yB_p + 0.26}] output
kusl::pin OUTN metal2 [expr {$width - 0.4}] $yB_n $width [expr {$yB_n + 0.26}] output

save $cell
writeall force
gds write $cell.gds
quit -noprompt

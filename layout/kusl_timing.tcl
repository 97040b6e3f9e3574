# KUSL timing layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_timing
drc off
load $cell -force

# Replica resistor: segment count and segment length (um); the schematic's RREP l is their product
set rep_resistor {5 16}

# P-screen capacitor CPS: side of its MIM square (um), 2.0 to 3.0; the schematic's CPS w and l are this side
set psc_side 2.6

# Two tiers, each an NMOS row (gates up) and a PMOS row (gates down) around one gate band.
# NMOS columns reach down to their tracks, PMOS columns up to theirs.
set W 25.3
set H 17.5
set vss_rail 0.12
set vddg_rail [expr {$H - 0.38}]
set lo [dict create yn 2.40 yp 5.20]
set up [dict create yn 12.05 yp 14.35]
proc tracks {args} { return [dict create {*}$args] }

namespace eval tm { variable spans [dict create]; variable m1 {} }

# Metal1 with its net, for the spacing check at the end
proc tm::m1 {net x1 y1 x2 y2} {
    kusl::rect metal1 $x1 $y1 $x2 $y2
    lappend tm::m1 [list $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

proc tm::reach {net y x1 x2} {
    set key [list $net [format %.3f $y]]
    if {[dict exists $tm::spans $key]} {
        lassign [dict get $tm::spans $key] a b
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $b)}]
    }
    dict set tm::spans $key [list $x1 $x2]
}

# A via beside another of its net on the same bar is left out; the check below bridges their Metal1
set tm::vias {}
proc tm::via {net x y} {
    foreach v $tm::vias {
        lassign $v n vx vy
        if {$n eq $net && abs($vy - $y) < 0.01 && abs($vx - $x) < 0.44} {
            tm::reach $net $y $x [expr {$x + 0.26}]
            return
        }
    }
    lappend tm::vias [list $net $x $y]
    kusl::rect via1 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]
    tm::reach $net $y $x [expr {$x + 0.26}]
}

proc tm::via2 {net x y} {
    kusl::rect via2 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]
    tm::reach $net $y $x [expr {$x + 0.26}]
}

# One finger row: columns to their tracks, gates to the gate band
proc tm::row {name type w l nf x yref columns gates ctracks gtracks} {
    set p [expr {$l + 0.38}]
    set ww [expr {max($w, 0.3)}]
    if {$type eq "sg13_lv_pmos"} {
        set dx 0.31
        set y0 $yref
        kusl::device $::cell $name $type $w $l $nf $x $y0 topc 0 botc 1
        set cy1 0.44
        set gy1 0.07
    } else {
        set dx 0.0
        set y0 [expr {$yref - $ww}]
        kusl::device $::cell $name $type $w $l $nf $x $y0
        set cy1 0.25
        set gy1 [expr {$ww + 0.32}]
    }
    set cy2 [expr {$cy1 + $ww - 0.14}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $columns $k]
        set x1 [expr {$x + 0.02 + $k * $p + $dx}]
        set x2 [expr {$x1 + 0.26}]
        set ya [expr {$y0 + $cy1}]
        set yb [expr {$y0 + $cy2}]
        if {$net eq "-"} {
            if {$dx > 0} { tm::m1 $name $x1 $ya $x2 [expr {$yb + 0.3}] } else { tm::m1 $name $x1 [expr {$ya - 0.3}] $x2 $yb }
            continue
        }
        set t [dict get $ctracks $net]
        if {$dx > 0} {
            if {$t < $ya - 1e-6} { error "$name column $k: track $t below $ya" }
            tm::m1 $net $x1 $ya $x2 [expr {max($yb, $t + 0.31)}]
        } else {
            if {$t + 0.26 > $yb + 1e-6} { error "$name column $k: track $t above $yb" }
            tm::m1 $net $x1 [expr {min($ya, $t - 0.05)}] $x2 $yb
        }
        tm::via $net $x1 $t
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x1 [expr {$x + 0.21 + $l / 2.0 + $k * $p + $dx}]
        set x2 [expr {$x1 + 0.26}]
        # a gate named - joins the gate on its left in Metal1, at its stub's height, and shares its via
        if {[lindex $gates $k] eq "-"} {
            tm::m1 $net $sx1 $sy1 $x2 $sy2
            continue
        }
        set net [lindex $gates $k]
        set g [dict get $gtracks $net]
        # a stub covers its via and the least Metal1 area
        if {$dx > 0} {
            set sy2 [expr {max($y0 + 0.23, $g + 0.31)}]
            set sy1 [expr {min($g - 0.05, $sy2 - 0.36)}]
        } else {
            set sy1 [expr {min($y0 + $gy1, $g - 0.05)}]
            set sy2 [expr {max($g + 0.31, $sy1 + 0.36)}]
        }
        set sx1 $x1
        tm::m1 $net $x1 $sy1 $x2 $sy2
        tm::via $net $x1 $g
    }
}

# Metal1 strap joining one net's tracks at x
proc tm::strap {net x ys} {
    set ys [lsort -real $ys]
    tm::m1 $net $x [expr {[lindex $ys 0] - 0.05}] [expr {$x + 0.26}] [expr {[lindex $ys end] + 0.31}]
    foreach y $ys { tm::via $net $x $y }
}

# Metal3 riser between two heights at x, with a via on each listed track
proc tm::riser {net x y1 y2 vias} {
    kusl::rect metal3 $x $y1 [expr {$x + 0.3}] $y2
    foreach y $vias { tm::via2 $net [expr {$x + 0.02}] $y }
}

# Taps: substrate to VSS, N-well to VDDG
proc tm::ptap {x y ytrack} {
    kusl::rect psd $x $y [expr {$x + 0.5}] [expr {$y + 0.8}]
    kusl::rect psc [expr {$x + 0.07}] [expr {$y + 0.07}] [expr {$x + 0.43}] [expr {$y + 0.73}]
    tm::m1 VSS [expr {$x + 0.07}] [expr {min($y, $ytrack - 0.05)}] [expr {$x + 0.43}] [expr {max($y + 0.8, $ytrack + 0.31)}]
    tm::via VSS [expr {$x + 0.12}] $ytrack
}
proc tm::ntap {x y ytrack} {
    kusl::rect nsd $x $y [expr {$x + 0.5}] [expr {$y + 1.0}]
    kusl::rect nsc [expr {$x + 0.07}] [expr {$y + 0.07}] [expr {$x + 0.43}] [expr {$y + 0.93}]
    tm::m1 VDDG [expr {$x + 0.07}] [expr {min($y, $ytrack - 0.05)}] [expr {$x + 0.43}] [expr {max($y + 1.0, $ytrack + 0.31)}]
    tm::via VDDG [expr {$x + 0.12}] $ytrack
}

proc tm::bars {} {
    set painted {}
    dict for {key span} $tm::spans {
        lassign $key net y
        lassign $span x1 x2
        set x1 [expr {$x1 - 0.05}]
        set x2 [expr {$x2 + 0.05}]
        if {$x2 - $x1 < 0.56} {
            set mid [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$mid - 0.28}]
            set x2 [expr {$mid + 0.28}]
        }
        foreach other $painted {
            lassign $other n2 y2 a b
            if {$n2 ne $net && abs($y2 - $y) < 0.47 && $x1 < $b + 0.21 && $a < $x2 + 0.21} {
                puts "CHECK metal2: $net at $y ($x1 $x2) near $n2 at $y2 ($a $b)"
            }
        }
        lappend painted [list $net $y $x1 $x2]
        kusl::rect metal2 $x1 $y $x2 [expr {$y + 0.26}]
    }
}

proc tm::check {} {
    set n [llength $tm::m1]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $tm::m1 $i] na ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $tm::m1 $j] nb bx1 by1 bx2 by2
            if {$ax1 < $bx2 + 0.18 && $bx1 < $ax2 + 0.18 && $ay1 < $by2 + 0.18 && $by1 < $ay2 + 0.18} {
                set dxx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
                set dyy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
                if {$na eq $nb} {
                    # a narrow gap between two shapes of one net is filled
                    if {$dxx > 0 && $dyy == 0} {
                        kusl::rect metal1 [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]
                    }
                    continue
                }
                if {hypot($dxx, $dyy) < 0.18 - 1e-6} {
                    puts "CHECK metal1: $na ($ax1 $ay1 $ax2 $ay2) near $nb ($bx1 $by1 $bx2 $by2)"
                }
            }
        }
    }
}

# Replica resistor: segments in series from REP at the bottom of the rightmost one, VSS at the far end
lassign $rep_resistor nseg seglen
set ry 0.25
set rx0 [expr {$nseg % 2 ? 0.9 : 0.3}]
for {set k 0} {$k < $nseg} {incr k} {
    box [expr {$rx0 + 1.3 * $k}] $ry [expr {$rx0 + 1.3 * $k}] $ry
    magic::gencell sg13g2::rppd XREP$k w 0.5 l $seglen m 1 nx 1 guard 0 bar 0 vias 0
    select cell XREP$k
    cellname rename [instance list celldef] ${cell}_xrep$k
    select clear
}
set head_lo [expr {$ry + 0.07}]
set head_hi [expr {$ry + $seglen + 0.63}]
for {set c 0} {$c < $nseg - 1} {incr c} {
    set s [expr {$nseg - 2 - $c}]
    set sx [expr {$rx0 + 1.3 * $s + 0.02}]
    set hy [expr {$c % 2 == 0 ? $head_hi : $head_lo}]
    tm::m1 RCHAIN$c $sx $hy [expr {$sx + 1.76}] [expr {$hy + 0.16}]
}
if {$nseg % 2} {
    # the free end is at the top: a strap down the left edge to the VSS rail
    tm::m1 VSS 0.1 0.07 0.36 [expr {$head_hi + 0.16}]
    tm::m1 VSS 0.1 $head_hi [expr {$rx0 + 0.48}] [expr {$head_hi + 0.16}]
    tm::via VSS 0.1 $vss_rail
} else {
    tm::m1 VSS [expr {$rx0 + 0.02}] 0.07 [expr {$rx0 + 0.48}] [expr {$head_lo + 0.16}]
    tm::via VSS [expr {$rx0 + 0.1}] $vss_rail
}
set repx [expr {$rx0 + 1.3 * ($nseg - 1) + 0.02}]

# Lower tier: replica, trip inverter, FIRED stage, FIRE_B and FIRE drivers
set yn [dict get $lo yn]
set yp [dict get $lo yp]
set ln [tracks VSS $vss_rail REP 0.75 FIRED 0.75 TRIPB 1.25 FIRE_B 1.25 FIRE 1.75]
set lg [tracks FIRED 2.75 REP 3.25 TRIPB 3.75 RST 4.25 FIRE_B 4.25 VBP 5.25]
set lp [tracks VDDG 5.75 SRC 6.25 FIRE_B 6.25 FIRE 6.25 REP 6.75 FIRED 6.75 TRIPB 7.25]

# REP rises over its own segment to its track
tm::m1 REP $repx $head_lo [expr {$repx + 0.46}] [expr {[dict get $ln REP] + 0.31}]
tm::via REP [expr {$repx + 0.1}] [dict get $ln REP]

tm::strap REP 7.3 [list [dict get $ln REP] [dict get $lg REP] [dict get $lp REP]]
tm::row XNREP sg13_lv_nmos 0.5 0.13 1 8.3 $yn {REP VSS} {RST} $ln $lg
tm::row XNCAP sg13_lv_nmos 1.2 0.5 1 9.51 $yn {VSS VSS} {REP} $ln $lg
tm::row XNTRIP sg13_lv_nmos 1 0.13 1 11.09 $yn {VSS TRIPB} {REP} $ln $lg
tm::row XPSW sg13_lv_pmos 2 0.13 2 7.5 $yp {REP - SRC} {FIRED RST} $lp $lg
tm::row XPTRIP sg13_lv_pmos 2 0.13 2 9.44 $yp {TRIPB VDDG TRIPB} {REP REP} $lp $lg
tm::strap TRIPB 12.1 [list [dict get $ln TRIPB] [dict get $lg TRIPB] [dict get $lp TRIPB]]
tm::row XNMID sg13_lv_nmos 2 0.13 2 12.8 $yn {FIRED - VSS} {TRIPB RST} $ln $lg
tm::row XNKEEP sg13_lv_nmos 0.3 0.5 1 14.5 $yn {FIRED VSS} {FIRE_B} $ln $lg
tm::row XPSRC sg13_lv_pmos 3.3 1 2 12.25 $yp {SRC VDDG SRC} {VBP VBP} $lp $lg
tm::strap FIRED 15.85 [list [dict get $ln FIRED] [dict get $lg FIRED] [dict get $lp FIRED]]
tm::row XNFIREB sg13_lv_nmos 1.5 0.13 2 16.55 $yn {FIRE_B VSS FIRE_B} {FIRED FIRED} $ln $lg
tm::row XNFIRE sg13_lv_nmos 1 0.13 1 18.9 $yn {VSS FIRE} {FIRE_B} $ln $lg
tm::row XPMID sg13_lv_pmos 2 0.13 5 16.0 $yp {VDDG FIRED VDDG FIRE_B VDDG FIRE_B} {TRIPB TRIPB FIRED FIRED FIRED} $lp $lg
tm::strap FIRE_B 19.9 [list [dict get $ln FIRE_B] [dict get $lg FIRE_B] [dict get $lp FIRE_B]]
tm::row XPHOLD sg13_lv_pmos 0.3 0.5 1 20.05 $yp {FIRED VDDG} {FIRE_B} $lp $lg
tm::row XPFIRE sg13_lv_pmos 2 0.13 1 21.85 $yp {VDDG FIRE} {FIRE_B} $lp $lg
kusl::rect nwell 7.2 [expr {$yp + 0.06}] 24.45 [expr {$yp + 4.68}]
tm::ptap 20.5 0.9 $vss_rail
tm::ntap 23.65 [expr {$yp + 0.5}] [dict get $lp VDDG]

# Upper tier: clock buffers (EN_B = NAND(CLKD, RUN) as two series stacks) and the power-up clear
set yn [dict get $up yn]
set yp [dict get $up yp]
set un [tracks VSS 9.8 CLKB 10.3 CLR 10.3 CLKD 10.8 EN_B 10.8 CLEAR 10.8 RST 11.8 CLRB 11.8]
set ug [tracks CLK 12.4 SLEEP 12.4 CLKB 12.9 RUN 12.9 FIRE 12.9 CLR 13.4 CLKD 13.9 CLRB 13.9]
set upp [tracks VDDG $vddg_rail CLKB 14.85 RST 14.85 CLR 14.85 CLKD 15.35 EN_B 15.85 CLRB 16.35]

tm::strap CLKB 7.3 [list [dict get $un CLKB] [dict get $ug CLKB] [dict get $upp CLKB]]
tm::strap CLKD 7.8 [list [dict get $un CLKD] [dict get $ug CLKD] [dict get $upp CLKD]]
tm::row XNCK1 sg13_lv_nmos 1 0.13 1 8.5 $yn {CLKB VSS} {CLK} $un $ug
tm::row XNCK2 sg13_lv_nmos 2 0.13 2 9.71 $yn {CLKD VSS RST} {CLKB CLKD} $un $ug
tm::row XNENB sg13_lv_nmos 2 0.13 4 11.43 $yn {EN_B - VSS - EN_B} {CLKD RUN RUN CLKD} $un $ug
tm::row XPCK sg13_lv_pmos 2 0.13 8 8.2 $yp {CLKB VDDG CLKD VDDG RST VDDG EN_B VDDG EN_B} \
    {CLK CLKB CLKB CLKD CLKD CLKD CLKD RUN} $upp $ug
tm::strap RST 13.95 [list [dict get $un RST] [dict get $upp RST]]
tm::strap EN_B 14.45 [list [dict get $un EN_B] [dict get $upp EN_B]]
tm::strap CLR 14.95 [list [dict get $un CLR] [dict get $ug CLR] [dict get $upp CLR]]
tm::strap CLRB 15.45 [list [dict get $un CLRB] [dict get $ug CLRB] [dict get $upp CLRB]]
# the clear stack as two 2+2 um stacks side by side, their middle nodes joined on CLEAR's bar;
# the two CLK gates share one via, which keeps CLK's bar clear of CDOWN's via stack
tm::row XNCLEAR sg13_lv_nmos 2 0.13 4 15.9 $yn {CLR CLEAR VSS CLEAR CLR} {FIRE CLK - FIRE} $un $ug
tm::row XNSLEEP sg13_lv_nmos 0.5 0.13 1 18.64 $yn {VSS CLRB} {SLEEP} $un $ug
tm::row XNCLRB sg13_lv_nmos 1 0.13 1 19.85 $yn {CLRB VSS} {CLR} $un $ug
tm::row XNCLR sg13_lv_nmos 0.3 0.3 1 21.06 $yn {VSS CLR} {CLRB} $un $ug
tm::row XPCLR sg13_lv_pmos 1 0.13 1 16.0 $yp {CLR VDDG} {CLRB} $upp $ug
tm::row XPCLRB sg13_lv_pmos 0.3 0.3 1 17.43 $yp {VDDG CLRB} {CLR} $upp $ug
kusl::rect nwell 7.9 [expr {$yp + 0.06}] 20.3 [expr {$yp + 2.68}]
tm::ptap 23.65 10.6 [dict get $un VSS]
tm::ntap 19.3 [expr {$yp + 0.5}] $vddg_rail

# FIRE from the lower tier to the clear NMOS, in one strap
tm::strap FIRE 23.15 [list [dict get $ln FIRE] [dict get $lp FIRE] [dict get $ug FIRE]]

# Supply straps at the right edge: lower tier's VDDG track to the top rail, upper tier's VSS track to the bottom rail
tm::strap VDDG 24.35 [list [dict get $lp VDDG] $vddg_rail]
tm::strap VSS 24.85 [list $vss_rail [dict get $un VSS]]

# Risers on Metal3 to the pins and between tiers
tm::riser RST 14.0 [dict get $lg RST] $H [list [dict get $lg RST] [dict get $upp RST]]
tm::riser EN_B 14.55 [dict get $upp EN_B] $H [list [dict get $upp EN_B]]
tm::riser VBP 15.1 [dict get $lg VBP] $H [list [dict get $lg VBP]]
tm::riser SLEEP 18.0 [dict get $ug SLEEP] $H [list [dict get $ug SLEEP]]
tm::riser RUN 12.5 0 [expr {[dict get $ug RUN] + 0.28}] [list [dict get $ug RUN]]
tm::riser FIRE_B 20.3 [dict get $lp FIRE_B] 16.8 [list [dict get $lp FIRE_B]]
kusl::rect metal3 20.3 16.5 $W 16.8

# Power-up clear capacitors: CLR pulled toward VDDG, CLRB held at VSS while VDDG rises.
# Each plate reaches its net through a Metal5 tab or a TopMetal1 tab and a via stack.
proc cap {name x y {side 3}} {
    global cell
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $side l $side m 1
    select cell $name
    cellname rename [instance list celldef] ${cell}_[string tolower $name]
    select clear
}
proc stack {x y top} {
    kusl::rect metal2 $x $y [expr {$x + 0.4}] [expr {$y + 0.4}]
    foreach via [lrange {via2 via3 via4 via5} 0 [expr {$top - 3}]] {
        kusl::rect $via $x $y [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}
proc topvia {x y} {
    kusl::rect metal5 $x $y [expr {$x + 1.64}] [expr {$y + 1.64}]
    kusl::rect metal6 $x $y [expr {$x + 1.64}] [expr {$y + 1.64}]
    kusl::rect via5 [expr {$x + 0.42}] [expr {$y + 0.42}] [expr {$x + 1.22}] [expr {$y + 1.22}]
}
# CDOWN: bottom plate to the VSS rail, top plate up to a tab on CLRB's track
set dx 16.5
cap XCDOWN $dx 0.2
stack [expr {$dx + 1.8}] 0.05 5
set ty 10.6
kusl::rect metal6 [expr {$dx + 0.8}] 1.0 [expr {$dx + 2.44}] [expr {$ty + 1.64}]
topvia [expr {$dx + 0.8}] $ty
set clrb_t [dict get $un CLRB]
stack [expr {$dx + 0.85}] $clrb_t 5
tm::reach CLRB $clrb_t [expr {$dx + 0.85}] [expr {$dx + 1.25}]
# CUP: bottom plate on CLR's track, top plate to a tab on the VDDG rail left of the plate
set cx [expr {$W - 4.2}]
cap XCUP $cx 11.6
set clr_t [dict get $upp CLR]
stack [expr {$cx + 1.8}] $clr_t 5
tm::reach CLR $clr_t [expr {$cx + 1.8}] [expr {$W - 0.05}]
kusl::rect metal6 [expr {$cx + 0.8}] 14.0 [expr {$cx + 2.44}] $H
kusl::rect metal6 [expr {$cx - 1.9}] [expr {$H - 1.64}] [expr {$cx + 2.44}] $H
topvia [expr {$cx - 1.9}] [expr {$H - 1.64}]
stack [expr {$cx - 1.5}] [expr {$H - 0.45}] 5

# P-screen switch and capacitor. XMNPS sits below the lower NMOS row with the REP strap as its drain
# column, so REP gains the switch's junction and no wire of its own, only the coupling to its
# neighbours (about 0.5 fF extracted). The strap leaves no room for the generator's gate pad, so the
# gate turns right onto a pad of its own above the PSC column. SCR_P leaves on Metal2 above the
# switch; PSC steps straight up to Metal4 at its column, so neither runs along a REP bar.
set psx 7.28
set psy 0.88
set psc_t 1.23
set scr_t 1.74
kusl::device $cell XMNPS sg13_lv_nmos 0.5 0.13 1 $psx $psy topc 0
lassign [kusl::column sg13_lv_nmos 0.5 0.13 1] x1 y1 x2 y2
set psc_x [expr {$psx + $x1}]
# the PSC via ends flush with the column's top, so the column is widened to give it its end cover
tm::m1 PSC [expr {$psc_x - 0.015}] [expr {$psy + $y1}] [expr {$psx + $x2 + 0.015}] [expr {$psy + $y2}]
tm::via PSC $psc_x $psc_t
tm::via2 PSC $psc_x $psc_t

# Gate contact at x beside the gate line at gx, its cut 0.14 um above the active's top edge at y
proc tm::gatepad {net gx x y track} {
    kusl::rect poly $gx [expr {$y + 0.07}] [expr {$x + 0.3}] [expr {$y + 0.37}]
    tm::m1 $net [expr {$x + 0.02}] [expr {$track - 0.05}] [expr {$x + 0.28}] [expr {$track + 0.31}]
    kusl::rect pc [expr {$x + 0.07}] [expr {$y + 0.14}] [expr {$x + 0.23}] [expr {$y + 0.30}]
    tm::via $net [expr {$x + 0.02}] $track
}
tm::gatepad SCR_P [expr {$psx + 0.335}] [expr {$psc_x - 0.02}] [expr {$psy + 0.68}] $scr_t
# SCR_P rises left of the strap at an x that the core's VDDG strap and wiring above the leaf leave free
tm::riser SCR_P 6.7 $scr_t $H [list $scr_t]

# CPS over the lower tier right of the switch: the bottom plate on the VSS rail, the top plate
# through a TopMetal1 tab to a Metal5 pad, which PSC reaches on Metal4 from its column. The plate
# grows rightwards from a fixed left edge, so psc_side moves nothing else.
lassign {8.9 1.0} tx ty
kusl::rect via3 [expr {$psc_x - 0.07}] [expr {$psc_t - 0.07}] [expr {$psc_x + 0.33}] [expr {$psc_t + 0.33}]
kusl::rect metal4 [expr {$psc_x - 0.07}] [expr {$psc_t - 0.07}] [expr {$tx + 0.4}] [expr {$psc_t + 0.33}]
kusl::rect via4 $tx [expr {$psc_t - 0.07}] [expr {$tx + 0.4}] [expr {$psc_t + 0.33}]
topvia $tx $ty
set px [expr {$tx + 2.0}]
cap XCPS $px 0.2 $psc_side
stack [expr {$px + 0.5}] 0.05 5
kusl::rect metal6 $tx $ty [expr {$px + $psc_side + 0.4}] [expr {$ty + 1.64}]

# PSC's pull-down: XMNPD holds PSC at VSS while SCR_P is low, so PSC never floats; XMNPI and XMPPI
# invert SCR_P for its gate. The three sit above the lower tier's PMOS row at its left end, the two
# NMOS in a notch cut from that row's N-well and the PMOS in the well beside them, away from REP's
# metal. SCR_P comes in on a Metal2 bar from its riser, SCR_PB runs on a Metal2 bar under the three,
# VSS comes down the upper tier's VSS column above XMNPD, VDDG up XPTRIP's source column under XMPPI,
# and PSC rises on Metal5 from CPS's pad at an x clear of REP's columns and gates. Extracted, REP's
# wire grows about 0.06 fF (its coupling to SCR_PB) and PSC's about 0.8 fF (the Metal5 riser).
set nw_top [expr {[dict get $lo yp] + 4.68}]
lassign {7.75 8.09} pix piy
lassign {9.01 7.90} pdx pdy
lassign {10.15 7.82} ppx ppy
set scrb_t 7.87
set scrp_t 9.31
set pscd_t [expr {$pdy + 0.54}]
# the notch keeps the NMOS actives 0.31 um from the N-well, whose PMOS it leaves 0.31 um of cover
box 7.2 7.88 $ppx $nw_top
erase nwell
kusl::device $cell XMNPI sg13_lv_nmos 0.5 0.13 1 $pix $piy
kusl::device $cell XMNPD sg13_lv_nmos 0.5 0.13 1 $pdx $pdy topc 0 botc 1
kusl::device $cell XMPPI sg13_lv_pmos 1 0.13 1 $ppx $ppy
# XMNPI: drain down to SCR_PB's bar, gate up to SCR_P's, source across to XMNPD's
tm::m1 SCR_PB [expr {$pix + 0.02}] [expr {$scrb_t - 0.05}] [expr {$pix + 0.28}] [expr {$piy + 0.61}]
tm::via SCR_PB [expr {$pix + 0.02}] $scrb_t
tm::m1 SCR_P [expr {$pix + 0.275}] [expr {$piy + 0.82}] [expr {$pix + 0.535}] [expr {$scrp_t + 0.31}]
tm::via SCR_P [expr {$pix + 0.275}] $scrp_t
tm::m1 VSS [expr {$pix + 0.53}] [expr {$piy + 0.25}] [expr {$pdx + 0.28}] [expr {$piy + 0.61}]
# XMNPD: source up to the upper tier's VSS column, gate contact below on SCR_PB's bar (widened
# for the via's end cover, as the drain column is for PSC's, and grown down to the least area), drain
# up to Metal5
tm::m1 VSS [expr {$pdx + 0.02}] [expr {$pdy + 0.80}] [expr {$pdx + 0.28}] [expr {[dict get $un VSS] + 0.05}]
tm::m1 SCR_PB [expr {$pdx + 0.26}] [expr {$scrb_t - 0.08}] [expr {$pdx + 0.55}] [expr {$scrb_t + 0.26}]
tm::via SCR_PB [expr {$pdx + 0.275}] $scrb_t
set pd_x [expr {$pdx + 0.53}]
tm::m1 PSC [expr {$pd_x - 0.015}] [expr {$pdy + 0.44}] [expr {$pd_x + 0.275}] [expr {$pdy + 0.80}]
tm::via PSC $pd_x $pscd_t
tm::via2 PSC $pd_x $pscd_t
foreach layer {via3 via4} {
    kusl::rect $layer [expr {$pd_x - 0.07}] [expr {$pscd_t - 0.07}] [expr {$pd_x + 0.33}] [expr {$pscd_t + 0.33}]
}
kusl::rect metal5 [expr {$tx + 0.05}] [expr {$pscd_t - 0.07}] [expr {$pd_x + 0.33}] [expr {$pscd_t + 0.33}]
kusl::rect metal5 [expr {$tx + 0.05}] [expr {$ty + 1.6}] [expr {$tx + 0.35}] [expr {$pscd_t + 0.33}]
# XMPPI: source down to XPTRIP's VDDG column (clear of its TRIPB columns), drain down to SCR_PB's bar,
# gate up to SCR_P's
set vddg_x 10.28
tm::m1 VDDG $vddg_x [expr {[dict get $lp TRIPB] + 0.2}] [expr {$vddg_x + 0.26}] [expr {$scrb_t + 0.18}]
tm::m1 VDDG $vddg_x [expr {$scrb_t - 0.08}] [expr {$ppx + 0.59}] [expr {$ppy + 0.38}]
tm::m1 SCR_PB [expr {$ppx + 0.84}] [expr {$scrb_t - 0.05}] [expr {$ppx + 1.10}] [expr {$ppy + 0.38}]
tm::via SCR_PB [expr {$ppx + 0.84}] $scrb_t
tm::m1 SCR_P [expr {$ppx + 0.585}] [expr {$scrp_t - 0.05}] [expr {$ppx + 0.845}] [expr {$scrp_t + 0.31}]
tm::via SCR_P [expr {$ppx + 0.585}] $scrp_t
# SCR_P's bar from its riser
tm::via2 SCR_P 6.72 $scrp_t

# Pins and rails
tm::reach CLK [dict get $ug CLK] 0.05 0.6
tm::reach FIRE [dict get $ln FIRE] [expr {$W - 0.6}] [expr {$W - 0.05}]
tm::bars
kusl::pin VSS metal2 0 0 $W 0.5
kusl::pin VDDG metal2 0 [expr {$H - 0.5}] $W $H
proc edgepin {net layer x1 y1 x2 y2} {
    kusl::pin $net $layer $x1 $y1 $x2 $y2
    puts [format "kusl_timing pin %s %s %.3f %.3f %.3f %.3f" $net $layer $x1 $y1 $x2 $y2]
}
set g [dict get $ug CLK]
edgepin CLK metal2 0 $g 0.6 [expr {$g + 0.26}]
edgepin RST metal3 14.0 [expr {$H - 0.3}] 14.3 $H
edgepin EN_B metal3 14.55 [expr {$H - 0.3}] 14.85 $H
edgepin VBP metal3 15.1 [expr {$H - 0.3}] 15.4 $H
edgepin SLEEP metal3 18.0 [expr {$H - 0.3}] 18.3 $H
edgepin SCR_P metal3 6.7 [expr {$H - 0.3}] 7.0 $H
edgepin RUN metal3 12.5 0 12.8 0.3
edgepin FIRE_B metal3 [expr {$W - 0.3}] 16.5 $W 16.8
set g [dict get $upp CLR]
edgepin CLR metal2 [expr {$W - 0.6}] $g $W [expr {$g + 0.26}]
set g [dict get $ln FIRE]
edgepin FIRE metal2 [expr {$W - 0.6}] $g $W [expr {$g + 0.26}]
tm::check

save $cell
writeall force
gds write $cell.gds
quit -noprompt

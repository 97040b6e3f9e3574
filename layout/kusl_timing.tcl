# KUSL timing layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_timing
drc off
load $cell -force

set nmos_y 3.4
set pmos_y 13.8
set top [dict create RST 21.1 EN_B 21.6 CLK 22.1 FIRE 22.6]
set rail_y 24.1
set strapx [dict create]

set levels [dict create low 0.0 nmos_y $nmos_y gates 7.2 high 10.0 pmos_y $pmos_y tops 17.8 rail $rail_y]
proc group {x0 bands nmos pmos straps} {
    lassign [kusl::group $::cell $x0 $::levels $bands $nmos $pmos $straps $::top] next found
    dict for {net x} $found { dict lappend ::strapx $net $x }
    return $next
}

# Clock buffers: CLKB, CLKD, then RST and EN_B from CLKD; EN_B is NAND(CLKD, RUN), two series
# stacks mirrored about their shared VSS column
set x [group 0 {{VSS CLKB CLKD RST EN_B} {CLK CLKB CLKD RUN} {CLKB CLKD RST EN_B VDDG} {CLK CLKB CLKD RUN}} {
    XNCK1 1 0.13 1 {CLKB VSS} {CLK}
    XNCK2 2 0.13 1 {CLKD VSS} {CLKB}
    XNRST 2 0.13 1 {RST VSS} {CLKD}
    XNENB 2 0.13 4 {EN_B - VSS - EN_B} {CLKD RUN RUN CLKD}
} {
    XPCK1 2 0.13 1 {CLKB VDDG} {CLK}
    XPCK2 2 0.13 2 {CLKD VDDG CLKD} {CLKB CLKB}
    XPRST 2 0.13 2 {RST VDDG RST} {CLKD CLKD}
    XPENB 2 0.13 2 {EN_B VDDG EN_B} {CLKD CLKD}
    XPRUN 2 0.13 1 {EN_B VDDG} {RUN}
} {CLK CLKB CLKD RST EN_B RUN}]
set pins [dict create RUN [list [lindex [dict get $strapx RUN] 0] 8.7]]

# Replica resistor: eight rppd segments in series, VSS at the first bottom end and REP at the
# last, beside the replica's own devices so that REP stays short
set rx [expr {$x + 0.2}]
set ry 0.45
set segment 10
for {set k 0} {$k < 8} {incr k} {
    set sx [expr {$rx + 1.3 * $k}]
    box $sx $ry $sx $ry
    magic::gencell sg13g2::rppd XREP$k w 0.5 l $segment m 1 nx 1 guard 0 bar 0 vias 0
    select cell XREP$k
    cellname rename [instance list celldef] ${cell}_xrep$k
    select clear
}
for {set k 0} {$k < 7} {incr k} {
    set sx [expr {$rx + 1.3 * $k + 0.02}]
    if {$k % 2 == 0} {
        kusl::rect metal1 $sx [expr {$ry + $segment + 0.63}] [expr {$sx + 1.76}] [expr {$ry + $segment + 0.79}]
    } else {
        kusl::rect metal1 $sx [expr {$ry + 0.07}] [expr {$sx + 1.76}] [expr {$ry + 0.23}]
    }
}
kusl::rect metal1 [expr {$rx + 0.02}] -1.05 [expr {$rx + 0.48}] [expr {$ry + 0.23}]
kusl::rect via1 [expr {$rx + 0.02}] -1.0 [expr {$rx + 0.48}] -0.5
set last [expr {$rx + 1.3 * 7 + 0.02}]
set x [expr {$last + 0.9}]
kusl::rect metal1 $last -0.05 [expr {$last + 0.46}] [expr {$ry + 0.23}]
kusl::rect via1 $last 0.0 [expr {$last + 0.46}] 0.26
kusl::rect metal2 [expr {$last - 0.05}] 0.0 [expr {$x + 0.31}] 0.26

# Replica branch, trip inverter and the FIRE drivers. REP's bars and strap keep away from TRIPB's,
# whose opposite swing would add Miller capacitance to the replica node. FIRED is cleared only
# through the RST stack and kept by two weak devices, so it holds from the trip until CLK falls.
set x [group $x {{REP VSS TRIPB FIRE FIRED FIRE_B} {REP RST TRIPB FIRED FIRE_B} {VDDG REP SRC TRIPB FIRE FIRED FIRE_B} {RST REP VBP TRIPB FIRED FIRE_B}} {
    XNREP 0.5 0.13 1 {REP VSS} {RST}
    XNCAP 1.5 0.5 1 {VSS VSS} {REP}
    XNTRIP 1 0.13 1 {TRIPB VSS} {REP}
    XNFIRE 0.5 0.13 1 {FIRE VSS} {FIRE_B}
    XNMID 2 0.13 2 {FIRED - VSS} {TRIPB RST}
    XNKEEP 0.3 0.5 1 {FIRED VSS} {FIRE_B}
    XNFIREB 3 0.13 1 {FIRE_B VSS} {FIRED}
} {
    XPTRIP 2 0.13 2 {TRIPB VDDG TRIPB} {REP REP}
    XPFIRE 1 0.13 1 {FIRE VDDG} {FIRE_B}
    XPMID 2 0.13 2 {FIRED VDDG FIRED} {TRIPB TRIPB}
    XPHOLD 0.3 0.5 1 {FIRED VDDG} {FIRE_B}
    XPFIREB 3 0.13 2 {FIRE_B VDDG FIRE_B} {FIRED FIRED}
    XPSW 2 0.13 2 {REP - SRC} {FIRED RST}
    XPSRC 2 1 4 {SRC VDDG SRC VDDG SRC} {VBP VBP VBP VBP}
} {REP VBP RST TRIPB FIRED FIRE FIRE_B}]
dict set pins FIRE_B [list [lindex [dict get $strapx FIRE_B] 0] 2.5]
dict set pins VBP [list [lindex [dict get $strapx VBP] 0] 18.8]

# Power-up clear: cross-coupled pair, its clear path and the sleep set
set clear_x $x
set x [group $x {{VSS CLR CLRB CLEAR} {CLRB CLR FIRE CLK SLEEP} {VDDG CLR CLRB} {CLRB CLR}} {
    XNCLR 0.3 0.3 1 {CLR VSS} {CLRB}
    XNCLRB 1 0.13 1 {CLRB VSS} {CLR}
    XNCLEAR 2 0.13 1 {CLR CLEAR} {FIRE}
    XNCLEARCK 2 0.13 1 {CLEAR VSS} {CLK}
    XNSLEEP 0.5 0.13 1 {CLRB VSS} {SLEEP}
} {
    XPCLR 1 0.13 1 {CLR VDDG} {CLRB}
    XPCLRB 0.3 0.3 1 {CLRB VDDG} {CLR}
} {CLR CLRB FIRE CLK SLEEP}]
dict set pins CLR [list [lindex [dict get $strapx CLR] 0] 0.5]
dict set pins SLEEP [list [lindex [dict get $strapx SLEEP] 0] 9.2]


# Power-up clear capacitors: CLR pulled toward VDDG, CLRB held at VSS while VDDG rises.
# Each plate reaches its net through a Metal5 tab or a TopMetal1 tab and a via stack.
set cx [expr {$x + 0.5}]
proc cap {name x y} {
    global cell
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w 3 l 3 m 1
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
cap XCUP $cx 11.0
kusl::rect metal5 [expr {$cx + 1.5}] 15.0 [expr {$cx + 2.5}] 18.9
kusl::rect metal2 $clear_x 18.3 [expr {$cx + 2.2}] 18.56
stack [expr {$cx + 1.8}] 18.3 5
kusl::rect metal6 [expr {$cx + 0.8}] 14.0 [expr {$cx + 2.44}] [expr {$rail_y + 0.6}]
topvia [expr {$cx + 0.8}] [expr {$rail_y - 1.04}]
stack [expr {$cx + 1.42}] [expr {$rail_y + 0.05}] 5
set dx [expr {$cx + 6.0}]
cap XCDOWN $dx 11.0
kusl::rect metal5 [expr {$dx + 1.5}] -1.2 [expr {$dx + 2.5}] 11.2
stack [expr {$dx + 1.8}] -0.95 5
kusl::rect metal6 [expr {$dx + 0.8}] 14.0 [expr {$dx + 2.44}] 18.94
topvia [expr {$dx + 0.8}] 17.3
kusl::rect metal2 [expr {$clear_x + 0.5}] 17.8 [expr {$dx + 1.9}] 18.06
stack [expr {$dx + 1.42}] 17.66 5
set right [expr {$dx + 4.7}]

# Cross-group bars between the straps they join, and supply rails
set pins [dict merge $pins [kusl::crossbars $top $strapx]]
kusl::pin VSS metal2 0 -1.0 $right -0.5
kusl::pin VDDG metal2 0 $rail_y $right [expr {$rail_y + 0.5}]
dict for {net place} $pins {
    lassign $place x y
    kusl::pin $net metal2 $x $y [expr {$x + 0.6}] [expr {$y + 0.26}]
}

puts "kusl_timing pins: $pins"
puts "kusl_timing straps: $strapx"
puts "kusl_timing right edge: $right"
save $cell
writeall force
gds write $cell.gds
quit -noprompt

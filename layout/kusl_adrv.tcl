# KUSL address drivers layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_adrv
drc off
load $cell -force

set pm sg13_lv_pmos
set nm sg13_lv_nmos
set l 0.13

# Size the row
set width 12.02
set height 7.8
set yn 1.1
set yp 5.05
set x0 1.3
set pitch 1.2
set pin_x [expr {$width - 0.5}]

namespace eval adrv {}

# Space levels 0.8 um apart
proc adrv::level {k} { return [expr {1.05 + 0.8 * $k}] }

# Drop a via at x y
proc adrv::via {x y} {
    kusl::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Feed an isolated edge pin
proc adrv::edge_pin {name y xpad xvia class} {
    set xa [expr {min($xpad + 0.25, $xvia)}]
    set xb [expr {max($xpad + 0.25, $xvia)}]
    kusl::rect metal1 [expr {$xa - 0.18}] [expr {$y - 0.13}] [expr {$xb + 0.18}] [expr {$y + 0.13}]
    adrv::via [expr {$xpad + 0.25}] $y
    adrv::via $xvia $y
    kusl::pin $name metal2 $xpad [expr {$y - 0.25}] [expr {$xpad + 0.5}] [expr {$y + 0.25}] $class
}

# Place pairs 3 to 0 left to right, inverter B (A to SELB) then T
# Share SEL's level with the pair's input
set pairs {3 2 1 0}
set sel_level {2 3 4 5}
set selb_level {0 1 6 7}

set i 0
foreach p $pairs sl $sel_level bl $selb_level {
    foreach kind {B T} {
        set x [expr {$x0 + $i * $pitch}]
        set suffix [expr {$kind eq "B" ? "${p}B" : $p}]
        kusl::device $cell XMN$suffix $nm 1 $l 1 $x $yn
        kusl::device $cell XMP$suffix $pm 2 $l 1 [expr {$x - 0.31}] $yp topc 0 botc 1

        # Tie sources to rails
        kusl::rect metal1 [expr {$x + 0.02}] 0.07 [expr {$x + 0.28}] [expr {$yn + 1.11}]
        adrv::via [expr {$x + 0.15}] 0.25
        kusl::rect metal1 [expr {$x + 0.02}] [expr {$yp + 0.44}] [expr {$x + 0.28}] [expr {$height - 0.07}]
        adrv::via [expr {$x + 0.15}] [expr {$height - 0.25}]

        # Join the gate pads
        kusl::rect metal1 [expr {$x + 0.275}] [expr {$yn + 1.32}] [expr {$x + 0.535}] [expr {$yp + 0.23}]

        # Join drains beside the gate
        kusl::rect metal1 [expr {$x + 0.53}] [expr {$yn + 0.25}] [expr {$x + 0.79}] [expr {$yn + 1.11}]
        kusl::rect metal1 [expr {$x + 0.53}] [expr {$yp + 0.44}] [expr {$x + 0.79}] [expr {$yp + 2.30}]
        kusl::rect metal1 [expr {$x + 0.72}] 0.87 [expr {$x + 0.98}] [expr {$yp + 2.30}]

        set xt [expr {$x + 0.85}]
        if {$kind eq "B"} {
            # Bring the input in
            set y [adrv::level $sl]
            set xg [expr {$x + 0.405}]
            adrv::via $xg $y
            kusl::rect metal2 0.8 [expr {$y - 0.13}] [expr {$xg + 0.18}] [expr {$y + 0.13}]
            adrv::edge_pin A$p $y 0 0.98 input
            # Take SELB to its level
            set y [adrv::level $bl]
            set name SELB$p
            # Drive the next gate
            kusl::rect metal1 [expr {$x + 0.98}] 3.72 [expr {$x + $pitch + 0.275}] 3.98
        } else {
            set y [adrv::level $sl]
            set name SEL$p
        }
        adrv::via $xt $y
        kusl::rect metal2 [expr {$xt - 0.18}] [expr {$y - 0.13}] [expr {$pin_x - 0.3}] [expr {$y + 0.13}]
        adrv::edge_pin $name $y $pin_x [expr {$pin_x - 0.48}] output
        incr i
    }
}

# Tap one N-well strip
kusl::rect nwell 0 [expr {$yp + 0.06}] $width $height
kusl::rect nsd 0.25 5.6 0.81 7.35
kusl::rect nsc 0.35 5.7 0.71 7.25
kusl::rect metal1 0.35 5.7 0.71 [expr {$height - 0.07}]
adrv::via 0.53 [expr {$height - 0.25}]

# Tap the substrate
kusl::rect psd 0.2 0.03 [expr {$width - 0.2}] 0.47
kusl::rect psc 0.3 0.1 [expr {$width - 0.3}] 0.4
kusl::rect metal1 0.25 0.07 [expr {$width - 0.25}] 0.43

# Label the rails
kusl::pin VSS metal2 0 0 $width 0.5
kusl::pin VDDG metal2 0 [expr {$height - 0.5}] $width $height

save $cell
writeall force
gds write $cell.gds
quit -noprompt

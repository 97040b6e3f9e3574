# KUSL layout procedures

namespace eval kusl {}

# Remove the cell's views from an earlier run, which "load" would read back
set kusl::leaf [file rootname [file tail [lindex $argv end]]]
foreach view [glob -nocomplain $kusl::leaf.mag ${kusl::leaf}_*.mag] {
    file delete $view
}

# Place one device from the kit's generator with its lower-left corner at x y.
# The generated cell is renamed CELL_NAME so that leaves never share a device cell.
proc kusl::device {cell name type w l nf x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$args
    select cell $name
    cellname rename [instance list celldef] ${cell}_[string tolower $name]
    select clear
}

# Paint a rectangle of one layer (um)
proc kusl::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Metal1 of a generated finger row, relative to its lower-left corner:
# source/drain column k {x1 y1 x2 y2} and the gate pad of finger k on top.
# A PMOS row sits 0.31 um right and 0.13 um up, inside its own N-well.
proc kusl::shift {type} {
    if {$type eq "sg13_lv_pmos"} { return {0.31 0.13} }
    return {0 0}
}

proc kusl::column {type w l k} {
    lassign [kusl::shift $type] dx dy
    set x [expr {0.02 + $k * ($l + 0.38) + $dx}]
    # the generator widens a finger narrower than 0.3 um around its contacts, centred on it
    set narrow [expr {max(0.0, (0.3 - $w) / 2)}]
    set y1 [expr {0.25 + $dy - $narrow}]
    set y2 [expr {$y1 + max($w, 0.3) - 0.14}]
    return [list $x $y1 [expr {$x + 0.26}] $y2]
}

proc kusl::gate {type w l k} {
    lassign [kusl::shift $type] dx dy
    set narrow [expr {$w < 0.3 ? 0.03 : 0.0}]
    set x [expr {0.21 + $l / 2.0 + $k * ($l + 0.38) + $dx + $narrow}]
    set y [expr {max($w, 0.3) + 0.32 + $dy - max(0.0, (0.3 - $w) / 2)}]
    return [list $x $y [expr {$x + 0.26}] [expr {$y + 0.16}]]
}

# Metal2 bars of one band, 0.26 um wide on a 0.5 um pitch, bottom up from y; returns net -> y.
# Each bar is painted by kusl::bars at the end, only as long as its vias need.
set kusl::spans [dict create]
proc kusl::band {y nets} {
    set found [dict create]
    foreach net $nets {
        dict set found $net $y
        dict set kusl::spans [format %.3f $y] {}
        set y [expr {$y + 0.5}]
    }
    return $found
}

# Stretch the bar at y, if there is one, over x1 x2
proc kusl::reach {y x1 x2} {
    set key [format %.3f $y]
    if {![dict exists $kusl::spans $key]} { return }
    set span [dict get $kusl::spans $key]
    if {$span ne {}} {
        set x1 [expr {min($x1, [lindex $span 0])}]
        set x2 [expr {max($x2, [lindex $span 1])}]
    }
    dict set kusl::spans $key [list $x1 $x2]
}

# Metal1 to Metal2 via at the crossing of a stub and a bar
proc kusl::via {x1 y x2} {
    kusl::rect via1 $x1 $y $x2 [expr {$y + 0.26}]
    kusl::reach $y $x1 $x2
}

proc kusl::bars {} {
    dict for {key span} $kusl::spans {
        if {$span eq {}} { continue }
        lassign $span x1 x2
        kusl::rect metal2 [expr {$x1 - 0.05}] $key [expr {$x2 + 0.05}] [expr {$key + 0.26}]
    }
    set kusl::spans [dict create]
}

# One finger row whose source/drain columns drop to the bars below and whose gates rise to the bars above
proc kusl::row {cell name type w l nf x y columns gates below above} {
    kusl::device $cell $name $type $w $l $nf $x $y
    for {set k 0} {$k <= $nf} {incr k} {
        lassign [kusl::column $type $w $l $k] x1 y1 x2 y2
        # a column named - is a node inside a series stack: unwired, its Metal1 grown to the least area
        if {[lindex $columns $k] eq "-"} {
            kusl::rect metal1 [expr {$x + $x1}] [expr {$y + $y1 - 0.3}] [expr {$x + $x2}] [expr {$y + $y2}]
            continue
        }
        set yb [dict get $below [lindex $columns $k]]
        kusl::rect metal1 [expr {$x + $x1}] [expr {$yb - 0.05}] [expr {$x + $x2}] [expr {$y + $y1}]
        kusl::via [expr {$x + $x1}] $yb [expr {$x + $x2}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lassign [kusl::gate $type $w $l $k] x1 y1 x2 y2
        set yb [dict get $above [lindex $gates $k]]
        kusl::rect metal1 [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$yb + 0.31}]
        kusl::via [expr {$x + $x1}] $yb [expr {$x + $x2}]
    }
}

# Metal1 strap at x joining a net's bars at the heights ys
proc kusl::strap {x ys} {
    set ys [lsort -real $ys]
    kusl::rect metal1 $x [expr {[lindex $ys 0] - 0.05}] [expr {$x + 0.26}] [expr {[lindex $ys end] + 0.31}]
    foreach y $ys {
        kusl::via $x $y [expr {$x + 0.26}]
    }
}

# One group of logic: an NMOS row and a PMOS row with four bands of bars (NMOS columns, NMOS gates,
# PMOS columns, PMOS gates, bottom up at the heights in levels, rows at nmos_y and pmos_y), devices left to right after the straps.
# A strap joins each listed net's bars, and rises to the shared bar in cross where the net leaves the group.
# Returns the next free x and the strap of each net.
proc kusl::group {cell x0 levels bands nmos pmos straps {cross {}}} {
    dict with levels {}
    lassign $bands a b c d
    set below_n [kusl::band $low $a]
    set above_n [kusl::band $gates $b]
    set below_p [kusl::band $high $c]
    set above_p [kusl::band $tops $d]
    set x [expr {$x0 + 0.5 * [llength $straps] + 0.2}]
    set start $x
    foreach {name w l nf columns gate} $nmos {
        kusl::row $cell $name sg13_lv_nmos $w $l $nf $x $nmos_y $columns $gate $below_n $above_n
        set x [expr {$x + $nf * ($l + 0.38) + 0.3 + 0.4}]
    }
    set nmos_end $x
    set x $start
    foreach {name w l nf columns gate} $pmos {
        kusl::row $cell $name sg13_lv_pmos $w $l $nf $x $pmos_y $columns $gate $below_p $above_p
        set x [expr {$x + $nf * ($l + 0.38) + 0.92}]
    }
    set end [expr {max($x, $nmos_end)}]
    set sx $x0
    set found [dict create]
    foreach net $straps {
        dict set found $net $sx
        set ys {}
        foreach band [list $below_n $above_n $below_p $above_p $cross] {
            if {[dict exists $band $net]} { lappend ys [dict get $band $net] }
        }
        kusl::strap $sx $ys
        set sx [expr {$sx + 0.5}]
    }

    # Taps: substrate to VSS, N-well to VDDG
    kusl::rect psd $end [expr {$nmos_y + 0.1}] [expr {$end + 0.5}] [expr {$nmos_y + 0.9}]
    kusl::rect psc [expr {$end + 0.07}] [expr {$nmos_y + 0.17}] [expr {$end + 0.43}] [expr {$nmos_y + 0.83}]
    kusl::strap [expr {$end + 0.1}] [list -1.0 [dict get $below_n VSS]]
    kusl::rect metal1 [expr {$end + 0.1}] [dict get $below_n VSS] [expr {$end + 0.4}] [expr {$nmos_y + 0.9}]
    kusl::rect nwell [expr {$start - 0.3}] [expr {$pmos_y - 0.3}] [expr {$end + 0.9}] [expr {$tops - 0.1}]
    kusl::rect nsd [expr {$end + 0.05}] [expr {$pmos_y + 0.4}] [expr {$end + 0.55}] [expr {$pmos_y + 1.4}]
    kusl::rect nsc [expr {$end + 0.12}] [expr {$pmos_y + 0.47}] [expr {$end + 0.48}] [expr {$pmos_y + 1.33}]
    kusl::strap [expr {$end + 0.16}] [list [dict get $below_p VDDG] $rail]
    kusl::rect metal1 [expr {$end + 0.12}] [expr {$pmos_y + 0.4}] [expr {$end + 0.46}] [expr {$pmos_y + 1.4}]
    kusl::bars
    return [list [expr {$end + 1.5}] $found $end]
}

# Metal2 bars that join one net's straps across groups: bars is {net y ...}, straps {net {x ...}};
# returns {net {x y}}, the bar's left end, for a pin
proc kusl::crossbars {bars straps} {
    set ends [dict create]
    dict for {net y} $bars {
        set xs [lsort -real [dict get $straps $net]]
        kusl::rect metal2 [expr {[lindex $xs 0] - 0.05}] $y [expr {[lindex $xs end] + 0.31}] [expr {$y + 0.26}]
        dict set ends $net [list [lindex $xs 0] $y]
    }
    return $ends
}

# Label a port on metal over the current box
proc kusl::pin {name layer x1 y1 x2 y2 {class inout}} {
    kusl::reach $y1 $x1 $x2
    box $x1 $y1 $x2 $y2
    paint $layer
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
    port class $class
    port use signal
}

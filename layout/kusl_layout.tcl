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
    return [list $x [expr {0.25 + $dy}] [expr {$x + 0.26}] [expr {$w + 0.11 + $dy}]]
}

proc kusl::gate {type w l k} {
    lassign [kusl::shift $type] dx dy
    set x [expr {0.21 + $l / 2.0 + $k * ($l + 0.38) + $dx}]
    return [list $x [expr {$w + 0.32 + $dy}] [expr {$x + 0.26}] [expr {$w + 0.48 + $dy}]]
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

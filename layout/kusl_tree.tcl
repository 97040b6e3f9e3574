# KUSL selection tree and dummy tree layout

source [file join [file dirname [info script]] kusl_layout.tcl]
set cell kusl_tree
drc off
load $cell -force

namespace eval tree {}

# Paint on the 0.005 um grid
proc tree::rect {layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [expr {round([set $v] * 200) / 200.0}] }
    kusl::rect $layer $x1 $y1 $x2 $y2
}

# Label a port on the 0.005 um grid
proc tree::pin {name x1 y1 x2 y2 {class inout}} {
    foreach v {x1 y1 x2 y2} { set $v [expr {round([set $v] * 200) / 200.0}] }
    kusl::pin $name metal2 $x1 $y1 $x2 $y2 $class
}

# Every device w 2 nf 2 l 0.13 (schematic w=4u ng=2)
set nmos sg13_lv_nmos
set pitch 1.87
set x0 1.0
set cut 0.26

# Rows from DEC (level 3) up to the bit lines (level 0); above each row its select
# lines and the Metal2 line of its source nodes; level 3 has the dummy's line first,
# away from the real nodes
set row_y [dict create 3 0.9]
set track [dict create]
foreach k {3 2 1 0} {
    set y [dict get $row_y $k]
    set kinds {selb sel node}
    if {$k == 3} { set kinds {dummy selb sel node} }
    set line_y [expr {$y + 2.37}]
    foreach kind $kinds {
        dict set track $k $kind $line_y
        set line_y [expr {$line_y + $cut + 0.3}]
    }
    set top [expr {$line_y - 0.3}]
    if {$k > 0} { dict set row_y [expr {$k - 1}] [expr {$top + 0.05 + 0.18 - 0.25}] }
}
set pad_y [expr {[dict get $track 0 sel] + $cut + 0.3}]
set top_y [expr {$pad_y + 0.5}]
set vss_y 0.0
set vddg_y 0.8
set dec_y 1.6

# Slots of the bit-line pitch
proc tree::slot {s} { return [expr {$::x0 + $s * $::pitch}] }
set right_device [expr {[tree::slot 17] + 1.485}]
set vddg_x [expr {$right_device + 0.265}]
set vss_x [expr {$vddg_x + 0.26 + 0.24}]
set width [expr {$vss_x + 0.36 + 0.07}]

# Landings on horizontal Metal2 lines, keyed by net and y
set lines [dict create]
proc tree::land {net y x1 x2} {
    dict lappend ::lines [list $net $y] [list $x1 $x2]
}

# One device: drain on the middle column, down to the line below; gates joined and up
# to {net kind}; the outer source pair up beside the gate pads to a line kind or a pad
proc tree::place {name k x drain gate source dest} {
    global cell nmos row_y track cut pad_y
    set y [dict get $row_y $k]
    kusl::device $cell $name $nmos 2 0.13 2 $x $y
    # drain down
    if {$k == 3} {
        set drain_y $::dec_y
    } else {
        set drain_y [dict get $track [expr {$k + 1}] [dict get $::drain_kind $drain]]
        tree::rect metal1 [expr {$x + 0.53}] [expr {$drain_y - 0.05}] [expr {$x + 0.79}] [expr {$y + 0.25}]
    }
    tree::land $drain $drain_y [expr {$x + 0.53}] [expr {$x + 0.79}]
    # gates up
    set gate_y [dict get $track $k [lindex $gate 1]]
    tree::rect metal1 [expr {$x + 0.275}] [expr {$y + 2.32}] [expr {$x + 1.045}] [expr {$y + 2.48}]
    tree::rect metal1 [expr {$x + 0.53}] [expr {$y + 2.32}] [expr {$x + 0.79}] [expr {$gate_y + $cut + 0.05}]
    tree::land [lindex $gate 0] $gate_y [expr {$x + 0.53}] [expr {$x + 0.79}]
    # sources up
    if {$dest eq "pad"} {
        set source_y [expr {$pad_y + 0.07}]
        set top [expr {$source_y + 0.36}]
    } else {
        set source_y [dict get $track $k $dest]
        set top [expr {$source_y + $cut + 0.05}]
    }
    foreach dx {-0.165 1.225} {
        tree::rect metal1 [expr {$x + $dx}] [expr {$y + 0.25}] [expr {$x + $dx + 0.26}] $top
        if {$dest ne "pad"} { tree::land $source $source_y [expr {$x + $dx}] [expr {$x + $dx + 0.26}] }
    }
    if {$dest eq "pad"} {
        tree::rect metal1 [expr {$x - 0.165}] $source_y [expr {$x + 1.485}] $top
        tree::rect via1 [expr {$x + 0.53}] [expr {$pad_y + 0.12}] [expr {$x + 0.79}] [expr {$pad_y + 0.38}]
        tree::pin $source [expr {$x + 0.41}] $pad_y [expr {$x + 0.91}] [expr {$pad_y + 0.5}]
    }
}

# Drain nets by their line below
set drain_kind [dict create N3_0 node N3_1 node R3 dummy R2 node R1 node]
for {set q 0} {$q < 4} {incr q} { dict set drain_kind N2_[format %02b $q] node }
for {set m 0} {$m < 8} {incr m} { dict set drain_kind N1_[format %03b $m] node }

# Select line of an address bit
proc tree::select {level bit} {
    if {$bit} { return [list SEL$level sel] }
    return [list SELB$level selb]
}

# Level 0: bit lines in address order
for {set i 0} {$i < 16} {incr i} {
    set b [format %04b $i]
    tree::place XMT0_$b 0 [tree::slot $i] N1_[string range $b 0 2] [tree::select 0 [expr {$i & 1}]] \
        BL$i pad
}
# Levels 1 and 2 between their children
for {set m 0} {$m < 8} {incr m} {
    set b [format %03b $m]
    tree::place XMT1_$b 1 [tree::slot [expr {2 * $m + 0.5}]] N2_[string range $b 0 1] \
        [tree::select 1 [expr {$m & 1}]] N1_$b node
}
for {set q 0} {$q < 4} {incr q} {
    set b [format %02b $q]
    tree::place XMT2_$b 2 [tree::slot [expr {4 * $q + 1.5}]] N3_[string index $b 0] \
        [tree::select 2 [expr {$q & 1}]] N2_$b node
}

# Level 3 pair and dummy pair, mirrored about the middle
set level3_x [expr {$x0 + 12.4}]
set level3_pitch 2.0
proc tree::level3 {i} { return [expr {$::level3_x + $i * $::level3_pitch}] }
tree::place XMT3_0 3 [tree::level3 0] DEC [tree::select 3 0] N3_0 node
tree::place XMT3_1 3 [tree::level3 1] DEC [tree::select 3 1] N3_1 node
tree::place XMD3 3 [tree::level3 2] REF {VDDG sel} R3 dummy
tree::place XMO3 3 [tree::level3 3] REF {VSS selb} VSS selb

# Dummy levels 2 to 0 at the right end, RT beside BL15
tree::place XMD2 2 [tree::slot 16] R3 {VDDG sel} R2 node
tree::place XMO2 2 [tree::slot 17] R3 {VSS selb} VSS selb
tree::place XMO1 1 [tree::slot 15.5] R2 {VSS selb} VSS selb
tree::place XMD1 1 [tree::slot 16.5] R2 {VDDG sel} R1 node
tree::place XMD0 0 [tree::slot 16] R1 {VDDG sel} RT pad
tree::place XMO0 0 [tree::slot 17] R1 {VSS selb} VSS selb

# Supply spines on the right: VDDG, then the VSS tap strip
foreach k {3 2 1 0} {
    tree::land VDDG [dict get $track $k sel] $vddg_x [expr {$vddg_x + 0.26}]
    tree::land VSS [dict get $track $k selb] [expr {$vss_x + 0.05}] [expr {$vss_x + 0.31}]
}
set vddg_top [expr {[dict get $track 0 sel] + $cut + 0.05}]
tree::rect metal1 $vddg_x [expr {$vddg_y + 0.07}] [expr {$vddg_x + 0.26}] $vddg_top
tree::rect via1 $vddg_x [expr {$vddg_y + 0.12}] [expr {$vddg_x + 0.26}] [expr {$vddg_y + 0.38}]

# Draw every line: vias, Metal1 joins, Metal2 span
dict for {key spans} $lines {
    lassign $key net y
    set spans [lsort -real -index 0 $spans]
    set low [expr {[lindex $spans 0 0] - 0.05}]
    set high [lindex $spans 0 1]
    foreach span $spans {
        lassign $span a b
        tree::rect via1 $a $y $b [expr {$y + $cut}]
        # join close landings
        if {$a > $high && $a - $high < 0.3} {
            tree::rect metal1 $high [expr {$y - 0.05}] $a [expr {$y + $cut + 0.05}]
        }
        if {$b > $high} { set high $b }
    }
    if {[string match SEL* $net]} { set low 0 }
    tree::rect metal2 $low $y [expr {$high + 0.05}] [expr {$y + $cut}]
}

# Select pins at the left edge, pads turned away from the partner line
foreach k {3 2 1 0} {
    set y [dict get $track $k selb]
    tree::pin SELB$k 0 [expr {$y + $cut - 0.5}] 0.5 [expr {$y + $cut}] input
    set y [dict get $track $k sel]
    tree::pin SEL$k 0 $y 0.5 [expr {$y + 0.5}] input
}

# DEC and REF pads at the inner ends of their straps
set dec_x [expr {[tree::level3 1] + 0.59}]
tree::pin DEC $dec_x $dec_y [expr {$dec_x + 0.5}] [expr {$dec_y + 0.5}]
set ref_x [expr {[tree::level3 2] + 0.23}]
tree::pin REF $ref_x $dec_y [expr {$ref_x + 0.5}] [expr {$dec_y + 0.5}]

# Substrate taps: bottom, left and right strips
tree::rect psc 0.07 0.07 [expr {$vss_x + 0.36}] 0.43
tree::rect psc 0.07 0.07 0.43 $top_y
tree::rect psc $vss_x 0.07 [expr {$vss_x + 0.36}] $top_y
for {set x 0.5} {$x < $width - 1.0} {set x [expr {$x + 2.0}]} {
    tree::rect via1 $x 0.12 [expr {$x + 0.26}] 0.38
}

# Supply rails across the whole width
tree::pin VSS 0 $vss_y $width [expr {$vss_y + 0.5}]
tree::pin VDDG 0 $vddg_y $width [expr {$vddg_y + 0.5}]

save $cell
writeall force
gds write $cell.gds
quit -noprompt

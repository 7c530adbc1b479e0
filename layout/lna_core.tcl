# run from build/layout by make layout
# coordinates in um, origin at the lower left corner of the core

set core_width 300
set core_height 210

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# cut area plus the metal around it on both sides
proc via {level x1 y1 x2 y2} {
    set below metal$level
    set above metal[expr {$level + 1}]
    switch $level {
        5 { set low 0.0; set high 0.35 }
        default { set low 0.05; set high 0.05 }
    }
    rect $below [expr {$x1 - $low}] [expr {$y1 - $low}] [expr {$x2 + $low}] [expr {$y2 + $low}]
    rect $above [expr {$x1 - $high}] [expr {$y1 - $high}] [expr {$x2 + $high}] [expr {$y2 + $high}]
    rect via$level $x1 $y1 $x2 $y2
}

# via stack centred on x y from metal "from" up to metal "to"
proc stack {x y from to {size 0.6}} {
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$size / 2.0}]
        if {$level == 5} { set half [expr {max($half, 0.5)}] }
        if {$level == 6} { set half 1.0 }
        via $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# generator cell with the lower left corner of its outline at x y
proc place {kind name x y args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::$kind $name {*}$args
}

proc fet {name cx cy w nf} {
    set halfwidth [expr {$nf == 1 ? 0.405 : 0.15 + 0.255 * $nf}]
    place sg13_lv_nmos $name [expr {$cx - $halfwidth}] [expr {$cy - $w / 2.0 - 0.37}] \
        w $w l 0.13 nf $nf m 1 guard 0 viagate 0
}

# rppd and rhigh outlines reach 0.56 um beyond the body sides and 0.99 um beyond its ends
proc resistor {kind name cx cy w l} {
    place $kind $name [expr {$cx - $w / 2.0 - 0.56}] [expr {$cy - $l / 2.0 - 0.99}] w $w l $l bar 0
}

# terminal bars of a resistor centred on cy, as y ranges
proc terminal_top {cy l} {
    return [list [expr {$cy + $l / 2.0 + 0.055}] [expr {$cy + $l / 2.0 + 0.425}]]
}
proc terminal_bottom {cy l} {
    return [list [expr {$cy - $l / 2.0 - 0.425}] [expr {$cy - $l / 2.0 - 0.055}]]
}

# substrate tie ring, psd 0.6 um wide with one row of contacts
proc tie_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] \
                           $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.6}] $y2 \
                           [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect metal1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
    }
    foreach {a b c d} [list [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y1 + 0.38}] \
                           [expr {$x1 + 0.22}] [expr {$y2 - 0.38}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}] \
                           [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x1 + 0.38}] [expr {$y2 - 0.22}] \
                           [expr {$x2 - 0.38}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}]] {
        rect psc $a $b $c $d
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

load lna_core -force
box 0 0 0 0

# device island

set row_x 99.0
set pitch 1.2
set row_y 13.6
set roles [concat dummy [lrepeat 8 main] replica [lrepeat 16 main] replica [lrepeat 8 main] dummy]

proc finger_x {position} {
    return [expr {$::row_x + $::pitch * $position}]
}

set main_count 0
set replica_count 0
for {set position 0} {$position < 36} {incr position} {
    set role [lindex $roles $position]
    switch $role {
        main { set name M1_[incr main_count] }
        replica { set name M3_[incr replica_count] }
        dummy { set name MD_$position }
    }
    fet $name [finger_x $position] $row_y 3 1
}

set top_pad [expr {$row_y + 1.64}]
set bottom_pad [expr {$row_y - 1.64}]

# dummies, gate, drain and source to the ring
foreach position {0 35} {
    set x [finger_x $position]
    rect metal1 [expr {$x - 0.405}] [expr {$row_y + 1.43}] [expr {$x + 0.405}] [expr {$row_y + 1.80}]
    rect metal1 [expr {$x - 0.405}] [expr {$row_y - 1.80}] [expr {$x + 0.405}] [expr {$row_y - 1.43}]
}
rect metal1 96.4 [expr {$row_y - 0.5}] [expr {[finger_x 0] - 0.105}] [expr {$row_y + 0.5}]
rect metal1 [expr {[finger_x 35] + 0.105}] [expr {$row_y - 0.5}] 143.6 [expr {$row_y + 0.5}]

# g1 buses at both ends of the fingers, broken at the replica
set segments {{1 8} {10 25} {27 34}}
foreach segment $segments {
    lassign $segment first last
    set x1 [expr {[finger_x $first] - 0.13}]
    set x2 [expr {[finger_x $last] + 0.13}]
    rect metal1 $x1 $top_pad $x2 [expr {$row_y + 2.30}]
    rect metal1 $x1 [expr {$row_y - 2.30}] $x2 $bottom_pad
    for {set position $first} {$position < $last} {incr position} {
        set x [finger_x $position]
        via 1 [expr {$x + 0.5}] [expr {$row_y + 1.80}] [expr {$x + 0.7}] [expr {$row_y + 2.00}]
        via 1 [expr {$x + 0.755}] [expr {$row_y - 2.00}] [expr {$x + 0.955}] [expr {$row_y - 1.80}]
        rect metal2 [expr {$x + 0.705}] [expr {$row_y - 3.05}] [expr {$x + 1.005}] [expr {$row_y - 1.75}]
        via 2 [expr {$x + 0.755}] [expr {$row_y - 2.90}] [expr {$x + 0.955}] [expr {$row_y - 2.60}]
    }
}
set bus_left 86.8
set bus_right 142.5
rect metal2 $bus_left [expr {$row_y + 1.70}] $bus_right [expr {$row_y + 2.60}]
rect metal3 97.5 [expr {$row_y - 3.00}] $bus_right [expr {$row_y - 2.40}]

# joins of the two g1 buses beyond the dummies
foreach x {97.8 142.2} {
    rect metal3 [expr {$x - 0.3}] 9.65 [expr {$x + 0.3}] [expr {$row_y + 2.60}]
    via 2 [expr {$x - 0.2}] [expr {$row_y + 1.90}] [expr {$x + 0.2}] [expr {$row_y + 2.40}]
}

# x bus over the drains of M1
rect metal3 [expr {[finger_x 1] - 0.5}] [expr {$row_y + 0.15}] [expr {[finger_x 34] + 0.1}] [expr {$row_y + 1.45}]
for {set position 0} {$position < 36} {incr position} {
    if {[lindex $roles $position] ne "main"} continue
    set x [finger_x $position]
    rect via2 [expr {$x - 0.355}] [expr {$row_y + 0.30}] [expr {$x - 0.155}] [expr {$row_y + 1.30}]
    # sources down to the src rail
    rect metal2 [expr {$x + 0.155}] 8.9 [expr {$x + 0.355}] [expr {$row_y - 1.40}]
}

# src rail, Metal1 and Metal2
rect metal1 98.4 6.0 141.6 9.0
rect metal2 98.4 6.0 141.6 9.0
rect via1 98.45 6.05 141.55 8.95
rect metal2 121.0 0.0 137.0 6.0
pin src 2 metal2 121.0 0.0 137.0 0.6

# replica: gate to ibias above the bus, drain x3 and source s3 on Metal4
set ibias_y1 [expr {$row_y + 3.0}]
set ibias_y2 [expr {$row_y + 3.4}]
foreach position {9 26} {
    set x [finger_x $position]
    rect metal1 [expr {$x - 0.13}] $top_pad [expr {$x + 0.13}] $ibias_y2
    rect metal1 [expr {$x - 0.13}] [expr {$row_y - 2.30}] [expr {$x + 0.13}] $bottom_pad
    set drain [expr {$x - 0.255}]
    rect via2 [expr {$drain - 0.1}] [expr {$row_y - 1.30}] [expr {$drain + 0.1}] [expr {$row_y - 0.30}]
    rect metal3 [expr {$drain - 0.15}] [expr {$row_y - 1.35}] [expr {$drain + 0.15}] [expr {$row_y - 0.25}]
    via 3 [expr {$drain - 0.1}] [expr {$row_y - 1.30}] [expr {$drain + 0.1}] [expr {$row_y - 0.30}]
    set source [expr {$x + 0.255}]
    rect metal2 [expr {$source - 0.1}] 9.3 [expr {$source + 0.1}] [expr {$row_y - 1.40}]
    rect via2 [expr {$source - 0.1}] 9.35 [expr {$source + 0.1}] 10.15
    via 3 [expr {$source - 0.1}] 9.35 [expr {$source + 0.1}] 10.15
}
rect metal1 [expr {[finger_x 9] - 0.9}] $ibias_y1 143.0 $ibias_y2
set x3_left [expr {[finger_x 9] - 0.255}]
rect metal4 [expr {$x3_left - 0.15}] [expr {$row_y - 1.15}] [expr {[finger_x 26] - 0.105}] [expr {$row_y - 0.45}]
set s3_x [expr {[finger_x 9] + 0.255}]
rect metal4 [expr {$s3_x - 0.15}] 9.3 [expr {[finger_x 26] + 0.405}] 10.2

# R1 under the replica source
set r1_y 3.6
resistor rppd R1 [finger_x 9] $r1_y 12 0.75
lassign [terminal_top $r1_y 0.75] t1 t2
rect metal2 [expr {$s3_x - 0.5}] $t1 [expr {$s3_x + 0.5}] 5.0
rect metal4 [expr {$s3_x - 0.3}] 4.3 [expr {$s3_x + 0.3}] 10.2
stack $s3_x 4.6 2 4
lassign [terminal_bottom $r1_y 0.75] t1 t2
rect metal2 105.0 1.1 107.0 $t2
rect via1 105.2 1.15 106.8 1.45

# M2 cascode and M3C above the row
set cascode_y [expr {$row_y + 7.2}]
fet M2 120.0 $cascode_y 6 16
set m3c_x [expr {[finger_x 9] - 0.51}]
fet M3C $m3c_x $cascode_y 6 1

# vcg over the top gate contacts of M2 and M3C
set vcg_y1 [expr {$cascode_y + 3.14}]
rect metal1 103.5 $vcg_y1 124.2 [expr {$cascode_y + 3.50}]
rect metal1 103.5 $vcg_y1 104.5 25.6
# a gate contact left on its own is under the Metal1 minimum area (M1.d), so
# the lower contacts are joined as well
rect metal1 [expr {$m3c_x - 0.13}] [expr {$cascode_y - 3.50}] 124.2 [expr {$cascode_y - 3.14}]
stack 104.0 25.1 1 6

# M2 sources on x through Metal3, drains up to the drn bar
rect metal3 115.5 [expr {$row_y + 0.15}] 124.5 [expr {$cascode_y - 0.2}]
for {set strip 0} {$strip <= 16} {incr strip} {
    set x [expr {120.0 - 4.08 + 0.51 * $strip}]
    if {$strip % 2} {
        rect via2 [expr {$x - 0.1}] [expr {$cascode_y - 2.8}] [expr {$x + 0.1}] [expr {$cascode_y - 0.3}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$cascode_y + 2.9}] [expr {$x + 0.1}] 24.6
    }
}
rect metal2 115.82 24.55 124.18 25.6
stack 120.0 25.1 2 7

# M3C, drain to ibias, source to x3
rect metal2 [expr {$m3c_x - 0.355}] [expr {$ibias_y1}] [expr {$m3c_x - 0.155}] [expr {$cascode_y - 2.9}]
rect via1 [expr {$m3c_x - 0.355}] [expr {$ibias_y1 + 0.1}] [expr {$m3c_x - 0.155}] [expr {$ibias_y2 - 0.1}]
rect via2 [expr {$x3_left - 0.1}] [expr {$cascode_y - 2.5}] [expr {$x3_left + 0.1}] [expr {$cascode_y - 1.5}]
via 3 [expr {$x3_left - 0.1}] [expr {$cascode_y - 2.5}] [expr {$x3_left + 0.1}] [expr {$cascode_y - 1.5}]
rect metal4 [expr {$x3_left - 0.15}] [expr {$row_y - 1.35}] [expr {$x3_left + 0.15}] [expr {$cascode_y - 1.45}]

tie_ring 96.0 1.0 144.0 26.8
stack 98.0 26.5 1 5 0.3
rect metal5 97.5 26.3 98.5 32.0
pin vss 7 metal1 99.5 0.0 101.5 1.1

# Rb between ibias and g1, right of the island
set rb_y 13.5
resistor rhigh R2 146.0 $rb_y 0.5 6.7
via 1 142.5 [expr {$ibias_y1 + 0.1}] 142.7 [expr {$ibias_y2 - 0.1}]
rect metal2 142.45 $ibias_y1 148.5 $ibias_y2
lassign [terminal_top $rb_y 6.7] t1 t2
rect metal2 145.8 $ibias_y1 146.2 $t2
stack 148.0 16.8 2 6
rect metal6 145.5 15.95 148.85 17.65
rect metal6 145.5 15.95 147.2 34.0
rect metal3 147.7 0.0 148.3 16.5
pin ibias 8 metal3 147.7 0.0 148.3 0.6
lassign [terminal_bottom $rb_y 6.7] t1 t2
rect metal2 141.95 9.7 146.2 10.1
rect metal2 145.8 9.7 146.2 $t2
via 2 142.0 9.75 142.4 10.05

# g1 to Cex and Cdc, src to the bottom plate of Cex
stack 87.2 15.75 2 6
rect metal6 80.0 14.9 88.05 16.6
rect metal4 55.0 15.4 87.55 16.1
via 4 55.7 15.45 56.3 16.05
rect metal2 65.0 6.0 98.4 8.8
stack 70.0 7.4 2 5 1.0

# gain switch M4 with Rs and the rhigh, in its own ring
fet M4 160.0 8.0 5 20
rect metal1 154.9 4.5 165.1 5.36
rect metal1 154.9 10.64 165.1 11.0
via 1 159.9 4.6 160.1 4.8
rect metal2 159.7 0.0 160.3 4.85
pin lg 5 metal2 159.7 0.0 160.3 0.6
rect metal3 152.6 6.15 165.2 7.35
for {set strip 0} {$strip <= 20} {incr strip} {
    set x [expr {160.0 - 5.1 + 0.51 * $strip}]
    if {$strip % 2} {
        rect via2 [expr {$x - 0.1}] 6.2 [expr {$x + 0.1}] 7.3
    } else {
        rect metal2 [expr {$x - 0.1}] 10.4 [expr {$x + 0.1}] 11.2
    }
}
stack 152.9 6.75 1 3 0.3
rect metal2 154.8 11.1 169.7 11.8
tie_ring 152.6 3.0 171.8 14.2
rect metal1 143.45 1.05 153.15 1.55
rect metal1 152.65 1.05 153.15 3.55

set rhigh_y 8.8
resistor rhigh R6 169.5 $rhigh_y 0.5 6.7
lassign [terminal_top $rhigh_y 6.7] t1 t2
rect metal2 169.3 11.1 169.7 $t2
lassign [terminal_bottom $rhigh_y 6.7] t1 t2
rect metal2 169.3 3.1 169.7 $t2
rect via1 169.4 3.2 169.6 3.4

set rs_y 16.5
resistor rppd R5 160.0 $rs_y 5 0.95
lassign [terminal_bottom $rs_y 0.95] t1 t2
rect metal2 159.5 11.1 160.5 $t2
lassign [terminal_top $rs_y 0.95] t1 t2
rect metal2 159.5 $t1 160.5 18.4
stack 160.0 18.0 2 5
rect metal5 159.65 17.6 182.0 18.4

# drn up to TopMetal2 and over to the switch capacitors
rect metal7 118.95 24.0 188.05 26.1
via 6 185.0 24.05 187.0 26.05

# MIM field, 30 um pitch, a unit's bottom plate 1.5 um in from its slot
set units {
    0 0 C1_1 rf g1      1 0 C1_2 rf g1      0 1 C1_3 rf g1      1 1 C1_4 rf g1
    2 0 C2 g1 src
    2 1 C4_1 vcg vss    3 1 C4_2 vcg vss    0 2 C4_3 vcg vss    1 2 C4_4 vcg vss    2 2 C4_5 vcg vss
    4 1 C3_1 ibias vss  5 1 C3_2 ibias vss
    6 0 C8_1 drn ls1    7 0 C8_2 drn ls1    8 0 C8_3 drn ls1    9 0 C8_4 drn ls1
    6 1 C8_5 drn ls1    7 1 C8_6 drn ls1    8 1 C8_7 drn ls1    9 1 C8_8 drn ls1
    4 2 C5_1 vdd drn    5 2 C5_2 vdd drn    6 2 C6 drn outc
}
set index 0
foreach slot {{8 2} {9 2} {0 3} {1 3} {2 3} {3 3} {4 3} {5 3} {6 3} {7 3} {8 3} {9 3}
              {0 4} {1 4} {2 4} {3 4} {4 4} {5 4} {6 4} {7 4}} {
    lappend units {*}$slot C7_[incr index] vdd vss
}
set index 0
for {set row 5} {$row <= 6} {incr row} {
    for {set column 0} {$column <= 9} {incr column} {
        lappend units $column $row C14_[incr index] vdd vdamp
    }
}

array set size {C2 21.9 C5_1 21.24 C5_2 21.24}
foreach {column row name top bottom} $units {
    set side [expr {[info exists size($name)] ? $size($name) : 25.8}]
    set x [expr {30 * $column + 1.5}]
    set y [expr {30 * $row + 1.5}]
    place cap_cmim $name $x $y w $side l $side
    set plate($column,$row) [list $top $bottom $x $y [expr {$x + $side + 1.2}] [expr {$y + $side + 1.2}]]
}

# bridges between neighbouring units on the same net, top and bottom
# plate bridges side by side so that they add no plate overlap
foreach key [array names plate] {
    lassign [split $key ,] column row
    lassign $plate($key) top bottom x1 y1 x2 y2
    set right [expr {$column + 1}],$row
    if {[info exists plate($right)]} {
        lassign $plate($right) other_top other_bottom nx1 ny1
        set mid [expr {$y1 + 13.5}]
        if {$top eq $other_top} {
            rect metal6 [expr {$x2 - 1.0}] [expr {$mid + 1}] [expr {$nx1 + 1.0}] [expr {$mid + 9}]
        }
        if {$bottom eq $other_bottom} {
            rect metal5 [expr {$x2 - 0.5}] [expr {$mid - 9}] [expr {$nx1 + 0.5}] [expr {$mid - 1}]
        }
    }
    set up $column,[expr {$row + 1}]
    if {[info exists plate($up)]} {
        lassign $plate($up) other_top other_bottom nx1 ny1
        set mid [expr {$x1 + 13.5}]
        if {$top eq $other_top} {
            rect metal6 [expr {$mid + 1}] [expr {$y2 - 1.0}] [expr {$mid + 9}] [expr {$ny1 + 1.0}]
        }
        if {$bottom eq $other_bottom} {
            rect metal5 [expr {$mid - 9}] [expr {$y2 - 0.5}] [expr {$mid - 1}] [expr {$ny1 + 0.5}]
        }
    }
}

# vcg up to its capacitors
rect metal6 103.15 24.25 104.85 33.0

# C5 bottom plates to drn beside the output coupling capacitor
rect metal5 173.3 70.0 180.6 80.0
via 5 179.8 74.69 180.42 75.31
rect metal6 179.4 74.0 182.5 76.0

# vcg filter resistor and the drn to vdd rppd
set filter_y 75.0
resistor rhigh R3 95.0 $filter_y 0.5 16.9
lassign [terminal_top $filter_y 16.9] t1 t2
rect metal2 94.7 $t1 95.3 85.9
stack 95.0 85.5 2 6
rect metal6 94.15 78.15 95.85 86.35
rect metal6 94.15 78.15 123.0 79.85
lassign [terminal_bottom $filter_y 16.9] t1 t2
rect metal2 94.7 64.1 95.3 $t2
stack 95.0 64.5 2 6
rect metal6 87.0 63.65 95.85 65.35

resistor rppd R4 110.0 $filter_y 1 3.6
lassign [terminal_top $filter_y 3.6] t1 t2
rect metal2 109.5 $t1 110.5 79.4
stack 110.0 79.0 2 6
lassign [terminal_bottom $filter_y 3.6] t1 t2
rect metal2 109.5 70.6 110.5 $t2
stack 110.0 71.0 2 5
rect metal5 109.65 70.6 122.0 71.4

# output rppd
resistor rppd R7 225.0 $filter_y 4 0.5
lassign [terminal_top $filter_y 0.5] t1 t2
rect metal2 224.5 $t1 225.5 77.4
stack 225.0 77.0 2 5
rect metal5 207.0 76.6 225.35 77.4
lassign [terminal_bottom $filter_y 0.5] t1 t2
rect metal2 224.5 72.6 225.5 $t2
stack 225.0 73.0 2 4
rect metal4 224.65 72.6 $core_width 73.4
pin out 4 metal4 299.0 72.6 $core_width 73.4

# damping rppd of the supply decoupling
set damping_y 135.0
resistor rppd R8 270.0 $damping_y 23 0.5
lassign [terminal_top $damping_y 0.5] t1 t2
rect metal2 259.5 $t1 260.5 137.4
stack 260.0 137.0 2 5
rect metal5 259.0 136.6 261.0 152.0
lassign [terminal_bottom $damping_y 0.5] t1 t2
rect metal2 259.5 132.6 260.5 $t2
stack 260.0 133.0 2 5
rect metal5 259.0 118.0 261.0 133.4

# ports on the core edge
pin rf 1 metal6 0.0 10.0 3.0 20.0
pin drn 3 metal6 297.0 10.0 $core_width 20.0
pin vdd 6 metal6 10.0 207.0 20.0 $core_height

box values 0 0 $core_width $core_height
gds write lna_core.gds
quit -noprompt

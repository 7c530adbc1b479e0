# run from build/layout by make layout
# coordinates in um, origin at the lower left corner of the core

set core_width 300
set core_height 210

# passive sizes that follow the extraction, in the schematic too
set tank_side 20.56
set cex_side 21.9
set rs_width 5
set rs_length 1.58
set rb_length 3.7
set hold_length 8.45
set mid_length 18.4
set top_gate_length 7.35
set filter_length 8.5

source [file join [file dirname [info script]] drawing.tcl]

proc fet {name cx cy w nf {kind sg13_lv_nmos}} {
    set halfwidth [expr {$nf == 1 ? 0.405 : 0.15 + 0.255 * $nf}]
    # the nwell sets a pmos outline
    if {$kind eq "sg13_lv_pmos"} { set halfwidth [expr {$halfwidth + 0.31}] }
    place $kind $name [expr {$cx - $halfwidth}] [expr {$cy - $w / 2.0 - 0.37}] \
        w $w l 0.13 nf $nf m 1 guard 0 viagate 0
}

load lna_core -force
box 0 0 0 0

# device island

set row_x 99.0
set pitch 1.2
set row_y 13.6
set replica_positions {5 14 23 32}
set row_count 38

proc finger_x {position} {
    return [expr {$::row_x + $::pitch * $position}]
}

set main_count 0
set replica_count 0
for {set position 0} {$position < $row_count} {incr position} {
    if {$position == 0 || $position == $row_count - 1} {
        set role dummy
        set name MD_$position
    } elseif {$position in $replica_positions} {
        set role replica
        set name M3_[incr replica_count]
    } else {
        set role main
        set name M1_[incr main_count]
    }
    lappend roles $role
    fet $name [finger_x $position] $row_y 3 1
}
set last [expr {$row_count - 1}]
set ring_right [expr {[finger_x $last] + 3.0}]

set top_pad [expr {$row_y + 1.64}]
set bottom_pad [expr {$row_y - 1.64}]

# dummies, gate, drain and source to the ring
foreach position [list 0 $last] {
    set x [finger_x $position]
    rect metal1 [expr {$x - 0.405}] [expr {$row_y + 1.43}] [expr {$x + 0.405}] [expr {$row_y + 1.80}]
    rect metal1 [expr {$x - 0.405}] [expr {$row_y - 1.80}] [expr {$x + 0.405}] [expr {$row_y - 1.43}]
}
rect metal1 96.4 [expr {$row_y - 0.5}] [expr {[finger_x 0] - 0.105}] [expr {$row_y + 0.5}]
rect metal1 [expr {[finger_x $last] + 0.105}] [expr {$row_y - 0.5}] [expr {$ring_right - 0.4}] [expr {$row_y + 0.5}]

# g1 buses at both ends of the fingers, broken at the replica
set segments {}
set first 1
foreach position [concat $replica_positions $last] {
    lappend segments [list $first [expr {$position - 1}]]
    set first [expr {$position + 1}]
}
foreach segment $segments {
    lassign $segment first last_main
    set x1 [expr {[finger_x $first] - 0.13}]
    set x2 [expr {[finger_x $last_main] + 0.13}]
    rect metal1 $x1 $top_pad $x2 [expr {$row_y + 2.30}]
    rect metal1 $x1 [expr {$row_y - 2.30}] $x2 $bottom_pad
    for {set position $first} {$position < $last_main} {incr position} {
        set x [finger_x $position]
        via 1 [expr {$x + 0.5}] [expr {$row_y + 1.80}] [expr {$x + 0.7}] [expr {$row_y + 2.00}]
        via 1 [expr {$x + 0.755}] [expr {$row_y - 2.00}] [expr {$x + 0.955}] [expr {$row_y - 1.80}]
        rect metal2 [expr {$x + 0.705}] [expr {$row_y - 3.05}] [expr {$x + 1.005}] [expr {$row_y - 1.75}]
        via 2 [expr {$x + 0.755}] [expr {$row_y - 2.90}] [expr {$x + 0.955}] [expr {$row_y - 2.60}]
    }
}
set join_right [expr {[finger_x $last] + 1.2}]
set bus_right [expr {$join_right + 0.3}]
rect metal2 86.8 [expr {$row_y + 1.70}] $bus_right [expr {$row_y + 2.60}]
rect metal3 97.5 [expr {$row_y - 3.00}] $bus_right [expr {$row_y - 2.40}]

# joins of the two g1 buses beyond the dummies
foreach x [list 97.8 $join_right] {
    rect metal3 [expr {$x - 0.3}] 9.65 [expr {$x + 0.3}] [expr {$row_y + 2.60}]
    via 2 [expr {$x - 0.2}] [expr {$row_y + 1.90}] [expr {$x + 0.2}] [expr {$row_y + 2.40}]
}

# x bus over the drains of M1
rect metal3 [expr {[finger_x 1] - 0.5}] [expr {$row_y + 0.15}] [expr {[finger_x [expr {$last - 1}]] + 0.1}] [expr {$row_y + 1.45}]
for {set position 0} {$position < $row_count} {incr position} {
    if {[lindex $roles $position] ne "main"} continue
    set x [finger_x $position]
    rect via2 [expr {$x - 0.355}] [expr {$row_y + 0.30}] [expr {$x - 0.155}] [expr {$row_y + 1.30}]
    # sources down to the src rail
    rect metal2 [expr {$x + 0.155}] 8.9 [expr {$x + 0.355}] [expr {$row_y - 1.40}]
}

# src rail, Metal1 and Metal2
set rail_right [expr {[finger_x $last] - 0.2}]
rect metal1 98.4 6.0 $rail_right 9.0
rect metal2 98.4 6.0 $rail_right 9.0
rect via1 98.45 6.05 [expr {$rail_right - 0.05}] 8.95
rect metal2 130.0 0.0 141.0 6.0
pin src 2 metal2 130.0 0.0 141.0 0.6

# replica: gate to ibias above the bus, drain x3 and source s3 on Metal4
set ibias_y1 [expr {$row_y + 3.0}]
set ibias_y2 [expr {$row_y + 3.4}]
foreach position $replica_positions {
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
set replica_first [finger_x [lindex $replica_positions 0]]
set replica_last [finger_x [lindex $replica_positions end]]
rect metal1 103.8 $ibias_y1 [expr {$ring_right - 1.1}] $ibias_y2
set x3_left [expr {$replica_first - 0.255}]
rect metal4 [expr {$x3_left - 0.15}] [expr {$row_y - 1.15}] [expr {$replica_last - 0.105}] [expr {$row_y - 0.45}]
set s3_x [expr {$replica_first + 0.255}]
rect metal4 [expr {$s3_x - 0.15}] 9.3 [expr {$replica_last + 0.405}] 10.2

# R1 under the row, tapped at its middle
set r1_x 116.0
set r1_y 3.6
resistor rppd R1 $r1_x $r1_y 24 0.75
lassign [terminal_top $r1_y 0.75] t1 t2
rect metal2 [expr {$r1_x - 0.5}] $t1 [expr {$r1_x + 0.5}] 5.0
rect metal4 [expr {$r1_x - 0.3}] 4.3 [expr {$r1_x + 0.3}] 10.2
stack $r1_x 4.6 2 4
lassign [terminal_bottom $r1_y 0.75] t1 t2
foreach x {105.5 126.5} {
    rect metal2 [expr {$x - 1.0}] 1.1 [expr {$x + 1.0}] $t2
    rect via1 [expr {$x - 0.8}] 1.15 [expr {$x + 0.8}] 1.45
}

# M2 cascode and M3C above the row
set cascode_y [expr {$row_y + 7.2}]
set m2_x 121.2
set m2_half 8.16
fet M2 $m2_x $cascode_y 6 32
set m3c_x [expr {$x3_left + 0.51}]
fet M3C $m3c_x $cascode_y 6 4

# vcg over the top gate contacts of M2 and M3C
set vcg_y1 [expr {$cascode_y + 3.14}]
set gate_right [expr {$m2_x + $m2_half + 0.1}]
rect metal1 103.5 $vcg_y1 $gate_right [expr {$cascode_y + 3.50}]
rect metal1 103.5 $vcg_y1 104.5 25.6
# a gate contact left on its own is under the Metal1 minimum area (M1.d), so
# the lower contacts are joined as well
rect metal1 [expr {$m3c_x - 1.15}] [expr {$cascode_y - 3.50}] $gate_right [expr {$cascode_y - 3.14}]
stack 104.0 25.1 1 6

# M2 sources on x through Metal3, drains up to the drn bar
rect metal3 [expr {$m2_x - $m2_half - 0.4}] [expr {$row_y + 0.15}] [expr {$m2_x + $m2_half + 0.4}] [expr {$cascode_y - 0.2}]
for {set strip 0} {$strip <= 32} {incr strip} {
    set x [expr {$m2_x - $m2_half + 0.51 * $strip}]
    if {$strip % 2} {
        rect via2 [expr {$x - 0.1}] [expr {$cascode_y - 2.8}] [expr {$x + 0.1}] [expr {$cascode_y - 0.3}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$cascode_y + 2.9}] [expr {$x + 0.1}] 24.6
    }
}
rect metal2 [expr {$m2_x - $m2_half - 0.1}] 24.55 [expr {$m2_x + $m2_half + 0.1}] 25.6
foreach offset {-6 0 6} {
    stack [expr {$m2_x + $offset}] 25.1 2 7
}

# M3C, drains to ibias, sources to x3
for {set strip 0} {$strip <= 4} {incr strip} {
    set x [expr {$m3c_x - 1.02 + 0.51 * $strip}]
    if {$strip % 2} {
        rect via2 [expr {$x - 0.1}] [expr {$cascode_y - 2.5}] [expr {$x + 0.1}] [expr {$cascode_y - 1.5}]
        via 3 [expr {$x - 0.1}] [expr {$cascode_y - 2.5}] [expr {$x + 0.1}] [expr {$cascode_y - 1.5}]
    } else {
        rect metal2 [expr {$x - 0.1}] $ibias_y1 [expr {$x + 0.1}] [expr {$cascode_y - 2.9}]
        rect via1 [expr {$x - 0.1}] [expr {$ibias_y1 + 0.1}] [expr {$x + 0.1}] [expr {$ibias_y2 - 0.1}]
    }
}
rect metal4 [expr {$x3_left - 0.15}] [expr {$cascode_y - 2.55}] [expr {$x3_left + 1.17}] [expr {$cascode_y - 1.45}]
rect metal4 [expr {$x3_left - 0.15}] [expr {$row_y - 1.35}] [expr {$x3_left + 0.15}] [expr {$cascode_y - 1.45}]

tie_ring 96.0 1.0 $ring_right 26.8
stack 98.0 26.5 1 5 0.3
rect metal5 97.5 26.3 98.5 32.0
pin vss 8 metal1 99.5 0.0 101.5 1.1

# g1 from Cex to both ends of the row, the far end along TopMetal1 below it
set cex_right [expr {61.5 + $cex_side}]
stack 87.2 15.75 2 6
rect metal6 $cex_right 14.9 88.05 16.6
stack $join_right 3.45 3 6
rect metal6 $cex_right 2.6 [expr {$join_right + 0.85}] 4.3
rect metal3 [expr {$join_right - 0.3}] 3.1 [expr {$join_right + 0.3}] 9.65

# src to the bottom plate of Cex
rect metal2 65.0 6.0 98.4 8.8
stack 70.0 7.4 2 5 1.0

# Rb between ibias and g1, right of the island
set rb_x [expr {$ring_right + 2.6}]
set rb_y [expr {$ibias_y1 + 0.3 - $rb_length / 2.0}]
resistor rhigh R2 $rb_x $rb_y 0.5 $rb_length
via 1 [expr {$ring_right - 1.4}] [expr {$ibias_y1 + 0.1}] [expr {$ring_right - 1.2}] [expr {$ibias_y2 - 0.1}]
rect metal2 [expr {$ring_right - 1.45}] $ibias_y1 [expr {$rb_x + 0.25}] $ibias_y2
lassign [terminal_bottom $rb_y $rb_length] t1 t2
rect metal2 [expr {$join_right - 0.25}] $t1 [expr {$rb_x + 0.18}] $t2
via 2 [expr {$join_right - 0.1}] [expr {$t1 + 0.08}] [expr {$join_right + 0.1}] [expr {$t2 - 0.08}]

# ibias pin, and up to its capacitors
set ibias_x [expr {$ring_right + 1.0}]
rect metal3 [expr {$ibias_x - 0.3}] 0.0 [expr {$ibias_x + 0.3}] 21.35
pin ibias 9 metal3 [expr {$ibias_x - 0.3}] 0.0 [expr {$ibias_x + 0.3}] 0.6
via 2 [expr {$ibias_x - 0.1}] [expr {$ibias_y1 + 0.1}] [expr {$ibias_x + 0.1}] [expr {$ibias_y2 - 0.1}]
stack $ibias_x 21.0 3 6
rect metal6 [expr {$ibias_x - 0.85}] 20.15 [expr {$ibias_x + 0.85}] 34.0

# gain switch stack in one ring, M11 above M4 with mid between the rows
set switch_x 157.1
set bottom_row 4.8
set top_row 11.1
set switch_left [expr {$switch_x - 5.1}]
set switch_right [expr {$switch_x + 5.1}]
fet M4 $switch_x $bottom_row 5 20
fet M11 $switch_x $top_row 5 20
tie_ring [expr {$switch_x - 6.6}] 1.0 [expr {$switch_x + 6.6}] [expr {$top_row + 4.5}]
rect metal1 [expr {$ring_right - 0.55}] 1.05 [expr {$switch_x - 6.3}] 1.55

# gates joined along the outer ends of the rows, lgf and tg out on the right
rect metal1 [expr {$switch_left - 0.1}] [expr {$bottom_row - 3.0}] [expr {$switch_right + 0.1}] [expr {$bottom_row - 2.64}]
rect metal1 [expr {$switch_left - 0.1}] [expr {$top_row + 2.64}] [expr {$switch_right + 0.1}] [expr {$top_row + 3.0}]

# the inner gate contacts are only grown to the Metal1 minimum area (M1.d),
# because a bar between the rows would add to tg's load
for {set finger 0} {$finger < 20} {incr finger} {
    set x [expr {$switch_left + 0.255 + 0.51 * $finger}]
    rect metal1 [expr {$x - 0.13}] [expr {$bottom_row + 2.64}] [expr {$x + 0.13}] [expr {$bottom_row + 3.0}]
    rect metal1 [expr {$x - 0.13}] [expr {$top_row - 3.0}] [expr {$x + 0.13}] [expr {$top_row - 2.64}]
}
set lgf_y [expr {$bottom_row - 2.82}]
set tg_y [expr {$top_row + 2.82}]
foreach y [list $lgf_y $tg_y] {
    rect metal1 $switch_right [expr {$y - 0.18}] [expr {$switch_right + 0.65}] [expr {$y + 0.18}]
    via 1 [expr {$switch_right + 0.4}] [expr {$y - 0.1}] [expr {$switch_right + 0.6}] [expr {$y + 0.1}]
}

# strips, M4 vss down and mid up, M11 mid down and ls2 up
set mid_y1 [expr {$bottom_row + 2.7}]
set mid_y2 [expr {$top_row - 2.7}]
set ls2_y1 [expr {$top_row + 3.2}]
set ls2_y2 [expr {$top_row + 3.6}]
for {set strip 0} {$strip <= 20} {incr strip} {
    set x [expr {$switch_left + 0.51 * $strip}]
    if {$strip % 2} {
        rect metal2 [expr {$x - 0.1}] [expr {$bottom_row + 2.4}] [expr {$x + 0.1}] $mid_y1
        rect metal2 [expr {$x - 0.1}] [expr {$top_row + 2.4}] [expr {$x + 0.1}] $ls2_y1
    } else {
        rect metal2 [expr {$x - 0.1}] 1.05 [expr {$x + 0.1}] [expr {$bottom_row - 2.4}]
        rect metal2 [expr {$x - 0.1}] $mid_y2 [expr {$x + 0.1}] [expr {$top_row - 2.4}]
    }
}
rect metal2 [expr {$switch_left - 0.1}] 1.05 [expr {$switch_right + 0.1}] 1.55
rect via1 $switch_left 1.15 $switch_right 1.45
rect metal2 [expr {$switch_left - 0.1}] $mid_y1 [expr {$switch_right + 0.1}] $mid_y2

# R6 and the hold divider right of the stack, their lower ends on the ls2 bar
set bank_y [expr {($ls2_y1 + $ls2_y2) / 2.0 + 0.24 + $hold_length / 2.0}]
lassign {165.3 167.9 170.5 173.1} r6_x r10a_x r10b_x r13_x
foreach name {R6 R10a R10b} x [list $r6_x $r10a_x $r10b_x] {
    resistor rhigh $name $x $bank_y 0.5 $hold_length
}
set r13_y [expr {$bank_y + ($hold_length - $mid_length) / 2.0}]
resistor rhigh R13 $r13_x $r13_y 0.5 $mid_length
rect metal2 [expr {$switch_left - 0.1}] $ls2_y1 [expr {$r10a_x + 0.18}] $ls2_y2
lassign [terminal_top $bank_y $hold_length] t1 t2
rect metal2 [expr {$r10a_x - 0.18}] $t1 [expr {$r13_x + 0.18}] $t2
stack $r6_x [expr {($t1 + $t2) / 2.0}] 2 3

# R10b to vss on the stack ring, kept below the tg line
lassign [terminal_bottom $bank_y $hold_length] t1 t2
rect metal2 [expr {$r10b_x - 0.2}] 11.8 [expr {$r10b_x + 0.2}] $t2
rect metal2 [expr {$switch_x + 6.05}] 11.8 [expr {$r10b_x + 0.2}] 12.2
via 1 [expr {$switch_x + 6.3}] 11.9 [expr {$switch_x + 6.5}] 12.1

# mid over to the lower end of R13
lassign [terminal_bottom $r13_y $mid_length] t1 t2
rect metal2 $switch_right [expr {$mid_y1 + 0.2}] [expr {$r13_x + 0.2}] [expr {$mid_y2 - 0.2}]
rect metal2 [expr {$r13_x - 0.2}] $t1 [expr {$r13_x + 0.2}] [expr {$mid_y2 - 0.2}]

# Rs on ls2 to the ls1 plates, kept clear of the ring's diffusion (Act.b)
# as its length changes
set rs_y [expr {$top_row + 6.3 + $rs_length / 2.0}]
resistor rppd R5 $switch_x $rs_y $rs_width $rs_length
lassign [terminal_bottom $rs_y $rs_length] t1 t2
rect metal2 [expr {$switch_x - 0.5}] $ls2_y1 [expr {$switch_x + 0.5}] $t2
lassign [terminal_top $rs_y $rs_length] t1 t2
rect metal2 [expr {$switch_x - 0.5}] $t1 [expr {$switch_x + 0.5}] 20.0
stack $switch_x 19.6 2 5
rect metal5 [expr {$switch_x - 0.35}] 19.2 182.0 20.0

# gate filter, R9 from the lg pin, lgf up on Metal4 to the lines at y 30
set filter_x 170.0
set filter_y 4.0
resistor rhigh R9 $filter_x $filter_y 0.5 1.2
lassign [terminal_bottom $filter_y 1.2] t1 t2
rect metal2 [expr {$filter_x - 0.2}] 0.0 [expr {$filter_x + 0.2}] $t2
pin lg 5 metal2 [expr {$filter_x - 0.2}] 0.0 [expr {$filter_x + 0.2}] 0.6
lassign [terminal_top $filter_y 1.2] t1 t2
set lgf_riser 175.6
rect metal2 [expr {$switch_right + 0.35}] [expr {$lgf_y - 0.15}] 168.15 [expr {$lgf_y + 0.15}]
rect metal2 167.85 [expr {$lgf_y - 0.15}] 168.15 $t2
rect metal2 167.85 $t1 [expr {$filter_x + 0.18}] $t2
stack $filter_x [expr {($t1 + $t2) / 2.0}] 2 4
rect metal4 $filter_x [expr {($t1 + $t2) / 2.0 - 0.3}] [expr {$lgf_riser + 0.3}] [expr {($t1 + $t2) / 2.0 + 0.3}]
rect metal4 [expr {$lgf_riser - 0.3}] [expr {($t1 + $t2) / 2.0 - 0.3}] [expr {$lgf_riser + 0.3}] 30.3
rect metal3 178.5 29.7 210.9 30.3
rect metal3 210.3 29.7 210.9 72.3
stack 210.6 72.0 3 6
rect metal6 210.6 71.15 213.0 72.85

# R12 runs up the column gap beside the C8
# plates from tg, and its lgf end comes back down to the lines at y 30
set tg_x 180.0
set r12_y [expr {$tg_y + 0.24 + $top_gate_length / 2.0}]
resistor rhigh R12 $tg_x $r12_y 0.5 $top_gate_length
via 2 [expr {$switch_right + 0.4}] [expr {$tg_y - 0.1}] [expr {$switch_right + 0.6}] [expr {$tg_y + 0.1}]
rect metal2 [expr {$switch_right + 0.35}] [expr {$tg_y - 0.35}] [expr {$switch_right + 0.65}] [expr {$tg_y + 0.15}]
rect metal3 [expr {$switch_right + 0.35}] [expr {$tg_y - 0.15}] [expr {$tg_x + 0.15}] [expr {$tg_y + 0.15}]
via 2 [expr {$tg_x - 0.1}] [expr {$tg_y - 0.1}] [expr {$tg_x + 0.1}] [expr {$tg_y + 0.1}]
rect metal2 [expr {$tg_x - 0.2}] [expr {$tg_y - 0.25}] [expr {$tg_x + 0.2}] [expr {$tg_y + 0.19}]
lassign [terminal_top $r12_y $top_gate_length] t1 t2
set lgf_end [expr {($t1 + $t2) / 2.0}]
stack $tg_x $lgf_end 2 3
rect metal3 178.6 [expr {$lgf_end - 0.35}] [expr {$tg_x + 0.35}] [expr {$lgf_end + 0.35}]
rect metal3 178.6 29.7 179.0 [expr {$lgf_end + 0.35}]

# input attenuator under the C1 plates
set attenuator_y 22.5
set lgf_x 48.0
set enb_x 51.8
set r11_x 56.6
fet M9 $lgf_x $attenuator_y 5 4
fet M10 $enb_x $attenuator_y 5 4
resistor rppd R11 $r11_x $attenuator_y 2 0.65
tie_ring 45.2 17.4 54.6 28.0

# gates joined on Metal1 at both ends, taken up from the top bar
foreach x [list $lgf_x $enb_x] {
    foreach {y1 y2} [list [expr {$attenuator_y + 2.64}] [expr {$attenuator_y + 3.0}] \
                         [expr {$attenuator_y - 3.0}] [expr {$attenuator_y - 2.64}]] {
        rect metal1 [expr {$x - 0.895}] $y1 [expr {$x + 0.895}] $y2
    }
    rect metal1 [expr {$x - 0.2}] [expr {$attenuator_y + 2.64}] [expr {$x + 0.2}] 26.35
}
stack $lgf_x 26.15 1 4 0.3
stack $enb_x 26.15 1 3 0.3

# drains to att on Metal3, sources down to the ring
rect metal3 [expr {$lgf_x - 0.66}] 21.55 [expr {$r11_x + 0.25}] 22.35
foreach x [list $lgf_x $enb_x] {
    for {set strip 0} {$strip <= 4} {incr strip} {
        set strip_x [expr {$x - 1.02 + 0.51 * $strip}]
        if {$strip % 2} {
            rect via2 [expr {$strip_x - 0.1}] 21.65 [expr {$strip_x + 0.1}] 22.25
        } else {
            rect metal2 [expr {$strip_x - 0.1}] 17.45 [expr {$strip_x + 0.1}] 20.1
        }
    }
}
rect metal2 [expr {$lgf_x - 1.12}] 17.45 [expr {$enb_x + 1.12}] 17.95
via 1 [expr {$lgf_x - 1.0}] 17.6 [expr {$enb_x + 1.0}] 17.8

# R11, att below and rf above into the C1 plate
lassign [terminal_bottom $attenuator_y 0.65] t1 t2
via 2 [expr {$r11_x - 0.1}] [expr {$t1 + 0.085}] [expr {$r11_x + 0.1}] [expr {$t2 - 0.085}]
lassign [terminal_top $attenuator_y 0.65] t1 t2
rect metal2 [expr {$r11_x - 0.5}] $t1 [expr {$r11_x + 0.5}] 24.25
stack $r11_x 23.9 2 5

# ring to vss at the C4 plate above, across the column gap
stack 54.3 27.7 1 2 0.3
rect metal2 54.1 27.5 54.5 32.7
rect metal2 54.1 32.3 62.85 32.7
stack 62.5 32.5 2 5

# lgf from the R9 line over Metal4
via 3 178.7 29.9 178.9 30.1
rect metal4 [expr {$lgf_x - 0.3}] 29.7 179.1 30.3
rect metal4 [expr {$lgf_x - 0.3}] 26.0 [expr {$lgf_x + 0.3}] 30.3

# enb from the inverter over Metal4, down the column gap on Metal3
stack 102.4 66.2 2 4 0.3
rect metal4 59.85 66.05 102.6 66.35
via 3 59.9 66.1 60.1 66.3
rect metal3 59.85 25.95 60.15 66.35
rect metal3 [expr {$enb_x - 0.2}] 25.95 60.15 26.35

# drn up to TopMetal2 and over to the switch capacitors
rect metal7 [expr {$m2_x - $m2_half}] 24.0 188.05 26.1
via 6 185.0 24.05 187.0 26.05

# MIM field, 30 um pitch, a unit's bottom plate 1.5 um in from its slot
set units {
    0 0 C1_1 g1 rf      1 0 C1_2 g1 rf      0 1 C1_3 g1 rf      1 1 C1_4 g1 rf
    2 0 C2 g1 src
    2 1 C4_1 vcg vss    3 1 C4_2 vcg vss    0 2 C4_3 vcg vss    1 2 C4_4 vcg vss    2 2 C4_5 vcg vss
    4 1 C3_1 ibias vss  5 1 C3_2 ibias vss
    6 0 C8_1 drn ls1    7 0 C8_2 drn ls1    8 0 C8_3 drn ls1    9 0 C8_4 drn ls1
    6 1 C8_5 drn ls1    7 1 C8_6 drn ls1    8 1 C8_7 drn ls1    9 1 C8_8 drn ls1
    4 2 C5_1 vdd drn    5 2 C5_2 vdd drn    6 2 C6 drn outc     7 2 C9 lgf vss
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

array set size [list C2 $cex_side C5_1 $tank_side C5_2 $tank_side C9 18.3]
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
set tank_right [expr {151.5 + $tank_side + 1.2}]
rect metal5 [expr {$tank_right - 0.6}] 70.0 180.6 80.0
via 5 179.8 74.69 180.42 75.31
rect metal6 179.4 74.0 182.5 76.0

# vcg filter resistor, fed from the power-down switch
set filter_y 75.0
resistor rhigh R3 95.0 $filter_y 0.5 $filter_length
lassign [terminal_bottom $filter_y $filter_length] t1 t2
rect metal2 94.7 64.1 95.3 $t2
stack 95.0 64.5 2 6
rect metal6 87.0 63.65 95.85 65.35
lassign [terminal_top $filter_y $filter_length] t1 t2
rect metal2 94.7 $t1 95.3 84.4

# power-down switches and the enable inverter
set switch_column 101.0
set inverter_column 104.0
fet M8 $switch_column 64.0 2 1
fet M6 $inverter_column 64.0 0.5 1
fet M7 $switch_column 70.0 2 4 sg13_lv_pmos
fet M5 $inverter_column 70.0 1 1 sg13_lv_pmos
rect nwell 99.4 68.0 105.4 73.3
tap nsd 100.4 72.2 105.0 72.8
tap psd 100.4 60.2 105.0 60.8

# the outer gate contacts grown to the Metal1 minimum area
foreach {x y1 y2} [list $switch_column 62.46 62.86 $inverter_column 63.21 63.61 \
                       $inverter_column 70.64 71.04] {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}
foreach {y1 y2} {68.5 68.86 71.14 71.5} {
    rect metal1 [expr {$switch_column - 0.895}] $y1 [expr {$switch_column + 0.895}] $y2
}

# enb and en on the gates between the two rows
rect metal1 [expr {$switch_column - 0.13}] 65.14 [expr {$switch_column + 0.13}] 68.86
rect metal1 [expr {$inverter_column - 0.13}] 64.39 [expr {$inverter_column + 0.13}] 69.36
via 1 [expr {$switch_column - 0.1}] 66.1 [expr {$switch_column + 0.1}] 66.3
rect metal2 [expr {$switch_column - 0.15}] 66.0 [expr {$inverter_column - 0.155}] 66.4
rect metal2 [expr {$inverter_column - 0.355}] 64.2 [expr {$inverter_column - 0.155}] 69.55
rect metal1 $inverter_column 67.5 105.6 67.9
via 1 105.3 67.6 105.5 67.8
via 2 105.3 67.6 105.5 67.8
rect metal2 105.25 67.45 105.55 67.95
rect metal3 89.7 67.45 105.55 67.95
rect metal3 89.7 0.0 90.3 67.95
pin en 6 metal3 89.7 0.0 90.3 0.6

# vcg through M8
rect metal2 94.7 64.3 [expr {$switch_column - 0.155}] 64.7

# vcgfeed from the M7 drains to the top of R3, and down the column gap and
# along the row gap to R6
foreach x [list [expr {$switch_column - 0.51}] [expr {$switch_column + 0.51}]] {
    rect via2 [expr {$x - 0.1}] 69.3 [expr {$x + 0.1}] 70.7
}
rect metal3 [expr {$switch_column - 0.66}] 69.25 [expr {$switch_column + 0.66}] 70.75
rect metal3 100.55 69.25 100.95 84.4
rect metal2 94.7 84.0 100.9 84.4
via 2 100.65 84.1 100.85 84.3
rect metal3 100.55 81.3 120.3 81.7
rect metal3 119.7 28.6 120.3 81.7
rect metal3 119.7 28.6 [expr {$r6_x + 0.3}] 29.0
lassign [terminal_top $bank_y $hold_length] t1 t2
rect metal3 [expr {$r6_x - 0.3}] $t1 [expr {$r6_x + 0.3}] 29.0

# vss from the C4 plates below, vdd from the bar above
rect metal2 [expr {$switch_column + 0.155}] 61.6 [expr {$switch_column + 0.355}] 63.1
foreach offset {-1.02 0 1.02} {
    set x [expr {$switch_column + $offset}]
    rect metal2 [expr {$x - 0.1}] 70.9 [expr {$x + 0.1}] 72.75
}
rect metal2 [expr {$inverter_column + 0.155}] 61.6 [expr {$inverter_column + 0.355}] 63.8
rect metal2 [expr {$inverter_column + 0.155}] 70.4 [expr {$inverter_column + 0.355}] 72.75
rect metal2 [expr {$switch_column + 0.155}] 61.6 106.7 62.2
rect metal2 102.35 60.35 102.65 62.2
rect via1 102.4 60.4 102.6 60.6
rect metal2 106.3 58.0 106.7 62.2
stack 106.5 58.1 2 5
rect metal2 [expr {$switch_column - 1.12}] 72.25 106.7 72.75
rect via1 102.4 72.4 102.6 72.6
rect metal2 106.3 72.25 106.7 79.35
stack 106.5 79.0 2 6
rect metal6 105.65 78.15 123.0 79.85

# drn to vdd rppd
resistor rppd R4 110.0 $filter_y 1 3.6
lassign [terminal_top $filter_y 3.6] t1 t2
rect metal2 109.5 $t1 110.5 79.4
stack 110.0 79.0 2 6
lassign [terminal_bottom $filter_y 3.6] t1 t2
rect metal2 109.5 70.6 110.5 $t2
stack 110.0 71.0 2 5
rect metal5 109.65 70.6 122.0 71.4

# output rppd above C9, outc taken from the C6 plate on Metal4
set output_x 235.0
set output_y 86.0
resistor rppd R7 $output_x $output_y 4 0.5
via 4 206.7 83.7 207.3 84.3
rect metal4 206.65 83.65 [expr {$output_x + 0.35}] 84.35
lassign [terminal_bottom $output_y 0.5] t1 t2
rect metal2 [expr {$output_x - 0.5}] 83.6 [expr {$output_x + 0.5}] $t2
stack $output_x 84.0 2 4
lassign [terminal_top $output_y 0.5] t1 t2
rect metal2 [expr {$output_x - 0.5}] $t1 [expr {$output_x + 0.5}] 90.4
stack $output_x 90.0 2 4
rect metal4 [expr {$output_x - 0.35}] 89.6 $core_width 90.4
pin out 4 metal4 [expr {$core_width - 1.0}] 89.6 $core_width 90.4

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
pin rf 1 metal5 0.0 10.0 2.0 20.0
pin drn 3 metal6 297.0 10.0 $core_width 20.0
pin vdd 7 metal6 10.0 207.0 20.0 $core_height

box values 0 0 $core_width $core_height
gds write lna_core.gds
quit -noprompt

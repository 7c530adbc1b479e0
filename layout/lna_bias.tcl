# run from build/layout by make layout
# coordinates in um, origin at the lower left corner of the cell

set cell_width 136
set cell_height 60

# passive sizes that follow the schematic
set r1_width 2
set r1_length 15.05
set c1_side 25.46
set c2_side 15

source [file join [file dirname [info script]] drawing.tcl]

set stack_size 0.3

# fingers at a pitch of l + 0.38 um, diffusion strips numbered from the left
proc halfwidth {nf l kind} {
    set half [expr {($nf * ($l + 0.38) + 0.3) / 2.0}]
    if {$kind eq "sg13_lv_pmos"} { set half [expr {$half + 0.31}] }
    return $half
}
proc strip_x {cx nf l strip} {
    return [expr {$cx - $nf * ($l + 0.38) / 2.0 + $strip * ($l + 0.38)}]
}
proc fet {name cx cy w l nf {kind sg13_lv_nmos}} {
    place $kind $name [expr {$cx - [halfwidth $nf $l $kind]}] [expr {$cy - $w / 2.0 - 0.37}] \
        w $w l $l nf $nf m 1 guard 0 viagate 0
}

# metal3 track with the ends of the risers that land on it
proc track {y x1 x2} {
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}
proc riser {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    via 2 [expr {$x - 0.1}] [expr {$y2 - 0.1}] [expr {$x + 0.1}] [expr {$y2 + 0.1}]
}

load lna_bias -force
box 0 0 0 0

# output mirror: one row of 32 um fingers between dummies, M4 and M3 either
# side of the centre and every other leg mirrored about it; M5 and M9 have
# thirteen fingers each, so one pair next to the centre is split between them
set mirror_row {
    MD M5 M9 M5 M9 M5 M9 M5 M10 M9 M5 M9 M5 M9 M5 M4
    M3 M9 M9 M5 M9 M5 M9 M10 M5 M9 M5 M9 M5 M9 M5 MD
}
set mirror_x0 30.0
set mirror_pitch 2.3
set mirror_y 37.5
set finger_half 16.0

proc mirror_x {position} {
    return [expr {$::mirror_x0 + $::mirror_pitch * ($position + 0.5)}]
}

set drain_base [expr {$mirror_y + $finger_half + 1.2}]
array set drain_track {}
foreach device {M4 M3 M5 M9 M10} index {0 1 2 3 4} {
    set drain_track($device) [expr {$drain_base + 0.9 * $index}]
}
array set count {}
set last [expr {[llength $mirror_row] - 1}]
foreach device $mirror_row {
    set count($device) 0
}
set top [expr {$mirror_y + $finger_half}]
set bottom [expr {$mirror_y - $finger_half}]
set position 0
foreach device $mirror_row {
    set x [mirror_x $position]
    fet ${device}_[incr count($device)] $x $mirror_y [expr {2 * $finger_half}] 1 1 sg13_lv_pmos
    set source [expr {$x - 0.69}]
    set drain [expr {$x + 0.69}]
    rect metal2 [expr {$source - 0.1}] [expr {$bottom - 0.75}] [expr {$source + 0.1}] [expr {$bottom + 0.1}]
    if {$device eq "MD"} {
        # gate, drain and source on vdd
        rect metal1 [expr {$x - 0.84}] [expr {$top - 0.4}] [expr {$x + 0.84}] [expr {$top + 0.3}]
        rect metal2 [expr {$drain - 0.1}] [expr {$bottom - 0.75}] [expr {$drain + 0.1}] [expr {$bottom + 0.1}]
    } else {
        riser $drain [expr {$top - 0.1}] $drain_track($device)
    }
    if {$device eq "M4"} {
        via 1 [expr {$drain - 0.1}] [expr {$top + 0.22}] [expr {$drain + 0.1}] [expr {$top + 0.42}]
    }
    incr position
}
set mirror_right [expr {$mirror_x0 + $mirror_pitch * [llength $mirror_row]}]

# pbias gate bar over the top gate contacts
rect metal1 [expr {[mirror_x 1] - 0.48}] [expr {$top + 0.14}] [expr {[mirror_x [expr {$last - 1}]] + 0.48}] [expr {$top + 0.5}]

# vdd rail over the nwell tap below the row, out to the right edge; a second
# tap above the gate bar, joined to the dummies, keeps the fingers' far ends
# within 20 um of a tie (LU.a)
rect nwell $mirror_x0 [expr {$bottom - 1.9}] $mirror_right [expr {$top + 1.9}]
tap nsd [expr {$mirror_x0 + 0.3}] [expr {$top + 0.9}] [expr {$mirror_right - 0.3}] [expr {$top + 1.5}]
foreach position [list 0 $last] {
    set x [mirror_x $position]
    rect metal1 [expr {$x - 0.3}] [expr {$top - 0.4}] [expr {$x + 0.3}] [expr {$top + 1.5}]
}
tap nsd [expr {$mirror_x0 + 0.3}] [expr {$bottom - 1.4}] [expr {$mirror_right - 0.3}] [expr {$bottom - 0.8}]
rect metal2 $mirror_x0 [expr {$bottom - 1.45}] $cell_width [expr {$bottom - 0.75}]
rect via1 [expr {$mirror_x0 + 0.6}] [expr {$bottom - 1.2}] [expr {$mirror_right - 0.6}] [expr {$bottom - 1.0}]
set vdd_rail [expr {$bottom - 1.1}]

# drain tracks: pbias and nbias to the multiplier on the left, the outputs to
# the ports on the right
track $drain_track(M4) 2.3 [expr {$mirror_right + 1.0}]
track $drain_track(M3) 1.5 $mirror_right
foreach device {M5 M9 M10} {
    track $drain_track($device) $mirror_x0 $cell_width
}

# beta multiplier: two rows round M1, the three M2 units in four 24 um
# fingers each, mirrored so that every unit and M1 share one centroid
set group_x0 3.0
set group_gap 0.6
set upper_y 42.5
set lower_y 14.0
set upper_row {M2a M2b M2c M1 M2c M2b M2a}
set lower_row {M2c M2b M2a M1 M2a M2b M2c}
array set shape {M2a {2 24} M2b {2 24} M2c {2 24} M1 {0.5 12}}
array set track_y {degen 27.1 pbias 27.8 nbias 28.5 vss 29.2}
set lower_bar [expr {$lower_y + 12.14}]
set upper_bar [expr {$upper_y - 12.14}]

set x $group_x0
set columns {}
foreach upper $upper_row lower $lower_row {
    lassign $shape($upper) l w
    set half [halfwidth 1 $l sg13_lv_nmos]
    set cx [expr {$x + $half}]
    fet ${upper}_[incr count($upper)] $cx $upper_y $w $l 1
    fet ${lower}_[incr count($lower)] $cx $lower_y $w $l 1
    for {set strip 0} {$strip <= 1} {incr strip} {
        set sx [strip_x $cx 1 $l $strip]
        if {$upper eq "M1"} {
            set net [expr {$strip ? "nbias" : "vss"}]
        } else {
            set net [expr {$strip ? "pbias" : "degen"}]
        }
        lappend columns $sx $net
    }
    # M1's gates up to the bars on Metal1, its outer contacts grown to the
    # Metal1 minimum area (M1.d)
    if {$upper eq "M1"} {
        set reach [expr {$w / 2.0 + 0.14}]
        rect metal1 [expr {$cx - 0.13}] [expr {$lower_y + $reach}] [expr {$cx + 0.13}] [expr {$lower_bar + 0.36}]
        rect metal1 [expr {$cx - 0.13}] [expr {$upper_bar - 0.36}] [expr {$cx + 0.13}] [expr {$upper_y - $reach}]
        rect metal1 [expr {$cx - 0.23}] [expr {$upper_y + $reach}] [expr {$cx + 0.23}] [expr {$upper_y + $reach + 0.36}]
        rect metal1 [expr {$cx - 0.23}] [expr {$lower_y - $reach - 0.36}] [expr {$cx + 0.23}] [expr {$lower_y - $reach}]
    }
    set x [expr {$cx + $half + $group_gap}]
}
set group_right [expr {$x - $group_gap}]

# strips of both rows joined across the channel, each landing on its track
foreach {sx net} $columns {
    rect metal2 [expr {$sx - 0.1}] [expr {$lower_y + 5.9}] [expr {$sx + 0.1}] [expr {$upper_y - 5.9}]
    via 2 [expr {$sx - 0.1}] [expr {$track_y($net) - 0.1}] [expr {$sx + 0.1}] [expr {$track_y($net) + 0.1}]
}

# nbias gate bars on the channel side, tied to M1's drain column
rect metal1 $group_x0 $lower_bar $group_right [expr {$lower_bar + 0.36}]
rect metal1 $group_x0 [expr {$upper_bar - 0.36}] $group_right $upper_bar
foreach {sx net} $columns {
    if {$net ne "nbias"} continue
    via 1 [expr {$sx - 0.1}] [expr {$lower_bar + 0.08}] [expr {$sx + 0.1}] [expr {$lower_bar + 0.28}]
    via 1 [expr {$sx - 0.1}] [expr {$upper_bar - 0.28}] [expr {$sx + 0.1}] [expr {$upper_bar - 0.08}]
}

# channel tracks: pbias and nbias up to the mirror on metal4 at the left,
# vss to the ring
track $track_y(pbias) 2.3 $group_right
track $track_y(nbias) 1.5 $group_right
track $track_y(vss) 0.3 $group_right
foreach {net x device} {pbias 2.3 M4 nbias 1.5 M3} {
    stack $x $track_y($net) 3 4
    stack $x $drain_track($device) 3 4
    rect metal4 [expr {$x - 0.15}] $track_y($net) [expr {$x + 0.15}] $drain_track($device)
}
stack 0.3 $track_y(vss) 1 3

# R1 between the multiplier and the mirror, degen at its top and vss at its
# bottom
set r1_x [expr {$group_right + 3.0}]
set r1_y 28.0
resistor rppd R1 $r1_x $r1_y $r1_width $r1_length
lassign [terminal_top $r1_y $r1_length] t1 t2
track $track_y(degen) $group_x0 $r1_x
rect metal3 [expr {$r1_x - 0.15}] $track_y(degen) [expr {$r1_x + 0.15}] $t2
via 2 [expr {$r1_x - 0.1}] [expr {($t1 + $t2) / 2.0 - 0.1}] [expr {$r1_x + 0.1}] [expr {($t1 + $t2) / 2.0 + 0.1}]
lassign [terminal_bottom $r1_y $r1_length] t1 t2
rect metal2 [expr {$r1_x - 0.3}] 0.05 [expr {$r1_x + 0.3}] $t2
via 1 [expr {$r1_x - 0.1}] 0.2 [expr {$r1_x + 0.1}] 0.4

# start-up and power-down devices in one row under the mirror, sources and
# drains up to the tracks above, gates down to the tracks below
set small_y 6.0
set gate_via 3.9
array set small_track {vss 8.0 start 8.7 pbias 9.4 m8s 10.1 nbias 10.8 m6s 11.5 enb 12.2 ibias 12.9 ibias2 13.6 imix 14.3 vdd 15.0}
array set gate_track {en 1.3 enb 2.0 nbias 2.7 start 3.4}
set small_devices {
    M7  33.0 1   1    sg13_lv_nmos vss    nbias start
    M17 35.0 1   0.13 sg13_lv_nmos vss    enb   start
    M8  37.0 2   1    sg13_lv_nmos m8s    start pbias
    M16 39.0 2   0.13 sg13_lv_nmos nbias  en    m8s
    M14 41.0 1   0.13 sg13_lv_nmos vss    enb   nbias
    M12 43.0 0.5 0.13 sg13_lv_nmos vss    en    enb
    M18 45.0 1   0.13 sg13_lv_nmos vss    enb   ibias
    M19 47.0 1   0.13 sg13_lv_nmos vss    enb   ibias2
    M20 49.0 1   0.13 sg13_lv_nmos vss    enb   imix
    M11 54.0 1   0.13 sg13_lv_pmos vdd    en    enb
    M13 56.0 2   0.13 sg13_lv_pmos vdd    en    pbias
    M15 58.0 1   0.13 sg13_lv_pmos pbias  enb   m6s
    M6  60.5 0.6 2    sg13_lv_pmos m6s    nbias start
}
foreach {name x w l kind source gate drain} $small_devices {
    fet $name $x $small_y $w $l 1 $kind
    set top_strip [expr {$small_y + $w / 2.0 - 0.1}]
    riser [strip_x $x 1 $l 0] $top_strip $small_track($source)
    riser [strip_x $x 1 $l 1] $top_strip $small_track($drain)
    set pad [expr {$l > 0.5 ? $l / 2.0 - 0.02 : 0.13}]
    rect metal1 [expr {$x - $pad}] [expr {$gate_via - 0.15}] [expr {$x + $pad}] [expr {$small_y - $w / 2.0 - 0.14}]
    via 1 [expr {$x - 0.1}] [expr {$gate_via - 0.1}] [expr {$x + 0.1}] [expr {$gate_via + 0.1}]
    rect metal2 [expr {$x - 0.15}] $gate_track($gate) [expr {$x + 0.15}] $gate_via
    riser $x $gate_via $gate_track($gate)
    if {$l < 0.5} {
        set pad [expr {$small_y + $w / 2.0 + 0.14}]
        rect metal1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$pad + 0.36}]
    }
}

# nwell of the small pmos devices with its tap to vdd
rect nwell 51.8 4.3 64.3 7.7
tap nsd 63.0 4.9 63.6 7.1
via 1 63.2 6.5 63.4 6.7
riser 63.3 6.6 $small_track(vdd)

# tracks of the row, and the jumpers that join gate and drain tracks
track $small_track(vss) 32.31 [expr {$cell_width - 0.3}]
track $small_track(start) 30.0 81.0
track $small_track(pbias) 37.69 67.0
track $small_track(m8s) 36.31 39.255
track $small_track(nbias) 31.6 68.0
track $small_track(m6s) 58.255 59.31
track $small_track(enb) 30.8 54.255
track $small_track(ibias) 45.255 69.0
track $small_track(ibias2) 47.255 70.0
track $small_track(imix) 49.255 71.0
track $small_track(vdd) 53.745 66.0
track $gate_track(en) 39.0 $cell_width
track $gate_track(enb) 30.8 58.0
track $gate_track(nbias) 31.6 60.5
track $gate_track(start) 30.0 37.0
foreach {net x} {start 30.0 enb 30.8 nbias 31.6} {
    stack $x $gate_track($net) 3 4
    stack $x $small_track($net) 3 4
    rect metal4 [expr {$x - 0.15}] $gate_track($net) [expr {$x + 0.15}] $small_track($net)
}
stack [expr {$cell_width - 0.3}] $small_track(vss) 1 3

# small tracks up to the mirror's tracks and the vdd rail on metal4
foreach {net x device} {pbias 67.0 M4 nbias 68.0 M3 ibias 69.0 M5 ibias2 70.0 M9 imix 71.0 M10} {
    stack $x $small_track($net) 3 4
    stack $x $drain_track($device) 3 4
    rect metal4 [expr {$x - 0.15}] $small_track($net) [expr {$x + 0.15}] $drain_track($device)
}
stack 66.0 $small_track(vdd) 3 4
stack 66.0 $vdd_rail 2 4
rect metal4 65.85 $small_track(vdd) 66.15 $vdd_rail

# C2 under the mirror, its bottom plate on start and its top plate on vdd
set c2_x 80.0
set c2_y 1.5
place cap_cmim C2 $c2_x $c2_y w $c2_side l $c2_side
stack 81.0 $small_track(start) 3 5
set c2_middle [expr {$c2_x + ($c2_side + 1.2) / 2.0}]
stack $c2_middle $vdd_rail 2 6
rect metal6 [expr {$c2_middle - 1.0}] [expr {$c2_y + $c2_side - 1.0}] [expr {$c2_middle + 1.0}] $vdd_rail

# C1 as two units right of the mirror, plates bridged side by side
set c1_x 106.0
set c1_y {2.0 31.0}
foreach y $c1_y index {1 2} {
    place cap_cmim C1_$index $c1_x $y w $c1_side l $c1_side
}
lassign $c1_y lower upper
set lower_edge [expr {$lower + $c1_side + 1.2}]
rect metal6 [expr {$c1_x + 15.0}] [expr {$lower_edge - 1.0}] [expr {$c1_x + 23.0}] [expr {$upper + 1.0}]
rect metal5 [expr {$c1_x + 3.0}] [expr {$lower_edge - 0.5}] [expr {$c1_x + 11.0}] [expr {$upper + 0.5}]

# pbias into the upper unit's top plate, vdd from the rail into the lower
# unit's bottom plate
set pbias_x [expr {$mirror_right + 1.0}]
stack $pbias_x $drain_track(M4) 3 6
rect metal6 $pbias_x [expr {$drain_track(M4) - 1.0}] [expr {$c1_x + 3.0}] [expr {$drain_track(M4) + 1.0}]
stack [expr {$c1_x + 4.0}] $vdd_rail 2 5

tie_ring 0 0 $cell_width $cell_height

# ports on the right edge and the ring
pin ibias 1 metal3 [expr {$cell_width - 0.6}] [expr {$drain_track(M5) - 0.15}] $cell_width [expr {$drain_track(M5) + 0.15}]
pin ibias2 2 metal3 [expr {$cell_width - 0.6}] [expr {$drain_track(M9) - 0.15}] $cell_width [expr {$drain_track(M9) + 0.15}]
pin imix 3 metal3 [expr {$cell_width - 0.6}] [expr {$drain_track(M10) - 0.15}] $cell_width [expr {$drain_track(M10) + 0.15}]
pin en 4 metal3 [expr {$cell_width - 0.6}] [expr {$gate_track(en) - 0.15}] $cell_width [expr {$gate_track(en) + 0.15}]
pin vdd 5 metal2 [expr {$cell_width - 0.6}] [expr {$vdd_rail - 0.35}] $cell_width [expr {$vdd_rail + 0.35}]
pin vss 6 metal1 12.0 0.0 14.0 0.6

box values 0 0 $cell_width $cell_height
gds write lna_bias.gds
quit -noprompt

# run from build/layout by make layout
# coordinates in um, origin at the lower left corner of the cell

set cell_width 150
set cell_height 73

# passive sizes that follow the schematic
set r1_width 2
set r1_length 13.45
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

# output mirror: one row of 16 um fingers, the reference M4 at the centre and
# every leg mirrored about it, dummies at both ends
set half_row {M5 M9 M5 M9 M10 M5 M9 M5 M9 M5 M9 M5 M9 M3 M5 M9 M5 M9 M10 M5 M9 M5 M9 M5 M9 M5 M9 M5 M9 M4}
set mirror_row [concat MD $half_row [lreverse $half_row] MD]
set mirror_x0 4.0
set mirror_pitch 2.3
set mirror_y 29.5
set finger_half 8.0

proc mirror_x {position} {
    return [expr {$::mirror_x0 + $::mirror_pitch * ($position + 0.5)}]
}

array set drain_track {M4 38.7 M3 39.6 M5 40.5 M9 41.4 M10 42.3}
array set count {}
set last [expr {[llength $mirror_row] - 1}]
foreach device $mirror_row {
    set count($device) 0
}
set position 0
foreach device $mirror_row {
    set x [mirror_x $position]
    fet ${device}_[incr count($device)] $x $mirror_y 16 1 1 sg13_lv_pmos
    set source [expr {$x - 0.69}]
    set drain [expr {$x + 0.69}]
    rect metal2 [expr {$source - 0.1}] [expr {$mirror_y - 8.75}] [expr {$source + 0.1}] [expr {$mirror_y - 7.9}]
    if {$device eq "MD"} {
        # gate, drain and source on vdd
        rect metal1 [expr {$x - 0.84}] [expr {$mirror_y + 7.6}] [expr {$x + 0.84}] [expr {$mirror_y + 8.3}]
        rect metal2 [expr {$drain - 0.1}] [expr {$mirror_y - 8.75}] [expr {$drain + 0.1}] [expr {$mirror_y - 7.9}]
    } else {
        riser $drain [expr {$mirror_y + 7.9}] $drain_track($device)
    }
    if {$device eq "M4"} {
        via 1 [expr {$drain - 0.1}] [expr {$mirror_y + 8.22}] [expr {$drain + 0.1}] [expr {$mirror_y + 8.42}]
    }
    incr position
}
set mirror_right [expr {$mirror_x0 + $mirror_pitch * [llength $mirror_row]}]

# pbias gate bar over the top gate contacts
rect metal1 [expr {[mirror_x 1] - 0.48}] [expr {$mirror_y + 8.14}] [expr {[mirror_x [expr {$last - 1}]] + 0.48}] [expr {$mirror_y + 8.5}]

# vdd rail over the nwell tap below the row
rect nwell $mirror_x0 [expr {$mirror_y - 9.9}] $mirror_right [expr {$mirror_y + 8.31}]
tap nsd [expr {$mirror_x0 + 0.3}] [expr {$mirror_y - 9.4}] [expr {$mirror_right - 0.3}] [expr {$mirror_y - 8.8}]
rect metal2 $mirror_x0 [expr {$mirror_y - 9.45}] $cell_width [expr {$mirror_y - 8.75}]
rect via1 [expr {$mirror_x0 + 0.3}] [expr {$mirror_y - 9.2}] [expr {$mirror_right - 0.3}] [expr {$mirror_y - 9.0}]
set vdd_rail [expr {$mirror_y - 9.1}]

# drain tracks, out to the ports on the right
foreach {device x1} {M4 2.85 M3 1.85 M5 4.0 M9 4.0 M10 4.0} {
    track $drain_track($device) $x1 $cell_width
}

# beta multiplier: two rows round M1, the three M2 units in four parts each,
# mirrored so that every unit and M1 share one centroid
set group_x0 4.5
set group_gap 0.6
set upper_y 14.8
set lower_y 4.6
set upper_row {MD M2a M2b M2c M1 M2c M2b M2a MD}
set lower_row {MD M2c M2b M2a M1 M2a M2b M2c MD}
array set shape {MD {1 2} M2a {4 2} M2b {4 2} M2c {4 2} M1 {2 0.5}}
array set track_y {degen 8.6 pbias 9.5 nbias 10.4 vss 11.3}

set x $group_x0
set columns {}
foreach upper $upper_row lower $lower_row {
    lassign $shape($upper) nf l
    set half [halfwidth $nf $l sg13_lv_nmos]
    set cx [expr {$x + $half}]
    fet ${upper}_[incr count($upper)] $cx $upper_y 6 $l $nf
    fet ${lower}_[incr count($lower)] $cx $lower_y 6 $l $nf
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set sx [strip_x $cx $nf $l $strip]
        switch -glob $upper {
            MD { set net vss }
            M1 { set net [expr {$strip % 2 ? "nbias" : "vss"}] }
            default { set net [expr {$strip % 2 ? "pbias" : "degen"}] }
        }
        lappend columns $sx $net
    }
    # M1's outer gate contacts grown to the Metal1 minimum area (M1.d)
    if {$upper eq "M1"} {
        foreach finger {-0.44 0.44} {
            set gx [expr {$cx + $finger}]
            rect metal1 [expr {$gx - 0.23}] [expr {$upper_y + 3.14}] [expr {$gx + 0.23}] [expr {$upper_y + 3.5}]
            rect metal1 [expr {$gx - 0.23}] [expr {$lower_y - 3.5}] [expr {$gx + 0.23}] [expr {$lower_y - 3.14}]
        }
    }
    if {$upper eq "MD"} {
        rect metal1 [expr {$cx - $half}] [expr {$upper_y + 2.5}] [expr {$cx + $half}] [expr {$upper_y + 3.3}]
        rect metal1 [expr {$cx - $half}] [expr {$lower_y - 3.3}] [expr {$cx + $half}] [expr {$lower_y - 2.5}]
    }
    set x [expr {$cx + $half + $group_gap}]
}
set group_right [expr {$x - $group_gap}]

# strips of both rows joined across the channel, each landing on its track
foreach {sx net} $columns {
    rect metal2 [expr {$sx - 0.1}] [expr {$lower_y + 2.9}] [expr {$sx + 0.1}] [expr {$upper_y - 2.9}]
    via 2 [expr {$sx - 0.1}] [expr {$track_y($net) - 0.1}] [expr {$sx + 0.1}] [expr {$track_y($net) + 0.1}]
}

# nbias gate bars on the channel side, tied to M1's drain
set first_gate [expr {$group_x0 + 2.68 + $group_gap + 0.36}]
set last_gate [expr {$group_right - 2.68 - $group_gap - 0.36}]
rect metal1 $first_gate [expr {$lower_y + 3.14}] $last_gate [expr {$lower_y + 3.5}]
rect metal1 $first_gate [expr {$upper_y - 3.5}] $last_gate [expr {$upper_y - 3.14}]
foreach {sx net} $columns {
    if {$net ne "nbias"} continue
    via 1 [expr {$sx - 0.1}] [expr {$lower_y + 3.22}] [expr {$sx + 0.1}] [expr {$lower_y + 3.42}]
    via 1 [expr {$sx - 0.1}] [expr {$upper_y - 3.42}] [expr {$sx + 0.1}] [expr {$upper_y - 3.22}]
}

# channel tracks: pbias and nbias up to the mirror on metal4 at the left,
# vss to the ring
track $track_y(pbias) 3.0 $group_right
track $track_y(nbias) 2.0 $group_right
track $track_y(vss) 0.3 $group_right
stack 3.0 $track_y(pbias) 3 4
stack 2.0 $track_y(nbias) 3 4
rect metal4 2.85 $track_y(pbias) 3.15 $drain_track(M4)
rect metal4 1.85 $track_y(nbias) 2.15 $drain_track(M3)
stack 3.0 $drain_track(M4) 3 4
stack 2.0 $drain_track(M3) 3 4
stack 0.3 $track_y(vss) 1 3

# R1 right of the multiplier, degen at its top and vss at its bottom
set r1_x [expr {$group_right + 2.9}]
set r1_y 10.2
resistor rppd R1 $r1_x $r1_y $r1_width $r1_length
lassign [terminal_top $r1_y $r1_length] t1 t2
track $track_y(degen) $group_x0 $r1_x
rect metal3 [expr {$r1_x - 0.15}] $track_y(degen) [expr {$r1_x + 0.15}] $t2
via 2 [expr {$r1_x - 0.1}] [expr {($t1 + $t2) / 2.0 - 0.1}] [expr {$r1_x + 0.1}] [expr {($t1 + $t2) / 2.0 + 0.1}]
lassign [terminal_bottom $r1_y $r1_length] t1 t2
rect metal2 [expr {$r1_x - 0.3}] 0.05 [expr {$r1_x + 0.3}] $t2
via 1 [expr {$r1_x - 0.1}] 0.2 [expr {$r1_x + 0.1}] 0.4

# start-up and power-down devices in one row, sources and drains up to the
# tracks above, gates down to the tracks below
set small_y 6.0
set gate_via 3.9
array set small_track {vss 8.0 start 8.7 pbias 9.4 m8s 10.1 nbias 10.8 m6s 11.5 enb 12.2 ibias 12.9 ibias2 13.6 imix 14.3 vdd 15.0}
array set gate_track {en 1.3 enb 2.0 nbias 2.7 start 3.4}
set small_devices {
    M7  85.0  1   1    sg13_lv_nmos vss    nbias start
    M17 87.0  1   0.13 sg13_lv_nmos vss    enb   start
    M8  89.0  2   1    sg13_lv_nmos m8s    start pbias
    M16 91.0  2   0.13 sg13_lv_nmos nbias  en    m8s
    M14 93.0  1   0.13 sg13_lv_nmos vss    enb   nbias
    M12 95.0  0.5 0.13 sg13_lv_nmos vss    en    enb
    M18 97.0  1   0.13 sg13_lv_nmos vss    enb   ibias
    M19 99.0  1   0.13 sg13_lv_nmos vss    enb   ibias2
    M20 101.0 1   0.13 sg13_lv_nmos vss    enb   imix
    M11 106.0 1   0.13 sg13_lv_pmos vdd    en    enb
    M13 108.0 2   0.13 sg13_lv_pmos vdd    en    pbias
    M15 110.0 1   0.13 sg13_lv_pmos pbias  enb   m6s
    M6  112.5 0.6 2    sg13_lv_pmos m6s    nbias start
}
foreach {name x w l kind source gate drain} $small_devices {
    fet $name $x $small_y $w $l 1 $kind
    set top [expr {$small_y + $w / 2.0 - 0.1}]
    riser [strip_x $x 1 $l 0] $top $small_track($source)
    riser [strip_x $x 1 $l 1] $top $small_track($drain)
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
rect nwell 103.8 4.3 116.3 7.7
tap nsd 115.0 4.9 115.6 7.1
via 1 115.2 6.5 115.4 6.7
riser 115.3 6.6 $small_track(vdd)

# tracks of the row, and the jumpers that join gate and drain tracks
track $small_track(vss) 84.31 149.7
track $small_track(start) 82.5 125.0
track $small_track(pbias) 89.69 118.0
track $small_track(m8s) 88.31 91.255
track $small_track(nbias) 84.1 119.0
track $small_track(m6s) 110.255 111.31
track $small_track(enb) 83.3 106.255
track $small_track(ibias) 97.255 120.0
track $small_track(ibias2) 99.255 121.0
track $small_track(imix) 101.255 122.0
track $small_track(vdd) 105.745 117.0
track $gate_track(en) 91.0 $cell_width
track $gate_track(enb) 83.3 110.0
track $gate_track(nbias) 84.1 112.5
track $gate_track(start) 82.5 89.0
foreach {net x} {start 82.5 enb 83.3 nbias 84.1} {
    stack $x $gate_track($net) 3 4
    stack $x $small_track($net) 3 4
    rect metal4 [expr {$x - 0.15}] $gate_track($net) [expr {$x + 0.15}] $small_track($net)
}
stack 149.7 $small_track(vss) 1 3

# small tracks up to the mirror's tracks and the vdd rail on metal4
foreach {net x device} {pbias 118.0 M4 nbias 119.0 M3 ibias 120.0 M5 ibias2 121.0 M9 imix 122.0 M10} {
    stack $x $small_track($net) 3 4
    stack $x $drain_track($device) 3 4
    rect metal4 [expr {$x - 0.15}] $small_track($net) [expr {$x + 0.15}] $drain_track($device)
}
stack 117.0 $small_track(vdd) 3 4
stack 117.0 $vdd_rail 2 4
rect metal4 116.85 $small_track(vdd) 117.15 $vdd_rail

# capacitors above the tracks: C1 on pbias as two units, C2 on start
set cap_y 44.5
set c1_x {64.0 93.0}
set c2_x 123.5
foreach x $c1_x index {1 2} {
    place cap_cmim C1_$index $x $cap_y w $c1_side l $c1_side
}
place cap_cmim C2 $c2_x $cap_y w $c2_side l $c2_side

# C1 plates bridged, top plates side by side with the bottom ones
lassign $c1_x left right
set left_edge [expr {$left + $c1_side + 1.2}]
rect metal6 [expr {$left_edge - 1.0}] [expr {$cap_y + 15.0}] [expr {$right + 1.0}] [expr {$cap_y + 23.0}]
rect metal5 [expr {$left_edge - 0.5}] [expr {$cap_y + 3.0}] [expr {$right + 0.5}] [expr {$cap_y + 11.0}]

# pbias up to the C1 top plates, below their bottom plates
set pbias_x 67.0
stack $pbias_x $drain_track(M4) 3 4
rect metal4 [expr {$pbias_x - 0.15}] $drain_track(M4) [expr {$pbias_x + 0.15}] 43.2
stack $pbias_x 43.2 4 6
rect metal6 [expr {$pbias_x - 1.0}] 43.2 [expr {$pbias_x + 1.0}] [expr {$cap_y + 3.0}]

# vdd from the rail into the C1 bottom plates, and on to the C2 top plate
set vdd_x 100.0
stack $vdd_x $vdd_rail 2 4
rect metal4 [expr {$vdd_x - 0.15}] $vdd_rail [expr {$vdd_x + 0.15}] [expr {$cap_y + 3.0}]
via 4 [expr {$vdd_x - 0.15}] [expr {$cap_y + 2.5}] [expr {$vdd_x + 0.15}] [expr {$cap_y + 2.8}]
set c1_right [expr {$right + $c1_side + 1.2}]
rect metal5 [expr {$c1_right - 0.5}] [expr {$cap_y + 3.0}] 122.1 [expr {$cap_y + 11.0}]
stack 121.6 [expr {$cap_y + 7.0}] 5 6
rect metal6 121.6 [expr {$cap_y + 6.0}] [expr {$c2_x + 2.0}] [expr {$cap_y + 8.0}]

# start up into the C2 bottom plate
set start_x 125.0
stack $start_x $small_track(start) 3 4
rect metal4 [expr {$start_x - 0.15}] $small_track(start) [expr {$start_x + 0.15}] [expr {$cap_y + 3.0}]
via 4 [expr {$start_x - 0.15}] [expr {$cap_y + 2.5}] [expr {$start_x + 0.15}] [expr {$cap_y + 2.8}]

tie_ring 0 0 $cell_width $cell_height

# ports on the right edge and the ring
pin ibias 1 metal3 [expr {$cell_width - 0.6}] [expr {$drain_track(M5) - 0.15}] $cell_width [expr {$drain_track(M5) + 0.15}]
pin ibias2 2 metal3 [expr {$cell_width - 0.6}] [expr {$drain_track(M9) - 0.15}] $cell_width [expr {$drain_track(M9) + 0.15}]
pin imix 3 metal3 [expr {$cell_width - 0.6}] [expr {$drain_track(M10) - 0.15}] $cell_width [expr {$drain_track(M10) + 0.15}]
pin en 4 metal3 [expr {$cell_width - 0.6}] [expr {$gate_track(en) - 0.15}] $cell_width [expr {$gate_track(en) + 0.15}]
pin vdd 5 metal2 [expr {$cell_width - 0.6}] [expr {$mirror_y - 9.45}] $cell_width [expr {$mirror_y - 8.75}]
pin vss 6 metal1 40.0 0.0 42.0 0.6

box values 0 0 $cell_width $cell_height
gds write lna_bias.gds
quit -noprompt

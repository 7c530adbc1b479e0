# drawing procedures shared by the layout scripts, sourced by each
# coordinates in um

set stack_size 0.6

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
proc stack {x y from to {size ""}} {
    if {$size eq ""} { set size $::stack_size }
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

# tap strip with a row of contacts, psd or nsd
proc tap {diffusion x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    set contact [string map {sd sc} $diffusion]
    rect $contact [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}]
}

# substrate tie ring, 0.6 um wide
proc tie_ring {x1 y1 x2 y2} {
    tap psd $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tap psd $x1 [expr {$y2 - 0.6}] $x2 $y2
    tap psd $x1 $y1 [expr {$x1 + 0.6}] $y2
    tap psd [expr {$x2 - 0.6}] $y1 $x2 $y2
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

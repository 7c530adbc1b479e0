source tcl/setup.tcl
source [file join [file dirname [info script]] strong_devices.tcl]

# probed node of every net in the device table
proc probe {block net} {
    set ports [dict get $::strong_ports $block]
    if {[dict exists $ports $net]} {
        return "v([dict get $ports $net])"
    }
    return "v([dict get $::strong_instances $block].$net)"
}

# the gate oxide and the channel are judged across gate, drain and source
# and gate to body; drain and source to body are junctions, judged forward
# by min_junction_v and printed reverse against the kit's breakdown
set devices {}
set reverse {}
set junctions {}
set nets {}
foreach {name type terminals} $strong_devices {
    set block [lindex [split $name _] 0]
    set nodes {}
    foreach net $terminals {
        set node [probe $block $net]
        lappend nodes $node
        dict set nets $node $net
    }
    lassign $nodes drain gate source body
    if {[llength [lsort -unique [list $drain $gate $source]]] > 1} {
        lappend devices $name [list $drain $gate $source]
    }
    if {$gate ne $body} {
        lappend devices ${name}_gb [list $gate $body]
    }
    foreach {terminal node} [list d $drain s $source] {
        if {$node ne $body && "${name}_$terminal" ni $reverse} {
            lappend reverse ${name}_$terminal [list $node $body]
        }
    }

    # n diffusion of an nmos against its body, the substrate
    if {$type eq "nmos"} {
        foreach {terminal node} [list d $drain s $source] {
            if {$node ne $body} {
                lappend junctions ${name}_$terminal $node $body
            }
        }
    }
}

# holds of each staircase, each read in its last 10 ns, and the mode that
# the pins show there, which must be the staircase's own; the gain 5 ns into
# a hold against its last 10 ns shows whether the bias has settled
set read 10e-9
set steps {}
set datasets {}
set drift {}
foreach part {hg lg lg5 off} {
    set data [measure::read_wrdata [run_file strong_$part.txt]]
    dict set datasets $part $data
    set time [dict get $data time]
    set holds [measure::holds $time [dict get $data v(envelope)] 1e-6 $read]
    set vdd [dict get $data v(vddc)]
    set out {}
    foreach value [dict get $data v(out)] ground [dict get $data v(vssc)] {
        lappend out [expr {$value - $ground}]
    }
    foreach hold $holds {
        lassign $hold start end level
        if {$level <= 0} {
            continue
        }
        set t0 [expr {$end - $read}]
        set supply [measure::mean $time $vdd $t0 $end]
        set enabled [expr {[measure::mean $time [dict get $data v(drive_en)] $t0 $end] > $supply / 2}]
        set low_gain [expr {[measure::mean $time [dict get $data v(drive)] $t0 $end] > $supply / 2}]
        set mode [expr {!$enabled ? "off" : ($low_gain ? "lg" : "hg")}]
        if {$mode ne [string map {lg5 lg} $part]} {
            error "strong: a hold of the $part staircase at [format %.1f [expr {$t0 * 1e9}]] ns runs in mode $mode"
        }
        set source [measure::tone $time [dict get $data v(port)] 2.44e9 $t0 $end]
        set power [measure::incident_dbm $source]
        set gain [measure::voltage_gain_db [measure::tone $time $out 2.44e9 $t0 $end] $source]
        dict lappend steps $mode [list $power $gain $t0 $end $part]
        set early [expr {$start + 5e-9}]
        set early_gain [measure::voltage_gain_db [measure::tone $time $out 2.44e9 $early [expr {$early + $read}]] \
            [measure::tone $time [dict get $data v(port)] 2.44e9 $early [expr {$early + $read}]]]
        dict set drift $mode [expr {max([expr {[dict exists $drift $mode] ? [dict get $drift $mode] : 0.0}], abs($gain - $early_gain))}]
    }
}
dict for {mode value} $drift {
    puts "hold_drift_${mode}_db = [format %.4f $value]"
}
foreach mode {hg lg off} {
    if {![dict exists $steps $mode]} {
        error "strong: no hold in mode $mode"
    }
}

# gain at each power, named by the power rounded to 1 dB
foreach mode {hg lg off} {
    set names {}
    foreach step [dict get $steps $mode] {
        lassign $step power gain
        set rounded [expr {round($power)}]
        set name gain_${mode}_[expr {$rounded < 0 ? "m[expr {-$rounded}]" : "p$rounded"}]_db
        if {$name in $names} {
            error "strong: two holds at [format %.1f $power] dBm in mode $mode"
        }
        lappend names $name
        puts "$name = [format %.3f $gain]"
    }
}

# compression against the gain at the lowest power of each mode
set p1db {}
foreach mode {hg lg} {
    set powers {}
    set gains {}
    foreach step [lsort -real -index 0 [dict get $steps $mode]] {
        lappend powers [lindex $step 0]
        lappend gains [lindex $step 1]
    }
    dict set p1db $mode [measure::compression_point_dbm $powers $gains]
    puts "p1db_${mode}_dbm = [format %.2f [dict get $p1db $mode]]"
}
set top [tcl::mathfunc::max {*}[lmap step [dict get $steps hg] {lindex $step 0}]]
puts "hg_top_over_p1db_db = [format %.2f [expr {$top - [dict get $p1db hg]}]]"

# device and junction voltages up to each mode's limit; 0.05 dB covers the
# rounding of a hold that is meant to sit at 0 dBm
set limits [dict create hg [dict get $p1db hg] lg 0.0 off 0.0]
set worst_device {}
set worst_junction {}
# every hold's peaks, then the worst over the holds up to each mode's limit
# and, where the limit falls between two holds, the peak interpolated there
proc worst_at_limit {holds limit index sense} {
    set kept {}
    set powers {}
    set levels {}
    foreach hold $holds {
        set power [lindex $hold 0]
        set peak [lindex $hold $index]
        lappend powers $power
        lappend levels [lindex $peak 0]
        if {$power <= $limit + 0.05} {
            lappend kept $peak
        }
    }
    if {[llength $kept] == 0} {
        error "strong: no hold up to the limit $limit dBm"
    }
    set worst [lindex [lsort -real -index 0 -$sense $kept] 0]
    if {$limit < [tcl::mathfunc::max {*}$powers] - 0.05} {
        set level [measure::level_at $powers $levels $limit]
        if {($sense eq "decreasing" && $level > [lindex $worst 0])
                || ($sense eq "increasing" && $level < [lindex $worst 0])} {
            set worst [lreplace $worst 0 0 $level]
        }
    }
    return $worst
}

foreach mode {hg lg off} {
    set holds {}
    foreach step [dict get $steps $mode] {
        lassign $step power gain t0 t1 part
        set data [dict get $datasets $part]
        set time [dict get $data time]
        set window [list [list $t0 $t1]]
        lappend holds [list $power \
            [measure::terminal_voltage_peak $time $data $devices $window] \
            [measure::terminal_voltage_peak $time $data $reverse $window] \
            [measure::junction_voltage_low $time $data $junctions $window]]
    }
    set limit [dict get $limits $mode]

    lassign [worst_at_limit $holds $limit 1 decreasing] volts device high low
    puts "max_device_${mode}_v = [format %.4f $volts]"
    puts "max_device_${mode}_${device}_[dict get $nets $high]_[dict get $nets $low]_v = [format %.4f $volts]"
    if {$worst_device eq "" || $volts > $worst_device} {
        set worst_device $volts
    }
    puts "max_junction_reverse_${mode}_v = [format %.4f [lindex [worst_at_limit $holds $limit 2 decreasing] 0]]"

    lassign [worst_at_limit $holds $limit 3 increasing] volts junction node
    puts "min_junction_${mode}_v = [format %.4f $volts]"
    puts "min_junction_${mode}_${junction}_[dict get $nets $node]_v = [format %.4f $volts]"
    if {$worst_junction eq "" || $volts < $worst_junction} {
        set worst_junction $volts
    }
}
puts "max_device_v = [format %.4f $worst_device]"
puts "min_junction_v = [format %.4f $worst_junction]"

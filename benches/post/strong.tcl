set table [strong::table]
set nets [dict get $table nets]

# staircases
set steps {}
set gain_drift {}
set last {}
foreach {part mode} {hg hg lg lg lg5 lg off off} {
    lassign [strong::steps $part $mode] part_steps drift
    dict lappend steps $mode {*}$part_steps
    dict set last $part [lindex $part_steps end]
    if {![dict exists $gain_drift $mode] || $drift > [dict get $gain_drift $mode]} {
        dict set gain_drift $mode $drift
    }
}
foreach mode {hg lg off} {
    puts "hold_drift_${mode}_db = [format %.4f [dict get $gain_drift $mode]]"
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

# compression against the gain at the lowest power of each mode; the
# high-gain point is the one that its binding hold ran at
set powers {}
set gains {}
foreach step [lsort -real -index 0 [dict get $steps lg]] {
    lappend powers [lindex $step 0]
    lappend gains [lindex $step 1]
}
puts "p1db_hg_dbm = $p1db"
puts "p1db_lg_dbm = [format %.3f [measure::compression_point_dbm $powers $gains]]"
set top [tcl::mathfunc::max {*}[lmap step [dict get $steps hg] {lindex $step 0}]]
puts "hg_top_over_p1db_db = [format %.2f [expr {$top - $p1db}]]"

# binding holds, one at each mode's limit: high gain at its 1 dB point from
# its preset, low gain and en low at 0 dBm, the last hold of their own runs
set binding {}
set data [strong::data hg_hold]
set time [dict get $data time]
set level [measure::incident_dbm [measure::tone $time [strong::wave $data v(port)] $strong::tone \
    [expr {$hold_stop - 10e-9}] $hold_stop]]
if {abs($level - $p1db) > 0.01} {
    error "strong: the preset high-gain hold runs at [format %.3f $level] dBm, not at the 1 dB point"
}
dict set binding hg [list hg_hold $hold_lead $hold_stop]
foreach mode {lg off} {
    lassign [dict get $last $mode] power gain t0 t1 start
    if {abs($power) > 0.05} {
        error "strong: the last $mode hold is at [format %.2f $power] dBm, not at 0 dBm"
    }
    dict set binding $mode [list $mode [expr {$start + $staircase_lead}] $t1]
}

dict for {net value} [dict get $presets shifts] {
    puts "hold_preset_hg_${net}_mv = [format %.3f [expr {$value * 1e3}]]"
}
dict for {net value} [dict get $presets taus] {
    puts "hold_tau_${net}_ns = [format %.1f [expr {$value * 1e9}]]"
}

set drifting {}
set figures {}
dict for {mode hold} $binding {
    lassign $hold run t0 t1
    set data [strong::data $run]
    if {[strong::mode $data $t0 $t1] ne $mode} {
        error "strong: the binding hold of $run does not run in mode $mode"
    }
    dict for {net value} [strong::drifts $data $t0 $t1] {
        puts "hold_drift_${mode}_${net}_mv = [format %.3f [expr {$value * 1e3}]]"
        if {$net in {ls2 mid} && abs($value) >= $drift_limit} {
            lappend drifting "$mode $net [format %.3f [expr {$value * 1e3}]] mV"
        }
    }
    dict set figures $mode [strong::window_figures $table $data [expr {$t1 - 10e-9}] $t1]
}

# largest input of each mode at which every device and junction holds the
# bounds of the rows device_voltage and junction_voltage, over the
# staircases' holds and the binding hold at the high-gain 1 dB point, each
# read in its last 10 ns
set groups [dict keys [dict get $table groups]]
set bounds [strong::bounds $strong::config {device_voltage max junction_voltage min}]
proc held {found groups bounds} {
    set device [tcl::mathfunc::max {*}[lmap group $groups {lindex [dict get $found $group] 0}]]
    expr {$device <= [dict get $bounds device_voltage]
        && [lindex [dict get $found junction] 0] >= [dict get $bounds junction_voltage]}
}
set reached [dict create hg [list [list $p1db [held [dict get $figures hg] $groups $bounds]]]]
foreach {part mode} {hg hg lg lg lg5 lg off off} {
    set data [strong::data $part]
    foreach step [lindex [strong::steps $part $mode] 0] {
        lassign $step power gain t0 t1
        dict lappend reached $mode [list $power [held [strong::window_figures $table $data $t0 $t1] $groups $bounds]]
    }
}
foreach mode {hg lg off} {
    puts "largest_input_${mode}_dbm = [format %.2f [measure::largest_held [dict get $reached $mode]]]"
}

# each device group's largest voltage in each mode, so that no device hides
# another, then the worst over the modes; the cascode's known excess is
# left out of max_device_others_v
set modes {hg lg off}
set by_group {}
set devices {}
set junctions {}
foreach mode $modes {
    set found [dict get $figures $mode]
    foreach group $groups {
        set volts [lindex [dict get $found $group] 0]
        puts "max_device_${mode}_${group}_v = [format %.4f $volts]"
        dict lappend by_group $group $volts
    }
    lassign [measure::extreme $groups [lmap group $groups {lindex [dict get $found $group] 0}] max] volts group
    lassign [dict get $found $group] volts device high low
    puts "max_device_${mode}_v = [format %.4f $volts]"
    puts "max_device_${mode}_${device}_[dict get $nets $high]_[dict get $nets $low]_v = [format %.4f $volts]"
    lappend devices $volts
    puts "max_junction_reverse_${mode}_v = [format %.4f [lindex [dict get $found reverse] 0]]"

    lassign [dict get $found junction] volts junction node
    puts "min_junction_${mode}_v = [format %.4f $volts]"
    puts "min_junction_${mode}_${junction}_[dict get $nets $node]_v = [format %.4f $volts]"
    lappend junctions $volts
}
set others {}
foreach group $groups {
    set volts [lindex [measure::extreme $modes [dict get $by_group $group] max] 0]
    puts "max_device_${group}_v = [format %.4f $volts]"
    if {$group ne "cascode"} {
        lappend others $group $volts
    }
}
puts "max_device_others_v = [format %.4f [lindex [measure::extreme [dict keys $others] [dict values $others] max] 0]]"
puts "max_device_v = [format %.4f [lindex [measure::extreme $modes $devices max] 0]]"
puts "min_junction_v = [format %.4f [lindex [measure::extreme $modes $junctions min] 0]]"

# change from low to high gain at the switch-back level
lassign [strong::change change $recovery] volts junction node
puts "switchback_dbm = $switchback_dbm"
puts "min_junction_change_v = [format %.4f $volts]"
puts "min_junction_change_${junction}_[dict get $nets $node]_v = [format %.4f $volts]"

if {[llength $drifting]} {
    error "strong: binding holds drift by 1 mV or more, so they are not read in their steady state: [join $drifting {, }]"
}

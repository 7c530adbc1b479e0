# usage: tclsh sweep/strong_grid.tcl OUTPUT.rst WORST.toml ?JOBS? ?POINTS? ?COILS?
# POINTS (such as ff_hv_cold) and COILS (such as ld_low) narrow a trial run

source [file join [file dirname [info script]] signoff_runs.tcl]

lassign $argv output worst_file parallel only_points only_coils
if {$parallel eq ""} {
    set parallel 2
}
set command [join [list tclsh sweep/strong_grid.tcl {*}[lmap word $argv {
    expr {$word eq "" || [llength $word] > 1 ? "\"$word\"" : $word}
}]]]
set grid_config sweep/strong_grid.toml
set folder build/strong_grid
file delete -force $folder
set started [clock seconds]

set modes {hg lg off}
set mode_names {hg "High gain" lg "Low gain" off "En low"}
set groups {switch cascode input other}
set device_max 1.5
set junction_min -0.3
set coils {
    lg_high {tol_lg=1.05 "Lg +5 %"}
    lg_low  {tol_lg=0.95 "Lg -5 %"}
    ls_high {tol_ls=1.05 "Ls +5 %"}
    ls_low  {tol_ls=0.95 "Ls -5 %"}
    ld_high {tol_ld=1.05 "Ld +5 %"}
    ld_low  {tol_ld=0.95 "Ld -5 %"}
}

# runs are named by their grid point and coil case, as ff_bcs_hv_cold_ld_low
proc run_name {point case} {
    return [string trimright ${point}_$case _]
}

# names the bench must print at every point
set needed {p1db_hg_dbm min_junction_change_v switchback_dbm}
foreach mode $modes {
    lappend needed max_device_${mode}_v min_junction_${mode}_v
    foreach group $groups {
        lappend needed max_device_${mode}_${group}_v
    }
}

# figures judged for worst points, each {key bench-name-or-group-list sense label}
set worst_figures {}
foreach mode $modes {
    set label [string tolower [dict get $mode_names $mode]]
    lappend worst_figures [list ${mode}_device max_device_${mode}_v max "$label, every device"]
    foreach group $groups {
        lappend worst_figures [list ${mode}_$group max_device_${mode}_${group}_v max "$label, $group"]
    }
    lappend worst_figures [list ${mode}_others \
        [lmap group {switch input other} {string cat max_device_${mode}_${group}_v}] max "$label, all but the cascode"]
    lappend worst_figures [list ${mode}_junction min_junction_${mode}_v min "$label, junction"]
}
lappend worst_figures [list change min_junction_change_v min "change to high gain, junction"]

# the worst points that the strong configuration takes as corners
set corner_figures {change}
foreach mode $modes {
    lappend corner_figures ${mode}_device ${mode}_others ${mode}_cascode ${mode}_junction
}

# grid of process, passive corner, supply end and temperature end
set grid {}
foreach process {tt ss ff sf fs} {
    foreach vdd {1.32 1.08} {
        foreach temp {-40 85} {
            set place ${process}_[dict get {1.08 lv 1.32 hv} $vdd]_[dict get {-40 cold 85 hot} $temp]
            foreach passives {bcs wcs} {
                set name [string map [list ${process}_ ${process}_${passives}_] $place]
                dict set grid $name [list $place $process $passives $vdd $temp]
            }
        }
    }
}
set places [lsort -unique [lmap {name setting} $grid {lindex $setting 0}]]
foreach place $only_points {
    if {$place ni $places} {
        puts stderr "no grid point $place; the points are named as [lindex $places 0]"
        exit 1
    }
}
foreach coil $only_coils {
    if {![dict exists $coils $coil]} {
        puts stderr "no coil case $coil; the cases are [dict keys $coils]"
        exit 1
    }
}
if {$only_coils eq ""} {
    set only_coils [dict keys $coils]
}

set channel [open $grid_config w]
puts $channel "# written by sweep/strong_grid.tcl, which holds the grid\n"
puts $channel "include = \"signoff/amethyst_gate_strong.toml\""
dict for {name setting} $grid {
    lassign $setting place process passives vdd temp
    puts $channel "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    foreach kind {res cap hbt} {
        puts $channel "$kind = \"$passives\""
    }
    puts $channel "params = { vdd_mix = $vdd }"
}
close $channel

# runs and their figures
set runs {}
set failures {}

proc run_points {points} {
    set jobs {}
    foreach {point case} $points {
        set job [list $::grid_config strong $point $::folder/[run_name $point $case]]
        if {$case ne ""} {
            lappend job --at [lindex [dict get $::coils $case] 0]
        }
        lappend jobs $job
    }
    run_jobs $jobs $::parallel
    foreach {point case} $points {
        set run [run_name $point $case]
        if {[catch {command_figures $::folder/$run strong} figures]} {
            lappend ::failures "$run failed ($figures, log $::folder/$run.log)"
            set figures {}
        } else {
            set missing {}
            foreach name $::needed {
                if {![dict exists $figures $name]} {
                    lappend missing $name
                }
            }
            if {[llength $missing]} {
                lappend ::failures "$run: the bench printed no [join $missing {, }]"
            }
        }
        dict set ::runs $run [list $point $case $figures]
    }
}

proc value {run name} {
    set figures [lindex [dict get $::runs $run] 2]
    if {[llength $name] > 1} {
        set values [lmap part $name {value $run $part}]
        if {"missing" in $values} {
            return missing
        }
        return [tcl::mathfunc::max {*}$values]
    }
    if {![dict exists $figures $name]} {
        return missing
    }
    return [dict get $figures $name]
}

# a figure for a table, marked where it misses its bound
proc shown {run name} {
    set figure [value $run $name]
    if {$figure eq "missing"} {
        return $figure
    }
    if {[string match max_device_* $name] && $figure > $::device_max
            || [string match min_junction_* $name] && $figure < $::junction_min} {
        lappend ::misses "$name reads $figure V at $run"
        return "$figure (miss)"
    }
    return $figure
}

proc worst {figure names} {
    lassign $figure key name sense
    set found {}
    foreach run $names {
        set figure [value $run $name]
        if {$figure ne "missing"} {
            lappend found $run $figure
        }
    }
    if {[llength $found] == 0} {
        return {}
    }
    return [measure::extreme [dict keys $found] [dict values $found] $sense]
}

# passive corner that widens the swing at the gain switch's drain
run_points {tt_bcs_hv_cold {} tt_wcs_hv_cold {}}
set comparison {}
foreach passives {bcs wcs} {
    lappend comparison [list $passives [value tt_${passives}_hv_cold max_device_hg_v] \
        [value tt_${passives}_hv_cold min_junction_hg_v]]
}
lassign $comparison bcs wcs
if {"missing" in [concat $bcs $wcs]} {
    lappend failures "the passive corners could not be compared"
    set chosen {}
} elseif {[lindex $bcs 1] >= [lindex $wcs 1] && [lindex $bcs 2] <= [lindex $wcs 2]} {
    set chosen bcs
} elseif {[lindex $wcs 1] >= [lindex $bcs 1] && [lindex $wcs 2] <= [lindex $bcs 2]} {
    set chosen wcs
} else {
    set chosen {bcs wcs}
}

# grid
set points {}
dict for {name setting} $grid {
    lassign $setting place process passives
    if {$passives in $chosen && ($only_points eq "" || $place in $only_points) && ![dict exists $runs $name]} {
        lappend points $name {}
    }
}
run_points $points
set grid_runs {}
foreach run [dict keys $runs] {
    if {[lindex [dict get $grid $run] 2] in $chosen} {
        lappend grid_runs $run
    }
}

# coils at the worst high-gain points
set coil_points {}
foreach figure $worst_figures {
    if {[lindex $figure 0] in {hg_device hg_others hg_cascode hg_junction}} {
        set found [worst $figure $grid_runs]
        if {$found ne "" && [lindex $found 1] ni $coil_points} {
            lappend coil_points [lindex $found 1]
        }
    }
}
set points {}
foreach point $coil_points {
    foreach case $only_coils {
        lappend points $point $case
    }
}
run_points $points

# tables, with the other passive corner's point left out
set judged {}
dict for {run setting} $runs {
    if {$run in $grid_runs || [lindex $setting 1] ne ""} {
        lappend judged $run
    }
}
set misses {}
set point_rows {}
set mode_rows [dict create hg {} lg {} off {}]
foreach run $judged {
    lassign [dict get $runs $run] point case
    lassign [dict get $grid $point] place process passives vdd temp
    set coil [expr {$case eq "" ? "nominal" : [lindex [dict get $coils $case] 1]}]
    lappend point_rows [list $run $process $passives $vdd $temp $coil [shown $run p1db_hg_dbm] \
        [shown $run switchback_dbm] [shown $run min_junction_change_v]]
    foreach mode $modes {
        set row [list $run [shown $run max_device_${mode}_v]]
        foreach group $groups {
            lappend row [shown $run max_device_${mode}_${group}_v]
        }
        lappend row [shown $run min_junction_${mode}_v]
        dict lappend mode_rows $mode $row
    }
}

set worst_rows {}
set corners {}
foreach figure $worst_figures {
    lassign $figure key name sense label
    set found [worst $figure $judged]
    if {$found eq ""} {
        lappend worst_rows [list $label none missing]
        continue
    }
    lassign $found figure run
    lappend worst_rows [list $label $run $figure]
    if {$key in $corner_figures} {
        dict lappend corners $run $label
    }
}

# corners for the strong configuration
set channel [open $worst_file w]
puts $channel "# written by sweep/strong_grid.tcl from the grid in $output, to be copied into"
puts $channel "# signoff/amethyst_gate_strong.toml"
dict for {run labels} $corners {
    lassign [dict get $runs $run] point case
    lassign [dict get $grid $point] place process passives vdd temp
    set params "vdd_mix = $vdd"
    if {$case ne ""} {
        append params ", [string map {= { = }} [lindex [dict get $coils $case] 0]]"
    }
    puts $channel "\n# worst point for [join $labels {; }]"
    puts $channel "\[\[corner\]\]\nname = \"$run\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    foreach kind {res cap hbt} {
        puts $channel "$kind = \"$passives\""
    }
    puts $channel "params = { $params }"
}
close $channel

set channel [open $output w]
puts $channel "Strong-input grid\n=================\n"
puts $channel [paragraph "Written by \`\`make strong-grid\`\` (sweep/strong_grid.tcl) on
[clock format [clock seconds] -format %Y-%m-%d -gmt 1], outside CI, as \`\`$command\`\`, from
\`\`signoff sim $grid_config strong --corner POINT --samples 0\`\` with \`\`--at tol_COIL=SCALE\`\`
for the coils. lna_core is extracted from its drawn layout, and the design is commit
[design_commit]. The strong bench runs at every process, supply end and temperature end with
the passive corner that widens the swing at the gain switch's drain, then with each coil 5 %
above and below its value at the worst high-gain points. A figure beyond 1.5 V between device
terminals or under -0.3 V at a junction is marked as a miss."]
if {$only_points ne "" || [llength $only_coils] < [dict size $coils]} {
    puts $channel [paragraph "This run was narrowed to the points
[join [lsort -unique [concat tt_hv_cold $only_points]] {, }] and the coil cases [join $only_coils {, }]."]
}
puts $channel "Passive corner\n--------------\n"
write_table $channel {Passives {HG device V} {HG junction V}} $comparison
if {$chosen eq ""} {
    puts $channel "The passive corners could not be compared, so the grid was not run.\n"
} else {
    puts $channel "The grid runs with [join $chosen { and }] passives.\n"
}
puts $channel "Points\n------\n"
write_table $channel {Point Process Passives {Supply V} {Temp C} Coils {HG P1dB dBm} {Switch-back dBm} \
    {Change junction V}} $point_rows
foreach mode $modes {
    set title [dict get $mode_names $mode]
    puts $channel "$title\n[string repeat - [string length $title]]\n"
    write_table $channel {Point {Device V} {Switch V} {Cascode V} {Input V} {Other V} {Junction V}} \
        [dict get $mode_rows $mode]
}
puts $channel "Worst points\n------------\n"
write_table $channel {Figure Point Value} $worst_rows
write_misses $channel [concat $failures $misses] "Every figure meets its bound at every point."
close $channel

puts "[dict size $runs] runs in [expr {[clock seconds] - $started}] s written to $output and $worst_file,\
[llength $misses] misses, [llength $failures] failures"
foreach failure $failures {
    puts "failed: $failure"
}
exit [expr {[llength $failures] > 0}]

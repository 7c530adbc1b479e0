# usage: tclsh sweep/switchback.tcl OUTPUT.rst ?JOBS? ?CORNERS?
# CORNERS defaults to every corner of the strong configuration

source [file join [file dirname [info script]] signoff_runs.tcl]
source [file join [file dirname [info script]] switchback_search.tcl]

lassign $argv output parallel corners
if {$output eq ""} {
    puts stderr "usage: tclsh sweep/switchback.tcl OUTPUT.rst ?JOBS? ?CORNERS?"
    exit 2
}
if {$parallel eq ""} {
    set parallel 5
}
set command [join [list tclsh sweep/switchback.tcl {*}[lmap word $argv {
    expr {$word eq "" || [llength $word] > 1 ? "\"$word\"" : $word}
}]]]
set config sweep/switchback.toml
set strong_config signoff/amethyst_gate_strong.toml
set folder build/switchback
file delete -force $folder
set started [clock seconds]

# corners of the strong configuration, in its order
set channel [open $strong_config r]
set text [read $channel]
close $channel
set configured {}
set table ""
foreach line [split $text \n] {
    if {[regexp {^\[\[?([\w.]+)\]\]?\s*$} $line -> table]} {
        continue
    }
    if {$table eq "corner" && [regexp {^name = "([^"]+)"$} $line -> name]} {
        lappend configured $name
    }
}
if {[llength $configured] == 0} {
    puts stderr "switchback: no corner in $strong_config"
    exit 1
}
if {$corners eq ""} {
    set corners $configured
}

# every corner at one level a round, upwards from start while every corner
# holds and downwards while one does not
set start -22
set bound -0.3
set figures {}
set failures {}
proc round {level} {
    global corners config folder parallel figures failures bound
    set jobs {}
    foreach corner $corners {
        lappend jobs [list $config change $corner $folder/${corner}_$level --at switchback_level=$level]
    }
    run_jobs $jobs $parallel
    set verdict holds
    foreach corner $corners {
        if {[catch {command_figures $folder/${corner}_$level change} found]
                || ![dict exists $found min_junction_change_v]} {
            lappend failures "$corner at $level dBm: $found (log $folder/${corner}_$level.log)"
            set verdict failed
            continue
        }
        set volts [dict get $found min_junction_change_v]
        dict set figures $corner $level $volts
        if {$volts < $bound && $verdict eq "holds"} {
            set verdict misses
        }
    }
    return $verdict
}

set level [lindex [search_level $start round] 0]
set levels [lsort -integer -unique [concat {*}[lmap corner $corners {
    expr {[dict exists $figures $corner] ? [dict keys [dict get $figures $corner]] : {}}
}]]]
set rows {}
foreach corner $corners {
    set row [list $corner]
    foreach tried $levels {
        if {[dict exists $figures $corner $tried]} {
            set volts [dict get $figures $corner $tried]
            lappend row [expr {$volts < $bound ? "$volts (miss)" : $volts}]
        } else {
            lappend row ""
        }
    }
    lappend rows $row
}

set channel [open $output w]
puts $channel "Switch-back level\n=================\n"
puts $channel [paragraph "Written by \`\`make switchback\`\` (sweep/switchback.tcl) on
[clock format [clock seconds] -format %Y-%m-%d -gmt 1], outside CI, as \`\`$command\`\`, from
\`\`signoff sim $config change --corner CORNER --samples 0 --at switchback_level=LEVEL\`\`.
lna_core is extracted from its drawn layout, and the design is commit [design_commit]. The strong
bench's mode change (lg falls under a steady tone and the run follows it for 0.5 us) runs at
every corner of the strong configuration at one level a round, in 1 dB steps from $start dBm,
upwards while the lowest n-diffusion junction stays at -0.3 V or above at every corner and
downwards while it does not. The table gives that junction voltage in volts."]
write_table $channel [concat Corner [lmap tried $levels {string cat "$tried dBm"}]] $rows
if {[llength $failures] == 0} {
    puts $channel [paragraph "The switch-back level is $level dBm."]
} else {
    write_misses $channel $failures ""
}
close $channel

puts "[llength $corners] corners in [expr {[clock seconds] - $started}] s written to $output, level $level dBm, [llength $failures] failures"
foreach failure $failures {
    puts "failed: $failure"
}
exit [expr {[llength $failures] > 0}]

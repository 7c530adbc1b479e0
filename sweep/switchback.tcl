# usage: tclsh sweep/switchback.tcl OUTPUT.rst ?JOBS? ?CORNERS?
# CORNERS defaults to every corner of the strong configuration

source [file join [file dirname [info script]] signoff_runs.tcl]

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

run_jobs [lmap corner $corners {list $config change $corner $folder/$corner}] $parallel

# each corner's levels and its largest level that holds
set failures {}
set rows {}
set levels {}
foreach corner $corners {
    if {[catch {command_figures $folder/$corner change} figures]} {
        lappend failures "$corner: $figures (log $folder/$corner.log)"
        lappend rows [list $corner failed {}]
        continue
    }
    if {![dict exists $figures switchback_dbm]} {
        lappend failures "$corner: no switchback_dbm"
        continue
    }
    set tried {}
    dict for {name value} $figures {
        if {[regexp {^min_junction_change_([mp])(\d+)_v$} $name -> sign magnitude]} {
            lappend tried "[expr {$sign eq "m" ? -$magnitude : $magnitude}] dBm: $value V"
        }
    }
    set level [dict get $figures switchback_dbm]
    lappend levels $level
    lappend rows [list $corner $level [join $tried {, }]]
}

set channel [open $output w]
puts $channel "Switch-back level\n=================\n"
puts $channel [paragraph "Written by \`\`make switchback\`\` (sweep/switchback.tcl) on
[clock format [clock seconds] -format %Y-%m-%d -gmt 1], outside CI, as \`\`$command\`\`, from
\`\`signoff sim $config change --corner CORNER --samples 0\`\`. lna_core is extracted from its
drawn layout, and the design is commit [design_commit]. At each corner the strong bench's mode
change (lg falls under a steady tone and the run follows it for 0.5 us) is run in 1 dB steps,
upwards from -22 dBm while the lowest n-diffusion junction stays at -0.3 V or above and
downwards while it does not. The switch-back level is the largest level that holds at every
corner."]
write_table $channel {Corner {Largest level dBm} {Lowest junction through the change}} $rows
if {[llength $failures] == 0 && [llength $levels]} {
    set level [tcl::mathfunc::min {*}$levels]
    puts $channel [paragraph "The switch-back level is $level dBm."]
} else {
    write_misses $channel $failures ""
}
close $channel

puts "[llength $corners] corners in [expr {[clock seconds] - $started}] s written to $output, [llength $failures] failures"
foreach failure $failures {
    puts "failed: $failure"
}
exit [expr {[llength $failures] > 0}]

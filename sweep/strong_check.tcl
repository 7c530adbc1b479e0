# tclsh sweep/strong_check.tcl RECORD CORNER CORE
# CORE is extracted or schematic
source sweep/signoff_runs.tcl
source benches/strong_runs.tcl
source benches/post/strong_read.tcl

lassign $argv record corner core
if {$record eq "" || $corner eq "" || $core ni {extracted schematic}} {
    puts stderr "usage: tclsh sweep/strong_check.tcl RECORD CORNER extracted|schematic"
    exit 2
}
set limit 2e-3
set hold_stop 1.5e-6
set recovery 1e-6
set fast $strong::fast

proc stop {message} {
    puts stderr "strong check: $message"
    exit 1
}

# the bench at the corner, whose figures and decks the long runs repeat
set base [file normalize build/strong_check]
file delete -force $base
set options [list --corner $corner --samples 0 --out [file join $base bench]]
if {$core eq "schematic"} {
    lappend options --schematic
}
# signoff sim exits 1 on a missed row as well, so its own words tell a
# bench that stopped
set started [clock seconds]
file mkdir $base
catch {exec signoff sim signoff/amethyst_gate_strong.toml strong {*}$options > [file join $base signoff.log] 2>@1}
set channel [open [file join $base signoff.log] r]
set text [read $channel]
close $channel
puts -nonewline $text
if {[string match "*exited with*" $text] || ![string match "*strong $corner:*" $text]} {
    stop "the bench did not finish at $corner, see [file join $base signoff.log]"
}
set bench [file join $base bench spec strong $corner]
if {[catch {open [file join $bench command.log] r} channel]} {
    stop "the bench left no command.log in $bench"
}
set figures {}
foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
close $channel
foreach name {p1db_hg_dbm switchback_dbm max_device_hg_v min_junction_hg_v min_junction_change_v} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        stop "the bench at $corner printed no $name"
    }
}

# the binding high-gain hold from its operating point, and the mode change,
# both long enough to need no preset
set folder [file join $base long]
file mkdir $folder
file copy [file join $bench .spiceinit] $folder
strong::setup $folder [file join $bench header.spice] [file join $bench cells.spice] 2
strong::write_deck hold hold [dict create pin [dict get $figures p1db_hg_dbm] stop $hold_stop] $fast
strong::launch hold
strong::write_change change [dict get $figures switchback_dbm] $recovery
strong::launch change
set failures [strong::wait]
strong::write_times [file join $folder strong_threads.txt]
if {[llength $failures]} {
    stop [join $failures "; "]
}

# the long hold's figures in its last 10 ns, and its drift over the last 0.5 us
set table [strong::table]
set data [strong::data hold]
set found [strong::window_figures $table $data [expr {$hold_stop - 10e-9}] $hold_stop]
set peaks [lmap group [dict keys [dict get $table groups]] {lindex [dict get $found $group] 0}]
set device [tcl::mathfunc::max {*}$peaks]
set junction [lindex [dict get $found junction] 0]
set drifts [strong::drifts $data [expr {$hold_stop - 0.5e-6}] $hold_stop]
set change [lindex [strong::change change $recovery] 0]

set rows [list \
    "max_device_v, high-gain binding hold" max_device_hg_v $device \
    "min_junction_v, high-gain binding hold" min_junction_hg_v $junction \
    "min_junction_change_v" min_junction_change_v $change]
set worst 0.0
set lines {}
foreach {label name long} $rows {
    set short [dict get $figures $name]
    set difference [expr {($long - $short) * 1e3}]
    set worst [expr {max($worst, abs($difference))}]
    lappend lines [list $label [format %.4f $short] [format %.4f $long] [format %+.1f $difference]]
}
set agree [expr {$worst <= $limit * 1e3}]

set netlist [expr {$core eq "schematic" ? "the schematic core" : "the extracted core"}]
set date [clock format $started -format %Y-%m-%d]
set channel [open $record w]
puts $channel "Strong bench check"
puts $channel "=================="
puts $channel ""
puts $channel "Written by \`\`make strong-check\`\` (sweep/strong_check.tcl) from \`\`signoff sim\`\` of the strong bench at $corner on $netlist, from the design of commit [design_commit], $date."
puts $channel ""
puts $channel "The bench's high-gain binding hold at the 1 dB point ([dict get $figures p1db_hg_dbm] dBm) was run"
puts $channel "again for [format %.1f [expr {$hold_stop * 1e6}]] us from its operating point, and its mode change at the switch-back level"
puts $channel "([dict get $figures switchback_dbm] dBm) with [format %.1f [expr {$recovery * 1e6}]] us of recovery. The long hold's figures are read in its"
puts $channel "last 10 ns, where ls2 drifted [format %.3f [expr {[dict get $drifts ls2] * 1e3}]] mV and mid [format %.3f [expr {[dict get $drifts mid] * 1e3}]] mV over the last 0.5 us."
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Figure"
puts $channel "     - Bench (V)"
puts $channel "     - Long run (V)"
puts $channel "     - Difference (mV)"
foreach line $lines {
    lassign $line label short long difference
    puts $channel "   * - $label"
    puts $channel "     - $short"
    puts $channel "     - $long"
    puts $channel "     - $difference"
}
puts $channel ""
if {$agree} {
    puts $channel "The figures agree within [format %.0f [expr {$limit * 1e3}]] mV (largest difference [format %.1f $worst] mV)."
} else {
    puts $channel "The figures differ by up to [format %.1f $worst] mV, more than the [format %.0f [expr {$limit * 1e3}]] mV allowed."
}
close $channel
puts [join [lmap line $lines {join $line "  "}] \n]
if {!$agree} {
    stop "bench and long runs differ by [format %.1f $worst] mV at $corner"
}

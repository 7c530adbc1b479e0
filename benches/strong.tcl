source tcl/setup.tcl

source tcl/command_bench.tcl
set folder [command_bench "strong bench"]
source benches/strong_runs.tcl
source benches/post/strong_read.tcl

# largest input at which lg may fall, from the switch-back record
set switchback_dbm -22

# one hold at a mode's limit, the first from its operating point and the
# second preset from the first; the drift of ls2 and mid is read from lead
# to the end of a hold, and its figures in its last 10 ns
set hold_stop 60e-9
set hold_lead 30e-9
set staircase_lead 10e-9
# the lowest junction through the mode change comes 7 to 12 ns after lg
# falls at every corner of the strong configuration, and ls2 stays above
# +0.15 V from 160 ns on, so 200 ns of recovery holds it
set recovery 200e-9
set drift_limit 1e-3

# each run is one ngspice thread. reltol 1e-3 with a breakpoint every
# 20 ps keeps the figures within 1 mV of reltol 1e-4, and klu takes a
# third off the time; +5 dBm in low gain stops on a too small step there
# and runs with gear at the corner's reltol; 1 nS on every node carries
# the off state's floating nodes
set fast $strong::fast
set threads 8
if {[info exists env(STRONG_THREADS)]} {
    set threads $env(STRONG_THREADS)
}
strong::setup $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $threads

if {[catch {strong::check_table $env(SIGNOFF_NETLIST)} found]} {
    fail $found
}
set missing {}
foreach {name type terminals} $strong_devices {
    if {$name ni $found} {
        lappend missing $name
    }
}
if {[llength $missing]} {
    fail "the netlist has no device of [join $missing {, }]"
}

# the 1 dB point, rounded so that a check run can repeat the hold exactly
proc after_staircase {name} {
    global hold_stop fast p1db
    lassign [strong::steps hg hg] steps
    set powers {}
    set gains {}
    foreach step [lsort -real -index 0 $steps] {
        lappend powers [lindex $step 0]
        lappend gains [lindex $step 1]
    }
    set p1db [format %.3f [measure::compression_point_dbm $powers $gains]]
    strong::write_deck hg_first hold [dict create pin $p1db stop $hold_stop] $fast
    strong::launch hg_first after_first
}

proc after_first {name} {
    global hold_stop fast p1db presets
    set presets [strong::presets $name]
    strong::write_deck hg_hold hold [dict create pin $p1db stop $hold_stop] $fast [dict get $presets initial]
    strong::launch hg_hold
}

# the longest runs first
strong::write_change change $switchback_dbm $recovery
strong::launch change
strong::write_deck hg hg {} $fast
strong::launch hg after_staircase
foreach part {lg off} {
    strong::write_deck $part $part {} $fast
    strong::launch $part
}
strong::write_deck lg5 lg5 {} "method=gear rshunt=1e9 klu"
strong::launch lg5

set failures [strong::wait]
strong::write_times [file join $folder strong_threads.txt]
if {[llength $failures]} {
    fail [join $failures "; "]
}

# the high-gain bias check is the bench's
set channel [open [file join $folder strong_hg.log] r]
set text [read $channel]
close $channel
if {![regexp -line {^id_m1_ma = (\S+)$} $text -> current] || ![string is double -strict $current]} {
    fail "hg: no bias check in the log"
}
puts "id_m1_ma = $current"

if {[catch {source benches/post/strong.tcl} message]} {
    fail $message
}

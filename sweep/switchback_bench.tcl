source tcl/setup.tcl
source tcl/command_bench.tcl
set folder [command_bench "switch-back search"]
source benches/strong_runs.tcl
source benches/post/strong_read.tcl
source sweep/switchback_search.tcl

# the strong bench's mode change at the level that --at switchback_level sets
if {[catch {switchback_level [array get env]} level]} {
    fail $level
}
set recovery 200e-9

strong::setup $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) 1
strong::write_change change $level $recovery
strong::launch change
set failures [strong::wait]
strong::write_times [file join $folder strong_threads.txt]
if {[llength $failures]} {
    fail [join $failures "; "]
}
puts "switchback_level_dbm = $level"
puts "min_junction_change_v = [format %.4f [lindex [strong::change change $recovery] 0]]"

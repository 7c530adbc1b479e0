source tcl/setup.tcl
source tcl/command_bench.tcl
set folder [command_bench "switch-back search"]
source benches/strong_runs.tcl
source benches/post/strong_read.tcl

# the strong bench's mode change in 1 dB steps, up from start while the
# junction holds and down while it does not, one run at a time
set start -22
set lowest -35
set highest 0
set bound -0.3
set recovery 500e-9

strong::setup $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) 1
set results {}

proc run_name {level} {
    return change_[expr {$level < 0 ? "m[expr {-$level}]" : "p$level"}]
}

proc try {level} {
    global recovery
    strong::write_change [run_name $level] $level $recovery
    strong::launch [run_name $level] [list judged $level]
}

proc judged {level name} {
    global results bound lowest highest recovery
    dict set results $level [lindex [strong::change $name $recovery] 0]
    set holds [expr {[dict get $results $level] >= $bound}]
    set next [expr {$holds ? $level + 1 : $level - 1}]
    if {[dict exists $results $next]} {
        return
    }
    if {$next < $lowest || $next > $highest} {
        error "no change between $lowest and $highest dBm brackets the bound"
    }
    try $next
}

try $start
set failures [strong::wait]
strong::write_times [file join $folder strong_threads.txt]
if {[llength $failures]} {
    fail [join $failures "; "]
}

set held {}
foreach level [lsort -integer [dict keys $results]] {
    set volts [dict get $results $level]
    puts "min_junction_change_[string range [run_name $level] 7 end]_v = [format %.4f $volts]"
    if {$volts >= $bound} {
        lappend held $level
    }
}
if {[llength $held] == 0} {
    fail "the junction holds at no level tried"
}
puts "switchback_dbm = [tcl::mathfunc::max {*}$held]"

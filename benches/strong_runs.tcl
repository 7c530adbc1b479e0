namespace eval strong {
    variable folder
    variable header
    variable netlist
    variable limit 8
    variable queue {}
    variable running {}
    variable failures {}
    variable times {}
    variable done 0
}

proc strong::setup {folder header netlist {limit 8}} {
    set ::strong::folder $folder
    set ::strong::header $header
    set ::strong::netlist $netlist
    if {![string is integer -strict $limit] || $limit < 1} {
        error "strong: $limit is no number of threads"
    }
    set ::strong::limit $limit
}

# the cells, one segment of benches/strong, the corner's header, then the
# run's parameters and options, because the last .param of a name wins;
# the first control block names the run for the segment's files
proc strong::write_deck {name segment parameters options {initial {}}} {
    variable folder
    variable header
    variable netlist
    set channel [open [file join $folder strong_$name.sp] w]
    puts $channel "amethyst-gate strong input, $name"
    puts $channel ".control\nset run = $name\n.endc"
    puts $channel ".include $netlist"
    puts $channel ".include [file normalize [file join benches strong $segment.inc]]"
    puts $channel ".include $header"
    dict for {key value} $parameters {
        puts $channel ".param $key=$value"
    }
    puts $channel ".option $options"
    dict for {node value} $initial {
        puts $channel ".ic v($node)=$value"
    }
    puts $channel ".end"
    close $channel
}

# the mode change: lg falls at change_fall under a tone at level dBm, and
# the run follows the fall for recovery seconds on a 25 ps tick
namespace eval strong {
    variable fast "reltol=1e-3 rshunt=1e9 klu"
    variable change_fall 10e-9
}

proc strong::write_change {name level recovery} {
    variable fast
    variable change_fall
    write_deck $name change [dict create switchback $level fall $change_fall \
        stop [expr {$change_fall + $recovery + 1e-9}] tick 25p] $fast
}

# runs wait in order for a free thread; each finished run's log is read for
# errors before its continuation, called with the run's name, may start more
proc strong::launch {name {then {}}} {
    variable queue
    lappend queue [list $name $then]
    Pump
}

proc strong::Pump {} {
    variable queue
    variable running
    variable limit
    variable folder
    while {[dict size $running] < $limit && [llength $queue]} {
        set queue [lassign $queue entry]
        lassign $entry name then
        set command "cd '$folder' && ngspice -b strong_$name.sp > strong_$name.log 2>&1;\
            status=\$?; times > strong_$name.times; exit \$status"
        set channel [open |[list sh -c $command] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list strong::Finished $name $channel $then]
        dict set running $name [clock milliseconds]
    }
}

proc strong::Finished {name channel then} {
    variable running
    variable queue
    variable failures
    variable times
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set wall [expr {([clock milliseconds] - [dict get $running $name]) / 1000.0}]
    dict unset running $name
    if {[catch {close $channel} message]} {
        lappend failures "ngspice stopped on $name ($message)"
    } elseif {[catch {CheckLog $name} message]} {
        lappend failures $message
    } elseif {$then ne "" && [catch {{*}$then $name} message]} {
        lappend failures "$name: $message"
    }
    if {[catch {ProcessorTime $name} processor]} {
        lappend failures $processor
        set processor 0.0
    }
    dict set times $name [list $wall $processor]
    Pump
    if {[dict size $running] == 0 && [llength $queue] == 0} {
        set ::strong::done 1
    }
}

# an error line, a step too small or a resistor past its vmax voids the run
proc strong::CheckLog {name} {
    variable folder
    set path [file join $folder strong_$name.log]
    if {[catch {open $path r} channel]} {
        error "$name: no log ($channel)"
    }
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match -nocase "*error*" $line] || [string match -nocase "*too small*" $line]
                || [string match -nocase "*specified by vmax*" $line]} {
            error "$name: $line"
        }
    }
}

# user and system time of ngspice, the second line of the shell's times
proc strong::ProcessorTime {name} {
    variable folder
    set path [file join $folder strong_$name.times]
    if {[catch {open $path r} channel]} {
        error "$name: no processor time ($channel)"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set total 0.0
    set fields [regexp -all -inline {(\d+)m([0-9.]+)s} [lindex $lines 1]]
    if {[llength $fields] != 6} {
        error "$name: \"[lindex $lines 1]\" is not a line of times"
    }
    foreach {all minutes seconds} $fields {
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# every run to its end, then one failure message for all that failed
proc strong::wait {} {
    variable running
    variable queue
    if {[dict size $running] || [llength $queue]} {
        vwait ::strong::done
    }
    set ::strong::done 0
    return $::strong::failures
}

# wall and processor seconds of each run, beside its log
proc strong::write_times {path} {
    variable times
    set channel [open $path w]
    puts $channel [format "%-12s %8s %8s" run wall_s cpu_s]
    dict for {name pair} $times {
        lassign $pair wall processor
        puts $channel [format "%-12s %8.1f %8.1f" $name $wall $processor]
    }
    close $channel
}

source tcl/setup.tcl

# six signoff sim runs at a time, each job {config bench corner out ?flag?},
# and a run that fails leaves its log for the record to name
proc run_jobs {jobs} {
    set waiting $jobs
    set running {}
    while {[llength $waiting] > 0 || [dict size $running] > 0} {
        while {[llength $waiting] > 0 && [dict size $running] < 6} {
            set waiting [lassign $waiting job]
            lassign $job config bench corner out flag
            file mkdir [file dirname $out]
            set command [list signoff sim $config $bench --corner $corner --samples 0 --out $out]
            if {$flag ne ""} {
                lappend command $flag
            }
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            dict set running $channel $out
            set text($channel) ""
        }
        foreach channel [dict keys $running] {
            append text($channel) [read $channel]
            if {[eof $channel]} {
                fconfigure $channel -blocking 1
                catch {close $channel}
                set log [open [dict get $running $channel].log w]
                puts -nonewline $log $text($channel)
                close $log
                dict unset running $channel
            }
        }
        after 200
    }
}

# a row's figure, or "failed" where the run left none
proc figure {out row corner} {
    if {[catch {measure::read_value [file join $out spec values.csv] $row $corner} value]} {
        return failed
    }
    return $value
}

# a figure that the bench prints but no row holds
proc printed {out bench corner name} {
    set path [file join $out spec $bench $corner run.log]
    if {[catch {open $path r} channel]} {
        return failed
    }
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        return failed
    }
    return $value
}

# the closing paragraph of a record: a line where nothing missed, else the list
proc write_misses {channel misses clean} {
    if {[llength $misses] == 0} {
        puts $channel $clean
        return
    }
    puts $channel "Misses:\n"
    foreach miss $misses {
        puts $channel "- $miss"
    }
}

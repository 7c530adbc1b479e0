source tcl/setup.tcl

# signoff sim runs, six at a time unless told, each job {config bench corner
# out ?option ...?}, and a run that fails leaves its log for the record to name
proc run_jobs {jobs {parallel 6}} {
    set waiting $jobs
    set running {}
    while {[llength $waiting] > 0 || [dict size $running] > 0} {
        while {[llength $waiting] > 0 && [dict size $running] < $parallel} {
            set waiting [lassign $waiting job]
            set options [lassign $job config bench corner out]
            file mkdir [file dirname $out]
            set command [list signoff sim $config $bench --corner $corner --samples 0 --out $out {*}$options]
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

# a figure that the bench prints but no row holds, from the deck's log or
# from the post script's (post.log)
proc printed {out bench corner name {log run.log}} {
    set path [file join $out spec $bench $corner $log]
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

# every figure that a command bench printed in one run, as a dict by name;
# the command's own messages share its log, so any other line is taken as
# the command's failure
proc command_figures {out bench} {
    set logs [glob -nocomplain -directory [file join $out spec $bench] */command.log]
    if {[llength $logs] != 1} {
        error "[llength $logs] command logs of $bench in $out"
    }
    set channel [open [lindex $logs 0] r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![measure::IsNumber $value]} {
            error "$bench in $out: $line"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$bench in $out printed nothing"
    }
    return $figures
}

# the least of a printed figure over a mismatch run's samples, as {value sample}
proc least_sample {out bench corner name count} {
    set names {}
    set values {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend names "sample $sample"
        lappend values [printed $out $bench ${corner}_sample_$sample $name]
    }
    return [measure::extreme $names $values min]
}

# the commit that a record's runs simulated
proc design_commit {} {
    set commit [exec git rev-parse --short HEAD]
    set changed [exec git status --porcelain -- xschem ip layout benches model signoff]
    if {$changed ne ""} {
        set paths [lmap line [split $changed \n] {string range $line 3 end}]
        append commit " with uncommitted changes to [join $paths {, }]"
    }
    return $commit
}

# a miss where a figure is missing or out of its bounds, else ""
proc judge {label value unit min max} {
    if {![measure::IsNumber $value]} {
        return "$label has no figure ($value)"
    }
    if {$min ne "" && $value < $min} {
        return "$label reads $value $unit, under $min $unit"
    }
    if {$max ne "" && $value > $max} {
        return "$label reads $value $unit, over $max $unit"
    }
    return ""
}

# an rst simple table, each column as wide as its widest entry
proc write_table {channel header rows} {
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        set widths [lmap width $widths entry $row {expr {max($width, [string length $entry])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    puts $channel $rule
    puts $channel [table_line $widths $header]
    puts $channel $rule
    foreach row $rows {
        puts $channel [table_line $widths $row]
    }
    puts $channel "$rule\n"
}

proc table_line {widths row} {
    string trimright [join [lmap width $widths entry $row {format %-*s $width $entry}] "  "]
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

# a paragraph broken into lines of at most 90 characters
proc paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 90} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

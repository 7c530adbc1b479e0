# usage: tclsh sweep/results_table.tcl RUN_FOLDER DOCUMENT...
# rewrites the results table of a document from signoff's table.md and
# values.csv in RUN_FOLDER/spec, between the two marker comments
source [file join [file dirname [info script]] .. tcl setup.tcl]

set documents [lassign $argv run]
if {$run eq "" || [llength $documents] == 0} {
    puts stderr "usage: tclsh sweep/results_table.tcl RUN_FOLDER DOCUMENT..."
    exit 2
}
set corners {tt ss_hot ss_cold ff_cold fs_wcs_lv_cold}

proc fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot open $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# row names by their words, from the configuration and its locked limits
set names {}
foreach path {signoff/amethyst_gate.limits.toml signoff/amethyst_gate.toml} {
    set name ""
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq {[[spec]]}} {
            set name ""
        } elseif {[regexp {^name = "(.*)"$} $line -> value]} {
            set name $value
        } elseif {[regexp {^about = "(.*)"$} $line -> value] && $name ne ""} {
            dict set names $value $name
        }
    }
}

# limits and states from table.md
set rows {}
foreach line [split [slurp [file join $run spec table.md]] \n] {
    set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    if {[llength $cells] != 8 || [lindex $cells 0] in {Row ---}} {
        continue
    }
    lassign $cells about limit worst unit where least greatest status
    if {![dict exists $names $about]} {
        fail "table.md row \"$about\" matches no row of the configuration"
    }
    lappend rows [dict get $names $about] $about $limit $unit $status
}
if {[llength $rows] == 0} {
    fail "no rows in [file join $run spec table.md]"
}

# values by row and corner; a mismatch row keeps its worst sample
set values [dict create]
set lines [split [string trim [slurp [file join $run spec values.csv]]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "values.csv does not start with its header"
}
foreach line [lrange $lines 1 end] {
    lassign [split $line ,] name where value
    if {![string is double -strict $value]} {
        fail "values.csv: \"$line\" holds no number"
    }
    set corner [lindex $where 0]
    if {$corner ni $corners} {
        set corner tt
    }
    dict lappend values $name,$corner $value
}

proc worst {list limit} {
    if {[string match "at least*" $limit]} {
        return [tcl::mathfunc::min {*}$list]
    }
    return [tcl::mathfunc::max {*}$list]
}

proc shown {value} {
    if {$value == 0} {
        return 0
    } elseif {abs($value) >= 1000} {
        return [format %.0f $value]
    } elseif {abs($value) >= 1} {
        return [format %#.4g $value]
    }
    return [format %.3g $value]
}

# cells of the table, a list a row
set header [concat Row Limit $corners State]
set body {}
foreach {name about limit unit status} $rows {
    set cells [list $about [string trim "$limit $unit"]]
    foreach corner $corners {
        set cell ""
        if {[dict exists $values $name,$corner]} {
            set list [dict get $values $name,$corner]
            set cell [shown [worst $list $limit]]
            if {[llength $list] > 1} {
                append cell " (worst of [llength $list])"
            }
        }
        lappend cells $cell
    }
    lappend cells "[lindex [split $status] 0][expr {[string match *stretch* $status] ? " (stretch)" : ""}]"
    lappend body $cells
}

proc restructured {header body} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach cells [linsert $body 0 $header] {
        set mark "   * -"
        foreach cell $cells {
            lappend lines [string trimright "$mark $cell"]
            set mark "     -"
        }
    }
    return $lines
}

proc markdown {header body} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach cells $body {
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# splice
foreach document $documents {
    if {[string match *.md $document]} {
        set begin "<!-- results table, written by sweep/results_table.tcl -->"
        set end "<!-- end of results table -->"
        set lines [markdown $header $body]
    } else {
        set begin ".. results table, written by sweep/results_table.tcl"
        set end ".. end of results table"
        set lines [restructured $header $body]
    }
    set text [slurp $document]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        fail "$document has no results table markers"
    }
    set head [string trimright [string range $text 0 $first-1]]
    set tail [string trimleft [string range $text [expr {$last + [string length $end]}] end]]
    set channel [open $document w]
    puts -nonewline $channel "$head\n\n$begin\n\n[join $lines \n]\n\n$end\n\n$tail"
    close $channel
}

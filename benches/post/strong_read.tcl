source [file join [file dirname [info script]] strong_devices.tcl]

namespace eval strong {
    variable datasets {}
    variable tone 2.44e9
    variable config [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
        signoff amethyst_gate_strong.toml]
}

# probed node of every net in the device table
proc strong::probe {block net} {
    set ports [dict get $::strong_ports $block]
    if {[dict exists $ports $net]} {
        return "v([dict get $ports $net])"
    }
    return "v([dict get $::strong_instances $block].$net)"
}

# the gate oxide and the channel are judged across gate, drain and source
# and gate to body, each device in its group; drain and source to body are
# junctions, judged forward by min_junction_v and printed reverse against
# the kit's breakdown
proc strong::table {} {
    set grouped {}
    dict for {group members} $::strong_groups {
        foreach name $members {
            dict set grouped $name $group
        }
    }
    set groups [dict create]
    foreach group [concat [dict keys $::strong_groups] other] {
        dict set groups $group {}
    }
    set reverse {}
    set junctions {}
    set nets {}
    set names {}
    foreach {name type terminals} $::strong_devices {
        lappend names $name
        set group [expr {[dict exists $grouped $name] ? [dict get $grouped $name] : "other"}]
        set block [lindex [split $name _] 0]
        set nodes {}
        foreach net $terminals {
            set node [probe $block $net]
            lappend nodes $node
            dict set nets $node $net
        }
        lassign $nodes drain gate source body
        set pairs [dict get $groups $group]
        if {[llength [lsort -unique [list $drain $gate $source]]] > 1} {
            lappend pairs $name [list $drain $gate $source]
        }
        if {$gate ne $body} {
            lappend pairs ${name}_gb [list $gate $body]
        }
        dict set groups $group $pairs
        foreach {terminal node} [list d $drain s $source] {
            if {$node ne $body && "${name}_$terminal" ni $reverse} {
                lappend reverse ${name}_$terminal [list $node $body]
            }
        }

        # n diffusion of an nmos against its body, the substrate
        if {$type eq "nmos"} {
            foreach {terminal node} [list d $drain s $source] {
                if {$node ne $body} {
                    lappend junctions ${name}_$terminal $node $body
                }
            }
        }
    }
    dict for {group members} $::strong_groups {
        foreach name $members {
            if {$name ni $names} {
                error "strong: group $group names $name, which the device table lacks"
            }
        }
    }
    return [dict create groups $groups reverse $reverse junctions $junctions nets $nets]
}

# every sg13_lv instance of lna_core and lna_bias in a netlist against the
# table: a schematic by name, type and nets; an extracted cell, whose devices
# are renumbered and whose drain and source may be swapped, by type and nets,
# with its shorted dummies (drain on source) left out
proc strong::check_table {path} {
    if {[catch {open $path r} channel]} {
        error "strong: cannot read the netlist $path"
    }
    set text [read $channel]
    close $channel
    set table {}
    foreach {name type terminals} $::strong_devices {
        dict set table $name [list $type $terminals]
    }
    set blocks {lna_core core lna_bias bias}
    set found {}
    set cell ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set cell ""
            continue
        }
        if {![dict exists $blocks $cell] || ![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(nmos|pmos)\s} $line \
                -> instance drain gate source body type]} {
            continue
        }
        set block [dict get $blocks $cell]

        # fingers drawn as M3[1] or M2a share one entry
        if {[regexp {^(M\d+[A-Z]?)[a-z]?(\[\d+\])?$} $instance -> base]} {
            set name ${block}_[string tolower $base]
            if {![dict exists $table $name]} {
                error "strong: X$instance of $cell is not in the device table"
            }
            lassign [dict get $table $name] expected_type expected_terminals
            if {$type ne $expected_type || [list $drain $gate $source $body] ne $expected_terminals} {
                error "strong: X$instance of $cell is $type on $drain $gate $source $body, the table has $expected_type on $expected_terminals"
            }
            dict set found $name 1
            continue
        }
        if {$drain eq $source} {
            continue
        }
        set match ""
        dict for {name entry} $table {
            lassign $entry expected_type expected_terminals
            lassign $expected_terminals d g s b
            if {[string match ${block}_* $name] && $type eq $expected_type && $gate eq $g && $body eq $b
                    && [lsort [list $drain $source]] eq [lsort [list $d $s]]} {
                set match $name
                break
            }
        }
        if {$match eq ""} {
            error "strong: X$instance of $cell ($type on $drain $gate $source $body) matches no entry of the device table"
        }
        dict set found $match 1
    }
    return [lsort [dict keys $found]]
}

# worst figures of one window of a run: each group's largest terminal
# voltage as {volts device high low time}, the largest reverse junction and
# the lowest junction as {volts junction node time}
proc strong::window_figures {table data t0 t1} {
    set time [dict get $data time]
    set window [list [list $t0 $t1]]
    set result [measure::group_peaks $time $data [dict get $table groups] $window]
    dict set result reverse [measure::terminal_voltage_peak $time $data [dict get $table reverse] $window]
    dict set result junction [measure::junction_voltage_low $time $data [dict get $table junctions] $window]
    return $result
}

# one run's wrdata file, read once
proc strong::data {name {suffix ""}} {
    variable datasets
    variable folder
    set key $name$suffix
    if {![dict exists $datasets $key]} {
        dict set datasets $key [measure::read_wrdata [file join $folder strong_$key.txt]]
    }
    return [dict get $datasets $key]
}

proc strong::wave {data node} {
    if {![dict exists $data $node]} {
        error "strong: no waveform of $node"
    }
    return [dict get $data $node]
}

# mode that the pins show from t0 to t1
proc strong::mode {data t0 t1} {
    set time [dict get $data time]
    set supply [measure::mean $time [wave $data v(vddc)] $t0 $t1]
    set enabled [expr {[measure::mean $time [wave $data v(drive_en)] $t0 $t1] > $supply / 2}]
    set low_gain [expr {[measure::mean $time [wave $data v(drive)] $t0 $t1] > $supply / 2}]
    return [expr {!$enabled ? "off" : ($low_gain ? "lg" : "hg")}]
}

# every hold of a staircase with a tone, each read in its last 10 ns, as
# {power gain t0 t1 start} in time order; the mode must be the staircase's,
# and the gain 5 ns into a hold against its last 10 ns shows whether the
# bias has settled
proc strong::steps {part mode} {
    variable tone
    set read 10e-9
    set data [data $part]
    set time [dict get $data time]
    set out {}
    foreach value [wave $data v(out)] ground [wave $data v(vssc)] {
        lappend out [expr {$value - $ground}]
    }
    set steps {}
    set drift 0.0
    foreach hold [measure::holds $time [wave $data v(envelope)] 1e-6 $read] {
        lassign $hold start end level
        if {$level <= 0} {
            continue
        }
        set t0 [expr {$end - $read}]
        set shown [mode $data $t0 $end]
        if {$shown ne $mode} {
            error "strong: a hold of the $part run at [format %.1f [expr {$t0 * 1e9}]] ns runs in mode $shown"
        }
        set source [measure::tone $time [wave $data v(port)] $tone $t0 $end]
        set gain [measure::voltage_gain_db [measure::tone $time $out $tone $t0 $end] $source]
        lappend steps [list [measure::incident_dbm $source] $gain $t0 $end $start]
        set early [expr {$start + 5e-9}]
        set late [expr {$early + $read}]
        set early_gain [measure::voltage_gain_db [measure::tone $time $out $tone $early $late] \
            [measure::tone $time [wave $data v(port)] $tone $early $late]]
        set drift [expr {max($drift, abs($gain - $early_gain))}]
    }
    if {[llength $steps] == 0} {
        error "strong: the $part run holds no tone"
    }
    return [list $steps $drift]
}

# whole-cycle drift of the slow nodes from t0 to t1, in volts
proc strong::drifts {data t0 t1} {
    variable tone
    set time [dict get $data time]
    set result {}
    foreach net {ls2 mid g1 vcg} {
        dict set result $net [measure::drift $time [wave $data v(xdut.xcore.$net)] $tone $t0 $t1]
    }
    return $result
}

# a first hold from the operating point gives the start of a settled one:
# cs and c4 carry the slow states, so ls2 is preset through the mean across
# cs (drn less ls2) and vcg through its own mean, each fitted from 5 ns on
# with the time constant of its node's impedance; mid follows the hold
# divider within nanoseconds and is preset at its settled mean
proc strong::presets {name} {
    variable tone
    set data [data $name]
    set time [dict get $data time]
    set end [lindex $time end]
    set start 5e-9

    set taus {}
    foreach {net suffix} {ls2 _ls2 vcg _vcg} {
        set impedance [data $name $suffix]
        lassign [lindex [wave $impedance v(xdut.xcore.$net)] 0] re im
        dict set taus $net [measure::pole_tau [lindex [dict get $impedance frequency] 0] $re $im]
    }
    set impedance [data $name _ls2]
    lassign [lindex [wave $impedance v(xdut.xcore.ls2)] 0] ls2_re ls2_im
    lassign [lindex [wave $impedance v(xdut.xcore.mid)] 0] mid_re mid_im
    set follow [expr {($mid_re * $ls2_re + $mid_im * $ls2_im) / ($ls2_re * $ls2_re + $ls2_im * $ls2_im)}]

    set drain [wave $data v(xdut.drn)]
    set ls2 [wave $data v(xdut.xcore.ls2)]
    set across {}
    foreach d $drain s $ls2 {
        lappend across [expr {$d - $s}]
    }
    set tau [dict get $taus ls2]
    set op [expr {[lindex $drain 0] - [lindex $ls2 0]}]
    lassign [measure::slow_preset $op [measure::cycle_means $time $across $tone $start $end] $tau] preset settled
    set ls2_preset [expr {[lindex $drain 0] - $preset}]

    # mid's last whole cycle, moved by its share of what ls2 has still to drift
    set remaining [expr {($op - $preset) * exp(-$end / $tau)}]
    set mid_end [measure::cycle_mean $time [wave $data v(xdut.xcore.mid)] $tone [expr {$end - 1.0 / $tone}]]
    set mid_preset [expr {$mid_end + $follow * $remaining}]

    set vcg [wave $data v(xdut.xcore.vcg)]
    lassign [measure::slow_preset [lindex $vcg 0] [measure::cycle_means $time $vcg $tone $start $end] \
        [dict get $taus vcg]] vcg_preset

    set initial [dict create xdut.xcore.ls2 $ls2_preset xdut.xcore.mid $mid_preset xdut.xcore.vcg $vcg_preset]
    set shifts [dict create ls2 [expr {$ls2_preset - [lindex $ls2 0]}] \
        mid [expr {$mid_preset - [lindex [wave $data v(xdut.xcore.mid)] 0]}] \
        vcg [expr {$vcg_preset - [lindex $vcg 0]}]]
    return [dict create initial $initial shifts $shifts taus $taus]
}

# lowest junction from lg's fall to the end of a mode change run, which
# must follow the fall for at least recovery seconds
proc strong::change {name recovery} {
    set data [data $name]
    set time [dict get $data time]
    set drive [wave $data v(drive)]
    set supply [wave $data v(vddc)]
    set fall ""
    foreach t $time value $drive vdd $supply {
        if {$value < $vdd / 2} {
            set fall $t
            break
        }
    }
    if {$fall eq "" || [lindex $drive 0] < [lindex $supply 0] / 2} {
        error "strong: lg does not fall in the $name run"
    }
    if {[lindex $time end] < $fall + $recovery * (1 - 1e-6)} {
        error "strong: the $name run ends [format %.1f [expr {([lindex $time end] - $fall) * 1e9}]] ns after lg falls"
    }
    set table [table]
    return [measure::junction_voltage_low $time $data [dict get $table junctions] [list [list $fall [lindex $time end]]]]
}

# a bound of each named [[spec]] row of a configuration, given as a list of
# row name and key (max or min), returned as a dict by row name
proc strong::bounds {path wanted} {
    if {[catch {open $path r} channel]} {
        error "strong: cannot read the configuration $path"
    }
    set text [read $channel]
    close $channel

    # keys of every spec table
    set rows {}
    set table ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?\s*(#.*)?$} $line -> table]} {
            if {$table eq "spec"} {
                lappend rows {}
            }
            continue
        }
        if {$table eq "spec" && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            lset rows end [dict replace [lindex $rows end] $key $value]
        }
    }

    set bounds {}
    foreach {name key} $wanted {
        set found {}
        foreach row $rows {
            if {[dict exists $row name] && [regexp {^"([^"]*)"} [dict get $row name] -> row_name]
                    && $row_name eq $name} {
                lappend found $row
            }
        }
        if {[llength $found] == 0} {
            error "strong: $path has no spec row $name"
        }
        if {[llength $found] > 1} {
            error "strong: $path has [llength $found] spec rows $name"
        }
        set row [lindex $found 0]
        if {![dict exists $row $key]} {
            error "strong: the spec row $name of $path has no $key"
        }
        regsub {\s*#.*$} [dict get $row $key] {} value
        if {![measure::IsNumber $value]} {
            error "strong: the spec row $name of $path has $key = [dict get $row $key], which is no number"
        }
        dict set bounds $name $value
    }
    return $bounds
}

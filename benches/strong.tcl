source tcl/setup.tcl

source tcl/command_bench.tcl
set folder [command_bench "strong bench"]

# the staircases run side by side, one ngspice thread each, because one run
# of them all takes several times the bench's three minutes; reltol 1e-3
# keeps each inside that time, except +5 dBm in low gain, which stops on a
# too small step there and runs with gear at the corner's own reltol; 1 nS
# on every node carries the off state's floating nodes
set tolerances {
    hg {reltol=1e-3 rshunt=1e9}
    lg {reltol=1e-3 rshunt=1e9}
    lg5 {method=gear rshunt=1e9}
    off {reltol=1e-3 rshunt=1e9}
}
set runs {}
dict for {part options} $tolerances {
    set channel [open [file join $folder strong_$part.sp] w]
    puts $channel "amethyst-gate strong input, $part staircase"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file normalize benches/strong/$part.inc]"

    # the corner's parameters last, because the last .param of a name wins,
    # and the staircase's options after the header's
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".option $options"
    puts $channel ".end"
    close $channel
    dict set runs $part [open "|sh -c {cd '$folder' && exec ngspice -b strong_$part.sp > strong_$part.log 2>&1}" r]
}
set stopped {}
dict for {part channel} $runs {
    if {[catch {close $channel} message]} {
        lappend stopped "$part ($message)"
    }
}
if {[llength $stopped]} {
    fail "ngspice stopped on [join $stopped {, }]"
}

# every log is read for errors, and the high-gain run's bias check is the bench's
foreach part [dict keys $tolerances] {
    set channel [open [file join $folder strong_$part.log] r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match -nocase "*error*" $line] || [string match -nocase "*too small*" $line]} {
            fail "$part: $line"
        }
    }
    if {$part eq "hg"} {
        if {![regexp -line {^id_m1_ma = (\S+)$} $text -> current] || ![string is double -strict $current]} {
            fail "hg: no bias check in the log"
        }
        puts "id_m1_ma = $current"
    }
}

source benches/post/strong.tcl

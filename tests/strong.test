package require tcltest 2.5
namespace import ::tcltest::*

# the bench's files are read from the project's root
set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source tcl/setup.tcl
source benches/post/strong_read.tcl
source benches/strong_runs.tcl

# sg13_lv instances of a schematic as block_name type, fingers and buses
# folded into one entry
proc drawn {block path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {all type name} [regexp -all -inline {C \{sg13g2_pr/sg13_lv_(?:rf_)?(nmos|pmos)\.sym\}[^\{]*\{name=(\S+)} $text] {
        regsub {\[.*\]$} $name {} name
        regsub {^(M\d+)[a-z]$} $name {\1} name
        dict set found ${block}_[string tolower $name] $type
    }
    return $found
}

proc tabled {} {
    set found {}
    foreach {name type terminals} $::strong_devices {
        dict set found $name $type
    }
    return $found
}

test table-core {every sg13_lv device of lna_core, by name and type} -body {
    set table [tabled]
    set wrong {}
    dict for {name type} [drawn core xschem/lna_core.sch] {
        if {![dict exists $table $name] || [dict get $table $name] ne $type} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test table-bias {every sg13_lv device of lna_bias, by name and type} -body {
    set table [tabled]
    set wrong {}
    dict for {name type} [drawn bias xschem/lna_bias.sch] {
        if {![dict exists $table $name] || [dict get $table $name] ne $type} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test table-stale {no entry without its device} -body {
    set drawn [dict merge [drawn core xschem/lna_core.sch] [drawn bias xschem/lna_bias.sch]]
    set stale {}
    foreach name [dict keys [tabled]] {
        if {![dict exists $drawn $name]} {
            lappend stale $name
        }
    }
    set stale
} -result {}

test table-groups {the stack, the cascode and the input stage} -body {
    set table [strong::table]
    lmap group {switch cascode input} {lsort [lsearch -all -inline -not -glob [dict keys [dict get $table groups $group]] *_gb]}
} -result {{core_m11 core_m4} core_m2 {core_m1 core_m3 core_m3c}}

test table-other {the rest of the core and the bias in other} -body {
    set table [strong::table]
    set names [lsearch -all -inline -not -glob [dict keys [dict get $table groups other]] *_gb]
    list [llength $names] [lsearch -inline $names core_m7] [lsearch -inline $names bias_m5]
} -result {26 core_m7 bias_m5}

# netlists of one cell in the layout of xschem's and of the extraction
set folder [file join [temporaryDirectory] strong_netlists]
file mkdir $folder

proc netlist {name lines} {
    set path [file join $::folder $name.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test check-schematic {instances by name, fingers folded} -body {
    strong::check_table [netlist schematic {
        {.subckt lna_core rf src drn out lg en vdd vss ibias}
        {XM11 ls2 tg mid vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1}
        {XM1[1] x g1 src vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 rfmode=1}
        {XM1[2] x g1 src vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 rfmode=1}
        {.ends}
        {.subckt lna_bias ibias ibias2 imix en vdd vss}
        {XM2b pbias nbias degen vss sg13_lv_nmos w=96u l=2u ng=16 m=1}
        {.ends}
    }]
} -result {bias_m2 core_m1 core_m11}

test check-schematic-nets {a device on other nets than its entry} -body {
    strong::check_table [netlist moved {
        {.subckt lna_core rf src drn out lg en vdd vss ibias}
        {XM4 ls2 lgf vss vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1}
        {.ends}
    }]
} -returnCodes error -result {strong: XM4 of lna_core is nmos on ls2 lgf vss vss, the table has nmos on mid lgf vss vss}

test check-schematic-unknown {a device without an entry} -body {
    strong::check_table [netlist unknown {
        {.subckt lna_core rf src drn out lg en vdd vss ibias}
        {XM12 ls2 tg mid vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1}
        {.ends}
    }]
} -returnCodes error -result {strong: XM12 of lna_core is not in the device table}

test check-extracted {renumbered devices, swapped and dummy} -body {
    strong::check_table [netlist extracted {
        {.subckt lna_core rf src drn out lg en vdd vss ibias}
        {X4 x vcg drn vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0}
        {X22 mid tg ls2 vss sg13_lv_nmos ad=0.95p pd=5.38u w=5u l=0.13u pre_layout=0}
        {X30 vss vss vss vss sg13_lv_nmos w=5u l=0.13u pre_layout=0}
        {.ends}
    }]
} -result {core_m11 core_m2}

test check-extracted-stale {an extracted device of the old single switch} -body {
    strong::check_table [netlist single {
        {.subckt lna_core rf src drn out lg en vdd vss ibias}
        {X23 ls2 lgf vss vss sg13_lv_nmos w=5u l=0.13u pre_layout=0}
        {.ends}
    }]
} -returnCodes error -result {strong: X23 of lna_core (nmos on ls2 lgf vss vss) matches no entry of the device table}

test check-missing {no netlist} -body {
    strong::check_table [file join $folder absent.spice]
} -returnCodes error -match glob -result {strong: cannot read the netlist *absent.spice}

# a deck's parameters follow the corner's header, so that they win
proc deck {name} {
    set channel [open [file join $::folder strong_$name.sp] r]
    set text [read $channel]
    close $channel
    return $text
}

test change-deck {level, fall and the run's end after the fall} -setup {
    file mkdir $folder
    strong::setup $folder /corner/header.spice /cells.spice 1
} -body {
    strong::write_change change_m21 -21 500e-9
    set text [deck change_m21]
    list [regexp -all -line {^\.param switchback=-21$} $text] \
        [regexp -line {^\.param fall=(\S+)$} $text -> fall] [format %.1f [expr {$fall * 1e9}]] \
        [regexp -line {^\.param stop=(\S+)$} $text -> stop] [format %.1f [expr {$stop * 1e9}]] \
        [expr {[string first "header.spice" $text] < [string first ".param switchback" $text]}] \
        [regexp -all -line {/change\.inc$} $text]
} -result {1 1 10.0 1 511.0 1 1}

test change-deck-recovery {a longer recovery moves only the end} -setup {
    file mkdir $folder
    strong::setup $folder /corner/header.spice /cells.spice 1
} -body {
    strong::write_change long -18 1e-6
    set text [deck long]
    regexp -line {^\.param stop=(\S+)$} $text -> stop
    list [regexp -all -line {^\.param switchback=-18$} $text] [format %.1f [expr {$stop * 1e9}]]
} -result {1 1011.0}

test setup-threads {a thread count that is no number} -body {
    strong::setup $folder /corner/header.spice /cells.spice two
} -returnCodes error -result {strong: two is no number of threads}

file delete -force $folder

# bounds of the largest inputs from the configuration's rows
set cases [file join $here cases]

test bounds-read {each row's own bound, a comment after the number} -body {
    strong::bounds [file join $cases strong_bounds.toml] {device_voltage max junction_voltage min}
} -result {device_voltage 1.45 junction_voltage -0.25}

test bounds-project {the strong configuration from the project's root} -body {
    list [expr {$strong::config eq [file join [pwd] signoff amethyst_gate_strong.toml]}] \
        [dict keys [strong::bounds $strong::config {device_voltage max junction_voltage min}]]
} -result {1 {device_voltage junction_voltage}}

test bounds-missing-row {no junction_voltage row} -body {
    strong::bounds [file join $cases strong_bounds_missing.toml] {device_voltage max junction_voltage min}
} -returnCodes error -match glob -result {strong: *strong_bounds_missing.toml has no spec row junction_voltage}

test bounds-missing-key {a row without the bound asked for} -body {
    strong::bounds [file join $cases strong_bounds.toml] {device_voltage min}
} -returnCodes error -match glob -result {strong: the spec row device_voltage of *strong_bounds.toml has no min}

test bounds-garbled {a bound with its unit typed in} -body {
    strong::bounds [file join $cases strong_bounds_garbled.toml] {device_voltage max junction_voltage min}
} -returnCodes error -match glob -result {strong: the spec row device_voltage of *strong_bounds_garbled.toml has max = 1.5V, which is no number}

test bounds-no-configuration {no configuration file} -body {
    strong::bounds [file join $cases absent.toml] {device_voltage max}
} -returnCodes error -match glob -result {strong: cannot read the configuration *absent.toml}

cleanupTests

# shared start of a command bench: its failure exit, the variables that
# signoff sets, and a .spiceinit in the run folder with the kit's compiled
# devices and any further models

proc fail {message} {
    puts stderr "$::bench_label: $message"
    exit 1
}

proc command_bench {label {models {}}} {
    global env
    set ::bench_label $label
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach path $models {
        if {![file exists $path]} {
            fail "$path is missing (make model)"
        }
    }
    set kit_osdi [lsort [glob -nocomplain [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]]
    if {[llength $kit_osdi] == 0} {
        fail "no compiled device models under PDK_ROOT"
    }
    set channel [open [file join $env(SIGNOFF_DIR) .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach path [concat $kit_osdi $models] {
        puts $channel "osdi $path"
    }
    close $channel
    return $env(SIGNOFF_DIR)
}

lappend auto_path [file dirname [file normalize [info script]]]
package require measure

# where the deck wrote its files, or the current folder when run by hand
proc run_file {name} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

lappend auto_path [file join [pwd] tcl]
package require measure

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set data [measure::read_wrdata [file join $folder power.txt]]
set power [measure::mean [dict get $data time] [dict get $data psup] 15e-6 20e-6]
puts "power_mw = [format %.4f [expr {$power * 1e3}]]"

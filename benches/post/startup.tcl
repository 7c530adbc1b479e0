lappend auto_path [file join [pwd] tcl]
package require measure

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set data [measure::read_wrdata [file join $folder startup.txt]]
set error [measure::settle_error_pct [dict get $data time] [dict get $data id] 12e-6]
puts "settle_error_pct = [format %.4f $error]"

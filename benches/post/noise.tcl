lappend auto_path [file join [pwd] tcl]
package require measure

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set data [measure::read_wrdata [file join $folder noise.txt]]
set density [lindex [dict get $data inoise_spectrum] 0]
puts "nf_hg_db = [format %.4f [measure::nf_db $density 50]]"

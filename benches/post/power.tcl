source tcl/setup.tcl

set data [measure::read_wrdata [run_file power.txt]]
set power [measure::mean [dict get $data time] [dict get $data psup] 15e-6 20e-6]
puts "power_mw = [format %.4f [expr {$power * 1e3}]]"

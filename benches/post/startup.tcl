source tcl/setup.tcl

set data [measure::read_wrdata [run_file startup.txt]]
set error [measure::settle_error_pct [dict get $data time] [dict get $data id] 12e-6]
puts "settle_error_pct = [format %.4f $error]"

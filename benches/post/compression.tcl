source tcl/setup.tcl

set data [measure::read_wrdata [run_file compression.txt]]
set time [dict get $data time]

set small_out [measure::tone $time [dict get $data vgate] 2.44e9 11.52e-6 11.545e-6]
set small_in [measure::tone $time [dict get $data vsource] 2.44e9 11.52e-6 11.545e-6]
set large_out [measure::tone $time [dict get $data vgate] 2.44e9 11.675e-6 11.7e-6]
set large_in [measure::tone $time [dict get $data vsource] 2.44e9 11.675e-6 11.7e-6]
set p_small [measure::incident_dbm $small_in]
set p_large [measure::incident_dbm $large_in]

puts "p_small_dbm = [format %.3f $p_small]"
puts "p_large_dbm = [format %.3f $p_large]"
puts "gain_small_db = [format %.3f [measure::voltage_gain_db $small_out $small_in]]"
puts "gain_change_db = [format %.4f [measure::gain_change_db $small_out $large_out $p_small $p_large]]"

source tcl/setup.tcl

set data [measure::read_wrdata [run_file sparams.txt]]
lassign [measure::k_min [dict get $data frequency] [dict get $data s_1_1] [dict get $data s_2_1] \
    [dict get $data s_1_2] [dict get $data s_2_2] 0.5e9 10e9] k frequency
puts "k_min = [format %.4f $k]"
puts "k_min_ghz = [format %.4f [expr {$frequency / 1e9}]]"

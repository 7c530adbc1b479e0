source tcl/setup.tcl

foreach {file suffix} {s11.txt "" s11_lg.txt _lg} {
    set data [measure::read_wrdata [run_file $file]]
    set magnitudes [lmap s [dict get $data s_1_1] {measure::db20 $s}]
    lassign [measure::band_worst [dict get $data frequency] $magnitudes 2.40e9 2.48e9 max] worst frequency
    puts "s11${suffix}_max_db = [format %.3f $worst]"
    puts "s11${suffix}_worst_ghz = [format %.4f [expr {$frequency / 1e9}]]"
}

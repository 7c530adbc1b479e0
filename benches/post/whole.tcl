source tcl/setup.tcl

set data [measure::read_wrdata [run_file whole.txt]]
set time [dict get $data time]
set vgate [dict get $data vgate]

# ring-down of each kick
set kicks {supply 10.9671e-6 rfin 10.98505e-6 out 11.00005e-6}
dict for {name kick} $kicks {
    lassign [measure::ring_decay $time $vgate [list $kick] 0.5e-9 2.5e-9 5e-9] tau
    puts "ring_decay_${name}_ns = [format %.4f [expr {$tau * 1e9}]]"
}
lassign [measure::ring_decay $time $vgate [dict values $kicks] 0.5e-9 2.5e-9 5e-9] tau
puts "ring_decay_ns = [format %.4f [expr {$tau * 1e9}]]"

# idle window from 11.02 us, once every ring has decayed
set ripple [measure::peak_to_peak $time $vgate 11.02e-6 11.07e-6]
set current_ripple [measure::peak_to_peak $time [dict get $data id] 10.5e-6 10.95e-6]

set gain_hg [measure::voltage_gain_db [measure::tone $time $vgate 2.44e9 11.09e-6 11.11e-6] \
    [measure::tone $time [dict get $data vsource] 2.44e9 11.09e-6 11.11e-6]]
set gain_lg [measure::voltage_gain_db [measure::tone $time $vgate 2.44e9 11.13e-6 11.15e-6] \
    [measure::tone $time [dict get $data vsource] 2.44e9 11.13e-6 11.15e-6]]

puts "idle_ripple_mv = [format %.5f [expr {$ripple * 1e3}]]"
puts "id_ripple_ua = [format %.4f [expr {$current_ripple * 1e6}]]"
puts "gain_hg_db = [format %.3f $gain_hg]"
puts "gain_lg_db = [format %.3f $gain_lg]"
puts "step_db = [format %.3f [expr {$gain_hg - $gain_lg}]]"

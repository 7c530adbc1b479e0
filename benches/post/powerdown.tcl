source tcl/setup.tcl

set data [measure::read_wrdata [run_file powerdown.txt]]
set time [dict get $data time]
set id [dict get $data id]
set isup [dict get $data isup]

# standby, 1 us windows from 3.3 us after each edge, because ls2 falls
# through its hold (0.4 us with cs) and charges cs from the supply
set standby_hg [measure::mean $time $isup 14.0e-6 15.0e-6]
set standby_lg [measure::mean $time $isup 18.4e-6 19.4e-6]
puts "standby_lg_low_ua = [format %.5f [expr {$standby_hg * 1e6}]]"
puts "standby_lg_high_ua = [format %.5f [expr {$standby_lg * 1e6}]]"
puts "standby_ua = [format %.5f [expr {max($standby_hg, $standby_lg) * 1e6}]]"

# wake-up: M1 2 us after en rises against its value 7.9 us after
set worst_error 0.0
set worst_time 0.0
foreach {name rise final} {lg 19.6e-6 27.5e-6 hg 29.5e-6 37.4e-6} {
    lassign [measure::window $time $id $rise $final] times values
    set error [measure::settle_error_pct $times $values [expr {$rise + 2e-6}]]
    set settle [measure::settle_time $times $values $rise 1.0]
    puts "wakeup_${name}_error_pct = [format %.4f $error]"
    puts "wakeup_${name}_time_us = [format %.4f [expr {$settle * 1e6}]]"
    set worst_error [expr {max($worst_error, $error)}]
    set worst_time [expr {max($worst_time, $settle)}]
}
puts "wakeup_error_pct = [format %.4f $worst_error]"
puts "wakeup_time_us = [format %.4f [expr {$worst_time * 1e6}]]"

# high-gain gain before power-down and after the last wake-up
set vgate [dict get $data vgate]
set vsource [dict get $data vsource]
set before [measure::voltage_gain_db [measure::tone $time $vgate 2.44e9 10.50e-6 10.55e-6] \
    [measure::tone $time $vsource 2.44e9 10.50e-6 10.55e-6]]
set after [measure::voltage_gain_db [measure::tone $time $vgate 2.44e9 37.5e-6 37.55e-6] \
    [measure::tone $time $vsource 2.44e9 37.5e-6 37.55e-6]]
puts "gain_before_db = [format %.4f $before]"
puts "gain_after_db = [format %.4f $after]"
puts "wake_gain_change_db = [format %.4f [expr {$after - $before}]]"

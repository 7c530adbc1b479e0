package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
lappend auto_path [file join [file dirname $here] tcl]
package require measure 1.0

# a dict result as its keys, then its values
proc labelled {args} {
    set result [{*}$args]
    return [list [dict keys $result] [dict values $result]]
}

proc within {tolerance expected actual} {
    if {[llength $expected] == 2 && [llength [lindex $expected 0]] > 0
            && ![string is double -strict [lindex $expected 0 0]]} {
        if {[lindex $expected 0] ne [lindex $actual 0]} {
            return 0
        }
        set expected [lindex $expected 1]
        set actual [lindex $actual 1]
    }
    set expected [concat {*}$expected]
    set actual [concat {*}$actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} {
            return 0
        }
        if {abs($a - $e) > $tolerance * abs($e) + 1e-15} {
            return 0
        }
    }
    return 1
}
customMatch near {within 1e-6}
customMatch close {within 1e-3}
customMatch rough {within 1e-2}

proc column {file name} {
    dict get [measure::read_wrdata [file join $::cases $file]] $name
}

# sampled waveform
# a jitter below 0.5 makes the grid uneven and keeps the times rising
proc waveform {duration step jitter expression} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set k 0} {1} {incr k} {
        set t [expr {($k + $jitter * sin($k)) * $step}]
        if {$t >= $duration} {
            break
        }
        lappend times $t
        lappend values [expr $expression]
    }
    set t $duration
    lappend times $t
    lappend values [expr $expression]
    return [list $times $values]
}

set twoTone {0.5 + 0.3 * sin(2 * $pi * 1e6 * $t + 0.4) + 0.1 * sin(2 * $pi * 2e6 * $t)}

# read_wrdata

test read-tran {transient columns} -body {
    set data [measure::read_wrdata [file join $cases rc_tran.txt]]
    list [dict keys $data] [llength [dict get $data time]] [llength [dict get $data v(out)]]
} -result {{time v(in) v(out)} 83 83}

test read-tran-values {first and last transient rows} -body {
    set data [measure::read_wrdata [file join $cases rc_tran.txt]]
    list [lindex [dict get $data time] 0] [lindex [dict get $data v(in)] 0] \
        [lindex [dict get $data time] end] [lindex [dict get $data v(out)] end]
} -match near -result {1.007e-08 0.517587247 3.05e-08 0.417025976}

test read-complex {complex vectors come back as pairs} -body {
    set data [measure::read_wrdata [file join $cases series_c_sp.txt]]
    list [dict keys $data] [llength [dict get $data frequency]] \
        [llength [lindex [dict get $data s_2_1] 0]]
} -result {{frequency s_1_1 s_2_1 s_1_2 s_2_2} 5 2}

test read-complex-order {real part first} -body {
    set data [measure::read_wrdata [file join $cases series_c_sp.txt]]
    list [lindex [dict get $data frequency] 1] [lindex [dict get $data s_1_1] 1] \
        [lindex [dict get $data s_2_1] 1]
} -match near -result {1e9 {0.5 -0.5} {0.5 0.5}}

test read-long-name {name that fills its field} -body {
    dict keys [measure::read_wrdata [file join $cases pad_noise.txt]]
} -result {frequency inoise_spectrum onoise_spectrum}

test read-blank-name {expression name with blanks} -body {
    set data [measure::read_wrdata [file join $cases expression.txt]]
    list [dict keys $data] [lindex [dict get $data {v(out) - v(in)}] 2]
} -result {{time mag(v(out)) {v(out) - v(in)} ph(v(out))} -5.99730108e-04}

test read-missing {missing file} -body {
    measure::read_wrdata [file join $cases absent.txt]
} -returnCodes error -match glob -result {measure::read_wrdata: cannot open *absent.txt*}

test read-empty {empty file} -body {
    measure::read_wrdata [file join $cases empty.txt]
} -returnCodes error -match glob -result {measure::read_wrdata: *empty.txt line 1: empty file}

test read-header-only {header without data} -body {
    measure::read_wrdata [file join $cases header_only.txt]
} -returnCodes error -match glob -result {measure::read_wrdata: *header_only.txt line 2: no data*}

test read-short-row {row with a field missing} -body {
    measure::read_wrdata [file join $cases short_row.txt]
} -returnCodes error -match glob -result {measure::read_wrdata: *short_row.txt line 4: 2 fields where the header names 3}

test read-garbled {field that is not a number} -body {
    measure::read_wrdata [file join $cases garbled.txt]
} -returnCodes error -match glob -result {measure::read_wrdata: *garbled.txt line 3: "3.80493712e-O1" is not a number}

test read-infinite {infinite value} -body {
    measure::read_wrdata [file join $cases non_finite.txt]
} -returnCodes error -match glob -result {measure::read_wrdata: *non_finite.txt line 2: "-inf" is not a number}

test read-no-names {file without a header} -body {
    measure::read_wrdata [file join $cases no_names.txt]
} -returnCodes error -match glob -result {measure::read_wrdata: *no_names.txt line 1: no column names*}

test read-two-scales {file without a single scale} -body {
    measure::read_wrdata [file join $cases two_scales.txt]
} -returnCodes error -match glob -result {measure::read_wrdata: *two_scales.txt line 1: column "frequency" appears twice*}

# band_worst

set bandFreqs {2.30e9 2.40e9 2.44e9 2.48e9 2.60e9}

test band-max-first {largest at the low edge} -body {
    measure::band_worst $bandFreqs {-5 -12 -15 -14 -3} 2.40e9 2.48e9 max
} -result {-12 2.40e9}

test band-max-last {largest at the high edge} -body {
    measure::band_worst $bandFreqs {-5 -14 -15 -12 -3} 2.40e9 2.48e9 max
} -result {-12 2.48e9}

test band-min-first {smallest first} -body {
    measure::band_worst $bandFreqs {30 19.5 20.5 21.0 10} 2.40e9 2.48e9 min
} -result {19.5 2.40e9}

test band-min-last {smallest last} -body {
    measure::band_worst $bandFreqs {10 21.0 20.5 19.5 30} 2.40e9 2.48e9 min
} -result {19.5 2.48e9}

test band-empty {no point in the band} -body {
    measure::band_worst $bandFreqs {1 2 3 4 5} 2.41e9 2.43e9 max
} -returnCodes error -match glob -result {measure::band_worst: no point between *}

test band-lengths {unequal lists} -body {
    measure::band_worst $bandFreqs {1 2 3 4} 2.40e9 2.48e9 max
} -returnCodes error -match glob -result {measure::band_worst: 5 frequencies against 4 values}

test band-sense {bad sense} -body {
    measure::band_worst $bandFreqs {1 2 3 4 5} 2.40e9 2.48e9 worst
} -returnCodes error -match glob -result {measure::band_worst: sense "worst"*}

# extreme

test extreme-min-first {least first} -body {
    measure::extreme {ff_wcs tt ss_typ} {4.24 5.72 4.52} min
} -result {4.24 ff_wcs}

test extreme-min-last {least last} -body {
    measure::extreme {ss_typ tt ff_wcs} {4.52 5.72 4.24} min
} -result {4.24 ff_wcs}

test extreme-max-first {greatest first} -body {
    measure::extreme {a b c} {-9.5 -12 -15} max
} -result {-9.5 a}

test extreme-max-last {greatest last} -body {
    measure::extreme {c b a} {-15 -12 -9.5} max
} -result {-9.5 a}

test extreme-garbled {a run that left no figure} -body {
    measure::extreme {tt ss} {5.72 failed} min
} -returnCodes error -result {measure::extreme: ss: "failed" is not a number}

test extreme-empty {no values} -body {
    measure::extreme {} {} min
} -returnCodes error -result {measure::extreme: no values}

test extreme-lengths {unequal lists} -body {
    measure::extreme {tt ss} {5.72} min
} -returnCodes error -result {measure::extreme: 2 names against 1 values}

test extreme-sense {bad sense} -body {
    measure::extreme {tt} {5.72} least
} -returnCodes error -match glob -result {measure::extreme: sense "least"*}

# rollett_k and k_min

set matchedPad {{0 0} {0.5 0} {0.5 0} {0 0}}
set unstable {{0.5 0.6} {2.0 1.0} {0.3 0.2} {0.4 -0.3}}
set stable {{0.2 -0.1} {3.0 -0.5} {0.05 0.02} {0.3 0.1}}

test k-matched {matched 6 dB pad} -body {
    measure::rollett_k {*}$matchedPad
} -match near -result 2.125

test k-unstable {unstable two-port} -body {
    measure::rollett_k {*}$unstable
} -match near -result 0.317839007

test k-stable {stable two-port with gain} -body {
    measure::rollett_k {*}$stable
} -match near -result 2.625800398

test k-no-feedback {zero S12} -body {
    measure::rollett_k {0.5 0} {2 0} {0 0} {0.5 0}
} -returnCodes error -result {measure::rollett_k: S12 S21 is zero}

test k-bad-pair {not a pair} -body {
    measure::rollett_k {0.5 0} 2 {0.1 0} {0.5 0}
} -returnCodes error -result {measure::rollett_k: s21 "2" is not a {re im} pair}

proc twoPorts {args} {
    set lists {{} {} {} {}}
    foreach port $args {
        foreach index {0 1 2 3} {
            lset lists $index [linsert [lindex $lists $index] end [lindex $port $index]]
        }
    }
    return $lists
}

test kmin-first {least K first} -body {
    measure::k_min {1e9 2e9 3e9} {*}[twoPorts $unstable $matchedPad $stable] 0.5e9 10e9
} -match near -result {0.317839007 1e9}

test kmin-last {least K last} -body {
    measure::k_min {1e9 2e9 3e9} {*}[twoPorts $stable $matchedPad $unstable] 0.5e9 10e9
} -match near -result {0.317839007 3e9}

test kmin-band {point outside the band ignored} -body {
    measure::k_min {1e9 2e9 3e9} {*}[twoPorts $unstable $matchedPad $stable] 1.5e9 3e9
} -match near -result {2.125 2e9}

test kmin-lossless {series capacitor from ngspice} -body {
    set data [measure::read_wrdata [file join $cases series_c_sp.txt]]
    lindex [measure::k_min {*}[lmap name {frequency s_1_1 s_2_1 s_1_2 s_2_2} {dict get $data $name}] 0.5e9 2.5e9] 0
} -match near -result 1.0

test kmin-empty {no point in the band} -body {
    measure::k_min {1e9 2e9} {*}[twoPorts $stable $unstable] 4e9 5e9
} -returnCodes error -match glob -result {measure::k_min: no point between *}

test kmin-lengths {unequal lists} -body {
    measure::k_min {1e9 2e9 3e9} {*}[twoPorts $stable $unstable] 0 1e10
} -returnCodes error -result {measure::k_min: 3 frequencies against 2 s11 values}

# fundamental

test fundamental-tone {sine with a harmonic and an offset} -body {
    lassign [waveform 3.7e-6 5e-9 0.4 $twoTone] times values
    measure::fundamental $times $values 1e6 0.35e-6
} -match close -result 0.3

test fundamental-harmonic {second harmonic} -body {
    lassign [waveform 3.7e-6 5e-9 0.4 $twoTone] times values
    measure::fundamental $times $values 2e6 0.35e-6
} -match close -result 0.1

test fundamental-alias {31st harmonic kept off the fundamental} -body {
    lassign [waveform 3.7e-6 1e-9 0.4 {0.3 * sin(2 * $pi * 1e6 * $t) + 0.2 * sin(2 * $pi * 31e6 * $t)}] times values
    measure::fundamental $times $values 1e6 0
} -match close -result 0.3

test fundamental-tstart {start-up before tstart ignored} -body {
    lassign [waveform 3.5e-6 5e-9 0.4 {($t < 1e-6 ? 0.6 : 0.3) * sin(2 * $pi * 1e6 * $t)}] times values
    measure::fundamental $times $values 1e6 1e-6
} -match close -result 0.3

test fundamental-ngspice {source amplitude from ngspice} -body {
    set times [column rc_tran.txt time]
    measure::fundamental $times [column rc_tran.txt v(in)] 100e6 [lindex $times 0]
} -match rough -result 0.4

test fundamental-ratio {rc lowpass gain from ngspice} -body {
    set times [column rc_tran.txt time]
    set input [measure::fundamental $times [column rc_tran.txt v(in)] 100e6 [lindex $times 0]]
    set output [measure::fundamental $times [column rc_tran.txt v(out)] 100e6 [lindex $times 0]]
    expr {$output / $input}
} -match close -result [expr {1 / sqrt(1 + pow(2 * acos(-1) * 100e6 * 1e3 * 1e-12, 2))}]

test fundamental-short {less than one period} -body {
    lassign [waveform 3.7e-6 5e-9 0.4 $twoTone] times values
    measure::fundamental $times $values 1e6 2.8e-6
} -returnCodes error -match glob -result {measure::fundamental: less than one period*}

test fundamental-lengths {unequal lists} -body {
    measure::fundamental {0 1 2} {0 1} 1 0
} -returnCodes error -result {measure::fundamental: 3 times against 2 values}

# gain_change_db

test gain-compression {gain falls at the large tone} -body {
    measure::gain_change_db 0.01 0.3 -52 -22
} -match near -result -0.457574906

test gain-expansion {gain rises at the large tone} -body {
    measure::gain_change_db 0.01 0.35 -52 -22
} -match near -result 0.881360887

test gain-zero {zero amplitude} -body {
    measure::gain_change_db 0.01 0 -52 -22
} -returnCodes error -match glob -result {measure::gain_change_db: *must be positive}

test gain-negative {negative amplitude} -body {
    measure::gain_change_db -0.01 0.3 -52 -22
} -returnCodes error -match glob -result {measure::gain_change_db: *must be positive}

# settle_error_pct

test settle-exponential {three time constants} -body {
    lassign [waveform 20e-6 0.05e-6 0 {5e-3 * (1 - exp(-$t / 1e-6))}] times values
    measure::settle_error_pct $times $values 2.999e-6
} -match near -result 4.978706837

test settle-first {worst deviation first} -body {
    measure::settle_error_pct {0 1 2 3 4} {1.05 1.0 1.0 1.02 1.0} 0
} -match near -result 5.0

test settle-last {worst deviation last} -body {
    measure::settle_error_pct {0 1 2 3 4} {1.02 1.0 1.0 1.05 1.0} 0
} -match near -result 5.0

test settle-window {deviation before tfrom ignored} -body {
    measure::settle_error_pct {0 1 2 3} {1.5 1.02 1.0 1.0} 1
} -match near -result 2.0

test settle-negative {negative final value} -body {
    measure::settle_error_pct {0 1 2} {-1.1 -1.0 -1.0} 0
} -match near -result 10.0

test settle-late {tfrom past the end} -body {
    measure::settle_error_pct {0 1 2} {1 1 1} 2.5
} -returnCodes error -match glob -result {measure::settle_error_pct: tfrom 2.5 is past*}

test settle-zero {final value zero} -body {
    measure::settle_error_pct {0 1 2} {1 0.5 0} 0
} -returnCodes error -result {measure::settle_error_pct: final value is zero}

# settle_time

test settle-time-rising {rise to 1 % in ln(100) time constants} -body {
    lassign [waveform 20e-6 0.01e-6 0 {5e-3 * (1 - exp(-$t / 1e-6))}] times values
    measure::settle_time $times $values 0 1
} -match close -result 4.60517e-6

test settle-time-falling {fall from twice the final value} -body {
    lassign [waveform 20e-6 0.01e-6 0 {1e-3 * (1 + exp(-$t / 2e-6))}] times values
    measure::settle_time $times $values 0 1
} -match close -result 9.21034e-6

test settle-time-start {counted from tstart} -body {
    measure::settle_time {0 1 2 3 4 5} {0 0 0.5 0.995 1.0 1.0} 1 1
} -match near -result 1.98989899

test settle-time-late-excursion {a late excursion counts} -body {
    measure::settle_time {0 1 2 3 4 5 6} {1.0 1.0 1.0 1.05 1.0 1.0 1.0} 0 1
} -match near -result 3.8

test settle-time-never {never outside the band} -body {
    measure::settle_time {0 1 2} {1.001 1.0 1.0} 0 1
} -result 0

test settle-time-end {tstart at the end} -body {
    measure::settle_time {0 1 2} {1 1 1} 2 1
} -returnCodes error -match glob -result {measure::settle_time: tstart 2 is not before*}

test settle-time-garbled {garbled band} -body {
    measure::settle_time {0 1 2} {1 1 1} 0 one
} -returnCodes error -match glob -result {measure::settle_time: band_pct "one" is not a number}

test settle-time-uneven {times and values of unequal length} -body {
    measure::settle_time {0 1 2} {1 1} 0 1
} -returnCodes error -match glob -result {measure::settle_time: 3 times against 2 values}

# peak_to_peak

test pp-sine {sine with an offset} -body {
    lassign [waveform 2e-6 1e-9 0.4 {0.5 + 0.25 * sin(2 * $pi * 1e6 * $t)}] times values
    measure::peak_to_peak $times $values 0 2e-6
} -match close -result 0.5

test pp-max-first {largest value first} -body {
    measure::peak_to_peak {0 1 2 3 4 5} {9 5 3 1 2 -9} 1 4
} -result 4

test pp-max-last {largest value last} -body {
    measure::peak_to_peak {0 1 2 3 4 5} {9 1 3 2 5 -9} 1 4
} -result 4

test pp-min-first {smallest value first} -body {
    measure::peak_to_peak {0 1 2 3 4 5} {-9 -2 1 0 2 9} 1 4
} -result 4

test pp-min-last {smallest value last} -body {
    measure::peak_to_peak {0 1 2 3 4 5} {-9 2 1 0 -2 9} 1 4
} -result 4

test pp-empty {window between points} -body {
    measure::peak_to_peak {0 1 2} {1 2 3} 1.2 1.8
} -returnCodes error -match glob -result {measure::peak_to_peak: no point between 1.2 and 1.8}

# mean

test mean-weighted {uneven steps are weighted by time} -body {
    measure::mean {0 0.1 0.2 1.0} {1 1 0 0} 0 1
} -match near -result 0.15

test mean-ramp {window edges between points} -body {
    measure::mean {0 0.3 1.1 1.2 2} {1 1.6 3.2 3.4 5} 0.25 1.75
} -match near -result 3.0

test mean-sine {whole periods of a sine} -body {
    lassign [waveform 3e-6 5e-9 0.4 {1.2 + 0.3 * sin(2 * $pi * 1e6 * $t)}] times values
    measure::mean $times $values 0 2e-6
} -match close -result 1.2

test mean-zero-length {zero-length window} -body {
    measure::mean {0 1 2} {1 2 3} 1 1
} -returnCodes error -match glob -result {measure::mean: window 1 to 1 has no length}

test mean-empty {window outside the data} -body {
    measure::mean {0 1 2} {1 2 3} 3 4
} -returnCodes error -result {measure::mean: no data between 3 and 4}

# nf_db

test nf-matched {amplifier noise equal to the source noise is 3 dB} -body {
    measure::nf_db [expr {4 * 1.380649e-23 * 290 * 50}] 50
} -match near -result 3.010299957

test nf-three {three times the source noise is 6 dB, not 3 or 12} -body {
    measure::nf_db [expr {3 * 4 * 1.380649e-23 * 290 * 75}] 75
} -match near -result 6.020599913

test nf-noiseless {noiseless amplifier} -body {
    measure::nf_db 0 50
} -match near -result 0.0

test nf-ngspice {noiseless source into a matched load at 290 K, from ngspice} -body {
    set pairs [measure::read_print [file join $cases pad_noiseless.txt]]
    measure::nf_db [dict get $pairs inoise_spectrum] 50
} -match close -result 3.010299957

test nf-negative {negative noise} -body {
    measure::nf_db -1e-19 50
} -returnCodes error -match glob -result {measure::nf_db: *must not be negative*}

test nf-resistance {negative source resistance} -body {
    measure::nf_db 1e-18 -50
} -returnCodes error -match glob -result {measure::nf_db: *must be positive}

test nf-garbled {density that is no number} -body {
    measure::nf_db 1e-18x 50
} -returnCodes error -match glob -result {measure::nf_db: *is not a number}

# read_print

test print-read {names and values in file order} -body {
    set pairs [measure::read_print [file join $cases pad_noiseless.txt]]
    list [llength $pairs] [lindex $pairs 0] [lindex $pairs 3] [lindex $pairs end]
} -result {18 frequency 8.007761e-19 2.001940e-19}

test print-blank-name {name with blanks} -setup {
    set path [makeFile "onoise_n.x1.nr1_body thermal noise = 8.5e-19\nonoise_n.x1.nr1 = 9.2e-19\n" blank_print.txt]
} -body {
    measure::read_print $path
} -cleanup {
    removeFile blank_print.txt
} -result {{onoise_n.x1.nr1_body thermal noise} 8.5e-19 onoise_n.x1.nr1 9.2e-19}

test print-missing {missing file} -body {
    measure::read_print [file join $cases absent_print.txt]
} -returnCodes error -match glob -result {measure::read_print: cannot open *}

test print-empty {empty file} -body {
    measure::read_print [file join $cases empty.txt]
} -returnCodes error -match glob -result {measure::read_print: *no values}

test print-garbled {line that is no name = number} -body {
    measure::read_print [file join $cases garbled.txt]
} -returnCodes error -match glob -result {measure::read_print: *is not a name = number line}

test print-value {value that is no number} -setup {
    set path [makeFile "onoise_r1 = 1.0e-19\nonoise_r2 = nan\n" nan_print.txt]
} -body {
    measure::read_print $path
} -cleanup {
    removeFile nan_print.txt
} -returnCodes error -match glob -result {measure::read_print: *line 2*}

# noise_totals, noise_groups, noise_factor_terms

test totals-parts {sources inside a device are dropped} -body {
    set pairs [measure::read_print [file join $cases pad_noiseless.txt]]
    measure::noise_totals $pairs
} -result {onoise_r2 1.201164e-19 onoise_r3 8.007761e-20}

test totals-prefix {a device whose name extends another's without "_" stays} -body {
    measure::noise_totals {onoise_r.x1.r1 1e-19 onoise_r.x1.r10 2e-19 onoise_r.x1.r1_thermal 1e-19}
} -result {onoise_r.x1.r1 1e-19 onoise_r.x1.r10 2e-19}

test totals-twice {device listed twice} -body {
    measure::noise_totals {onoise_r1 1e-19 onoise_r1 2e-19}
} -returnCodes error -match glob -result {measure::noise_totals: device onoise_r1 appears twice}

test totals-none {no device noise} -body {
    measure::noise_totals {frequency 1e9 inoise_spectrum 1e-18 onoise_spectrum 1e-19}
} -returnCodes error -match glob -result {measure::noise_totals: no device noise*}

test groups-first {first matching group wins, the rest is other} -body {
    labelled measure::noise_groups {onoise_r.xlg.rloss 3e-19 onoise_n.xcore.xm1[2].n 5e-19 \
        onoise_n.xcore.xm1[1].n 4e-19 onoise_n.xmix.xm1.n 1e-20 onoise_r.xwire.r 2e-21} \
        {m1 {\.xcore\.xm1\[} lg {\.xlg\.} core {\.xcore\.}}
} -match near -result {{m1 lg core other} {9e-19 3e-19 0.0 1.2e-20}}

test groups-other-name {"other" is not a group name} -body {
    measure::noise_groups {onoise_r1 1e-19} {other {r1}}
} -returnCodes error -match glob -result {measure::noise_groups: *kept for unmatched*}

test terms-pad {30 and 20 ohm halves of a matched load give 0.6 and 0.4} -body {
    set pairs [measure::read_print [file join $cases pad_noiseless.txt]]
    set sums [measure::noise_groups [measure::noise_totals $pairs] {upper {^onoise_r2$} lower {^onoise_r3$}}]
    labelled measure::noise_factor_terms $sums [dict get $pairs onoise_spectrum] [dict get $pairs inoise_spectrum] 50
} -match close -result {{upper lower other} {0.6 0.4 0.0}}

test terms-order {terms follow the groups whatever their order} -body {
    labelled measure::noise_factor_terms {lower 8.007761e-20 upper 1.201164e-19} 2.001940e-19 8.007761e-19 50
} -match close -result {{lower upper} {0.4 0.6}}

test terms-short {groups that miss part of the output noise} -body {
    measure::noise_factor_terms {upper 1.201164e-19} 2.001940e-19 8.007761e-19 50
} -returnCodes error -match glob -result {measure::noise_factor_terms: groups add up to *}

test terms-zero {zero output noise} -body {
    measure::noise_factor_terms {upper 0.0} 0 8e-19 50
} -returnCodes error -match glob -result {measure::noise_factor_terms: *must be positive}

# read_value

test value-known {figure by row and corner} -body {
    list [measure::read_value [file join $cases values.csv] nf_hg ss_cold] \
        [measure::read_value [file join $cases values.csv] s11_hg tt]
} -result {2.2755 -14.443}

test value-absent {row not at that corner} -body {
    measure::read_value [file join $cases values.csv] s11_hg ss_cold
} -returnCodes error -match glob -result {measure::read_value: *no s11_hg at ss_cold}

test value-missing {missing file} -body {
    measure::read_value [file join $cases absent.csv] nf_hg tt
} -returnCodes error -match glob -result {measure::read_value: cannot open *}

test value-header {file that is not values.csv} -body {
    measure::read_value [file join $cases rc_tran.txt] nf_hg tt
} -returnCodes error -match glob -result {measure::read_value: *is not the values.csv header}

test value-garbled {value that is no number} -body {
    measure::read_value [file join $cases values_garbled.csv] nf_hg tt
} -returnCodes error -match glob -result {measure::read_value: *"2.21x9" is not a number}

test value-short {row with a field missing} -body {
    measure::read_value [file join $cases values_garbled.csv] s11_hg tt
} -returnCodes error -match glob -result {measure::read_value: *4 fields where the header names 5}

# detrended_peak_to_peak, ring_decay

# a ring of 2.4 GHz that decays with tau after each kick, on a slow ramp
proc ring {kicks taus} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 10e-12}]
        set v [expr {1.0 + 2e5 * $t}]
        foreach kick $kicks tau $taus {
            if {$t >= $kick} {
                set v [expr {$v + 0.01 * exp(-($t - $kick) / $tau) * sin(2 * $pi * 2.4e9 * ($t - $kick))}]
            }
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test detrend-ramp {a straight ramp has no ripple about its line} -body {
    lassign [ring {} {}] times values
    measure::detrended_peak_to_peak $times $values 1e-9 5e-9
} -match near -result 0.0

test detrend-cosine {whole periods of a cosine on a ramp give twice the amplitude} -body {
    set pi [expr {acos(-1.0)}]
    lassign [waveform 10e-9 5e-12 0.0 {3.0 * $t / 10e-9 + 0.02 * cos(2 * $pi * 1e9 * $t)}] times values
    measure::detrended_peak_to_peak $times $values 0 10e-9
} -match close -result 0.04

test ring-known {decay time of a 1 ns ring} -body {
    lassign [ring {2e-9} {1e-9}] times values
    lindex [measure::ring_decay $times $values {2e-9} 0.5e-9 2.5e-9 5e-9] 0
} -match rough -result 1e-9

test ring-worst {slower of two rings, kicks in either order} -body {
    lassign [ring {2e-9 22e-9} {0.5e-9 2e-9}] times values
    list [measure::ring_decay $times $values {2e-9 22e-9} 0.5e-9 2.5e-9 5e-9] \
        [measure::ring_decay $times $values {22e-9 2e-9} 0.5e-9 2.5e-9 5e-9]
} -match rough -result {{2e-9 22e-9} {2e-9 22e-9}}

test ring-worst-first {slower ring first} -body {
    lassign [ring {2e-9 22e-9} {2e-9 0.5e-9}] times values
    measure::ring_decay $times $values {22e-9 2e-9} 0.5e-9 2.5e-9 5e-9
} -match rough -result {2e-9 2e-9}

test ring-sustained {a ring that hardly decays reads a very long time} -body {
    lassign [ring {2e-9} {1.0}] times values
    expr {[lindex [measure::ring_decay $times $values {2e-9} 0.5e-9 2.5e-9 5e-9] 0] > 1e-7}
} -result 1

test ring-growing {a ring that grows} -body {
    lassign [ring {2e-9} {-5e-9}] times values
    measure::ring_decay $times $values {2e-9} 0.5e-9 2.5e-9 5e-9
} -returnCodes error -match glob -result {measure::ring_decay: ring of the kick at 2e-9 does not decay*}

test ring-outside {window past the data} -body {
    lassign [ring {2e-9} {1e-9}] times values
    measure::ring_decay $times $values {38e-9} 0.5e-9 2.5e-9 5e-9
} -returnCodes error -match glob -result {measure::window: fewer than two points*}

test ring-no-kick {no kick times} -body {
    lassign [ring {2e-9} {1e-9}] times values
    measure::ring_decay $times $values {} 0.5e-9 2.5e-9 5e-9
} -returnCodes error -match glob -result {measure::ring_decay: no kick times}

test ring-garbled {kick time that is no number} -body {
    lassign [ring {2e-9} {1e-9}] times values
    measure::ring_decay $times $values {2ns} 0.5e-9 2.5e-9 5e-9
} -returnCodes error -match glob -result {measure::ring_decay: kick "2ns" is not a number}

# db20

test db20-known {0.1 is -20 dB whatever the phase} -body {
    list [measure::db20 {0.1 0}] [measure::db20 {0 -0.1}] [measure::db20 {0.06 0.08}]
} -match near -result {-20 -20 -20}

test db20-gain {a magnitude of 2 is +6.02 dB, not -6.02} -body {
    measure::db20 {-1.2 1.6}
} -match near -result 6.020599913

test db20-series {s11 of the series capacitor case at 1 GHz} -body {
    measure::db20 [lindex [column series_c_sp.txt s_1_1] 1]
} -match close -result -3.0103

test db20-garbled {one number is no pair} -body {
    measure::db20 0.5
} -returnCodes error -match glob -result {measure::db20: *not a {re im} pair}

test db20-text {a field that is no number} -body {
    measure::db20 {0.5 x}
} -returnCodes error -match glob -result {measure::db20: *not a number}

test db20-zero {zero has no level} -body {
    measure::db20 {0 0}
} -returnCodes error -match glob -result {measure::db20: *zero}

# window

test window-cut {keeps the points inside, ends included} -body {
    measure::window {0 1 2 3 4 5} {10 11 12 13 14 15} 1 3
} -result {{1 2 3} {11 12 13}}

test window-order {t0 after t1 is refused} -body {
    measure::window {0 1 2 3} {0 1 2 3} 3 1
} -returnCodes error -match glob -result {measure::window: *no length}

test window-empty {a window between two points holds nothing} -body {
    measure::window {0 1 2 3} {0 1 2 3} 1.2 1.8
} -returnCodes error -match glob -result {measure::window: *fewer than two points*}

test window-garbled {unequal lists} -body {
    measure::window {0 1 2} {0 1} 0 2
} -returnCodes error -match glob -result {measure::window: *}

# incident_dbm

test incident-known {1 V incident on 50 ohm is 10 mW, from a 2 V emf} -body {
    measure::incident_dbm 2.0
} -match near -result 10.0

test incident-small {-22 dBm needs a 50.2 mV emf, not 25.1 mV} -body {
    list [measure::incident_dbm 50.24e-3] [measure::incident_dbm 25.12e-3]
} -match close -result {-22.0 -28.02}

test incident-impedance {the same emf on 100 ohm carries 3 dB less} -body {
    expr {[measure::incident_dbm 2.0 50] - [measure::incident_dbm 2.0 100]}
} -match near -result 3.0103

test incident-zero {no emf} -body {
    measure::incident_dbm 0
} -returnCodes error -match glob -result {measure::incident_dbm: *must be positive}

# voltage_gain_db

test gain-known {10 V out for a 2 V emf is 20 dB on 1 V incident} -body {
    measure::voltage_gain_db 10 2
} -match near -result 20.0

test gain-sign {less out than incident is a loss} -body {
    measure::voltage_gain_db 0.5 2
} -match near -result -6.0206

test gain-garbled {a word for an amplitude} -body {
    measure::voltage_gain_db high 2
} -returnCodes error -match glob -result {measure::voltage_gain_db: *not a number}

test gain-negative {a negative amplitude} -body {
    measure::voltage_gain_db 1 -2
} -returnCodes error -match glob -result {measure::voltage_gain_db: *must be positive}

# tone

test tone-window {each window reads its own tone} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-9 / 400.0}]
        set amplitude [expr {$t < 5e-9 ? 0.1 : 0.3}]
        lappend times $t
        lappend values [expr {$amplitude * sin(2 * 3.141592653589793 * 2e9 * $t)}]
    }
    list [measure::tone $times $values 2e9 1e-9 4e-9] [measure::tone $times $values 2e9 6e-9 9e-9]
} -match close -result {0.1 0.3}

test tone-short {a window under one period} -body {
    measure::tone {0 1e-10 2e-10 3e-10} {0 1 0 -1} 1e9 0 2e-10
} -returnCodes error -match glob -result {measure::fundamental: *}

# series_resonance

# s11 of a series R L C against z0, evenly from start to stop; the
# resistance is an expression that may use $freq
proc seriesSweep {resistance inductance capacitance start stop count {z0 50}} {
    set pi [expr {acos(-1.0)}]
    set freqs {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k < $count} {incr k} {
        set freq [expr {$start + ($stop - $start) * $k / ($count - 1.0)}]
        set omega [expr {2 * $pi * $freq}]
        set r [expr $resistance]
        set x [expr {$omega * $inductance - 1 / ($omega * $capacitance)}]
        set denominator [expr {($r + $z0) ** 2 + $x ** 2}]
        lappend freqs $freq
        lappend reals [expr {($r * $r - $z0 * $z0 + $x * $x) / $denominator}]
        lappend imaginaries [expr {2 * $z0 * $x / $denominator}]
    }
    return [list $freqs $reals $imaginaries]
}

proc seriesAnswer {resistance inductance capacitance} {
    set f0 [expr {1 / (2 * acos(-1.0) * sqrt($inductance * $capacitance))}]
    set q [expr {2 * acos(-1.0) * $f0 * $inductance / $resistance}]
    return [list {f0 q r l c} [list $f0 $q $resistance $inductance $capacitance]]
}

test series-known {37 ohm, 5.8 nH, 0.72 pF} -body {
    labelled measure::series_resonance {*}[seriesSweep 37 5.8e-9 0.72e-12 2.19e9 2.69e9 26]
} -match near -result [seriesAnswer 37 5.8e-9 0.72e-12]

test series-z0 {75 ohm reference and a resistance that rises across the sweep} -body {
    set resistance {20 + 20 * ($freq - 2.19e9) / 0.5e9}
    labelled measure::series_resonance {*}[seriesSweep $resistance 5.8e-9 0.72e-12 2.19e9 2.69e9 11 75] 75
} -match near -result [seriesAnswer [expr {20 + 20 * (1 / (2 * acos(-1.0) * sqrt(5.8e-9 * 0.72e-12)) - 2.19e9) / 0.5e9}] 5.8e-9 0.72e-12]

test series-at {real part read at 2.44 GHz, away from f0} -body {
    set resistance {20 + 20 * ($freq - 2.19e9) / 0.5e9}
    set fit [measure::series_resonance {*}[seriesSweep $resistance 5.8e-9 0.72e-12 2.19e9 2.69e9 11] 50 2.44e9]
    list [dict get $fit r] [dict get $fit q]
} -match near -result [list 30.0 [expr {2 * acos(-1.0) * 5.8e-9 / sqrt(5.8e-9 * 0.72e-12) / (2 * acos(-1.0)) / 30.0}]]

test series-at-outside {real part asked outside the sweep} -body {
    measure::series_resonance {*}[seriesSweep 37 5.8e-9 0.72e-12 2.19e9 2.69e9 11] 50 2.8e9
} -returnCodes error -match glob -result {measure::series_resonance: real part asked at 2.8e9, outside the sweep from *}

test series-at-garbled {real part asked at a word} -body {
    measure::series_resonance {*}[seriesSweep 37 5.8e-9 0.72e-12 2.19e9 2.69e9 11] 50 centre
} -returnCodes error -result {measure::series_resonance: at "centre" is not a number}

test series-q {twice the resistance halves q} -body {
    list [dict get [measure::series_resonance {*}[seriesSweep 20 5.8e-9 0.72e-12 2.19e9 2.69e9 11]] q] \
        [dict get [measure::series_resonance {*}[seriesSweep 40 5.8e-9 0.72e-12 2.19e9 2.69e9 11]] q]
} -match near -result [list [lindex [seriesAnswer 20 5.8e-9 0.72e-12] 1 1] [lindex [seriesAnswer 40 5.8e-9 0.72e-12] 1 1]]

test series-few {two points} -body {
    measure::series_resonance {*}[seriesSweep 37 5.8e-9 0.72e-12 2.19e9 2.69e9 2]
} -returnCodes error -result {measure::series_resonance: needs at least 3 points, not 2}

test series-lengths {unequal lists} -body {
    lassign [seriesSweep 37 5.8e-9 0.72e-12 2.19e9 2.69e9 5] freqs reals imaginaries
    measure::series_resonance $freqs $reals [lrange $imaginaries 0 end-1]
} -returnCodes error -result {measure::series_resonance: 5 freqs against 4 s_im values}

test series-garbled {a point that is no number} -body {
    lassign [seriesSweep 37 5.8e-9 0.72e-12 2.19e9 2.69e9 5] freqs reals imaginaries
    measure::series_resonance $freqs [lreplace $reals 2 2 0.1O] $imaginaries
} -returnCodes error -result {measure::series_resonance: s_re "0.1O" is not a number}

test series-nan {a point that is nan} -body {
    lassign [seriesSweep 37 5.8e-9 0.72e-12 2.19e9 2.69e9 5] freqs reals imaginaries
    measure::series_resonance $freqs $reals [lreplace $imaginaries 2 2 nan]
} -returnCodes error -result {measure::series_resonance: s_im "nan" is not a number}

test series-open {s11 of exactly 1} -body {
    lassign [seriesSweep 37 5.8e-9 0.72e-12 2.19e9 2.69e9 5] freqs reals imaginaries
    measure::series_resonance $freqs [lreplace $reals 1 1 1] [lreplace $imaginaries 1 1 0]
} -returnCodes error -match glob -result {measure::series_resonance: S11 is 1 at *, so Z is infinite}

test series-no-c {reactance that never crosses zero} -body {
    measure::series_resonance {*}[seriesSweep 37 5.8e-9 -0.72e-12 2.19e9 2.69e9 11]
} -returnCodes error -match glob -result {measure::series_resonance: fit gives no positive L and C*}

test series-no-l {reactance that falls with frequency} -body {
    measure::series_resonance {*}[seriesSweep 37 -5.8e-9 0.72e-12 2.19e9 2.69e9 11]
} -returnCodes error -match glob -result {measure::series_resonance: fit gives no positive L and C*}

test series-outside {resonance above the sweep} -body {
    measure::series_resonance {*}[seriesSweep 37 5.8e-9 0.72e-12 1.0e9 2.0e9 11]
} -returnCodes error -match glob -result {measure::series_resonance: f0 * is outside the sweep from 1000000000.0 to 2000000000.0}

test series-negative {negative resistance} -body {
    measure::series_resonance {*}[seriesSweep -5 5.8e-9 0.72e-12 2.19e9 2.69e9 11]
} -returnCodes error -match glob -result {measure::series_resonance: r * is not positive}

test series-falling {frequencies in falling order} -body {
    measure::series_resonance {*}[lmap list [seriesSweep 37 5.8e-9 0.72e-12 2.19e9 2.69e9 5] {lreverse $list}]
} -returnCodes error -match glob -result {measure::series_resonance: freqs do not rise from *}

test series-repeat {a frequency given twice} -body {
    measure::series_resonance {2.3e9 2.4e9 2.4e9 2.5e9} {0.1 0.1 0.1 0.1} {-0.2 0 0 0.2}
} -returnCodes error -match glob -result {measure::series_resonance: freqs do not rise from 2.4e9 to 2.4e9}

test series-z0-zero {zero reference impedance} -body {
    measure::series_resonance {*}[seriesSweep 37 5.8e-9 0.72e-12 2.19e9 2.69e9 5] 0
} -returnCodes error -result {measure::series_resonance: z0 0 is not positive}

# parallel_resonance

# drive-point impedance of a parallel R L C, evenly from start to stop; the
# conductance is an expression that may use $freq
proc tankSweep {conductance inductance capacitance start stop count} {
    set pi [expr {acos(-1.0)}]
    set freqs {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k < $count} {incr k} {
        set freq [expr {$start + ($stop - $start) * $k / ($count - 1.0)}]
        set omega [expr {2 * $pi * $freq}]
        set g [expr $conductance]
        set b [expr {$omega * $capacitance - 1 / ($omega * $inductance)}]
        lappend freqs $freq
        lappend reals [expr {$g / ($g * $g + $b * $b)}]
        lappend imaginaries [expr {-$b / ($g * $g + $b * $b)}]
    }
    return [list $freqs $reals $imaginaries]
}

proc tankAnswer {resistance inductance capacitance} {
    set f0 [expr {1 / (2 * acos(-1.0) * sqrt($inductance * $capacitance))}]
    set q [expr {$resistance * 2 * acos(-1.0) * $f0 * $capacitance}]
    return [list {f0 q r l c} [list $f0 $q $resistance $inductance $capacitance]]
}

set tankC [expr {1 / (pow(2 * acos(-1.0) * 2.45e9, 2) * 2.5e-9)}]

test parallel-known {240 ohm, 2.5 nH, tuned to 2.45 GHz} -body {
    labelled measure::parallel_resonance {*}[tankSweep 1/240.0 2.5e-9 $tankC 2.2e9 2.7e9 26]
} -match near -result [tankAnswer 240 2.5e-9 $tankC]

test parallel-f0 {the tank resonates at 2.45 GHz} -body {
    dict get [measure::parallel_resonance {*}[tankSweep 1/240.0 2.5e-9 $tankC 2.2e9 2.7e9 26]] f0
} -match near -result 2.45e9

test parallel-loss {a conductance that rises across the sweep} -body {
    set conductance {1 / 240.0 + 2e-3 * ($freq - 2.2e9) / 0.5e9}
    labelled measure::parallel_resonance {*}[tankSweep $conductance 2.5e-9 $tankC 2.2e9 2.7e9 11]
} -match near -result [tankAnswer [expr {1 / (1 / 240.0 + 2e-3 * 0.25e9 / 0.5e9)}] 2.5e-9 $tankC]

test parallel-at {real part read at 2.3 GHz, away from f0} -body {
    set conductance {1 / 240.0 + 2e-3 * ($freq - 2.2e9) / 0.5e9}
    dict get [measure::parallel_resonance {*}[tankSweep $conductance 2.5e-9 $tankC 2.2e9 2.7e9 11] 2.3e9] r
} -match near -result [expr {1 / (1 / 240.0 + 2e-3 * 0.1e9 / 0.5e9)}]

test parallel-at-outside {real part asked below the sweep} -body {
    measure::parallel_resonance {*}[tankSweep 1/240.0 2.5e-9 $tankC 2.2e9 2.7e9 11] 2.1e9
} -returnCodes error -match glob -result {measure::parallel_resonance: real part asked at 2.1e9, outside the sweep from *}

test parallel-q {twice the resistance doubles q} -body {
    list [dict get [measure::parallel_resonance {*}[tankSweep 1/240.0 2.5e-9 $tankC 2.2e9 2.7e9 11]] q] \
        [dict get [measure::parallel_resonance {*}[tankSweep 1/480.0 2.5e-9 $tankC 2.2e9 2.7e9 11]] q]
} -match near -result [list [lindex [tankAnswer 240 2.5e-9 $tankC] 1 1] [lindex [tankAnswer 480 2.5e-9 $tankC] 1 1]]

test parallel-few {two points} -body {
    measure::parallel_resonance {2.4e9 2.5e9} {240 200} {10 -10}
} -returnCodes error -result {measure::parallel_resonance: needs at least 3 points, not 2}

test parallel-lengths {unequal lists} -body {
    lassign [tankSweep 1/240.0 2.5e-9 $tankC 2.2e9 2.7e9 5] freqs reals imaginaries
    measure::parallel_resonance $freqs [lrange $reals 1 end] $imaginaries
} -returnCodes error -result {measure::parallel_resonance: 5 freqs against 4 z_re values}

test parallel-garbled {a frequency that is no number} -body {
    lassign [tankSweep 1/240.0 2.5e-9 $tankC 2.2e9 2.7e9 5] freqs reals imaginaries
    measure::parallel_resonance [lreplace $freqs 0 0 2.2GHz] $reals $imaginaries
} -returnCodes error -result {measure::parallel_resonance: freqs "2.2GHz" is not a number}

test parallel-short {impedance of exactly zero} -body {
    lassign [tankSweep 1/240.0 2.5e-9 $tankC 2.2e9 2.7e9 5] freqs reals imaginaries
    measure::parallel_resonance $freqs [lreplace $reals 3 3 0] [lreplace $imaginaries 3 3 0.0]
} -returnCodes error -match glob -result {measure::parallel_resonance: Z is zero at *}

test parallel-no-c {susceptance that falls with frequency} -body {
    measure::parallel_resonance {*}[tankSweep 1/240.0 2.5e-9 -$tankC 2.2e9 2.7e9 11]
} -returnCodes error -match glob -result {measure::parallel_resonance: fit gives no positive L and C*}

test parallel-outside {resonance below the sweep} -body {
    measure::parallel_resonance {*}[tankSweep 1/240.0 2.5e-9 $tankC 2.5e9 3.0e9 11]
} -returnCodes error -match glob -result {measure::parallel_resonance: f0 * is outside the sweep*}

test parallel-negative {negative resistance} -body {
    measure::parallel_resonance {*}[tankSweep -1/240.0 2.5e-9 $tankC 2.2e9 2.7e9 11]
} -returnCodes error -match glob -result {measure::parallel_resonance: G * is not positive}

test parallel-falling {frequencies in falling order} -body {
    measure::parallel_resonance {*}[lmap list [tankSweep 1/240.0 2.5e-9 $tankC 2.2e9 2.7e9 5] {lreverse $list}]
} -returnCodes error -match glob -result {measure::parallel_resonance: freqs do not rise from *}

test parallel-dc {a sweep that starts at 0 Hz} -body {
    measure::parallel_resonance {0 1e9 2e9} {240 100 50} {0 50 -50}
} -returnCodes error -result {measure::parallel_resonance: frequency 0 is not positive}

# intercept_dbm

test intercept-known {0 dBm tones with im3 40 dB down give +20 dBm} -body {
    measure::intercept_dbm 0 0.1 0.001
} -match near -result 20.0

test intercept-offset {-32 dBm tones with im3 50 dB down give -7 dBm} -body {
    measure::intercept_dbm -32 0.25 [expr {0.25 * pow(10, -50 / 20.0)}]
} -match near -result -7.0

test intercept-swapped {im3 above the fundamental} -body {
    measure::intercept_dbm 0 0.001 0.1
} -returnCodes error -result {measure::intercept_dbm: im3 0.1 is not below the fundamental 0.001}

test intercept-equal {im3 as large as the fundamental} -body {
    measure::intercept_dbm 0 0.1 0.1
} -returnCodes error -match glob -result {measure::intercept_dbm: im3 0.1 is not below*}

test intercept-zero {no im3 product} -body {
    measure::intercept_dbm 0 0.1 0
} -returnCodes error -match glob -result {measure::intercept_dbm: *must be positive}

test intercept-garbled {a power that is no number} -body {
    measure::intercept_dbm -20dBm 0.1 0.001
} -returnCodes error -result {measure::intercept_dbm: p_in_dbm "-20dBm" is not a number}


# two_tone

# 4.3 and 4.5 MHz tones over 10 us, every 5 ns, with products of their own
# amplitudes at 4.1 and 4.7 MHz; the source emf is 20 mV a tone
proc twoTone {tone low high} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set output {}
    set source {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 5e-9}]
        lappend times $t
        lappend source [expr {0.02 * (sin(2 * $pi * 4.3e6 * $t) + sin(2 * $pi * 4.5e6 * $t))}]
        lappend output [expr {$tone * (sin(2 * $pi * 4.3e6 * $t) + sin(2 * $pi * 4.5e6 * $t))
            + $low * sin(2 * $pi * 4.1e6 * $t) + $high * sin(2 * $pi * 4.7e6 * $t)}]
    }
    return [list $times $output $source]
}

# -30 dBm a tone (10 mV incident), im3 40 dB under the larger side
set twoToneAnswer [expr {10 * log10(0.01 * 0.01 / 100 / 1e-3) + 20.0}]

test two-tone-upper-worse {the larger product on the upper side sets iip3} -body {
    lassign [twoTone 0.1 0.0001 0.001] times output source
    dict get [measure::two_tone $times $output $source 4.3e6 4.5e6 0] iip3_dbm
} -match rough -result $twoToneAnswer

test two-tone-lower-worse {the larger product on the lower side sets iip3} -body {
    lassign [twoTone 0.1 0.001 0.0001] times output source
    dict get [measure::two_tone $times $output $source 4.3e6 4.5e6 0] iip3_dbm
} -match rough -result $twoToneAnswer

test two-tone-levels {tone power, mean tone and larger product} -body {
    lassign [twoTone 0.1 0.001 0.0001] times output source
    labelled measure::two_tone $times $output $source 4.3e6 4.5e6 0
} -match rough -result [list {p_tone_dbm fundamental im3 iip3_dbm} [list [expr {$twoToneAnswer - 20.0}] 0.1 0.001 $twoToneAnswer]]

test two-tone-falling {tones given high first} -body {
    lassign [twoTone 0.1 0.001 0.0001] times output source
    measure::two_tone $times $output $source 4.5e6 4.3e6 0
} -returnCodes error -result {measure::two_tone: tones 4.5e6 and 4.3e6 must be positive and rising}

test two-tone-garbled {a word for a tone} -body {
    lassign [twoTone 0.1 0.001 0.0001] times output source
    measure::two_tone $times $output $source 4.3MHz 4.5e6 0
} -returnCodes error -result {measure::two_tone: f1 "4.3MHz" is not a number}

test two-tone-short {output list shorter than the times} -body {
    lassign [twoTone 0.1 0.001 0.0001] times output source
    measure::two_tone $times [lrange $output 0 end-1] $source 4.3e6 4.5e6 0
} -returnCodes error -match glob -result {measure::fundamental: *}

# compression_point_dbm

# gain in dB of g (x + a x^3 + b x^5) for a tone of p dBm on 50 ohm
proc oddGain {p a b} {
    set square [expr {0.1 * pow(10, $p / 10.0)}]
    return [expr {20 * log10(1 + 0.75 * $a * $square + 0.625 * $b * $square * $square)}]
}

proc powerSweep {start stop step a b} {
    set powers {}
    set gains {}
    for {set k 0} {$start + $k * $step <= $stop} {incr k} {
        set p [expr {$start + $k * $step}]
        lappend powers $p
        lappend gains [oddGain $p $a $b]
    }
    return [list $powers $gains]
}

test compression-cubic {y = x - 4 x^3} -body {
    measure::compression_point_dbm {*}[powerSweep -30 5 0.05 -4 0]
} -match close -result [expr {10 * log10((1 - pow(10, [oddGain -30 -4 0] / 20.0) * pow(10, -1 / 20.0)) / 3.0 / 0.1)}]

test compression-expansion {y = x + 2 x^3 - 3 x^5 rises 2.3 dB before it falls} -body {
    measure::compression_point_dbm {*}[powerSweep -20 10.5 0.05 2 -3]
} -match close -result [expr {10 * log10((1.5 + sqrt(2.25 + 7.5 * (1 - pow(10, ([oddGain -20 2 -3] - 1) / 20.0)))) / 3.75 / 0.1)}]

test compression-shallow-first {first crossing before a deeper one} -body {
    measure::compression_point_dbm {-30 -25 -20 -15 -10 -5} {12 11.5 10.5 11.8 9 8}
} -match near -result -22.5

test compression-deep-first {first crossing deeper than a later one} -body {
    measure::compression_point_dbm {-30 -25 -20 -15 -10 -5} {12 11.6 9.6 11.8 10.8 8}
} -match near -result -23.5

test compression-reference {reference is the lowest power, not the peak} -body {
    measure::compression_point_dbm {-30 -25 -20 -15 -10 -5} {10 10.5 11.2 10.2 9.4 8.6}
} -match near -result -7.5

test compression-never {gain falls only 0.9 dB} -body {
    measure::compression_point_dbm {-30 -20 -10 0} {15 14.8 14.5 14.1}
} -returnCodes error -result {measure::compression_point_dbm: gain never falls 1 dB below 15 dB}

test compression-few {one point} -body {
    measure::compression_point_dbm {-30} {15}
} -returnCodes error -result {measure::compression_point_dbm: needs at least 2 points, not 1}

test compression-lengths {unequal lists} -body {
    measure::compression_point_dbm {-30 -20 -10} {15 13}
} -returnCodes error -result {measure::compression_point_dbm: 3 powers against 2 gains_db values}

test compression-garbled {a gain that is no number} -body {
    measure::compression_point_dbm {-30 -20 -10} {15 14 -}
} -returnCodes error -result {measure::compression_point_dbm: gains_db "-" is not a number}

test compression-falling {powers in falling order} -body {
    measure::compression_point_dbm {-10 -20 -30} {12 14 15}
} -returnCodes error -result {measure::compression_point_dbm: powers do not rise from -10 to -20}

# cubic_coefficient

test cubic-compression {c3 of -0.8 at 0.3 V} -body {
    measure::cubic_coefficient 0.3 [expr {1 - 0.75 * 0.8 * 0.09}]
} -match near -result -0.8

test cubic-expansion {c3 of +0.32 at 0.5 V} -body {
    measure::cubic_coefficient 0.5 1.06
} -match near -result 0.32

test cubic-tones {c3 from the fundamentals of y = x - 0.8 x^3 at 10 mV and 0.3 V} -body {
    set expression {$amplitude * sin(2 * $pi * 1e6 * $t) - 0.8 * pow($amplitude * sin(2 * $pi * 1e6 * $t), 3)}
    set gains {}
    foreach amplitude {0.01 0.3} {
        lassign [waveform 2e-6 2e-9 0 [string map [list \$amplitude $amplitude] $expression]] times values
        lappend gains [expr {[measure::fundamental $times $values 1e6 0] / $amplitude}]
    }
    measure::cubic_coefficient 0.3 [expr {[lindex $gains 1] / [lindex $gains 0]}]
} -match rough -result -0.8

test cubic-amplitude {zero amplitude} -body {
    measure::cubic_coefficient 0 0.9
} -returnCodes error -match glob -result {measure::cubic_coefficient: *must be positive}

test cubic-ratio {ratio in dB rather than a plain number} -body {
    measure::cubic_coefficient 0.3 -0.5
} -returnCodes error -match glob -result {measure::cubic_coefficient: *must be positive}

test cubic-garbled {an amplitude that is no number} -body {
    measure::cubic_coefficient 0.3V 0.9
} -returnCodes error -result {measure::cubic_coefficient: amplitude "0.3V" is not a number}

cleanupTests

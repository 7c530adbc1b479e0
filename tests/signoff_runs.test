package require tcltest 2.5
namespace import ::tcltest::*

# the helpers source tcl/setup.tcl from the project's root
set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source sweep/signoff_runs.tcl

# a mismatch run's folder with one run.log for each sample
proc samples {folder lines} {
    file delete -force $folder
    set sample 0
    foreach line $lines {
        incr sample
        set path [file join $folder spec gain ff_wcs_lv_cold_sample_$sample]
        file mkdir $path
        set channel [open [file join $path run.log] w]
        puts $channel "mixer_gate = 1.16\n$line\nreplica_ratio = 1.03"
        close $channel
    }
    return $folder
}

set folder [file join [temporaryDirectory] least_sample]

test least-first {least sample first} -body {
    least_sample [samples $folder {{id_m1_ma = 4.02} {id_m1_ma = 4.45} {id_m1_ma = 4.88}}] gain ff_wcs_lv_cold id_m1_ma 3
} -result {4.02 {sample 1}}

test least-last {least sample last} -body {
    least_sample [samples $folder {{id_m1_ma = 4.88} {id_m1_ma = 4.45} {id_m1_ma = 4.02}}] gain ff_wcs_lv_cold id_m1_ma 3
} -result {4.02 {sample 3}}

test least-missing {fewer samples than asked} -body {
    least_sample [samples $folder {{id_m1_ma = 4.88} {id_m1_ma = 4.45}}] gain ff_wcs_lv_cold id_m1_ma 3
} -returnCodes error -result {measure::extreme: sample 3: "failed" is not a number}

test least-garbled {a sample that printed no number} -body {
    least_sample [samples $folder {{id_m1_ma = 4.88} {id_m1_ma = nan}}] gain ff_wcs_lv_cold id_m1_ma 2
} -returnCodes error -result {measure::extreme: sample 2: "nan" is not a number}

test least-other-name {the figure is not printed} -body {
    least_sample [samples $folder {{id_m1_lg = 4.88}}] gain ff_wcs_lv_cold id_m1_ma 1
} -returnCodes error -result {measure::extreme: sample 1: "failed" is not a number}

# printed, from either log
set folder [file join [temporaryDirectory] printed]
file mkdir [file join $folder spec bias tt]
set channel [open [file join $folder spec bias tt post.log] w]
puts $channel "settle_error_pct = 3.53e-05\nibias_ua = 765.28\nimix_ua = bad"
close $channel

test printed-post {a post script's figure} -body {
    printed $folder bias tt ibias_ua post.log
} -result 765.28

test printed-other-log {the deck's log holds no such figure} -body {
    printed $folder bias tt ibias_ua
} -result failed

test printed-garbled {a figure that is no number} -body {
    printed $folder bias tt imix_ua post.log
} -result failed

file delete -force $folder

# judge

test judge-inside {a figure within its bounds} -body {
    judge "step at tt" 12.68 dB 11.0 16
} -result {}

test judge-under {a figure under its floor} -body {
    judge "step at ss_hot" 9.9852 dB 10.5 16
} -result {step at ss_hot reads 9.9852 dB, under 10.5 dB}

test judge-over {a figure over its ceiling} -body {
    judge "S11 at tt" -8.2 dB {} -9
} -result {S11 at tt reads -8.2 dB, over -9 dB}

test judge-sign {a ceiling met only with the sign swapped} -body {
    judge "S11 at tt" 12.5 dB {} -9
} -result {S11 at tt reads 12.5 dB, over -9 dB}

test judge-failed {a run that left no figure} -body {
    judge "gain at tt" failed dB 15 {}
} -result {gain at tt has no figure (failed)}

test judge-garbled {a figure that is no number} -body {
    judge "gain at tt" nan dB 15 {}
} -result {gain at tt has no figure (nan)}

# command_figures

# a command bench's run folder with its log
proc command_run {folder corner text} {
    file delete -force $folder
    set path [file join $folder spec strong $corner]
    file mkdir $path
    set channel [open [file join $path command.log] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

set folder [file join [temporaryDirectory] command_run]

test figures-read {every printed figure by name} -body {
    command_figures [command_run $folder ff_bcs_hv_cold_tol_ld_0.95 \
        "id_m1_ma = 6.17677\nmax_device_hg_v = 1.6436\nmin_junction_hg_v = -0.3847\n"] strong
} -result {id_m1_ma 6.17677 max_device_hg_v 1.6436 min_junction_hg_v -0.3847}

test figures-failed {the command's failure message} -body {
    command_figures [command_run $folder tt \
        "id_m1_ma = 6.17677\nstrong bench: hg: Error: no such vector xdut.xcore.x\n"] strong
} -returnCodes error -match glob -result {strong in *: strong bench: hg: Error: no such vector xdut.xcore.x}

test figures-garbled {a figure that is no number} -body {
    command_figures [command_run $folder tt "max_device_hg_v = nan\n"] strong
} -returnCodes error -match glob -result {strong in *: max_device_hg_v = nan}

test figures-empty {a run that printed nothing} -body {
    command_figures [command_run $folder tt ""] strong
} -returnCodes error -match glob -result {strong in * printed nothing}

test figures-no-run {no run folder} -body {
    file delete -force $folder
    command_figures $folder strong
} -returnCodes error -match glob -result {0 command logs of strong in *}

file delete -force $folder

cleanupTests

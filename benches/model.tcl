source tcl/setup.tcl

source tcl/command_bench.tcl
set root [pwd]
set model [file join $root build model amethyst_gate.osdi]
set folder [command_bench "model bench" [list $model]]

# one ngspice run of the cells, the given includes and the corner's
# header; returns its "name = number" lines as a dict
proc simulate {run includes} {
    global env folder
    set deck [file join $folder $run.sp]
    set channel [open $deck w]
    puts $channel "amethyst-gate model bench, $run"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    foreach path $includes {
        puts $channel ".include [file normalize $path]"
    }

    # the corner's parameters come last, because the last .param of a
    # name wins and the gain bench sets its own vdd
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".end"
    close $channel

    set log [file join $folder $run.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$run.sp' > '$run.log' 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        fail "ngspice on $run stopped: $message"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string match -nocase "*error*" $line]} {
            fail "$run: $line"
        }
        if {[regexp {^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# the sweep point within 1 Hz of a frequency
proc at_frequency {data column frequency} {
    set index 0
    foreach point [dict get $data frequency] {
        if {abs($point - $frequency) < 1.0} {
            return [lindex [dict get $data $column] $index]
        }
        incr index
    }
    fail "no point at $frequency Hz in $column"
}

proc magnitude {pair} {
    return [expr {hypot([lindex $pair 0], [lindex $pair 1])}]
}

proc real_parts {pairs} {
    return [lmap pair $pairs {lindex $pair 0}]
}

proc imaginary_parts {pairs} {
    return [lmap pair $pairs {lindex $pair 1}]
}

set f_ref 2.44e9
set pi [expr {acos(-1.0)}]

# transistor runs
set reference [simulate reference [list benches/gain.inc]]
simulate parts [list benches/model/parts.inc]
simulate tone [list benches/model/tone.inc]
foreach name {gain_hg_db gain_lg_db} {
    if {![dict exists $reference $name]} {
        fail "the gain run printed no $name"
    }
}

# parameters by mode
set parameters {}
set emf_small 6.325e-3
foreach mode {hg lg} {
    set input [measure::read_wrdata [file join $folder input_$mode.txt]]
    if {$mode eq "hg"} {
        set freqs [dict get $input frequency]
        set s11 [dict get $input s11]
        set fit [measure::series_resonance $freqs [real_parts $s11] [imaginary_parts $s11] 50 $f_ref]
        set c_gate [expr {[magnitude [at_frequency $input iin $f_ref]]
            / (2 * $pi * $f_ref * [magnitude [at_frequency $input vgs $f_ref]])}]
        set loop [list [dict get $fit f0] [dict get $fit q] [dict get $fit r] [expr {[dict get $fit c] / $c_gate}]]
    } else {
        # the low-gain input is the high-gain loop with the attenuator across
        # its capacitance; its conductance is what the loop leaves of the
        # input admittance at f_ref
        lassign [at_frequency $input s11 $f_ref] a b
        set scale [expr {50.0 / ((1 - $a) * (1 - $a) + $b * $b)}]
        set z_real [expr {$scale * (1 - $a * $a - $b * $b)}]
        set z_imag [expr {$scale * 2 * $b}]
        lassign $loop f0 q r
        set w [expr {2 * $pi * $f_ref}]
        set rest_real [expr {$z_real - $r}]
        set rest_imag [expr {$z_imag - $w * $q * $r / (2 * $pi * $f0)}]
        set conductance [expr {$rest_real / ($rest_real * $rest_real + $rest_imag * $rest_imag)}]
        if {$conductance <= 0} {
            fail "low-gain input leaves no attenuator conductance ($conductance S)"
        }
        dict set parameters r_att_lg [expr {1.0 / $conductance}]
    }
    lassign $loop f0 q r share
    dict set parameters f_in_$mode $f0
    dict set parameters q_in_$mode $q
    dict set parameters r_in_$mode $r
    dict set parameters share_$mode $share

    set short [measure::read_wrdata [file join $folder gm_$mode.txt]]
    dict set parameters gm_$mode [magnitude [at_frequency $short gm $f_ref]]

    set output [measure::read_wrdata [file join $folder output_$mode.txt]]
    set zdd [dict get $output zdd]
    set tank [measure::parallel_resonance [dict get $output frequency] [real_parts $zdd] [imaginary_parts $zdd] $f_ref]
    dict set parameters f_tank_$mode [dict get $tank f0]
    dict set parameters q_tank_$mode [dict get $tank q]
    dict set parameters r_tank_$mode [dict get $tank r]
    dict set parameters coupling_$mode [magnitude [at_frequency $output coupling $f_ref]]

    set noise [measure::read_print [file join $folder noise_$mode.txt]]
    dict set parameters nf_$mode [measure::nf_db [dict get $noise inoise_spectrum] 50]

    # power step: gain at the large step over the small, gate amplitude at the large
    set tone [measure::read_wrdata [file join $folder tone_$mode.txt]]
    set time [dict get $tone time]
    set period [expr {1.0 / $f_ref}]
    set gains {}
    foreach end {6e-9 12e-9} {
        set start [expr {$end - 8 * $period}]
        set out [measure::tone $time [dict get $tone vgate] $f_ref $start $end]
        set source [measure::tone $time [dict get $tone vsource] $f_ref $start $end]
        lappend gains [expr {$out / $source}]
        set gate [measure::tone $time [dict get $tone vgs] $f_ref $start $end]
    }
    set ratio [expr {[lindex $gains 1] / [lindex $gains 0]}]
    dict set parameters c3_$mode [measure::cubic_coefficient $gate $ratio]
}

# model runs
set channel [open [file join $folder fit.inc] w]
puts -nonewline $channel ".model amethyst_gate_fit amethyst_gate_va"
dict for {name value} $parameters {
    puts -nonewline $channel "\n+ $name=[format %.6g $value]"
}
puts $channel ""
close $channel
set model_figures [simulate model [list [file join $folder fit.inc] benches/model/model.inc]]

set iip3 {}
foreach mode {hg lg} {
    set data [measure::read_wrdata [file join $folder twotone_$mode.txt]]
    set levels [measure::two_tone [dict get $data time] [dict get $data v(out)] \
        [dict get $data vsource] 2.43e9 2.45e9 10e-9]
    dict set iip3 $mode [dict get $levels iip3_dbm]
}

# figures
set transistor [dict get $reference gain_hg_db]
set modelled [dict get $model_figures model_gain_hg]
puts "gain_error_db = [format %.4f [expr {abs($modelled - $transistor)}]]"
puts "iip3_lg_dbm = [format %.3f [dict get $iip3 lg]]"
puts "iip3_hg_dbm = [format %.3f [dict get $iip3 hg]]"
puts "transistor_gain_hg_db = [format %.4f $transistor]"
puts "model_gain_hg_db = [format %.4f $modelled]"
puts "transistor_gain_lg_db = [format %.4f [dict get $reference gain_lg_db]]"
puts "model_gain_lg_db = [format %.4f [dict get $model_figures model_gain_lg]]"
foreach mode {hg lg} {
    set noise [measure::read_print [file join $folder model_noise_$mode.txt]]
    puts "model_nf_${mode}_db = [format %.4f [measure::nf_db [dict get $noise inoise_spectrum] 50]]"
}
set units {f_ 1e-9 _ghz gm_ 1e3 _ms r_ 1 _ohm nf_ 1 _db c3_ 1 _per_v2}
dict for {name value} $parameters {
    set label $name
    foreach {prefix scale suffix} $units {
        if {[string match $prefix* $name]} {
            set value [expr {$value * $scale}]
            set label $name$suffix
        }
    }
    puts "$label = [format %.6g $value]"
}

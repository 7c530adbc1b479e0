# power and frequency sweeps of the verilog-a model at tt, with transistor
# points on the extracted blocks beside them
# usage: tclsh sweep/model_sweeps.tcl OUTPUT.rst

source [file join [file dirname [info script]] signoff_runs.tcl]

proc fail {message} {
    puts stderr "model sweeps: $message"
    exit 1
}

set output [lindex $argv 0]
if {$output eq ""} {
    fail "usage: tclsh sweep/model_sweeps.tcl OUTPUT.rst"
}
set root [pwd]
set config signoff/amethyst_gate.toml
set folder build/sweeps
set runs $folder/runs
file delete -force $folder
file mkdir $runs
set started [clock seconds]

set f_ref 2.44e9
set step_time 10e-9
set measure_time 4e-9
set settle_time 10e-9
set window_time 100e-9
# up to +6 dBm, because the low-gain 1 dB point sits near 0 dBm
set model_powers {}
for {set power -40} {$power <= 6} {incr power 2} {
    lappend model_powers $power
}
set transistors_powers {-40 -30 -20 -16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6}
set model_tone_powers {hg {-44 -38 -32} lg {-34 -28 -22}}
set transistors_tone_powers {hg {-38 -32} lg {-28 -22}}
set table_frequencies {0.5e9 1e9 2e9 2.4e9 2.44e9 2.48e9 3e9 5e9 10e9}

# model bench
set bench $folder/bench
set status [catch {exec signoff sim $config model --corner tt --samples 0 --out $bench > $folder/bench.log 2>@1} message]
if {$status} {
    fail "signoff sim of the model bench failed ($message), see $folder/bench.log"
}
set corner_folder $bench/spec/model/tt
foreach name {header.spice cells.spice .spiceinit fit.inc command.log} {
    if {![file exists $corner_folder/$name]} {
        fail "the model bench left no $name in $corner_folder"
    }
}
file copy $corner_folder/.spiceinit $runs/.spiceinit

set channel [open $corner_folder/header.spice r]
set header [read $channel]
close $channel
if {![regexp -line {^\.temp (\S+)$} $header -> temperature]
        || ![regexp -line {^\.param vdd=(\S+)$} $header -> supply]} {
    fail "no .temp or vdd in $corner_folder/header.spice"
}

set bench_figures [dict create]
set channel [open $corner_folder/command.log r]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
        dict set bench_figures $name $value
    }
}
close $channel
foreach name {transistor_gain_hg_db transistor_gain_lg_db iip3_hg_dbm iip3_lg_dbm} {
    if {![dict exists $bench_figures $name]} {
        fail "the model bench printed no $name"
    }
}

set fit [dict create]
set channel [open $corner_folder/fit.inc r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\+ (\w+)=(\S+)$} $line -> name value]} {
        dict set fit $name $value
    }
}
close $channel
foreach mode {hg lg} {
    foreach name {f_in q_in r_in share gm c3 f_tank q_tank r_tank coupling nf} {
        if {![dict exists $fit ${name}_$mode]} {
            fail "fit.inc holds no ${name}_$mode"
        }
    }
}

# decks
proc emf {power_dbm} {
    expr {2.0 * sqrt(2.0 * 50 * 1e-3 * pow(10.0, $power_dbm / 10.0))}
}

# envelope that holds each power for the given durations, with a corner at
# the end of each, and returns the pwl text and its stop time
proc envelope {powers durations} {
    set points {}
    set time 0.0
    foreach power $powers {
        set level [format %.6g [emf $power]]
        if {$time > 0} {
            lappend points [format %.6gn [expr {($time + 10e-12) * 1e9}]] $level
        } else {
            lappend points 0 $level
        }
        foreach duration $durations {
            set time [expr {$time + $duration}]
            lappend points [format %.6gn [expr {$time * 1e9}]] $level
        }
    }
    return [list "pwl([join $points])" [format %.6gn [expr {$time * 1e9}]]]
}

proc transistors_circuit {source} {
    global root
    return ".include $root/ip/amethyst_gate.sp
.include $root/benches/board.sp
$source
xdut rfin out lg en vddc vssc amethyst_gate
xmix out vmix vssc mixer_gm
vsup supply 0 {vdd}
xwire supply vddc supply_wire
xreturn vssc 0 ground_return
vmix vmix 0 {vdd_mix}
vlg drive 0 {mode*vdd}
rlg drive lg 1k
ven drive_en 0 {vdd}
ren drive_en en 1k"
}

proc model_circuit {source} {
    return "$source
nlna rfin out lg 0 amethyst_gate_fit
vlg lg 0 {mode*vdd}"
}

# the header goes last, because the last .param of a name wins
proc write_deck {name title circuit control} {
    global runs corner_folder root
    set channel [open $runs/$name.sp w]
    puts $channel "amethyst-gate model sweeps, $title"
    puts $channel ".include $root/$corner_folder/cells.spice"
    puts $channel ".include $root/$corner_folder/fit.inc"
    puts $channel $circuit
    puts $channel ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset sqrnoise\n$control\n.endc"
    puts $channel ".include $root/$corner_folder/header.spice"
    puts $channel ".end"
    close $channel
}

set ac_source {.param mode=0
* ac 2 behind 50 ohm is 1 V incident at the port
vport port 0 dc 0 ac 2
rport port rfin 50 noisy=0}
set frequency_control {foreach level 0 1
  if $level = 0
    set name = hg
  else
    set name = lg
  end
  alterparam mode=$level
  reset
  ac lin 951 0.5g 10g
  let gain = @OUT@
  let s11 = v(rfin) - 1
  wrdata frequency_@SOURCE@_{$name}.txt gain s11
  noise @OUTNOISE@ vport lin 951 0.5g 10g
  setplot previous
  wrdata noise_@SOURCE@_{$name}.txt inoise_spectrum
end}
write_deck frequency_model "model, ac and noise" [model_circuit $ac_source] \
    [string map {@OUT@ v(out) @OUTNOISE@ v(out) @SOURCE@ model} $frequency_control]
write_deck frequency_transistors "transistors, ac and noise" [transistors_circuit $ac_source] \
    [string map {@OUT@ {v(out) - v(vssc)} @OUTNOISE@ v(out,vssc) @SOURCE@ transistors} $frequency_control]

# one tone as a staircase of powers in one transient from the operating
# point, and two tones, each power held for the settling time and one
# 100 ns window, which holds a whole number of periods of every tone and
# product on the 10 MHz grid
set tones {
    tone {sin(2*pi*2.44e9*time)}
    twotone {(sin(2*pi*2.43e9*time) + sin(2*pi*2.45e9*time))}
}
foreach {source probe save tstep} {
    model v(out) {v(out) v(port)} 2p
    transistors {v(out) - v(vssc)} {v(out) v(vssc) v(port)} 5p
} {
    foreach mode {hg lg} level {0 1} {
        foreach {kind wave} $tones {
            if {$kind eq "tone"} {
                set powers [set ${source}_powers]
                set durations [list $step_time]
            } else {
                set powers [dict get [set ${source}_tone_powers] $mode]
                set durations [list $settle_time $window_time]
            }
            lassign [envelope $powers $durations] pwl stop
            set circuit ".param mode=$level\nvenv envelope 0 $pwl
bport port 0 v=v(envelope)*$wave\nrport port rfin 50"
            write_deck ${kind}_${source}_$mode "$source, $kind power steps, $mode" [${source}_circuit $circuit] \
                "save $save\ntran $tstep $stop 0 $tstep\nlet vout = $probe\nlet vsource = v(port)
wrdata ${kind}_${source}_$mode.txt vout vsource"
        }
    }
}

# ngspice runs, two at a time, longest first
proc run_decks {names} {
    global runs
    set waiting $names
    set running [dict create]
    while {[llength $waiting] > 0 || [dict size $running] > 0} {
        while {[llength $waiting] > 0 && [dict size $running] < 2} {
            set waiting [lassign $waiting name]
            set channel [open |[list sh -c "cd '$runs' && exec ngspice -b '$name.sp' > '$name.log' 2>&1"] r]
            fconfigure $channel -blocking 0
            dict set running $channel [list $name [clock seconds]]
        }
        foreach channel [dict keys $running] {
            read $channel
            if {![eof $channel]} {
                continue
            }
            lassign [dict get $running $channel] name start
            fconfigure $channel -blocking 1
            set status [catch {close $channel} message]
            dict unset running $channel
            if {$status} {
                fail "ngspice on $name stopped: $message, see $runs/$name.log"
            }
            set log [open $runs/$name.log r]
            set text [read $log]
            close $log
            foreach line [split $text \n] {
                if {[string match -nocase "*error*" $line]} {
                    fail "$name: $line"
                }
            }
            puts "$name: [expr {[clock seconds] - $start}] s"
        }
        after 200
    }
}

run_decks {twotone_transistors_hg twotone_transistors_lg tone_transistors_hg tone_transistors_lg
    frequency_transistors tone_model_hg tone_model_lg twotone_model_hg twotone_model_lg frequency_model}

# one-tone staircases
proc staircase_gains {path count} {
    global step_time measure_time f_ref
    set data [measure::read_wrdata $path]
    set time [dict get $data time]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set end [expr {($index + 1) * $step_time}]
        set start [expr {$end - $measure_time}]
        set out [measure::tone $time [dict get $data vout] $f_ref $start $end]
        set source [measure::tone $time [dict get $data vsource] $f_ref $start $end]
        lappend points [list [measure::incident_dbm $source] [measure::voltage_gain_db $out $source]]
    }
    return $points
}

set power_sweep [dict create]
foreach source {model transistors} powers [list $model_powers $transistors_powers] {
    foreach mode {hg lg} {
        dict set power_sweep $source $mode [staircase_gains $runs/tone_${source}_$mode.txt [llength $powers]]
    }
}

proc column {points index} {
    lmap point $points {lindex $point $index}
}

set compression [dict create]
foreach source {model transistors} {
    foreach mode {hg lg} {
        set points [dict get $power_sweep $source $mode]
        dict set compression $source $mode [measure::compression_point_dbm [column $points 0] [column $points 1]]
    }
}

# two-tone steps: the emf of one tone sets the power, the lower intercept of
# the two sides is kept, and the larger product is shown
proc twotone_points {path powers} {
    global settle_time window_time
    set data [measure::read_wrdata $path]
    set time [dict get $data time]
    set points {}
    set start 0.0
    foreach power $powers {
        set from [expr {$start + $settle_time}]
        set to [expr {$from + $window_time}]
        set start $to
        set kept_time {}
        set kept_out {}
        set kept_source {}
        foreach t $time out [dict get $data vout] source [dict get $data vsource] {
            if {$t >= $from - 20e-12 && $t <= $to + 20e-12} {
                lappend kept_time $t
                lappend kept_out $out
                lappend kept_source $source
            }
        }
        set levels [measure::two_tone $kept_time $kept_out $kept_source 2.43e9 2.45e9 $from]
        set p_tone [dict get $levels p_tone_dbm]
        set worst [dict get $levels iip3_dbm]
        set fundamental_dbv [expr {20.0 * log10([dict get $levels fundamental])}]
        set im3_dbv [expr {20.0 * log10([dict get $levels im3])}]
        lappend points [list $p_tone $fundamental_dbv $im3_dbv $worst]
    }
    return $points
}

set twotone [dict create]
foreach source {model transistors} table [list $model_tone_powers $transistors_tone_powers] {
    foreach mode {hg lg} {
        dict set twotone $source $mode [twotone_points $runs/twotone_${source}_$mode.txt [dict get $table $mode]]
    }
}

# lines of slope one and three through the model points meet at the
# intercept, which is the mean of the single-point intercepts
proc im3_slope {points} {
    set first [lindex $points 0]
    set last [lindex $points end]
    expr {([lindex $last 2] - [lindex $first 2]) / ([lindex $last 0] - [lindex $first 0])}
}

set iip3 [dict create]
foreach mode {hg lg} {
    set points [dict get $twotone model $mode]
    dict set iip3 $mode [expr {[tcl::mathop::+ {*}[column $points 3]] / [llength $points]}]
}

# frequency sweeps
set frequency_sweep [dict create]
foreach source {model transistors} {
    foreach mode {hg lg} {
        set ac [measure::read_wrdata $runs/frequency_${source}_$mode.txt]
        set noise [measure::read_wrdata $runs/noise_${source}_$mode.txt]
        set frequencies [dict get $ac frequency]
        if {[llength [dict get $noise frequency]] != [llength $frequencies]} {
            fail "$source $mode: the ac and noise sweeps differ in length"
        }
        set points {}
        foreach frequency $frequencies noise_frequency [dict get $noise frequency] \
                gain [dict get $ac gain] s11 [dict get $ac s11] density [dict get $noise inoise_spectrum] {
            if {abs($frequency - $noise_frequency) > 1e3} {
                fail "$source $mode: ac point at $frequency against noise point at $noise_frequency"
            }
            lappend points [list $frequency [measure::db20 $gain] [measure::db20 $s11] [measure::nf_db $density 50]]
        }
        dict set frequency_sweep $source $mode $points
    }
}

proc at_frequency {points frequency} {
    foreach point $points {
        if {abs([lindex $point 0] - $frequency) < 1e3} {
            return $point
        }
    }
    fail "no sweep point at $frequency Hz"
}

proc at_power {points power} {
    foreach point $points {
        if {abs([lindex $point 0] - $power) < 0.05} {
            return $point
        }
    }
    fail "no staircase step at $power dBm"
}

# checks
set misses {}
foreach source {model transistors} {
    foreach mode {hg lg} {
        set small [lindex [dict get $power_sweep $source $mode] 0 1]
        set ac [lindex [at_frequency [dict get $frequency_sweep $source $mode] $f_ref] 1]
        dict set small_signal $source $mode $ac
        if {abs($small - $ac) > 0.1} {
            lappend misses "$source $mode: the first staircase step reads [format %.3f $small] dB against [format %.3f $ac] dB from ac"
        }
    }
}
foreach mode {hg lg} {
    set ac [lindex [at_frequency [dict get $frequency_sweep transistors $mode] $f_ref] 1]
    set reference [dict get $bench_figures transistor_gain_${mode}_db]
    if {abs($ac - $reference) > 0.01} {
        lappend misses "transistors $mode: ac gain [format %.3f $ac] dB against [format %.3f $reference] dB from the model bench"
    }
}
foreach mode {hg lg} {
    set reference [dict get $bench_figures iip3_${mode}_dbm]
    if {abs([dict get $iip3 $mode] - $reference) > 0.2} {
        lappend misses "model $mode: IIP3 [format %.2f [dict get $iip3 $mode]] dBm against [format %.2f $reference] dBm from the model bench"
    }
}
foreach source {model transistors} {
    foreach mode {hg lg} {
        set slope [im3_slope [dict get $twotone $source $mode]]
        dict set slopes $source $mode $slope
        if {abs($slope - 3.0) > 0.3} {
            lappend misses "$source $mode: the products rise [format %.2f $slope] dB per dB, where a third-order intercept needs 3"
        }
    }
}

# model against transistors
set power_rows [dict create]
set worst_power [dict create]
foreach mode {hg lg} {
    set rows {}
    set worst 0.0
    dict set worst_power $mode {}
    set limit [expr {min([dict get $compression model $mode], [dict get $compression transistors $mode])}]
    foreach point [dict get $power_sweep transistors $mode] power $transistors_powers {
        lassign $point p_transistor gain_transistor
        set gain_model [lindex [at_power [dict get $power_sweep model $mode] $power] 1]
        set difference [expr {$gain_model - $gain_transistor}]
        lappend rows [list $power $gain_model $gain_transistor $difference]
        if {$power < $limit && abs($difference) > abs($worst)} {
            set worst $difference
            dict set worst_power $mode [list $difference $power]
        }
    }
    dict set power_rows $mode $rows
}

# band around 2.44 GHz where the model stays within a bound of the transistors
proc holds {mode index bound} {
    global frequency_sweep f_ref
    set model [dict get $frequency_sweep model $mode]
    set transistors [dict get $frequency_sweep transistors $mode]
    set centre -1
    foreach point $model {
        incr centre
        if {abs([lindex $point 0] - $f_ref) < 1e3} {
            break
        }
    }
    set low $centre
    while {$low > 0 && abs([lindex $model $low-1 $index] - [lindex $transistors $low-1 $index]) <= $bound} {
        incr low -1
    }
    set high $centre
    while {$high < [llength $model] - 1 && abs([lindex $model $high+1 $index] - [lindex $transistors $high+1 $index]) <= $bound} {
        incr high
    }
    set worst 0.0
    set worst_frequency 0.0
    foreach a $model b $transistors {
        set difference [expr {[lindex $a $index] - [lindex $b $index]}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
            set worst_frequency [lindex $a 0]
        }
    }
    return [list [lindex $model $low 0] [lindex $model $high 0] $worst $worst_frequency]
}

set departures [dict create]
foreach mode {hg lg} {
    foreach {quantity index bound} {gain 1 1.0 s11 2 2.0 nf 3 0.5} {
        dict set departures $mode $quantity [holds $mode $index $bound]
    }
}

# csv curves for the plots
proc write_csv {path header rows} {
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

foreach source {model transistors} {
    set rows {}
    foreach mode {hg lg} {
        foreach point [dict get $power_sweep $source $mode] {
            lappend rows [list $mode {*}[lmap value $point {format %.4f $value}]]
        }
    }
    write_csv $folder/power_$source.csv {mode pin_dbm gain_db} $rows
    set rows {}
    foreach mode {hg lg} {
        foreach point [dict get $frequency_sweep $source $mode] {
            lassign $point frequency gain s11 nf
            lappend rows [list $mode [format %.4f [expr {$frequency / 1e9}]] \
                [format %.4f $gain] [format %.4f $s11] [format %.4f $nf]]
        }
    }
    write_csv $folder/frequency_$source.csv {mode frequency_ghz gain_db s11_db nf_db} $rows
}
set rows {}
foreach source {model transistors} {
    foreach mode {hg lg} {
        foreach point [dict get $twotone $source $mode] {
            lappend rows [list $source $mode {*}[lmap value $point {format %.4f $value}]]
        }
    }
}
write_csv $folder/twotone.csv {source mode pin_dbm fundamental_dbv im3_dbv iip3_dbm} $rows
set rows {}
foreach mode {hg lg} {
    foreach source {model transistors} {
        lappend rows [list $source $mode [format %.3f [dict get $compression $source $mode]]]
    }
}
write_csv $folder/compression.csv {source mode p1db_dbm} $rows

# record
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set label "make model-sweeps of $date, tt"

proc f2 {value} {format %.2f $value}

proc ghz {frequency} {
    format %g [expr {round($frequency / 1e7) / 100.0}]
}

# words of a paragraph refilled to 76 columns, each line after an indent
proc paragraph {channel text {indent ""}} {
    set line $indent
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne $indent && [string length "$line $word"] > 76} {
            puts $channel $line
            set line $indent
        }
        if {$line eq $indent} {
            append line $word
        } else {
            append line " " $word
        }
    }
    puts $channel "$line\n"
}

proc table {channel header rows {title ""}} {
    puts $channel [string trimright ".. list-table:: $title"]
    puts $channel "   :header-rows: 1\n"
    puts $channel "   * - [lindex $header 0]"
    foreach name [lrange $header 1 end] {
        puts $channel "     - $name"
    }
    foreach row $rows {
        puts $channel "   * - [lindex $row 0]"
        foreach value [lrange $row 1 end] {
            puts $channel "     - $value"
        }
    }
    puts $channel ""
}

set modes {hg "high gain" lg "low gain"}
set channel [open $output w]
puts $channel "Model sweeps\n============\n"
paragraph $channel "This record is generated by ``make model-sweeps``
(sweep/model_sweeps.tcl) on $date, outside CI, from the design of commit
[design_commit]. The run starts with the
model bench at tt (``signoff sim $config model --corner tt --samples 0``),
which fits the Verilog-A model to the amplifier and leaves the corner's
cells, header and fitted parameters. Every model figure below comes from
that fit. Every transistor figure comes from the same cells and header,
with lna_core and lna_bias extracted from their drawn layouts and mixer_gm
as a schematic, at tt ($supply V, $temperature C). Gain is the voltage at the
mixer gate over the voltage incident from the 50 ohm port, and every power
is the incident power, per tone where two tones are applied."

puts $channel "Fitted model\n------------\n"
paragraph $channel "The model bench fits the following parameters at tt."
set rows {}
foreach {name unit scale} {f_in GHz 1e-9 q_in "" 1 r_in ohm 1 share "" 1 gm mS 1e3 c3 "1/V2" 1
        f_tank GHz 1e-9 q_tank "" 1 r_tank ohm 1 coupling "" 1 nf dB 1} {
    set row [list [expr {$unit eq "" ? $name : "$name ($unit)"}]]
    foreach mode {hg lg} {
        lappend row [format %.4g [expr {[dict get $fit ${name}_$mode] * $scale}]]
    }
    lappend rows $row
}
table $channel {Parameter "High gain" "Low gain"} $rows

puts $channel "Power sweep\n-----------\n"
paragraph $channel "The model is driven by one tone at 2.44 GHz from
[lindex $model_powers 0] to [lindex $model_powers end] dBm in 2 dB steps,
and the transistors at [join [lrange $transistors_powers 0 end-1] {, }] and
[lindex $transistors_powers end] dBm. Each transient starts from the
operating point and holds every power for [expr {round($step_time * 1e9)}]
ns, and the gain is read over the last [expr {round($measure_time * 1e9)}]
ns of each step. The transistor compression point is interpolated between
transistor steps. The model IIP3 comes from two tones at 2.43 and 2.45 GHz
at three powers per mode, where lines of slope one and three through the
fundamental and the larger third-order product meet. The transistor IIP3
is read at each of two powers from the same formula."
set rows {}
foreach {mode name} $modes {
    set transistor_iip3 [join [lmap point [dict get $twotone transistors $mode] {
        format "%.2f (at %.0f)" [lindex $point 3] [lindex $point 0]}] ", "]
    lappend rows [list $name [f2 [dict get $small_signal model $mode]] [f2 [dict get $small_signal transistors $mode]] \
        [f2 [dict get $compression model $mode]] [f2 [dict get $compression transistors $mode]] \
        [f2 [dict get $iip3 $mode]] $transistor_iip3]
}
table $channel {Mode "Gain dB, model" "Gain dB, transistors" "P1dB dBm, model" "P1dB dBm, transistors"
    "IIP3 dBm, model" "IIP3 dBm, transistors"} $rows

paragraph $channel "The gain at each transistor power follows, with the
model's gain at the same power."
set rows {}
foreach {mode name} $modes {
    foreach row [dict get $power_rows $mode] {
        lassign $row power model transistor difference
        lappend rows [list $name $power [f2 $model] [f2 $transistor] [f2 $difference]]
    }
}
table $channel {Mode "Input dBm" "Gain dB, model" "Gain dB, transistors" "Model minus transistors dB"} $rows

paragraph $channel "The two-tone levels are peak amplitudes at the mixer gate in dB
relative to 1 V.
The fundamental is the mean of the two tones and IM3 is the larger of the
products at 2.41 and 2.47 GHz. The intercept of a step is the lower of the
two sides."
set rows {}
foreach {mode name} $modes {
    foreach source {model transistors} {
        foreach point [dict get $twotone $source $mode] {
            lassign $point power fundamental im3 intercept
            lappend rows [list $name $source [format %.1f $power] [f2 $fundamental] [f2 $im3] [f2 $intercept]]
        }
    }
}
table $channel {Mode Source "Input dBm per tone" "Fundamental dBV" "IM3 dBV" "IIP3 dBm"} $rows

set rows {}
foreach {mode name} $modes {
    if {[dict get $worst_power $mode] eq ""} {
        fail "$mode: no transistor step below compression"
    }
    lassign [dict get $worst_power $mode] difference power
    set top [lindex [dict get $power_rows $mode] end]
    set lowest [lindex [dict get $twotone transistors $mode] 0 3]
    lappend rows [list $name "[f2 $difference] (at $power)" "[f2 [lindex $top 3]] (at [lindex $top 0])" \
        [f2 [expr {[dict get $iip3 $mode] - [dict get $compression model $mode]}]] \
        [f2 [expr {$lowest - [dict get $compression transistors $mode]}]] \
        [format %.2f [dict get $slopes model $mode]] [format %.2f [dict get $slopes transistors $mode]]]
}
paragraph $channel "The model is compared with the transistors below the
lower of the two compression points and at the highest power. The distance
from P1dB to IIP3 shows how far compression follows a cubic, which puts
IIP3 9.6 dB above P1dB. The model bench fits the cubic term to the gain
drop at one large single tone, so the model can hold P1dB and miss IIP3
where the transistors are not cubic. The transistor distance uses the IIP3
at the lower power. The slopes are those of the larger product between
the lowest and highest two-tone powers."
table $channel {Mode "Largest gain difference dB below P1dB" "Gain difference dB at top power"
    "IIP3 minus P1dB dB, model" "IIP3 minus P1dB dB, transistors" "IM3 slope, model" "IM3 slope, transistors"} $rows

puts $channel "Frequency sweep\n---------------\n"
paragraph $channel "AC and noise analyses run from 0.5 to 10 GHz in 10 MHz
steps in both modes. S11 is the reflected over the incident voltage at the
port, and the noise figure comes from the input noise density of the
amplifier behind a noiseless 50 ohm source, with the source noise at 290 K
added back."
foreach {mode name} $modes {
    set rows {}
    foreach frequency $table_frequencies {
        set model [at_frequency [dict get $frequency_sweep model $mode] $frequency]
        set transistors [at_frequency [dict get $frequency_sweep transistors $mode] $frequency]
        lappend rows [list [ghz $frequency] [f2 [lindex $model 1]] [f2 [lindex $transistors 1]] \
            [f2 [lindex $model 2]] [f2 [lindex $transistors 2]] [f2 [lindex $model 3]] [f2 [lindex $transistors 3]]]
    }
    table $channel {"Frequency GHz" "Gain dB, model" "Gain dB, transistors" "S11 dB, model" "S11 dB, transistors"
        "NF dB, model" "NF dB, transistors"} $rows [string totitle $name 0 0]
}

set rows {}
foreach {mode name} $modes {
    foreach {quantity words bound} {gain Gain 1 s11 S11 2 nf "Noise figure" 0.5} {
        lassign [dict get $departures $mode $quantity] low high worst at
        lappend rows [list $name $words $bound "[ghz $low] to [ghz $high]" [f2 $worst] [ghz $at]]
    }
}
paragraph $channel "The band in the next table is the stretch around 2.44
GHz where the model stays within the bound of the transistors. The largest
difference, model minus transistors, is taken over the whole sweep."
table $channel {Mode Quantity "Bound dB" "Band GHz" "Largest difference dB" "At GHz"} $rows

puts $channel "Figures\n-------\n"
paragraph $channel "The figures are drawn by ``make plots`` (doc/plots.py)
from the curves of this run. Full lines are the model, and dashed lines or
markers are the transistors with both blocks extracted, all at tt."
foreach {file caption} {
    sweep_gain_s11.png "Gain and S11 against frequency"
    sweep_nf.png "Noise figure against frequency"
    sweep_power.png "Gain against input power at 2.44 GHz in both modes"
} {
    puts $channel ".. figure:: $file\n"
    paragraph $channel "$caption, model and transistors (both blocks extracted, tt), $label." "   "
}
write_misses $channel $misses "Every check of the run holds. Each staircase starts within 0.1 dB of
the ac gain, the transistor ac gain is within 0.01 dB of the model bench's
reference gain, the model IIP3 is within 0.2 dB of the model bench's,
and every two-tone product rises within 0.3 of 3 dB per dB."
close $channel

# the plots take run.txt as the mark of a finished run
set channel [open $folder/run.txt w]
puts $channel $label
close $channel
puts "model sweeps written to $output and $folder, [llength $misses] misses, [expr {[clock seconds] - $started}] s"

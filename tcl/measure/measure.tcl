package require Tcl 8.6

namespace eval ::measure {
    namespace export read_wrdata band_worst rollett_k k_min fundamental \
        gain_change_db settle_error_pct settle_time peak_to_peak mean nf_db db20 \
        window incident_dbm voltage_gain_db tone read_print noise_totals \
        noise_groups noise_factor_terms detrended_peak_to_peak \
        ring_decay read_value series_resonance parallel_resonance \
        intercept_dbm compression_point_dbm cubic_coefficient two_tone \
        extreme holds terminal_voltage_peak junction_voltage_low level_at \
        cycle_mean cycle_means drift pole_tau slow_preset group_peaks \
        mirror_error_pct
}

# shared checks

proc ::measure::Fail {procedure message} {
    return -code error -level 2 "measure::$procedure: $message"
}

proc ::measure::IsNumber {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc ::measure::CheckNumbers {procedure args} {
    foreach {label value} $args {
        if {![string is double -strict $value]} {
            Fail $procedure "$label \"$value\" is not a number"
        }
    }
}

proc ::measure::CheckSeries {procedure times values} {
    if {[llength $times] != [llength $values]} {
        Fail $procedure "[llength $times] times against [llength $values] values"
    }
    if {[llength $times] == 0} {
        Fail $procedure "no data points"
    }
}

proc ::measure::Interpolate {t0 v0 t1 v1 t} {
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# wrdata reader

# ngspice writes every name as " %-15s", so a name may hold blanks (an
# expression such as "v(out) - v(in)") and a name longer than 15 characters
# runs on to the next blank
proc ::measure::HeaderNames {line} {
    set names {}
    set rest [string trimright $line]
    while {$rest ne ""} {
        if {[string index $rest 0] eq " "} {
            set rest [string range $rest 1 end]
        }
        set name [string range $rest 0 14]
        set rest [string range $rest 15 end]
        if {[regexp {^(\S+)(.*)$} $rest -> tail rest]} {
            append name $tail
        }
        lappend names [string trim $name]
    }
    return $names
}

proc ::measure::read_wrdata {path} {
    if {[catch {open $path r} channel]} {
        Fail read_wrdata "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel
    set lines [split $text \n]

    # header
    if {[string trim $text] eq ""} {
        Fail read_wrdata "$path line 1: empty file"
    }
    set header [lindex $lines 0]
    set names [HeaderNames $header]
    set width [llength $names]
    if {[IsNumber [lindex $names 0]]} {
        Fail read_wrdata "$path line 1: no column names (wr_vecnames not set)"
    }
    if {"" in $names} {
        Fail read_wrdata "$path line 1: header is not in the wrdata layout"
    }

    # a complex vector is written as two adjacent columns under one name,
    # real part first, while the scale is always a single real column
    set columns {}
    set index 1
    while {$index < $width} {
        set name [lindex $names $index]
        if {$index + 1 < $width && [lindex $names $index+1] eq $name} {
            lappend columns $name complex
            incr index 2
        } else {
            lappend columns $name real
            incr index
        }
    }
    set columns [linsert $columns 0 [lindex $names 0] real]
    set seen {}
    foreach {name kind} $columns {
        if {$name in $seen} {
            Fail read_wrdata "$path line 1: column \"$name\" appears twice (wr_singlescale not set?)"
        }
        lappend seen $name
    }

    # rows
    set data [dict create]
    foreach name $seen {
        dict set data $name {}
    }
    set rows 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            Fail read_wrdata "$path line $number: [llength $fields] fields where the header names $width"
        }
        foreach field $fields {
            if {![IsNumber $field]} {
                Fail read_wrdata "$path line $number: \"$field\" is not a number"
            }
        }
        set position 0
        foreach {name kind} $columns {
            if {$kind eq "complex"} {
                dict lappend data $name [lrange $fields $position $position+1]
                incr position 2
            } else {
                dict lappend data $name [lindex $fields $position]
                incr position
            }
        }
        incr rows
    }
    if {$rows == 0} {
        Fail read_wrdata "$path line 2: no data after the header"
    }
    return $data
}

# one figure from the values.csv that signoff leaves, by row and corner

proc ::measure::read_value {path row where} {
    if {[catch {open $path r} channel]} {
        Fail read_value "cannot open $path: $channel"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        Fail read_value "$path line 1: \"[lindex $lines 0]\" is not the values.csv header"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            Fail read_value "$path line $number: [llength $fields] fields where the header names 5"
        }
        if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $where} {
            if {$found ne ""} {
                Fail read_value "$path: $row at $where appears twice"
            }
            set found [lindex $fields 2]
            if {![IsNumber $found]} {
                Fail read_value "$path line $number: \"$found\" is not a number"
            }
        }
    }
    if {$found eq ""} {
        Fail read_value "$path: no $row at $where"
    }
    return $found
}

# band limits

proc ::measure::band_worst {freqs values fmin fmax sense} {
    if {$sense ni {max min}} {
        Fail band_worst "sense \"$sense\" is neither max nor min"
    }
    if {[llength $freqs] != [llength $values]} {
        Fail band_worst "[llength $freqs] frequencies against [llength $values] values"
    }
    CheckNumbers band_worst fmin $fmin fmax $fmax
    set worst {}
    foreach freq $freqs value $values {
        if {$freq < $fmin || $freq > $fmax} {
            continue
        }
        if {$worst eq ""
                || ($sense eq "max" && $value > [lindex $worst 0])
                || ($sense eq "min" && $value < [lindex $worst 0])} {
            set worst [list $value $freq]
        }
    }
    if {$worst eq ""} {
        Fail band_worst "no point between $fmin and $fmax"
    }
    return $worst
}

# the least or greatest of named figures, such as a sweep's points

proc ::measure::extreme {names values sense} {
    if {$sense ni {max min}} {
        Fail extreme "sense \"$sense\" is neither max nor min"
    }
    if {[llength $names] != [llength $values]} {
        Fail extreme "[llength $names] names against [llength $values] values"
    }
    if {[llength $values] == 0} {
        Fail extreme "no values"
    }
    set worst {}
    foreach name $names value $values {
        if {![IsNumber $value]} {
            Fail extreme "$name: \"$value\" is not a number"
        }
        if {$worst eq ""
                || ($sense eq "max" && $value > [lindex $worst 0])
                || ($sense eq "min" && $value < [lindex $worst 0])} {
            set worst [list $value $name]
        }
    }
    return $worst
}

# stability

proc ::measure::ComplexPair {procedure label pair} {
    if {[llength $pair] != 2
            || ![string is double -strict [lindex $pair 0]]
            || ![string is double -strict [lindex $pair 1]]} {
        Fail $procedure "$label \"$pair\" is not a {re im} pair"
    }
    return $pair
}

proc ::measure::rollett_k {s11 s21 s12 s22} {
    lassign [ComplexPair rollett_k s11 $s11] a11 b11
    lassign [ComplexPair rollett_k s21 $s21] a21 b21
    lassign [ComplexPair rollett_k s12 $s12] a12 b12
    lassign [ComplexPair rollett_k s22 $s22] a22 b22

    set transferRe [expr {$a12 * $a21 - $b12 * $b21}]
    set transferIm [expr {$a12 * $b21 + $b12 * $a21}]
    set deltaRe [expr {$a11 * $a22 - $b11 * $b22 - $transferRe}]
    set deltaIm [expr {$a11 * $b22 + $b11 * $a22 - $transferIm}]
    set transfer [expr {hypot($transferRe, $transferIm)}]
    if {$transfer == 0} {
        Fail rollett_k "S12 S21 is zero"
    }
    return [expr {(1.0 - ($a11 * $a11 + $b11 * $b11) - ($a22 * $a22 + $b22 * $b22)
                   + $deltaRe * $deltaRe + $deltaIm * $deltaIm) / (2.0 * $transfer)}]
}

proc ::measure::k_min {freqs s11list s21list s12list s22list fmin fmax} {
    set count [llength $freqs]
    foreach {label list} [list s11 $s11list s21 $s21list s12 $s12list s22 $s22list] {
        if {[llength $list] != $count} {
            Fail k_min "$count frequencies against [llength $list] $label values"
        }
    }
    CheckNumbers k_min fmin $fmin fmax $fmax
    set least {}
    foreach freq $freqs s11 $s11list s21 $s21list s12 $s12list s22 $s22list {
        if {$freq < $fmin || $freq > $fmax} {
            continue
        }
        if {[catch {rollett_k $s11 $s21 $s12 $s22} k]} {
            Fail k_min "at $freq: $k"
        }
        if {$least eq "" || $k < [lindex $least 0]} {
            set least [list $k $freq]
        }
    }
    if {$least eq ""} {
        Fail k_min "no point between $fmin and $fmax"
    }
    return $least
}

# waveforms

proc ::measure::fundamental {times values f0 tstart} {
    CheckSeries fundamental $times $values
    CheckNumbers fundamental f0 $f0 tstart $tstart
    if {$f0 <= 0} {
        Fail fundamental "f0 $f0 is not positive"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$tstart < $first} {
        Fail fundamental "tstart $tstart is before the first point at $first"
    }

    # the 1e-9 allowance keeps a window that ends on the last point from
    # losing a period to rounding
    set periods [expr {int(floor(($last - $tstart) * $f0 + 1e-9))}]
    if {$periods < 1} {
        Fail fundamental "less than one period of $f0 Hz between $tstart and $last"
    }
    set tstop [expr {$tstart + $periods / double($f0)}]
    set inside 0
    foreach t $times {
        if {$t >= $tstart && $t <= $tstop} {
            incr inside
        }
    }
    set perPeriod [expr {max(64, int(ceil($inside / double($periods))))}]
    set count [expr {$periods * $perPeriod}]
    set step [expr {($tstop - $tstart) / $count}]

    # single-bin dft
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k < $perPeriod} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $perPeriod)}]
        lappend sines [expr {sin(2.0 * $pi * $k / $perPeriod)}]
    }
    set segment 0
    set end [expr {[llength $times] - 1}]
    set sumRe 0.0
    set sumIm 0.0
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$tstart + $k * $step}]
        while {$segment < $end - 1 && [lindex $times $segment+1] <= $t} {
            incr segment
        }
        set t0 [lindex $times $segment]
        set t1 [lindex $times $segment+1]
        if {$t1 < $t0} {
            Fail fundamental "times fall from $t0 to $t1"
        }
        set v [Interpolate $t0 [lindex $values $segment] $t1 [lindex $values $segment+1] $t]
        set phase [expr {$k % $perPeriod}]
        set sumRe [expr {$sumRe + $v * [lindex $cosines $phase]}]
        set sumIm [expr {$sumIm - $v * [lindex $sines $phase]}]
    }
    return [expr {2.0 * hypot($sumRe, $sumIm) / $count}]
}

proc ::measure::gain_change_db {a_small a_large p_small_dbm p_large_dbm} {
    CheckNumbers gain_change_db a_small $a_small a_large $a_large \
        p_small_dbm $p_small_dbm p_large_dbm $p_large_dbm
    if {$a_small <= 0 || $a_large <= 0} {
        Fail gain_change_db "amplitudes $a_small and $a_large must be positive"
    }
    return [expr {20.0 * log10(double($a_large) / $a_small) - ($p_large_dbm - $p_small_dbm)}]
}

proc ::measure::settle_error_pct {times values tfrom} {
    CheckSeries settle_error_pct $times $values
    CheckNumbers settle_error_pct tfrom $tfrom
    set last [lindex $times end]
    if {$tfrom > $last} {
        Fail settle_error_pct "tfrom $tfrom is past the last point at $last"
    }
    set final [lindex $values end]
    if {$final == 0} {
        Fail settle_error_pct "final value is zero"
    }
    set worst 0.0
    foreach t $times v $values {
        if {$t >= $tfrom} {
            set worst [expr {max($worst, abs($v - $final) / abs($final) * 100.0)}]
        }
    }
    return $worst
}

# time from tstart until a waveform last stands outside a band of band_pct
# about its final value, the crossing interpolated, 0 where it never leaves
proc ::measure::settle_time {times values tstart band_pct} {
    CheckSeries settle_time $times $values
    CheckNumbers settle_time tstart $tstart band_pct $band_pct
    if {$band_pct <= 0} {
        Fail settle_time "band $band_pct must be positive"
    }
    set last [lindex $times end]
    if {$tstart >= $last} {
        Fail settle_time "tstart $tstart is not before the last point at $last"
    }
    set final [lindex $values end]
    if {$final == 0} {
        Fail settle_time "final value is zero"
    }
    set band [expr {abs($final) * $band_pct / 100.0}]
    set settled $tstart
    set previous {}
    foreach t $times v $values {
        if {$t < $tstart} {
            continue
        }
        set error [expr {abs($v - $final)}]
        if {$error > $band} {
            set settled {}
        } elseif {$settled eq ""} {
            lassign $previous tp ep
            set settled [Interpolate $ep $tp $error $t $band]
        }
        set previous [list $t $error]
    }
    return [expr {$settled - $tstart}]
}

proc ::measure::peak_to_peak {times values t0 t1} {
    CheckSeries peak_to_peak $times $values
    CheckNumbers peak_to_peak t0 $t0 t1 $t1
    set window {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1} {
            lappend window $v
        }
    }
    if {[llength $window] == 0} {
        Fail peak_to_peak "no point between $t0 and $t1"
    }
    return [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
}

# peak to peak about the least-squares line through the window, so that a
# slow bias drift does not read as ringing
proc ::measure::detrended_peak_to_peak {times values t0 t1} {
    lassign [window $times $values $t0 $t1] kept_times kept_values
    set count [llength $kept_times]
    set origin [lindex $kept_times 0]
    set sumT 0.0
    set sumV 0.0
    foreach t $kept_times v $kept_values {
        set sumT [expr {$sumT + ($t - $origin)}]
        set sumV [expr {$sumV + $v}]
    }
    set meanT [expr {$sumT / $count}]
    set meanV [expr {$sumV / $count}]
    set sumTT 0.0
    set sumTV 0.0
    foreach t $kept_times v $kept_values {
        set dt [expr {$t - $origin - $meanT}]
        set sumTT [expr {$sumTT + $dt * $dt}]
        set sumTV [expr {$sumTV + $dt * ($v - $meanV)}]
    }
    set slope [expr {$sumTT > 0 ? $sumTV / $sumTT : 0.0}]
    set residuals {}
    foreach t $kept_times v $kept_values {
        lappend residuals [expr {$v - $meanV - $slope * ($t - $origin - $meanT)}]
    }
    return [expr {[tcl::mathfunc::max {*}$residuals] - [tcl::mathfunc::min {*}$residuals]}]
}

# decay time constant of a ring from two windows of equal width, the later
# one a separation after the earlier, with the slowest of several kicks
proc ::measure::ring_decay {times values kicks delay width separation} {
    CheckSeries ring_decay $times $values
    CheckNumbers ring_decay delay $delay width $width separation $separation
    if {$separation <= 0 || $width <= 0} {
        Fail ring_decay "width $width and separation $separation must be positive"
    }
    if {[llength $kicks] == 0} {
        Fail ring_decay "no kick times"
    }
    set worst {}
    foreach kick $kicks {
        CheckNumbers ring_decay kick $kick
        set early_start [expr {$kick + $delay}]
        set late_start [expr {$early_start + $separation}]
        set early [detrended_peak_to_peak $times $values $early_start [expr {$early_start + $width}]]
        set late [detrended_peak_to_peak $times $values $late_start [expr {$late_start + $width}]]
        if {$early <= 0 || $late <= 0} {
            Fail ring_decay "kick at $kick leaves no ring to measure ($early then $late)"
        }
        if {$late >= $early} {
            Fail ring_decay "ring of the kick at $kick does not decay ($early then $late)"
        }
        set tau [expr {$separation / log($early / $late)}]
        if {$worst eq "" || $tau > [lindex $worst 0]} {
            set worst [list $tau $kick]
        }
    }
    return $worst
}

proc ::measure::mean {times values t0 t1} {
    CheckSeries mean $times $values
    CheckNumbers mean t0 $t0 t1 $t1
    if {$t1 <= $t0} {
        Fail mean "window $t0 to $t1 has no length"
    }

    # trapezoid inside the window
    set low [expr {max($t0, [lindex $times 0])}]
    set high [expr {min($t1, [lindex $times end])}]
    if {$high <= $low} {
        Fail mean "no data between $t0 and $t1"
    }
    set area 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        if {$tb < $ta} {
            Fail mean "times fall from $ta to $tb"
        }
        set from [expr {max($ta, $low)}]
        set to [expr {min($tb, $high)}]
        if {$to <= $from} {
            continue
        }
        set vfrom [Interpolate $ta $va $tb $vb $from]
        set vto [Interpolate $ta $va $tb $vb $to]
        set area [expr {$area + 0.5 * ($vfrom + $vto) * ($to - $from)}]
    }
    return [expr {$area / ($high - $low)}]
}

# mean over whole periods of f0 from t0, which must lie inside the data;
# mean alone would shorten a window that runs past the last point
proc ::measure::cycle_mean {times values f0 t0 {periods 1}} {
    CheckSeries cycle_mean $times $values
    CheckNumbers cycle_mean f0 $f0 t0 $t0
    if {$f0 <= 0} {
        Fail cycle_mean "f0 $f0 is not positive"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        Fail cycle_mean "periods \"$periods\" is not a whole number of at least 1"
    }
    set t1 [expr {$t0 + $periods / double($f0)}]
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-6 / $f0}]
    if {$t0 < $first - $slack || $t1 > $last + $slack} {
        Fail cycle_mean "window $t0 to $t1 is outside the data from $first to $last"
    }
    foreach t $times v $values {
        if {$t >= $t0 - $slack && $t <= $t1 + $slack && ![IsNumber $v]} {
            Fail cycle_mean "value \"$v\" at $t is not a number"
        }
    }
    return [mean $times $values $t0 $t1]
}

# successive whole-cycle means from t0 on, as {t mean} with t the middle
# of each period, for every period that ends by t1
proc ::measure::cycle_means {times values f0 t0 t1} {
    CheckSeries cycle_means $times $values
    CheckNumbers cycle_means f0 $f0 t0 $t0 t1 $t1
    if {$f0 <= 0} {
        Fail cycle_means "f0 $f0 is not positive"
    }
    set period [expr {1.0 / $f0}]
    set count [expr {int(floor(($t1 - $t0) * $f0 + 1e-6))}]
    if {$count < 1} {
        Fail cycle_means "less than one period between $t0 and $t1"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-6 * $period}]
    if {$t0 < $first - $slack || $t0 + $count * $period > $last + $slack} {
        Fail cycle_means "window $t0 to $t1 is outside the data from $first to $last"
    }

    # one pass, each trapezoid split at the period edges it spans
    set means {}
    set index 0
    set edge [expr {$t0 + $period}]
    set area 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        if {$tb <= $t0} {
            continue
        }
        if {![IsNumber $va] || ![IsNumber $vb]} {
            Fail cycle_means "value \"$va\" or \"$vb\" near $ta is not a number"
        }
        if {$tb < $ta} {
            Fail cycle_means "times fall from $ta to $tb"
        }
        set from [expr {max($ta, $t0)}]
        while {$from < $tb && $index < $count} {
            set to [expr {min($tb, $edge)}]
            set vfrom [Interpolate $ta $va $tb $vb $from]
            set vto [Interpolate $ta $va $tb $vb $to]
            set area [expr {$area + 0.5 * ($vfrom + $vto) * ($to - $from)}]
            if {$to >= $edge - $slack} {
                lappend means [list [expr {$edge - 0.5 * $period}] [expr {$area / $period}]]
                incr index
                set area 0.0
                set edge [expr {$t0 + ($index + 1) * $period}]
            }
            set from $to
        }
        if {$index >= $count} {
            break
        }
    }
    if {[llength $means] < $count} {
        Fail cycle_means "data ends before the period at [expr {$t0 + [llength $means] * $period}]"
    }
    return $means
}

# whole-cycle mean over the last period before t1 less that over the first
# period after t0
proc ::measure::drift {times values f0 t0 t1} {
    CheckNumbers drift f0 $f0 t0 $t0 t1 $t1
    if {$f0 <= 0} {
        Fail drift "f0 $f0 is not positive"
    }
    set period [expr {1.0 / $f0}]
    if {$t1 - $t0 < 2.0 * $period} {
        Fail drift "window $t0 to $t1 holds fewer than two periods"
    }
    set start [cycle_mean $times $values $f0 $t0]
    set end [cycle_mean $times $values $f0 [expr {$t1 - $period}]]
    return [expr {$end - $start}]
}

# time constant of a single pole from one point of an impedance
# R / (1 + j w tau) well below any other pole
proc ::measure::pole_tau {freq re im} {
    CheckNumbers pole_tau freq $freq re $re im $im
    if {$freq <= 0} {
        Fail pole_tau "frequency $freq is not positive"
    }
    if {$re <= 0 || $im >= 0} {
        Fail pole_tau "$re $im j is not the impedance of a lagging pole"
    }
    return [expr {-$im / ($re * 2.0 * acos(-1.0) * $freq)}]
}

# start of a hold that is already settled: whole-cycle means {t mean} of a
# node whose slow part decays with tau, fitted as A + B exp(-t / tau) with t
# from the hold's start, give the settled mean A, and op - B is the value
# that the node must start from; returns {preset settled}
proc ::measure::slow_preset {op points tau} {
    CheckNumbers slow_preset op $op tau $tau
    if {$tau <= 0} {
        Fail slow_preset "tau $tau is not positive"
    }
    if {[llength $points] < 3} {
        Fail slow_preset "needs at least 3 points, not [llength $points]"
    }
    set sumX 0.0
    set sumY 0.0
    set count 0
    set pairs {}
    foreach point $points {
        if {[llength $point] != 2 || ![IsNumber [lindex $point 0]] || ![IsNumber [lindex $point 1]]} {
            Fail slow_preset "point \"$point\" is not a {t mean} pair"
        }
        lassign $point t value
        set x [expr {exp(-$t / $tau)}]
        lappend pairs $x $value
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $value}]
        incr count
    }

    # least squares, linear in A and B
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]
    set sumXX 0.0
    set sumXY 0.0
    foreach {x value} $pairs {
        set sumXX [expr {$sumXX + ($x - $meanX) * ($x - $meanX)}]
        set sumXY [expr {$sumXY + ($x - $meanX) * ($value - $meanY)}]
    }
    if {$sumXX <= 1e-12 * $count} {
        Fail slow_preset "the points span too little of tau $tau to fit"
    }
    set amplitude [expr {$sumXY / $sumXX}]
    set settled [expr {$meanY - $amplitude * $meanX}]
    return [list [expr {$op - $amplitude}] $settled]
}

# current mirrors

# error in percent of one mirror output against units times its reference
# leg, where the supply current beyond the outputs is shared equally by
# legs branches, the reference leg among them
proc ::measure::mirror_error_pct {output units supply outputs legs} {
    foreach {label value} [list output $output units $units supply $supply] {
        if {![IsNumber $value]} {
            Fail mirror_error_pct "$label \"$value\" is not a number"
        }
    }
    if {$units <= 0} {
        Fail mirror_error_pct "units $units is not positive"
    }
    if {![string is integer -strict $legs] || $legs < 1} {
        Fail mirror_error_pct "legs \"$legs\" is not a whole number of at least 1"
    }
    if {[llength $outputs] == 0} {
        Fail mirror_error_pct "no outputs"
    }
    set sum 0.0
    foreach value $outputs {
        if {![IsNumber $value]} {
            Fail mirror_error_pct "output \"$value\" is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set reference [expr {($supply - $sum) / $legs}]
    if {$reference <= 0} {
        Fail mirror_error_pct "supply $supply does not exceed the outputs' sum $sum"
    }
    return [expr {($output / ($units * $reference) - 1.0) * 100.0}]
}

# noise

proc ::measure::nf_db {amplifier_v2_per_hz rsource} {
    CheckNumbers nf_db amplifier_v2_per_hz $amplifier_v2_per_hz rsource $rsource
    if {$amplifier_v2_per_hz < 0 || $rsource <= 0} {
        Fail nf_db "noise $amplifier_v2_per_hz must not be negative and rsource $rsource must be positive"
    }
    return [expr {10.0 * log10(1.0 + $amplifier_v2_per_hz / [SourceNoise $rsource])}]
}

# noise density of the source resistor at 290 K
proc ::measure::SourceNoise {rsource} {
    return [expr {4.0 * 1.380649e-23 * 290.0 * $rsource}]
}

# ngspice "print all > file" of a one-point plot, as a list of name value
# pairs in file order, whose names may hold blanks and may repeat
proc ::measure::read_print {path} {
    if {[catch {open $path r} channel]} {
        Fail read_print "cannot open $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set pairs {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S.*?) = (\S+)$} [string trimright $line] -> name value]
                || ![IsNumber $value]} {
            Fail read_print "$path line $number: \"$line\" is not a name = number line"
        }
        lappend pairs $name $value
    }
    if {[llength $pairs] == 0} {
        Fail read_print "$path: no values"
    }
    return $pairs
}

# per-device totals of an output noise list: a name that extends another
# name of the list by "_..." is one source inside that device and is dropped
proc ::measure::noise_totals {pairs} {
    set names [dict create]
    foreach {name value} $pairs {
        dict set names $name 1
    }
    set totals [dict create]
    foreach {name value} $pairs {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        set start 7
        while {[set index [string first _ $name $start]] >= 0} {
            if {[dict exists $names [string range $name 0 $index-1]]} {
                set part 1
                break
            }
            set start [expr {$index + 1}]
        }
        if {$part} {
            continue
        }
        if {[dict exists $totals $name]} {
            Fail noise_totals "device $name appears twice"
        }
        CheckNumbers noise_totals $name $value
        dict set totals $name $value
    }
    if {[dict size $totals] == 0} {
        Fail noise_totals "no device noise in the list"
    }
    return $totals
}

# sums of device noise by group, each device in the first group whose
# regular expression matches its name, the rest in "other"
proc ::measure::noise_groups {totals patterns} {
    set sums [dict create]
    foreach {group pattern} $patterns {
        if {$group eq "other"} {
            Fail noise_groups "\"other\" is kept for unmatched devices"
        }
        dict set sums $group 0.0
    }
    dict set sums other 0.0
    dict for {name value} $totals {
        CheckNumbers noise_groups $name $value
        set owner other
        foreach {group pattern} $patterns {
            if {[regexp -- $pattern $name]} {
                set owner $group
                break
            }
        }
        dict set sums $owner [expr {[dict get $sums $owner] + $value}]
    }
    return $sums
}

# noise factor terms of output noise groups, each referred to the input
# through the total output over input noise, over the source noise
proc ::measure::noise_factor_terms {sums onoise inoise rsource} {
    CheckNumbers noise_factor_terms onoise $onoise inoise $inoise rsource $rsource
    if {$onoise <= 0 || $inoise <= 0 || $rsource <= 0} {
        Fail noise_factor_terms "onoise $onoise, inoise $inoise and rsource $rsource must be positive"
    }
    set total 0.0
    dict for {group value} $sums {
        set total [expr {$total + $value}]
    }
    if {abs($total - $onoise) > 0.01 * $onoise} {
        Fail noise_factor_terms "groups add up to $total against an output noise of $onoise"
    }
    set scale [expr {$inoise / $onoise / [SourceNoise $rsource]}]
    set terms [dict create]
    dict for {group value} $sums {
        dict set terms $group [expr {$value * $scale}]
    }
    return $terms
}

# magnitude of a complex {re im} pair in dB

proc ::measure::db20 {pair} {
    if {[llength $pair] != 2} {
        Fail db20 "\"$pair\" is not a {re im} pair"
    }
    lassign $pair re im
    CheckNumbers db20 re $re im $im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0} {
        Fail db20 "magnitude is zero"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# part of a waveform from t0 to t1, both ends included

proc ::measure::window {times values t0 t1} {
    CheckSeries window $times $values
    CheckNumbers window t0 $t0 t1 $t1
    if {$t1 <= $t0} {
        Fail window "window $t0 to $t1 has no length"
    }
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1} {
            lappend kept_times $t
            lappend kept_values $v
        }
    }
    if {[llength $kept_times] < 2} {
        Fail window "fewer than two points from $t0 to $t1"
    }
    return [list $kept_times $kept_values]
}

# fundamental of the part of a waveform from t0 to t1

proc ::measure::tone {times values f0 t0 t1} {
    lassign [window $times $values $t0 $t1] kept_times kept_values
    return [fundamental $kept_times $kept_values $f0 [lindex $kept_times 0]]
}

# power of the wave incident on a port from the source emf amplitude,
# which is twice the incident voltage behind a matched source

proc ::measure::incident_dbm {emf_amplitude {impedance 50}} {
    CheckNumbers incident_dbm emf_amplitude $emf_amplitude impedance $impedance
    if {$emf_amplitude <= 0 || $impedance <= 0} {
        Fail incident_dbm "emf $emf_amplitude and impedance $impedance must be positive"
    }
    set incident [expr {$emf_amplitude / 2.0}]
    return [expr {10.0 * log10($incident * $incident / (2.0 * $impedance) / 1e-3)}]
}

# voltage gain referred to the incident voltage, half the source emf

proc ::measure::voltage_gain_db {output_amplitude emf_amplitude} {
    CheckNumbers voltage_gain_db output_amplitude $output_amplitude emf_amplitude $emf_amplitude
    if {$output_amplitude <= 0 || $emf_amplitude <= 0} {
        Fail voltage_gain_db "amplitudes $output_amplitude and $emf_amplitude must be positive"
    }
    return [expr {20.0 * log10($output_amplitude / ($emf_amplitude / 2.0))}]
}

# sweeps

# every point is checked with IsNumber rather than CheckNumbers, because
# string is double takes nan and inf
proc ::measure::CheckSweep {procedure minimum scaleLabel scale args} {
    set count [llength $scale]
    foreach {label values} $args {
        if {[llength $values] != $count} {
            Fail $procedure "$count $scaleLabel against [llength $values] $label values"
        }
    }
    if {$count < $minimum} {
        Fail $procedure "needs at least $minimum points, not $count"
    }
    foreach {label values} [list $scaleLabel $scale {*}$args] {
        foreach value $values {
            if {![IsNumber $value]} {
                Fail $procedure "$label \"$value\" is not a number"
            }
        }
    }
    foreach low [lrange $scale 0 end-1] high [lrange $scale 1 end] {
        if {$high <= $low} {
            Fail $procedure "$scaleLabel do not rise from $low to $high"
        }
    }
}

# tank fit

# omega times the imaginary part is fitted as slope omega^2 - offset, which
# gives L and 1/C of a series circuit, C and 1/L of a parallel one
proc ::measure::FitTank {procedure freqs imaginary real at} {
    if {[lindex $freqs 0] <= 0} {
        Fail $procedure "frequency [lindex $freqs 0] is not positive"
    }
    set pi [expr {acos(-1.0)}]
    set squares {}
    set products {}
    foreach freq $freqs part $imaginary {
        set omega [expr {2.0 * $pi * $freq}]
        lappend squares [expr {$omega * $omega}]
        lappend products [expr {$omega * $part}]
    }

    # least squares
    set count [llength $freqs]
    set meanSquare [expr {[tcl::mathop::+ {*}$squares] / double($count)}]
    set meanProduct [expr {[tcl::mathop::+ {*}$products] / double($count)}]
    set sumSS 0.0
    set sumSP 0.0
    foreach square $squares product $products {
        set deviation [expr {$square - $meanSquare}]
        set sumSS [expr {$sumSS + $deviation * $deviation}]
        set sumSP [expr {$sumSP + $deviation * ($product - $meanProduct)}]
    }
    set slope [expr {$sumSP / $sumSS}]
    set offset [expr {$slope * $meanSquare - $meanProduct}]
    if {$slope <= 0 || $offset <= 0} {
        Fail $procedure "fit gives no positive L and C (slope $slope, offset $offset)"
    }

    # resonance
    set f0 [expr {sqrt($offset / $slope) / (2.0 * $pi)}]
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$f0 < $first || $f0 > $last} {
        Fail $procedure "f0 $f0 is outside the sweep from $first to $last"
    }
    if {$at eq ""} {
        set at $f0
    } else {
        CheckNumbers $procedure at $at
        if {$at < $first || $at > $last} {
            Fail $procedure "real part asked at $at, outside the sweep from $first to $last"
        }
    }
    foreach low [lrange $freqs 0 end-1] high [lrange $freqs 1 end] \
            lowReal [lrange $real 0 end-1] highReal [lrange $real 1 end] {
        if {$at <= $high} {
            break
        }
    }
    return [list $f0 $slope $offset [Interpolate $low $lowReal $high $highReal $at]]
}

# input network from an s11 sweep

# the real part is read at f0, or at the frequency "at" where the model
# built from the fit must hold best

proc ::measure::series_resonance {freqs s_re s_im {z0 50} {at ""}} {
    CheckSweep series_resonance 3 freqs $freqs s_re $s_re s_im $s_im
    CheckNumbers series_resonance z0 $z0
    if {$z0 <= 0} {
        Fail series_resonance "z0 $z0 is not positive"
    }

    # impedance
    set resistances {}
    set reactances {}
    foreach freq $freqs re $s_re im $s_im {
        set denominator [expr {(1.0 - $re) * (1.0 - $re) + $im * $im}]
        if {$denominator == 0} {
            Fail series_resonance "S11 is 1 at $freq, so Z is infinite"
        }
        lappend resistances [expr {$z0 * (1.0 - $re * $re - $im * $im) / $denominator}]
        lappend reactances [expr {$z0 * 2.0 * $im / $denominator}]
    }

    lassign [FitTank series_resonance $freqs $reactances $resistances $at] f0 l inverse r
    if {$r <= 0} {
        Fail series_resonance "r $r is not positive"
    }
    set q [expr {2.0 * acos(-1.0) * $f0 * $l / $r}]
    return [dict create f0 $f0 q $q r $r l $l c [expr {1.0 / $inverse}]]
}

# output tank from a drive-point impedance sweep

proc ::measure::parallel_resonance {freqs z_re z_im {at ""}} {
    CheckSweep parallel_resonance 3 freqs $freqs z_re $z_re z_im $z_im

    # admittance
    set conductances {}
    set susceptances {}
    foreach freq $freqs re $z_re im $z_im {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            Fail parallel_resonance "Z is zero at $freq"
        }
        lappend conductances [expr {$re / $magnitude / $magnitude}]
        lappend susceptances [expr {-$im / $magnitude / $magnitude}]
    }

    lassign [FitTank parallel_resonance $freqs $susceptances $conductances $at] f0 c inverse g
    if {$g <= 0} {
        Fail parallel_resonance "G $g is not positive"
    }
    set r [expr {1.0 / $g}]
    set q [expr {$r * 2.0 * acos(-1.0) * $f0 * $c}]
    return [dict create f0 $f0 q $q r $r l [expr {1.0 / $inverse}] c $c]
}

# two-tone intercept

proc ::measure::intercept_dbm {p_in_dbm fundamental im3} {
    CheckNumbers intercept_dbm p_in_dbm $p_in_dbm fundamental $fundamental im3 $im3
    if {$fundamental <= 0 || $im3 <= 0} {
        Fail intercept_dbm "amplitudes $fundamental and $im3 must be positive"
    }
    if {$im3 >= $fundamental} {
        Fail intercept_dbm "im3 $im3 is not below the fundamental $fundamental"
    }
    return [expr {$p_in_dbm + 20.0 * log10(double($fundamental) / $im3) / 2.0}]
}

# two tones at f1 < f2 in one run: the incident power of one tone, the mean
# output of the two tones, the larger third-order product (2 f1 - f2 or
# 2 f2 - f1) and the lower of the two intercepts; the window from tstart to
# the last point must hold whole periods of every tone and product

proc ::measure::two_tone {times output source f1 f2 tstart} {
    CheckNumbers two_tone f1 $f1 f2 $f2
    if {$f1 <= 0 || $f2 <= $f1} {
        Fail two_tone "tones $f1 and $f2 must be positive and rising"
    }
    set lower [expr {2.0 * $f1 - $f2}]
    if {$lower <= 0} {
        Fail two_tone "the lower product 2 f1 - f2 is not positive"
    }
    set p_tone [incident_dbm [fundamental $times $source $f1 $tstart]]
    set tones {}
    set products {}
    set intercepts {}
    foreach tone [list $f1 $f2] product [list $lower [expr {2.0 * $f2 - $f1}]] {
        set fundamental [fundamental $times $output $tone $tstart]
        set im3 [fundamental $times $output $product $tstart]
        lappend tones $fundamental
        lappend products $im3
        lappend intercepts [intercept_dbm $p_tone $fundamental $im3]
    }
    return [dict create p_tone_dbm $p_tone \
        fundamental [expr {([lindex $tones 0] + [lindex $tones 1]) / 2.0}] \
        im3 [tcl::mathfunc::max {*}$products] \
        iip3_dbm [tcl::mathfunc::min {*}$intercepts]]
}

# stepped drive

# the runs over which a drive stays within a tolerance of its first value,
# each at least a minimum long, as {start end level} in time order
proc ::measure::holds {times values tolerance minimum} {
    CheckSweep holds 2 times $times values $values
    CheckNumbers holds tolerance $tolerance minimum $minimum
    if {$tolerance < 0 || $minimum <= 0} {
        Fail holds "tolerance $tolerance must not be negative and minimum $minimum must be positive"
    }
    set found {}
    set start [lindex $times 0]
    set level [lindex $values 0]
    set last $start
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {abs($v - $level) > $tolerance} {
            if {$last - $start >= $minimum} {
                lappend found [list $start $last $level]
            }
            set start $t
            set level $v
        }
        set last $t
    }
    if {$last - $start >= $minimum} {
        lappend found [list $start $last $level]
    }
    if {[llength $found] == 0} {
        Fail holds "no level held for $minimum"
    }
    return $found
}

# value at one power, linear between the two points that bracket it; the
# points may come in any order

proc ::measure::level_at {powers values power} {
    CheckSeries level_at $powers $values
    CheckNumbers level_at power $power
    set points {}
    foreach p $powers v $values {
        CheckNumbers level_at power $p value $v
        lappend points [list $p $v]
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] low
    lassign [lindex $points end] high
    if {$power < $low || $power > $high} {
        Fail level_at "power $power is outside $low to $high"
    }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a p0 v0
        lassign $b p1 v1
        if {$power >= $p0 && $power <= $p1} {
            return [Interpolate $p0 $v0 $p1 $v1 $power]
        }
    }
    return [lindex $points end 1]
}

# device terminal voltages

# waveforms is a dict of node and values sampled at times, devices a list of
# name and terminal nodes, windows a list of {t0 t1}; every node must be there
proc ::measure::CheckWaveforms {procedure times waveforms nodes} {
    foreach node $nodes {
        if {![dict exists $waveforms $node]} {
            Fail $procedure "no waveform for node \"$node\""
        }
        set values [dict get $waveforms $node]
        if {[llength $values] != [llength $times]} {
            Fail $procedure "[llength $times] times against [llength $values] values of $node"
        }
    }
}

# sample indices inside any of the windows
proc ::measure::WindowIndices {procedure times windows} {
    if {[llength $windows] == 0} {
        Fail $procedure "no windows"
    }
    set indices {}
    foreach window $windows {
        if {[llength $window] != 2} {
            Fail $procedure "window \"$window\" is not a {t0 t1} pair"
        }
        lassign $window t0 t1
        CheckNumbers $procedure t0 $t0 t1 $t1
        if {$t1 <= $t0} {
            Fail $procedure "window $t0 to $t1 has no length"
        }
        set inside 0
        set index 0
        foreach t $times {
            if {$t >= $t0 && $t <= $t1} {
                lappend indices $index
                incr inside
            }
            incr index
        }
        if {$inside == 0} {
            Fail $procedure "no point between $t0 and $t1"
        }
    }
    return [lsort -integer -unique $indices]
}

# two waveforms' samples at one index, both numbers or a failure
proc ::measure::PairAt {procedure times a b first second index} {
    set va [lindex $a $index]
    set vb [lindex $b $index]
    if {![IsNumber $va] || ![IsNumber $vb]} {
        return -code error -level 2 "measure::$procedure: $first or $second at [lindex $times $index] is not a number"
    }
    return [list $va $vb]
}

# largest voltage between any two terminals of any device, as
# {volts device high low time} with the high terminal's node first
proc ::measure::terminal_voltage_peak {times waveforms devices windows} {
    if {[llength $devices] == 0 || [llength $devices] % 2} {
        Fail terminal_voltage_peak "devices \"$devices\" is not a list of name and nodes"
    }
    set nodes {}
    set names {}
    foreach {name terminals} $devices {
        if {$name in $names} {
            Fail terminal_voltage_peak "device $name appears twice"
        }
        lappend names $name
        if {[llength [lsort -unique $terminals]] < 2} {
            Fail terminal_voltage_peak "device $name has fewer than two distinct nodes"
        }
        lappend nodes {*}$terminals
    }
    CheckWaveforms terminal_voltage_peak $times $waveforms [lsort -unique $nodes]
    set indices [WindowIndices terminal_voltage_peak $times $windows]

    set worst {}
    foreach {name terminals} $devices {
        set terminals [lsort -unique $terminals]
        foreach first [lrange $terminals 0 end-1] {
            set position [lsearch -exact $terminals $first]
            foreach second [lrange $terminals $position+1 end] {
                set a [dict get $waveforms $first]
                set b [dict get $waveforms $second]
                foreach index $indices {
                    lassign [PairAt terminal_voltage_peak $times $a $b $first $second $index] va vb
                    set difference [expr {abs($va - $vb)}]
                    if {$worst eq "" || $difference > [lindex $worst 0]} {
                        if {$va >= $vb} {
                            set worst [list $difference $name $first $second [lindex $times $index]]
                        } else {
                            set worst [list $difference $name $second $first [lindex $times $index]]
                        }
                    }
                }
            }
        }
    }
    return $worst
}

# terminal_voltage_peak of each group of devices, given as a dict of group
# and its list of name and nodes, so that one group cannot hide another
proc ::measure::group_peaks {times waveforms groups windows} {
    if {[llength $groups] == 0 || [llength $groups] % 2} {
        Fail group_peaks "groups \"$groups\" is not a list of group and devices"
    }
    set peaks [dict create]
    dict for {group devices} $groups {
        if {[llength $devices] == 0} {
            Fail group_peaks "group $group has no devices"
        }
        if {[catch {terminal_voltage_peak $times $waveforms $devices $windows} peak]} {
            Fail group_peaks "group $group: $peak"
        }
        dict set peaks $group $peak
    }
    return $peaks
}

# lowest junction voltage, diffusion node against its substrate node, over
# junctions given as a list of name, node and substrate; returns
# {volts name node time}
proc ::measure::junction_voltage_low {times waveforms junctions windows} {
    if {[llength $junctions] == 0 || [llength $junctions] % 3} {
        Fail junction_voltage_low "junctions \"$junctions\" is not a list of name, node and substrate"
    }
    set nodes {}
    foreach {name node substrate} $junctions {
        if {$node eq $substrate} {
            Fail junction_voltage_low "junction $name has its node $node on the substrate"
        }
        lappend nodes $node $substrate
    }
    CheckWaveforms junction_voltage_low $times $waveforms [lsort -unique $nodes]
    set indices [WindowIndices junction_voltage_low $times $windows]

    set worst {}
    foreach {name node substrate} $junctions {
        set a [dict get $waveforms $node]
        set b [dict get $waveforms $substrate]
        foreach index $indices {
            lassign [PairAt junction_voltage_low $times $a $b $node $substrate $index] va vb
            set voltage [expr {$va - $vb}]
            if {$worst eq "" || $voltage < [lindex $worst 0]} {
                set worst [list $voltage $name $node [lindex $times $index]]
            }
        }
    }
    return $worst
}

# 1 dB compression point against the gain at the lowest power

proc ::measure::compression_point_dbm {powers gains_db} {
    CheckSweep compression_point_dbm 2 powers $powers gains_db $gains_db
    set reference [lindex $gains_db 0]
    set target [expr {$reference - 1.0}]
    foreach lowPower [lrange $powers 0 end-1] highPower [lrange $powers 1 end] \
            lowGain [lrange $gains_db 0 end-1] highGain [lrange $gains_db 1 end] {
        if {$highGain <= $target} {
            return [Interpolate $lowGain $lowPower $highGain $highPower $target]
        }
    }
    Fail compression_point_dbm "gain never falls 1 dB below $reference dB"
}

# cubic coefficient from a single-tone power step

# ratio is the gain at the large step over that at the small step as a
# plain number, not in dB
proc ::measure::cubic_coefficient {amplitude ratio} {
    CheckNumbers cubic_coefficient amplitude $amplitude ratio $ratio
    if {$amplitude <= 0 || $ratio <= 0} {
        Fail cubic_coefficient "amplitude $amplitude and ratio $ratio must be positive"
    }
    return [expr {4.0 / 3.0 * ($ratio - 1.0) / ($amplitude * $amplitude)}]
}

package provide measure 1.0

# largest power of a staircase below its first miss, from {power held}
# pairs in any order; a staircase that misses at its lowest power has none
proc ::measure::largest_held {points} {
    if {[llength $points] == 0} {
        Fail largest_held "no points"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![IsNumber [lindex $point 0]] || [lindex $point 1] ni {0 1}} {
            Fail largest_held "\"$point\" is not a power and a 0 or 1"
        }
    }
    set largest ""
    foreach point [lsort -real -index 0 $points] {
        lassign $point power held
        if {!$held} {
            break
        }
        set largest $power
    }
    if {$largest eq ""} {
        Fail largest_held "the lowest power misses"
    }
    return $largest
}

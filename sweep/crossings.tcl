# usage: tclsh sweep/crossings.tcl OUTPUT.rst ?JOBS? ?SAMPLES?

source [file join [file dirname [info script]] signoff_runs.tcl]

lassign $argv output parallel samples
if {$parallel eq ""} {
    set parallel 6
}
if {$samples eq ""} {
    set samples 16
}
set config sweep/crossings.toml
set grid_config sweep/grid.toml
set folder build/crossings
file delete -force $folder

set corners {
    ss_cold_hv  {ss 1.32 -40 wcs}
    ff_hot_lv   {ff 1.08 85 bcs}
    ss_bcs_cold {ss 1.08 -40 bcs}
    ss_bcs_hot  {ss 1.08 85 bcs}
    ff_wcs_cold {ff 1.32 -40 wcs}
    ff_wcs_hot  {ff 1.08 85 wcs}
}
set benches {gain noise s11 startup}

# grid of process, passive corner, supply end and temperature end
set grid {}
foreach process {tt ss ff sf fs} {
    foreach passives {typ bcs wcs} {
        foreach vdd {1.08 1.32} {
            foreach temp {-40 85} {
                set supply [dict get {1.08 lv 1.32 hv} $vdd]
                set heat [dict get {-40 cold 85 hot} $temp]
                dict set grid ${process}_${passives}_${supply}_$heat [list $process $vdd $temp $passives]
            }
        }
    }
}

set channel [open $grid_config w]
puts $channel "# written by sweep/crossings.tcl, which holds the grid\n"
puts $channel "include = \"signoff/amethyst_gate.toml\""
dict for {name setting} $grid {
    lassign $setting process vdd temp passives
    puts $channel "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    if {$passives ne "typ"} {
        foreach kind {res cap hbt} {
            puts $channel "$kind = \"$passives\""
        }
    }
    puts $channel "params = { vdd_mix = $vdd }"
}
close $channel

set jobs {}
foreach corner [dict keys $corners] {
    foreach bench $benches {
        lappend jobs [list $config $bench $corner $folder/${bench}_$corner]
    }
    lappend jobs [list $config s11 $corner $folder/s11_schematic_$corner --schematic]
}
foreach point [dict keys $grid] {
    lappend jobs [list $grid_config gain $point $folder/grid/$point]
}
run_jobs $jobs $parallel

# crossings
set rows {}
set misses {}
foreach {corner setting} $corners {
    lassign $setting process vdd temp passives
    set id [printed $folder/gain_$corner gain $corner id_m1_ma]
    set gain [figure $folder/gain_$corner gain_hg $corner]
    set step [figure $folder/gain_$corner gain_step $corner]
    set nf [figure $folder/noise_$corner nf_hg $corner]
    set s11 [figure $folder/s11_$corner s11_hg $corner]
    set s11_schematic [figure $folder/s11_schematic_$corner s11_hg $corner]
    set settle [figure $folder/startup_$corner startup $corner]
    lappend rows [list $corner $process $vdd $temp $passives $id $gain $step $nf $s11 $s11_schematic $settle]
    foreach {name value unit min max} [list "M1 current" $id mA 4.3 {} gain $gain dB 15 {} \
            "gain step" $step dB 11.0 16 "noise figure" $nf dB {} 3.1 S11 $s11 dB {} -12 \
            "S11 on the schematic" $s11_schematic dB {} -12 "settling error" $settle % {} 1.0] {
        set miss [judge "$name at $corner" $value $unit $min $max]
        if {$miss ne ""} {
            lappend misses $miss
        }
    }
}

# grid
set grid_rows {}
set ids {}
set steps {}
foreach {point setting} $grid {
    lassign $setting process vdd temp passives
    set id [printed $folder/grid/$point gain $point id_m1_ma]
    set gain [figure $folder/grid/$point gain_hg $point]
    set step [figure $folder/grid/$point gain_step $point]
    lappend grid_rows [list $point $process $passives $vdd $temp $id $gain $step]
    foreach {name value unit min max} [list "M1 current" $id mA 4.3 {} gain $gain dB 15 {} \
            "gain step" $step dB 11.0 16] {
        set miss [judge "$name at $point" $value $unit $min $max]
        if {$miss ne ""} {
            lappend misses $miss
        }
    }
    if {[measure::IsNumber $id]} {
        dict set ids $point $id
    }
    if {[measure::IsNumber $step]} {
        dict set steps $point $step
    }
}
set worst_rows {}
if {[catch {
    lassign [measure::extreme [dict keys $ids] [dict values $ids] min] least_id worst
    lassign [measure::extreme [dict keys $steps] [dict values $steps] min] least_step step_point
    lappend worst_rows [list "M1 current, mA" $worst $least_id] [list "Gain step, dB" $step_point $least_step]
} message]} {
    lappend misses "no worst point over the grid: $message"
    set samples 0
}

# mismatch at the point of least current
if {$samples > 0} {
    set out $folder/mismatch_$worst
    set started [clock seconds]
    catch {exec signoff sim $grid_config gain --corner $worst --samples $samples -j $parallel --out $out >& $out.log}
    puts "$samples samples at $worst took [expr {[clock seconds] - $started}] s"
    if {[catch {least_sample $out gain $worst id_m1_ma $samples} least]} {
        lappend misses "M1 current over $samples samples at $worst: $least"
    } else {
        lassign $least value sample
        lappend worst_rows [list "M1 current, mA, least of $samples samples ($sample)" $worst $value]
        set miss [judge "M1 current in $sample at $worst" $value mA 4.3 {}]
        if {$miss ne ""} {
            lappend misses $miss
        }
    }
}

set channel [open $output w]
puts $channel "Crossings
=========

Written by \`\`make crossings\`\` (sweep/crossings.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], outside CI,
from \`\`signoff sim sweep/crossings.toml BENCH --corner CORNER --samples 0\`\` and the
gain bench on sweep/grid.toml. The design is commit [design_commit] with lna_core
and lna_bias extracted from their drawn layouts and nominal coils, at six crossings of the
specification's ranges that the sign-off corners leave out and over a grid of every
process, passive corner, supply end and temperature end.
"
write_table $channel {Crossing Process {Supply V} {Temp C} Passives {M1 mA} {Gain dB} {Step dB} \
        {NF dB} {S11 dB} {S11 dB, schematic} {Settling %}} $rows
puts $channel "Grid\n----\n"
write_table $channel {Point Process Passives {Supply V} {Temp C} {M1 mA} {Gain dB} {Step dB}} $grid_rows
puts $channel "Worst points\n------------\n"
write_table $channel {Figure Point Value} $worst_rows
write_misses $channel $misses "Every figure meets its bar at every crossing and grid point."
close $channel
puts "[llength $rows] crossings and [llength $grid_rows] grid points written to $output, [llength $misses] misses"

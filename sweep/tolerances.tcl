# usage: tclsh sweep/tolerances.tcl OUTPUT.rst ?JOBS?

source [file join [file dirname [info script]] signoff_runs.tcl]

lassign $argv output parallel
if {$parallel eq ""} {
    set parallel 6
}
set config signoff/amethyst_gate.toml
set folder build/tolerances
file delete -force $folder

set corners {tt ss_hot ss_cold ff_cold}
set cases {
    nominal  {}
    {Lg +5 %} tol_lg=1.05
    {Lg -5 %} tol_lg=0.95
    {Ls +5 %} tol_ls=1.05
    {Ls -5 %} tol_ls=0.95
    {Ld +5 %} tol_ld=1.05
    {Ld -5 %} tol_ld=0.95
}
set benches {gain noise s11}

proc run_folder {bench corner at} {
    if {$at eq ""} {
        set at nominal
    }
    return $::folder/${bench}_${corner}_[string map {= _} $at]
}

set jobs {}
foreach {case at} $cases {
    foreach corner $corners {
        foreach bench $benches {
            set job [list $config $bench $corner [run_folder $bench $corner $at]]
            if {$at ne ""} {
                lappend job --at $at
            }
            lappend jobs $job
        }
    }
}
run_jobs $jobs $parallel

# table and misses
set rows {}
set misses {}
foreach {case at} $cases {
    set step_floor [expr {$at eq "" ? 11.0 : 10.5}]
    foreach corner $corners {
        set where [string trim "$corner $at"]
        set gain [figure [run_folder gain $corner $at] gain_hg $where]
        set step [figure [run_folder gain $corner $at] gain_step $where]
        set s11 [figure [run_folder s11 $corner $at] s11_hg $where]
        set nf [figure [run_folder noise $corner $at] nf_hg $where]
        lappend rows [list $case $corner $gain $step $s11 $nf]
        foreach {name value min max} [list gain $gain 15 {} "gain step" $step $step_floor 16 \
                S11 $s11 {} -9 "noise figure" $nf {} 4.0] {
            set miss [judge "$name at $corner with [expr {$at eq "" ? "nominal coils" : $case}]" $value dB $min $max]
            if {$miss ne ""} {
                lappend misses $miss
            }
        }
    }
}

set channel [open $output w]
puts $channel "Coil tolerances
===============

Written by \`\`make tolerances\`\` (sweep/tolerances.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],
outside CI, from \`\`signoff sim $config BENCH --corner CORNER --samples 0 --at tol_COIL=SCALE\`\`.
The design is commit [design_commit] with lna_core and lna_bias extracted from their drawn layouts, at the
four corners of the sign-off, with one coil at a time 5 % above or below its value.
"
write_table $channel {Coils Corner {Gain dB} {Step dB} {Worst S11 dB} {NF dB}} $rows
write_misses $channel $misses "Every figure meets its bar with every coil case at every corner."
close $channel
puts "[llength $rows] points written to $output, [llength $misses] misses"

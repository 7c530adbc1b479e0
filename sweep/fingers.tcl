# usage: tclsh sweep/fingers.tcl OUTPUT.rst

source [file join [file dirname [info script]] signoff_runs.tcl]

set output [lindex $argv 0]
set folder build/sweep
file mkdir $folder

set total_width 96e-6
set length 0.13e-6
set counts {1 2 4 8 16 24 32 48 64}

# salicided gate poly of the specification's formula
set sheet_specification 7.0

# rshg, rgo and rint of the kit's rf model card, xgw at its psp default
set rshg 3.0
set rgo 40.0
set rint 1.3025e-11
set xgw 1e-7

proc specification_rg {count} {
    global sheet_specification total_width length
    expr {$sheet_specification * $total_width / (3.0 * $count * $count * $length)}
}

# one single-finger instance of width w, n of them in parallel
proc kit_rg {count} {
    global rshg rgo rint xgw total_width length
    set finger [expr {$total_width / $count}]
    set instance [expr {$rshg * ($finger / 6.0 + $xgw) / (2.0 * $length) + $rint / ($finger * $length) + $rgo}]
    expr {$instance / $count}
}

proc core_variant {count path} {
    global total_width
    set finger [format %.4gu [expr {$total_width / $count * 1e6}]]
    set channel [open build/netlist/lna_core.spice r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set template ""
    foreach line $lines {
        if {[regexp {^XM1\[\d+\] } $line]} {
            set template $line
            continue
        }
        lappend kept $line
    }
    if {$template eq ""} {
        error "no M1 instances in build/netlist/lna_core.spice"
    }
    set devices {}
    for {set i 1} {$i <= $count} {incr i} {
        set line [regsub {^XM1\[\d+\]} $template "XM1_$i"]
        lappend devices [regsub { w=\S+} $line " w=$finger"]
    }
    set at [lsearch -regexp $kept {^\.ends}]
    set channel [open $path w]
    puts $channel [join [linsert $kept $at {*}$devices] \n]
    close $channel
}

proc run_deck {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    set log [exec env PDK=ihp-sg13g2 sh -c "cd $folder && ngspice -b $name.sp 2>&1"]
    if {[regexp -line {^(Error|ERROR).*$} $log line]} {
        error "$deck: $line"
    }
    return $log
}

proc figure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
        error "no $name in the log"
    }
    return $value
}

set header {* corner tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/mixer_gm.spice
}

# the benches' fixture, high gain
set fixture {.include ../../benches/fixture.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
}

# a bench current stands in for lna_bias, scaled so that M1 carries its current
# of tt in the amplifier at every count, because the narrow-width effect would
# otherwise move the bias
set target_current 6.16e-3
proc bias_stand_in {current} {
    return ".subckt lna_bias ibias ibias2 imix en vdd vss\niref vdd ibias $current\n.ends lna_bias\n"
}

set rows {}
foreach count $counts {
    core_variant $count [file join $folder core_$count.spice]
    set replica 0.3575e-3
    foreach pass {1 2 3} {
    set log [run_deck amplifier_$count "finger sweep, $count fingers
$header[bias_stand_in $replica].include core_$count.spice
vport rfin 0 dc 0 ac 1 portnum 1 z0 50
vdummy dummy 0 dc 0 ac 0 portnum 2 z0 50
rdummy dummy 0 50
${fixture}op
print i(l.xdut.xls.lcoil) v(xdut.xcore.g1) v(xdut.xcore.x) v(xdut.src)
sp lin 17 2.40g 2.48g
wrdata s11_$count.txt s_1_1
.endc
.end"]
    set current [figure $log {i\(l\.xdut\.xls\.lcoil\)}]
    if {$pass < 3} {
        set replica [expr {$replica * $target_current / $current}]
    }
    }
    set gate [figure $log {v\(xdut\.xcore\.g1\)}]
    set drain [figure $log {v\(xdut\.xcore\.x\)}]
    set source [figure $log {v\(xdut\.src\)}]

    set data [measure::read_wrdata [file join $folder s11_$count.txt]]
    set magnitudes [lmap s [dict get $data s_1_1] {measure::db20 $s}]
    set s11 [lindex [measure::band_worst [dict get $data frequency] $magnitudes 2.40e9 2.48e9 max] 0]

    set log [run_deck noise_$count "finger sweep noise, $count fingers
$header[bias_stand_in $replica].include core_$count.spice
vport port 0 dc 0 ac 1
rport port rfin 50 noisy=0
${fixture}noise v(out,vssc) vport lin 1 2.44g 2.44g
setplot noise1
wrdata noise_$count.txt inoise_spectrum
.endc
.end"]
    set data [measure::read_wrdata [file join $folder noise_$count.txt]]
    set nf [measure::nf_db [lindex [dict get $data inoise_spectrum] 0] 50]

    # gate capacitance at the amplifier's own bias, drain and source ac grounded
    set finger [format %.4gu [expr {$total_width / $count * 1e6}]]
    set devices {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend devices "xm$i d g s 0 sg13_lv_nmos w=$finger l=0.13u ng=1 m=1 rfmode=1"
    }
    set log [run_deck gate_$count "finger sweep gate capacitance, $count fingers
$header[join $devices \n]
vd d 0 $drain
vs s 0 $source
vg gb 0 $gate
vac g gb dc 0 ac 1
.control
set num_threads=1
ac lin 3 2.43g 2.45g
let cg = imag(-i(vac)) / (2 * pi * frequency)
meas ac cg_f find cg at=2.44g
.endc
.end"]
    set cg [figure $log cg_f]
    lappend rows [list $count [expr {$total_width / $count * 1e6}] [expr {$current * 1e3}] $nf $s11 \
        [expr {$cg * 1e15}] [specification_rg $count] [kit_rg $count]]
}

# Cf from the slope of cg against n, (Cox L + Cov) W from its intercept, from
# eight fingers up, since the gate resistance of fewer hides part of cg
set sn 0.0
set sc 0.0
set snn 0.0
set snc 0.0
set points 0
foreach row $rows {
    lassign $row count - - - - cg
    if {$count < 8} {
        continue
    }
    incr points
    set sn [expr {$sn + $count}]
    set sc [expr {$sc + $cg}]
    set snn [expr {$snn + $count * $count}]
    set snc [expr {$snc + $count * $cg}]
}
set slope [expr {($points * $snc - $sn * $sc) / ($points * $snn - $sn * $sn)}]
set intercept [expr {($sc - $slope * $sn) / $points}]

set channel [open $output w]
puts $channel "Finger sweep of the input device
================================

Generated by \`\`make sweep\`\` (tclsh sweep/fingers.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
from the design of commit [design_commit], do not edit.
Schematic, typical corner (tt, 1.2 V, 27 C), total width 96 um at L = 0.13 um,
M1 as n single-finger rfmode=1 instances, coils and bias as in the amplifier.
Cg is taken from the admittance of the n fingers alone at the amplifier's own
bias at 2.44 GHz. A bench current source stands in for lna_bias and is scaled
in two more passes so that M1 carries [format %.2f [expr {$target_current * 1e3}]] mA at every count, its current at
tt, because the narrow-width effect moves M1 against its fixed four-finger replica.
The schematic carries no wire loads, and the noise figure is taken with a
noiseless source resistor, its 290 K noise added in the figure. Rg (formula) is
Rsh W / (3 n^2 L) with Rsh = 7 ohm per square, and Rg (kit) is the rf model's
own gate resistance for n instances in parallel.

Fitted to Cg = (Cox L + Cov) W + Cf n from n = 8 up: (Cox L + Cov) W = [format %.1f $intercept] fF, Cf = [format %.3f $slope] fF per finger.

=====  =========  ========  =======  ===========  =======  ===============  ===========
n      finger um  M1 mA     NF dB    S11 max dB   Cg fF    Rg formula ohm   Rg kit ohm
=====  =========  ========  =======  ===========  =======  ===============  ==========="
foreach row $rows {
    lassign $row count finger current nf s11 cg formula kit
    puts $channel [format "%-5d  %-9.3f  %-8.3f  %-7.3f  %-11.2f  %-7.1f  %-15.2f  %-11.2f" \
        $count $finger $current $nf $s11 $cg $formula $kit]
}
puts $channel "=====  =========  ========  =======  ===========  =======  ===============  ==========="
close $channel
puts "wrote $output"

source tcl/setup.tcl

set data [measure::read_wrdata [run_file bias.txt]]
set times [dict get $data time]
set outputs {ibias ibias2 imix}
set finals {}
foreach output $outputs {
    lappend finals [lindex [dict get $data i_$output] end]
}
set supply [lindex [dict get $data i_supply] end]

# m3 and m4 are equal and the start-up branch is off once started, so the
# reference leg carries half of what the cell draws beyond its outputs
foreach output $outputs units {13 13 2} final $finals {
    set settle [measure::settle_error_pct $times [dict get $data i_$output] 12e-6]
    set ratio [measure::mirror_error_pct $final $units $supply $finals 2]
    if {$output eq "ibias"} {
        puts "settle_error_pct = [format %.3g $settle]"
    } else {
        puts "settle_error_${output}_pct = [format %.3g $settle]"
    }
    puts "${output}_ua = [format %.2f [expr {$final * 1e6}]]"
    puts "ratio_error_${output}_pct = [format %.3f $ratio]"
}

package require Tcl 8.6
package require tcltest 2.5

set testsDirectory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

proc tally {total pass skip fail args} {
    incr ::passed $pass
    incr ::failed $fail
}

# each file runs in a child interpreter, and tcltest hands the counts back
# through ReportToParent from cleanupTests when that command exists
foreach file [lsort [glob -nocomplain -directory $testsDirectory *.test]] {
    set child [interp create]
    $child eval [list set argv $argv]
    $child eval [list set argc [llength $argv]]
    $child eval {package require tcltest 2.5}
    interp alias $child ::tcltest::ReportToParent {} tally
    if {[catch {$child eval [list source $file]} message]} {
        puts "[file tail $file]: $message"
        incr failed
    }
    interp delete $child
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

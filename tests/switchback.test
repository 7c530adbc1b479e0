package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sweep switchback_search.tcl]

# rounds that hold up to a level and miss above it, failing where told
proc up_to {highest {failing {}}} {
    list apply {{highest failing level} {
        if {$level in $failing} {
            return failed
        }
        expr {$level <= $highest ? "holds" : "misses"}
    }} $highest $failing
}

test search-start-holds {the start holds and the next level up misses} -body {
    search_level -22 [up_to -22]
} -result {-22 {-22 holds -21 misses}}

test search-upwards {upwards until a level misses} -body {
    search_level -22 [up_to -19]
} -result {-19 {-22 holds -21 holds -20 holds -19 holds -18 misses}}

test search-start-misses {the start misses and a lower level holds} -body {
    search_level -22 [up_to -25]
} -result {-25 {-22 misses -23 misses -24 misses -25 holds}}

test search-nothing-holds {down to the search's floor, where the level found still misses} -body {
    lassign [search_level -22 [up_to -50]] level tried
    list $level [dict get $tried $level] [dict size $tried] [lsort -unique [dict values $tried]]
} -result {-40 misses 19 misses}

test search-everything-holds {up to the search's ceiling} -body {
    lassign [search_level -22 [up_to 20]] level tried
    list $level [dict get $tried $level] [dict size $tried]
} -result {10 holds 33}

test search-start-failed {a failed start round ends the search} -body {
    search_level -22 [up_to -22 -22]
} -result {-22 {-22 failed}}

test search-failed-upwards {a failed round upwards keeps the last level that held} -body {
    search_level -22 [up_to -19 -20]
} -result {-21 {-22 holds -21 holds -20 failed}}

test search-failed-downwards {a failed round downwards ends the search at its own level} -body {
    search_level -22 [up_to -25 -23]
} -result {-23 {-22 misses -23 failed}}

# level reader

test level-read {the level from its parameter} -body {
    switchback_level {PDK_ROOT /kit SIGNOFF_switchback_level -21}
} -result -21

test level-upper-case {the parameter's name in upper case} -body {
    switchback_level {SIGNOFF_SWITCHBACK_LEVEL -18.5}
} -result -18.5

test level-missing {no parameter} -body {
    switchback_level {PDK_ROOT /kit SIGNOFF_CORNER tt}
} -returnCodes error -result {no switchback_level parameter (--at switchback_level=DBM)}

test level-garbled {a level with its unit typed in} -body {
    switchback_level {SIGNOFF_switchback_level -21dBm}
} -returnCodes error -result {no switchback_level parameter (--at switchback_level=DBM)}

cleanupTests

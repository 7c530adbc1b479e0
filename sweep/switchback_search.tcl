# switch-back level, one round a level from start: upwards while a round
# holds and downwards while it misses, within -40 to 10 dBm. verdict takes a
# level and returns holds, misses or failed, and a failed round ends the
# search. returns the level and each tried level's verdict in order
proc search_level {start verdict} {
    set level $start
    set found [{*}$verdict $level]
    set tried [dict create $level $found]
    set step [expr {$found eq "holds" ? 1 : -1}]
    while {$found ne "failed" && $level > -40 && $level < 10} {
        set next [expr {$level + $step}]
        set found [{*}$verdict $next]
        dict set tried $next $found
        if {$step > 0 && $found ne "holds"} {
            break
        }
        set level $next
        if {$step < 0 && $found eq "holds"} {
            break
        }
    }
    return [list $level $tried]
}

# the level that --at switchback_level sets, from a dict of the environment
proc switchback_level {environment} {
    set level ""
    foreach name {SIGNOFF_SWITCHBACK_LEVEL SIGNOFF_switchback_level} {
        if {[dict exists $environment $name]} {
            set level [dict get $environment $name]
        }
    }
    if {![string is double -strict $level]} {
        error "no switchback_level parameter (--at switchback_level=DBM)"
    }
    return $level
}

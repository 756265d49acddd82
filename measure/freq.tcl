namespace eval ::siecar::measure {}

# EDGES

# Times where values cross level in the given direction (rise or fall),
# linearly interpolated, inside [from, to].
proc ::siecar::measure::crossings {times values level edge {from -1e99} {to 1e99}} {
    if {$edge ni {rise fall}} {
        error "edge is rise or fall, not $edge"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "times and values differ in length or hold under two points"
    }
    set found {}
    set count [llength $times]
    set below [expr {[lindex $values 0] < $level}]
    for {set i 1} {$i < $count} {incr i} {
        set v1 [lindex $values $i]
        set now [expr {$v1 < $level}]
        if {$now != $below} {
            if {($edge eq "rise" && $below) || ($edge eq "fall" && !$below)} {
                set t0 [lindex $times [expr {$i - 1}]]
                set t1 [lindex $times $i]
                set v0 [lindex $values [expr {$i - 1}]]
                set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                if {$t >= $from && $t <= $to} {
                    lappend found $t
                }
            }
            set below $now
        }
    }
    return $found
}

# Frequency from counted rising edges: edges less one over the time between
# the first and the last. A ring that gives fewer than three edges reads 0.
proc ::siecar::measure::frequency {times values level from to} {
    window_check $times $from $to
    set edges [crossings $times $values $level rise $from $to]
    if {[llength $edges] < 3} {
        return 0.0
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# One {end frequency} pair a cycle, rising edge to rising edge.
proc ::siecar::measure::cycles {times values level from to} {
    return [periods [crossings $times $values $level rise $from $to]]
}

proc ::siecar::measure::periods {edges} {
    set found {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        lappend found [list $end [expr {1.0 / ($end - $start)}]]
    }
    return $found
}

# Share of each cycle spent above level, averaged over the window.
proc ::siecar::measure::duty {times values level from to} {
    set rises [crossings $times $values $level rise $from $to]
    set falls [crossings $times $values $level fall $from $to]
    if {[llength $rises] < 3} {
        error "too few edges for a duty cycle"
    }
    set high 0.0
    set total 0.0
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        foreach fall $falls {
            if {$fall > $start && $fall < $end} {
                set high [expr {$high + $fall - $start}]
                set total [expr {$total + $end - $start}]
                break
            }
        }
    }
    if {$total == 0.0} {
        error "no falling edge between rising edges"
    }
    return [expr {$high / $total}]
}

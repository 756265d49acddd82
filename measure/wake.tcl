namespace eval ::siecar::measure {}

# WAKE
# Time from EN's rise (step) until the carrier holds within band of its final
# frequency. The carrier has no edge until the ring starts, so the wake is at
# least the time to the first rising edge.
proc ::siecar::measure::wake {times values level step to {band 0.01} {tail 10}} {
    set edges [crossings $times $values $level rise $step $to]
    if {![llength $edges]} {
        error "no carrier edge after the wake at $step"
    }
    set result [settled [periods $edges] $step $band $tail]
    set first [expr {[lindex $edges 0] - $step}]
    dict set result time [expr {max([dict get $result time], $first)}]
    return $result
}

# Half the peak-to-peak of values over each cycle between edges, as
# {end amplitude} pairs.
proc ::siecar::measure::envelope {times values edges} {
    set found {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        lassign [extremes $times $values $start $end] low high
        lappend found [list $end [expr {0.5 * ($high - $low)}]]
    }
    return $found
}

# Time from the step until the envelope of values over the carrier's cycles
# holds within band of its mean over the last tail cycles.
proc ::siecar::measure::envelope_wake {times values car level step to {band 0.1} {tail 5}} {
    set edges [crossings $times $car $level rise $step $to]
    if {[llength $edges] < $tail + 2} {
        error "only [llength $edges] carrier edges after the wake at $step"
    }
    set result [settled [envelope $times $values $edges] $step $band $tail]
    set first [expr {[lindex $edges 0] - $step}]
    dict set result time [expr {max([dict get $result time], $first)}]
    return $result
}

namespace eval ::siecar::measure {}

# SETTLING
# The final frequency is the mean of the last `tail` cycles before `to`. The
# last cycles must agree within half the band, or the run ended too soon. The
# settling time runs from the step to the start of the first cycle after the
# last one outside the band.
proc ::siecar::measure::settling {times values level step to {band 0.01} {tail 10}} {
    return [settled [cycles $times $values $level $step $to] $step $band $tail]
}

# The same from {end frequency} cycles that start after the step.
proc ::siecar::measure::settled {all step {band 0.01} {tail 10}} {
    if {[llength $all] < $tail + 2} {
        error "only [llength $all] cycles after the step, too few to settle"
    }
    set final 0.0
    foreach cycle [lrange $all end-[expr {$tail - 1}] end] {
        set final [expr {$final + [lindex $cycle 1]}]
    }
    set final [expr {$final / $tail}]
    set tail_frequencies {}
    foreach cycle [lrange $all end-[expr {$tail - 1}] end] {
        lappend tail_frequencies [lindex $cycle 1]
    }
    set spread [expr {[tcl::mathfunc::max {*}$tail_frequencies] - [tcl::mathfunc::min {*}$tail_frequencies]}]
    if {$spread > 0.5 * $band * $final} {
        error "the frequency is still outside the band: it moves [format %.2f [expr {100.0 * $spread / $final}]]% over the last $tail cycles"
    }
    set settled $step
    set previous $step
    set outside 0
    foreach cycle $all {
        lassign $cycle end frequency
        if {abs($frequency - $final) > $band * $final} {
            set settled $end
            set outside 1
        }
    }
    set last [lindex $all end-[expr {$tail - 1}] 0]
    if {$outside && $settled >= $last} {
        error "the frequency is still outside the band in the last $tail cycles"
    }
    return [dict create time [expr {$settled - $step}] final $final cycles [llength $all]]
}

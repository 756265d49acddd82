namespace eval ::siecar::measure {}

# STEP RESPONSE
# Slew rate and time constant of a step in values at time `step`, read as
# the model's settling is written: a slewed part, then a first-order tail.
# The levels are means over `span` before the step and before `to`, so the
# ring's ripple averages out. The slew is the mean rate from 20% to 60% of
# the step, and the time constant a least-squares line through the log of
# the remaining error while it falls from 25% to 3% of the step.
proc ::siecar::measure::step_response {times values step to {span 100e-9}} {
    window_check $times [expr {$step - $span}] $to
    if {$to - $step < 2 * $span} {
        error "the run ends too soon after the step to read its final level"
    }
    set initial [average $times $values [expr {$step - $span}] $step]
    set final [average $times $values [expr {$to - $span}] $to]
    set delta [expr {$final - $initial}]
    set scale [expr {max(abs($initial), abs($final), 1e-30)}]
    if {abs($delta) < 0.01 * $scale} {
        error "the values do not step by 1% or more"
    }

    # first times the step passes a share of its height
    set marks {0.2 {} 0.6 {} 0.75 {} 0.97 {}}
    foreach time $times value $values {
        if {$time < $step || $time > $to} {
            continue
        }
        set share [expr {($value - $initial) / $delta}]
        foreach mark {0.2 0.6 0.75 0.97} {
            if {[dict get $marks $mark] eq "" && $share >= $mark} {
                dict set marks $mark $time
            }
        }
    }
    dict for {mark time} $marks {
        if {$time eq ""} {
            error "the step never reaches [expr {round($mark * 100)}]% of its height"
        }
    }
    set rise [expr {[dict get $marks 0.6] - [dict get $marks 0.2]}]
    set slew [expr {0.4 * abs($delta) / max($rise, 1e-15)}]

    # log-linear fit of the tail
    set from [dict get $marks 0.75]
    set until [dict get $marks 0.97]
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach time $times value $values {
        if {$time < $from || $time > $until} {
            continue
        }
        set error [expr {($final - $value) / $delta}]
        if {$error <= 0} {
            continue
        }
        set x [expr {$time - $from}]
        set y [expr {log($error)}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 5} {
        error "only $n points in the tail, too few for a time constant"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$slope >= 0} {
        error "the tail does not decay"
    }
    return [dict create initial $initial final $final slew $slew tau [expr {-1.0 / $slope}]]
}

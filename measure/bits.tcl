namespace eval ::siecar::measure {}

# BIT DECISIONS
# The coil current of each bit is correlated, over the whole carrier cycles of
# the bit's second half, with the restorer's carrier delayed by the measured
# carrier-to-drain delay plus the tank's own delay (phase is arg(I_coil/I_drain)
# at the carrier, in radians). A DATA = 0 bit correlates positive.
#
# The delay is taken in a known DATA = 0 bit, from a carrier rising edge to the
# drain current turning on. The turn-on is read where the current first passes
# a quarter of its swing, because a pulse whose drain swings low sags and then
# peaks at over twice its turn-on level, so half the swing can fall on the late
# rise. The turn-on comes within a period of the edge, so half a period or
# more means the drain follows the other carrier edge (a swapped polarity),
# whatever the true delay short of half a period; the reference would then
# turn with the coil current and hide it, so every bit is counted wrong
# instead.

proc ::siecar::measure::drain_delay {times car drain vdd bits start bit_time frequency} {
    set zero [lsearch -exact $bits 0]
    if {$zero < 0} {
        error "the pattern has no DATA = 0 bit to take the drain delay from"
    }
    set from [expr {$start + ($zero + 0.5) * $bit_time}]
    set to [expr {$start + ($zero + 1.0) * $bit_time}]
    set period [expr {1.0 / $frequency}]
    set grid {}
    set points 400
    for {set n 0} {$n <= $points} {incr n} {
        lappend grid [expr {$from + ($to - $from) * $n / $points}]
    }
    set sampled [resample $times $drain $grid]
    set high [tcl::mathfunc::max {*}$sampled]
    set low [tcl::mathfunc::min {*}$sampled]
    if {$high - $low <= 0} {
        error "the drain current does not switch in bit $zero"
    }
    set level [expr {$low + 0.25 * ($high - $low)}]
    set edges [crossings $times $car [expr {0.5 * $vdd}] rise $from [expr {$to - $period}]]
    if {[llength $edges] == 0} {
        error "no carrier edge in the second half of bit $zero"
    }
    set edge [lindex $edges 0]
    set turns [crossings $times $drain $level rise $edge [expr {$edge + $period}]]
    if {[llength $turns] == 0} {
        error "the drain current never turns on within a period of the carrier edge"
    }
    return [expr {[lindex $turns 0] - $edge}]
}

proc ::siecar::measure::decide {times coil car drain vdd bits start bit_time frequency phase} {
    set period [expr {1.0 / $frequency}]
    set delay [drain_delay $times $car $drain $vdd $bits $start $bit_time $frequency]
    set polarity [expr {$delay < 0.5 * $period}]
    set lag [expr {$delay - $phase / (2.0 * acos(-1) * $frequency)}]
    set whole [expr {int(floor(0.5 * $bit_time * $frequency))}]
    if {$whole < 1} {
        error "half a bit holds no whole carrier cycle"
    }
    set points [expr {64 * $whole}]
    set margins {}
    set index 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "bit '$bit' is neither 0 nor 1"
        }
        set from [expr {$start + ($index + 0.5) * $bit_time}]
        set grid {}
        set shifted {}
        for {set n 0} {$n < $points} {incr n} {
            set t [expr {$from + ($n + 0.5) * $whole * $period / $points}]
            lappend grid $t
            lappend shifted [expr {$t - $lag}]
        }
        set current [resample $times $coil $grid]
        set reference [resample $times $car $shifted]
        set mean [expr {[tcl::mathop::+ {*}$current] / $points}]
        set product 0.0
        set magnitude 0.0
        foreach i $current r $reference {
            set sign [expr {$r > 0.5 * $vdd ? 1.0 : -1.0}]
            set product [expr {$product + ($i - $mean) * $sign}]
            set magnitude [expr {$magnitude + abs($i - $mean)}]
        }
        if {$magnitude == 0.0} {
            set margin 0.0
        } else {
            set margin [expr {$product / $magnitude * ($bit ? -1.0 : 1.0)}]
        }
        lappend margins $margin
        incr index
    }
    set errors 0
    foreach margin $margins {
        if {!$polarity || $margin <= 0} {
            incr errors
        }
    }
    set worst [expr {$polarity ? [tcl::mathfunc::min {*}$margins] : -1.0}]
    return [dict create errors $errors margin $worst \
        delay $delay polarity $polarity margins $margins]
}

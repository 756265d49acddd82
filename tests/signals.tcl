# Synthetic waveforms with a known answer, for the measurement tests.

proc sampled {from to step script} {
    set times {}
    set values {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$from + $n * $step}]
        lappend times $t
        lappend values [apply [list t $script] $t]
    }
    return [list $times $values]
}

proc sine {frequency {amplitude 1.0} {offset 0.0} {phase 0.0}} {
    return "expr {$offset + $amplitude * sin(2.0 * acos(-1) * $frequency * \$t + $phase)}"
}

# Square wave between 0 and high with the given duty, rising at t = 0.
proc square {frequency high {duty 0.5} {delay 0.0}} {
    return "set x \[expr {(\$t - $delay) * $frequency}\]; expr {\$x - floor(\$x) < $duty ? $high : 0.0}"
}

# Instantaneous frequency from f0 to f1 with time constant tau after step:
# the phase is integrated in closed form, so the cycles are exact. A sine
# between 0 and high, so that interpolated crossings keep their accuracy.
proc chirp {f0 f1 step tau high} {
    return "if {\$t < $step} {set p \[expr {$f0 * \$t}\]} else {set p \[expr {$f0 * $step + $f1 * (\$t - $step) + ($f0 - $f1) * $tau * (1.0 - exp(-(\$t - $step) / $tau))}\]}; expr {0.5 * $high * (1.0 + sin(2.0 * acos(-1) * \$p))}"
}

# A carrier at fb (code 0) that steps to fa at 2.5 us and back at 4.9 us,
# as the settling deck does, each step a first-order lag with its own time
# constant.
proc two_steps {fa fb down_tau up_tau} {
    set up 2.5e-6
    set back 4.9e-6
    set hold [expr {$back - $up}]
    set p1 [expr {$fb * $up}]
    set f2 [expr {$fa + ($fb - $fa) * exp(-$hold / $up_tau)}]
    set p2 [expr {$p1 + $fa * $hold + ($fb - $fa) * $up_tau * (1.0 - exp(-$hold / $up_tau))}]
    return "if {\$t < $up} {set p \[expr {$fb * \$t}\]} elseif {\$t < $back} {set p \[expr {$p1 + $fa * (\$t - $up) + ($fb - $fa) * $up_tau * (1.0 - exp(-(\$t - $up) / $up_tau))}\]} else {set p \[expr {$p2 + $fb * (\$t - $back) + ($f2 - $fb) * $down_tau * (1.0 - exp(-(\$t - $back) / $down_tau))}\]}; expr {0.9 * (1.0 + sin(2.0 * acos(-1) * \$p))}"
}

# A BPSK burst: carrier car (0 to vdd), drain current switching `delay` after
# MOD = car xor bit (or its complement when swapped), and a coil current whose
# fundamental follows the drain's by `phase` radians, plus DC. Extra phase
# errors for chosen bits are given as a dict {bit radians}.
# A sagging drain pulse (sag 1) holds its turn-on level for a fifth of the
# pulse, drops to 0.6 of it, then climbs to 2.2 times it by the pulse's end,
# as a driver does once its drain swings low and back.
proc bpsk {bits frequency start bit_time vdd delay phase {swapped 0} {errors {}} {sag 0}} {
    set period [expr {1.0 / $frequency}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set stop [expr {$start + [llength $bits] * $bit_time}]
    set times {}
    set car {}
    set drain {}
    set coil {}
    set step [expr {$period / 200.0}]
    set count [expr {int(($stop + $period) / $step)}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * $step}]
        set index [expr {int(floor(($t - $start) / $bit_time))}]
        set bit [expr {$index >= 0 && $index < [llength $bits] ? [lindex $bits $index] : 0}]
        set x [expr {$t / $period}]
        set high [expr {$x - floor($x) < 0.5}]
        set later [expr {($t - $delay) / $period}]
        set mod [expr {($later - floor($later) < 0.5) ^ $bit ^ $swapped}]
        set extra [expr {[dict exists $errors $index] ? [dict get $errors $index] : 0.0}]
        set sign [expr {($bit ^ $swapped) ? -1.0 : 1.0}]
        lappend times $t
        lappend car [expr {$high ? $vdd : 0.0}]
        set within [expr {2.0 * ($later - floor($later))}]
        set within [expr {$within - floor($within)}]
        set shape [expr {!$sag || $within < 0.2 ? 1.0 : ($within < 0.5 ? 0.6 : 0.6 + 3.2 * ($within - 0.5))}]
        lappend drain [expr {$mod ? 1.2e-3 * $shape : 0.0}]
        lappend coil [expr {0.6e-3 + $sign * 5e-3 * sin($omega * ($t - $delay) + $phase + $extra)}]
    }
    return [list $times $car $drain $coil]
}

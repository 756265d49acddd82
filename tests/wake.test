package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure measure.tcl]
source [file join $root tests signals.tcl]
namespace import ::siecar::measure::*

# A carrier that starts `delay` after the step at f0 and moves to f1 with
# time constant tau, as a sine between 0 and 1.8 V.
proc late_chirp {delay f0 f1 tau} {
    return "if {\$t < $delay} {expr {0.0}} else {set s \[expr {\$t - $delay}\]; set p \[expr {$f1 * \$s + ($f0 - $f1) * $tau * (1.0 - exp(-\$s / $tau))}\]; expr {0.9 * (1.0 - cos(2.0 * acos(-1) * \$p))}}"
}

# A 28.5 MHz coil current whose amplitude rises as 1 - exp(-t / tau) from
# the step, with the carrier's rising edges at its zero crossings.
proc rising_tone {amplitude tau} {
    return "expr {$amplitude * (1.0 - exp(-\$t / $tau)) * sin(2.0 * acos(-1) * 28.5e6 * \$t)}"
}

# CARRIER

test wake-late-start {a ring that starts in band 0.5 us after EN reads its first edge, not 0} -body {
    lassign [sampled 0 3e-6 0.2e-9 [late_chirp 0.5e-6 20e6 20e6 1e-7]] times values
    # the first rising mid-level crossing comes a quarter period (12.5 ns) after the start
    format %.4f [expr {[dict get [wake $times $values 0.9 0.0 3e-6] time] * 1e6}]
} -result 0.5125

test wake-lag {a 10 to 20 MHz lag of 0.2 us reads near its 1% time} -body {
    lassign [sampled 0 4e-6 0.2e-9 [late_chirp 0.2e-6 10e6 20e6 0.2e-6]] times values
    set time [dict get [wake $times $values 0.9 0.0 4e-6] time]
    # 0.2 us to start, then about tau ln(50) on the frequency, within a cycle or two
    expr {$time > 0.80e-6 && $time < 1.05e-6}
} -result 1

test wake-slower {a time constant twice as long reads later} -body {
    lassign [sampled 0 6e-6 0.2e-9 [late_chirp 0.2e-6 10e6 20e6 0.2e-6]] times fast
    lassign [sampled 0 6e-6 0.2e-9 [late_chirp 0.2e-6 10e6 20e6 0.4e-6]] times slow
    set a [dict get [wake $times $fast 0.9 0.0 6e-6] time]
    set b [dict get [wake $times $slow 0.9 0.0 6e-6] time]
    expr {$b > 1.5 * $a}
} -result 1

test wake-dead {no edge after EN fails} -body {
    lassign [sampled 0 2e-6 1e-9 {expr {0.0}}] times values
    wake $times $values 0.9 0.0 2e-6
} -returnCodes error -match glob -result {no carrier edge*}

test wake-short {a run that ends before ten steady cycles fails} -body {
    lassign [sampled 0 1e-6 0.2e-9 [late_chirp 0.5e-6 10e6 10e6 1e-7]] times values
    wake $times $values 0.9 0.0 1e-6
} -returnCodes error -match glob -result {*too few to settle*}

# COIL ENVELOPE

test envelope-known {a 5 mA tone reads 5 mA a cycle, and twice the tone twice} -body {
    lassign [sampled 0 1e-6 0.1e-9 [sine 28.5e6 5e-3]] times coil
    lassign [sampled 0 1e-6 0.1e-9 [sine 28.5e6 10e-3]] times double
    lassign [sampled 0 1e-6 0.1e-9 [sine 28.5e6 0.9 0.9]] times car
    set edges [crossings $times $car 0.9 rise 0 1e-6]
    list [format %.2f [expr {[lindex [envelope $times $coil $edges] 3 1] * 1e3}]] \
         [format %.2f [expr {[lindex [envelope $times $double $edges] 3 1] * 1e3}]]
} -result {5.00 10.00}

test envelope-wake {an envelope rising with tau 0.22 us reaches 10% near 0.5 us} -body {
    lassign [sampled 0 3e-6 0.1e-9 [rising_tone 8e-3 0.22e-6]] times coil
    lassign [sampled 0 3e-6 0.1e-9 [sine 28.5e6 0.9 0.9]] times car
    set result [envelope_wake $times $coil $car 0.9 0.0 3e-6]
    # tau ln(10) = 0.51 us, read on whole cycles of 35 ns
    list [expr {abs([dict get $result time] - 0.51e-6) < 0.05e-6}] [format %.1f [expr {[dict get $result final] * 1e3}]]
} -result {1 8.0}

test envelope-few {fewer cycles than the tail fails} -body {
    lassign [sampled 0 0.1e-6 0.1e-9 [sine 28.5e6 5e-3]] times coil
    lassign [sampled 0 0.1e-6 0.1e-9 [sine 28.5e6 0.9 0.9]] times car
    envelope_wake $times $coil $car 0.9 0.0 0.1e-6
} -returnCodes error -match glob -result {only * carrier edges*}

cleanupTests

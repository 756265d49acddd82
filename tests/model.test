package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure measure.tcl]
source [file join $root model model.tcl]
source [file join $root scripts model.tcl]
set workdir [file join $root build tests model]

proc map {p0 p1 {p2 0.0}} {
    set table {}
    foreach code $::siecar::model::fit_codes {
        lappend table [expr {$p0 + $p1 * $code + $p2 * $code * $code}]
    }
    return [list table $table]
}

proc close_to {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# A step from `from` to `to` at 1 us, slewed at `slew` until the error is
# slew * tau, then first order, sampled every nanosecond with a ripple.
proc slewed_step {from to slew tau} {
    set times {}
    set values {}
    set delta [expr {$to - $from}]
    set sign [expr {$delta > 0 ? 1.0 : -1.0}]
    set slewed [expr {max(0.0, (abs($delta) - $slew * $tau) / $slew)}]
    for {set n 0} {$n <= 3000} {incr n} {
        set t [expr {$n * 1e-9}]
        set dt [expr {$t - 1e-6}]
        if {$dt <= 0} {
            set v $from
        } elseif {$dt <= $slewed} {
            set v [expr {$from + $sign * $slew * $dt}]
        } else {
            set v [expr {$to - $sign * $slew * $tau * exp(-($dt - $slewed) / $tau)}]
        }
        lappend times $t
        lappend values [expr {$v + 0.002 * sin(2 * acos(-1) * 250e6 * $t)}]
    }
    return [list $times $values]
}

# STEP RESPONSE

test step-up {a rising step gives back its slew and time constant} -body {
    lassign [slewed_step 0.72 1.40 8e6 30e-9] times values
    set found [::siecar::measure::step_response $times $values 1e-6 3e-6]
    list [close_to [dict get $found slew] 8e6 0.03] [close_to [dict get $found tau] 30e-9 0.05] \
        [close_to [dict get $found final] 1.40 0.001]
} -result {1 1 1}

test step-down {a falling step with other figures gives back its own} -body {
    lassign [slewed_step 1.40 0.72 5e6 20e-9] times values
    set found [::siecar::measure::step_response $times $values 1e-6 3e-6]
    list [close_to [dict get $found slew] 5e6 0.03] [close_to [dict get $found tau] 20e-9 0.05] \
        [close_to [dict get $found initial] 1.40 0.001]
} -result {1 1 1}

test step-flat {a waveform that does not step fails} -body {
    lassign [slewed_step 1.0 1.0 5e6 20e-9] times values
    ::siecar::measure::step_response $times $values 1e-6 3e-6
} -returnCodes error -match glob -result {*do not step*}

test step-short {a run that stops soon after the step fails} -body {
    lassign [slewed_step 0.72 1.40 8e6 30e-9] times values
    ::siecar::measure::step_response $times $values 1e-6 1.1e-6
} -returnCodes error -match glob -result {*too soon*}

# AGREEMENT CODES

test agreement-free {codes that no fit uses stay} -body {
    ::siecar::modelbench::agreement {0 96 192 255 189 190}
} -result {85 171 214}

test agreement-moved {a bracket on 171 moves it up, and one on 172 as well moves it down} -body {
    list [::siecar::modelbench::agreement {0 96 192 255 170 171}] \
        [::siecar::modelbench::agreement {0 96 192 255 171 172}]
} -result {{85 172 214} {85 170 214}}

test agreement-none {three codes taken leave no agreement code} -body {
    ::siecar::modelbench::agreement {84 85 86 171 214}
} -returnCodes error -match glob -result {*near 85*}

# CODE TO FREQUENCY
# The SystemVerilog map and the fit's own agree, the correction is exact at
# k and k+1, and 16 codes away it has gone.

test curve-same {the model's curve is the fit's map at every code} -body {
    set params [dict merge [map 6.9e6 1.3e5 95.0] {d0 -4e4 d1 2.5e3 k 188}]
    set curve [::siecar::model::curve $params $workdir]
    set worst 0.0
    for {set c 0} {$c < 256} {incr c} {
        set worst [expr {max($worst, abs([lindex $curve $c] - [::siecar::model::frequency $params $c]))}]
    }
    expr {$worst < 1e-3}
} -result 1

test curve-taper {the correction holds at k and k+1 and is gone 17 codes beyond} -body {
    set wide [map 6.9e6 1.3e5 95.0]
    set params [::siecar::model::refit_local $wide 150 28.3e6 28.45e6]
    set curve [::siecar::model::curve $params $workdir]
    list [close_to [lindex $curve 150] 28.3e6 1e-9] [close_to [lindex $curve 151] 28.45e6 1e-9] \
        [close_to [lindex $curve 133] [::siecar::model::frequency $wide 133] 1e-12] \
        [close_to [lindex $curve 168] [::siecar::model::frequency $wide 168] 1e-12] \
        [expr {[lindex $curve 140] != [::siecar::model::frequency $wide 140]}]
} -result {1 1 1 1 1}

test curve-garbled {a parameter that is not a number fails} -body {
    ::siecar::model::curve [dict merge [map 7e6 1e5] {tau fast}] $workdir
} -returnCodes error -match glob -result {*must be a number*}

# SETTLING
# 7 to 50 MHz over 255 codes. With no slew limit and tau = 200 ns the step
# settles to 1% in tau ln(43 / 0.5); with tau = 20 ns and 100 MHz/us it
# slews 41 MHz first, then takes tau ln(4).

proc model_settle {params} {
    set edges [::siecar::model::edges $params {0 255 0} {1e-6 3e-6} 3.2e-6 $::workdir]
    set inside {}
    foreach edge $edges {
        if {$edge > 1e-6 && $edge <= 3e-6} {
            lappend inside $edge
        }
    }
    dict get [::siecar::measure::settled [::siecar::measure::periods $inside] 1e-6] time
}

test settle-lag {a first-order lag settles in tau ln(86)} -body {
    set time [model_settle [dict merge [map 7e6 168627.45] {tau 200e-9}]]
    close_to $time [expr {200e-9 * log(86.0)}] 0.05
} -result 1

test settle-slew {a slewed step settles in its slew time and a short tail} -body {
    set time [model_settle [dict merge [map 7e6 168627.45] {tau 20e-9 slew_up 1e14 slew_down 1e14}]]
    close_to $time [expr {41e6 / 1e14 + 20e-9 * log(4.0)}] 0.05
} -result 1

# TANK
# At resonance the coil current is Q times the drive's fundamental, which for
# a 50% square wave of height ion is 2 ion / pi. A supply of 100 V and a
# conductance of 1 A/V keep the drain out of its knee.

set fractions {fraction_00 0.25 fraction_01 0.5 fraction_10 0.75 fraction_11 1.0}

proc coil_amplitude {extra} {
    set params [dict merge [map 7e6 1e5] {ion 1.2e-3 g_on 1.0 vdd 100 delay 1.5e-9 f_tank 28.5e6 q_tank 15} \
        $::fractions $extra]
    lassign [::siecar::model::flip $params 28.5e6 0 3e-6 1.5e-6 3.1e-6 $::workdir] times coil
    ::siecar::measure::amplitude $times $coil 28.5e6 3e-6
}

test tank-gain {the coil current at resonance is Q times the drive's fundamental} -body {
    close_to [coil_amplitude {}] [expr {15 * 2 * 1.2e-3 / acos(-1)}] 0.02
} -result 1

test tank-detuned {a tank 10% above the carrier gives the second-order gain there} -body {
    set ratio [expr {28.5 / 31.35}]
    set gain [expr {1.0 / hypot(1 - $ratio * $ratio, $ratio / 15.0)}]
    close_to [coil_amplitude {f_tank 31.35e6}] [expr {$gain * 2 * 1.2e-3 / acos(-1)}] 0.03
} -result 1

# The unlimited 11.5 mA would swing the drain 2.05 V below VDD, so at 1.62 V
# the knee must cut it, and more than at 1.98 V.
test tank-knee {the drain's knee limits the swing, the more the lower the supply} -body {
    set free [coil_amplitude {}]
    set low [coil_amplitude {vdd 1.62 g_on 0.01}]
    set high [coil_amplitude {vdd 1.98 g_on 0.01}]
    list [expr {$low < 0.85 * $free}] [expr {$low < $high}] [expr {$high < $free}]
} -result {1 1 1}

test tank-flip {the coil current's phase turns over after DATA rises} -body {
    set params [dict merge [map 7e6 1e5] {ion 1.2e-3 g_on 1.0 vdd 100 delay 1.5e-9 f_tank 28.5e6 q_tank 15} $fractions]
    lassign [::siecar::model::flip $params 28.5e6 0 2e-6 1e-6 4.01e-6 $workdir] times coil
    set omega [expr {2 * acos(-1) * 28.5e6}]
    set cosine [list ::apply {{omega t} {expr {cos($omega * $t)}}} $omega]
    set before [::siecar::measure::integral $times $coil [expr {2e-6 - 10 / 28.5e6}] 2e-6 $cosine]
    set after [::siecar::measure::integral $times $coil [expr {4e-6 - 10 / 28.5e6}] 4e-6 $cosine]
    expr {$before * $after < 0 && abs($after) > 0.9 * abs($before)}
} -result 1

test tank-overdamped {a tank Q under one half fails} -body {
    ::siecar::model::flip [dict merge [map 7e6 1e5] {q_tank 0.4}] 28.5e6 0 1e-6 0.5e-6 1.1e-6 $workdir
} -returnCodes error -match glob -result {*not underdamped*}

# DC CURVE
# A curve sampled from the knee itself gives the knee's coil current, and a
# curve at half the current gives half the coil current where the knee is out
# of reach.

proc knee_curve {ion g_on step count} {
    set curve {}
    for {set n 0} {$n < $count} {incr n} {
        lappend curve [expr {min($g_on * $n * $step, $ion)}]
    }
    return $curve
}

test curve-knee {a DC curve through the knee gives the knee's coil current} -body {
    set knee [coil_amplitude {vdd 1.62 g_on 0.01}]
    set sampled [coil_amplitude [list vdd 1.62 g_on 0.01 iv [knee_curve 1.2e-3 0.01 0.03 64] iv_step 0.03]]
    close_to $sampled $knee 0.01
} -result 1

test curve-half {a DC curve at half the current halves the coil current} -body {
    set full [coil_amplitude [list iv [knee_curve 1.2e-3 1.0 2.0 50] iv_step 2.0]]
    set half [coil_amplitude [list iv [knee_curve 0.6e-3 1.0 2.0 50] iv_step 2.0]]
    list [close_to $half [expr {0.5 * $full}] 0.01] [close_to $full [coil_amplitude {}] 0.01]
} -result {1 1}

test curve-garbled {a DC curve point that is not a number fails} -body {
    coil_amplitude {iv {0 1e-3 high} iv_step 0.1}
} -returnCodes error -match glob -result {*point 2 of the model's DC curve*}

test curve-short {a DC curve of one point fails} -body {
    coil_amplitude {iv {1e-3} iv_step 0.1}
} -returnCodes error -match glob -result {*2 to 64 points*}

test curve-step {a DC curve without its voltage step fails} -body {
    coil_amplitude {iv {0 1e-3 1e-3}}
} -returnCodes error -match glob -result {*positive +iv_step*}

# DRIVE SETTING
# Every setting scales the on-current and the conductance alike, so with the
# knee out of reach a fraction of 0.5 halves the coil current.

test drive-half {DRIVE 01 at a fraction of 0.5 halves the coil current} -body {
    set full [coil_amplitude {}]
    set half [coil_amplitude {drive 1}]
    close_to $half [expr {0.5 * $full}] 0.01
} -result 1

test drive-order {each setting gives its own fraction, lowest to highest} -body {
    set full [coil_amplitude {}]
    list [close_to [coil_amplitude {drive 0}] [expr {0.25 * $full}] 0.01] \
        [close_to [coil_amplitude {drive 2}] [expr {0.75 * $full}] 0.01] \
        [close_to [coil_amplitude {drive 2 fraction_10 0.3}] [expr {0.3 * $full}] 0.01]
} -result {1 1 1}

test drive-missing {a setting without its fraction fails when the driver runs} -body {
    coil_amplitude [list drive 1 fraction_01 {}]
} -returnCodes error -match glob -result {*must be a number*}

test drive-unset {a setting whose fraction was never given fails} -body {
    set params [dict merge [map 7e6 1e5] {ion 1.2e-3 g_on 1.0 vdd 100 delay 1.5e-9 f_tank 28.5e6 q_tank 15 \
        fraction_00 0.25 fraction_11 1.0 drive 1}]
    ::siecar::model::flip $params 28.5e6 0 1e-6 0.5e-6 1.1e-6 $workdir
} -returnCodes error -match glob -result {*no +fraction_01*}

test drive-garbled {a fraction of 0 fails} -body {
    coil_amplitude {fraction_10 0}
} -returnCodes error -match glob -result {*not over 0*}

# STANDBY
# With the drain off the coil current rings down as exp(-t pi f / Q): at
# 28.5 MHz and Q = 15, a time constant of 167.5 ns.

test standby-decay {the coil current decays at the tank's rate once EN falls} -body {
    set params [dict merge [map 7e6 1e5] {ion 1.2e-3 g_on 1.0 vdd 100 delay 1.5e-9 f_tank 28.5e6 q_tank 15 sleep 2e-6} \
        $fractions]
    lassign [::siecar::model::flip $params 28.5e6 0 3e-6 1.5e-6 2.6e-6 $workdir] times coil
    set rate [expr {log([::siecar::measure::amplitude $times $coil 28.5e6 2.1e-6 2] \
        / [::siecar::measure::amplitude $times $coil 28.5e6 2.4e-6 2]) / 0.3e-6}]
    close_to [expr {1.0 / $rate}] [expr {15 / (acos(-1) * 28.5e6)}] 0.02
} -result 1

test standby-still {the coil current before EN falls is not decaying} -body {
    set params [dict merge [map 7e6 1e5] {ion 1.2e-3 g_on 1.0 vdd 100 delay 1.5e-9 f_tank 28.5e6 q_tank 15 sleep 2e-6} \
        $fractions]
    lassign [::siecar::model::flip $params 28.5e6 0 3e-6 1.5e-6 2.6e-6 $workdir] times coil
    close_to [::siecar::measure::amplitude $times $coil 28.5e6 1.9e-6 2] \
        [::siecar::measure::amplitude $times $coil 28.5e6 1.7e-6 2] 0.01
} -result 1

# WAKE
# The whole model at 28.5 MHz (code 128 on this map): EN falls at 1 us and
# rises at 2 us, and the first CAR edge comes half a period after the wake
# time. The edges before standby run on, and none come inside it.

proc wake_edges {extra {codes {128 128}}} {
    set params [dict merge [map 2.8e6 2.0078125e5] {ion 1.2e-3 g_on 1.0 delay 1.5e-9 f_tank 28.5e6 q_tank 15} \
        $::fractions $extra]
    ::siecar::model::wake $params $codes 1e-6 2e-6 3e-6 $::workdir
}

proc first_after {edges time} {
    foreach edge $edges {
        if {$edge > $time} {
            return $edge
        }
    }
    error "no edge after $time"
}

test wake-time {the carrier returns a wake time after EN rises, to within a cycle} -body {
    set short [first_after [wake_edges {wake 0.3e-6}] 2e-6]
    set long [first_after [wake_edges {wake 0.7e-6}] 2e-6]
    list [expr {abs($short - 2e-6 - 0.3e-6 - 0.5 / 28.5e6) < 1 / 28.5e6}] \
        [expr {abs($long - 2e-6 - 0.7e-6 - 0.5 / 28.5e6) < 1 / 28.5e6}]
} -result {1 1}

test wake-standby {no CAR edge comes in standby or before the wake time} -body {
    set edges [wake_edges {wake 0.3e-6}]
    set inside 0
    foreach edge $edges {
        if {$edge > 1e-6 + 1e-12 && $edge < 2.3e-6} {
            incr inside
        }
    }
    list $inside [expr {[first_after $edges 0.5e-6] < 1e-6}]
} -result {0 1}

test wake-code {a code set in standby is the code the carrier wakes at} -body {
    set edges [wake_edges {wake 0.3e-6} {128 255}]
    set late {}
    foreach edge $edges {
        if {$edge > 2.5e-6} {
            lappend late $edge
        }
    }
    set hertz [expr {([llength $late] - 1) / ([lindex $late end] - [lindex $late 0])}]
    close_to $hertz [expr {2.8e6 + 2.0078125e5 * 255}] 1e-3
} -result 1

test wake-missing {a model with no wake time fails when EN rises} -body {
    wake_edges {}
} -returnCodes error -match glob -result {*no +wake*}

test wake-garbled {a wake time that is not a number fails} -body {
    wake_edges {wake soon}
} -returnCodes error -match glob -result {*must be a number*}

# MODES FIGURES

test worst-order {the worst error is the largest by size, wherever it stands} -body {
    list [::siecar::modelbench::worst {0.2 -3.0 1.0}] [::siecar::modelbench::worst {1.0 0.2 -3.0}] \
        [::siecar::modelbench::worst {2.5 -0.5}]
} -result {3.0 3.0 2.5}

test worst-garbled {an error that is not a number fails} -body {
    ::siecar::modelbench::worst {0.2 nan? 1.0}
} -returnCodes error -match glob -result {*not a number*}

test worst-none {no error at all fails} -body {
    ::siecar::modelbench::worst {}
} -returnCodes error -match glob -result {*no error*}

# Edges of 10 MHz from 2.15 us after a rise at 2 us: the wake is the first
# edge. A first edge at 2.05 us, a 5 MHz cycle before the 10 MHz ones, moves
# it to the end of that cycle.
test edge-wake {the wake is the first edge, or the end of the last cycle outside the band} -body {
    set edges {1.9e-6}
    for {set n 0} {$n < 14} {incr n} {
        lappend edges [expr {2.15e-6 + $n * 1e-7}]
    }
    set slow [linsert [lrange $edges 2 end] 0 1.9e-6 2.05e-6]
    list [format %.3g [::siecar::modelbench::edge_wake $edges 2e-6]] \
        [format %.3g [::siecar::modelbench::edge_wake $slow 2e-6]]
} -result {1.5e-07 2.5e-07}

test edge-wake-none {a carrier with no edge after the wake fails} -body {
    ::siecar::modelbench::edge_wake {1e-6 1.1e-6} 2e-6
} -returnCodes error -match glob -result {*no edge after the wake*}

test drive-pins {a setting's zero bits go to the low node} -body {
    list [::siecar::modelbench::drive_pins 01] [::siecar::modelbench::drive_pins 10] \
        [::siecar::modelbench::drive_pins 11]
} -result {{low drive0} {drive1 low} {drive1 drive0}}

test drive-pins-garbled {a setting that is not two bits fails} -body {
    ::siecar::modelbench::drive_pins 2
} -returnCodes error -match glob -result {*two bits*}

# A 28 MHz tone decaying with a 200 ns time constant from 1 us.
test decay-known {the ring-down time constant of a decaying tone} -body {
    set times {}
    set values {}
    for {set n 0} {$n <= 3000} {incr n} {
        set t [expr {$n * 0.5e-9}]
        lappend times $t
        lappend values [expr {sin(2 * acos(-1) * 28e6 * $t) * ($t < 1e-6 ? 1.0 : exp(-($t - 1e-6) / 200e-9))}]
    }
    close_to [::siecar::modelbench::decay $times $values 28e6 1e-6] 200e-9 0.02
} -result 1

test decay-none {a tone that does not ring down fails} -body {
    set times {}
    set values {}
    for {set n 0} {$n <= 3000} {incr n} {
        set t [expr {$n * 0.5e-9}]
        lappend times $t
        lappend values [expr {sin(2 * acos(-1) * 28e6 * $t)}]
    }
    ::siecar::modelbench::decay $times $values 28e6 1e-6
} -returnCodes error -match glob -result {*does not ring down*}

cleanupTests

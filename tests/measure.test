package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure measure.tcl]
source [file join $root tests signals.tcl]
namespace import ::siecar::measure::*
set cases [file join $root tests cases]

# TABLES

test table-read {a wrdata table with a header reads by name} -body {
    set table [read_table [file join $cases wave_good.dat]]
    list [column $table time] [column $table V(CAR)]
} -result {{0.0 1e-9 2e-9} {0.0 0.9 1.8}}

test table-missing {a missing file fails} -body {
    read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {no table at *}

test table-garbled {a field that is not a number fails} -body {
    read_table [file join $cases wave_garbled.dat]
} -returnCodes error -match glob -result {*is not a finite number}

test table-ragged {a short row fails} -body {
    read_table [file join $cases wave_ragged.dat]
} -returnCodes error -match glob -result {*fields, not 3}

test table-headless {a table without names fails} -body {
    read_table [file join $cases wave_headless.dat]
} -returnCodes error -match glob -result {*no header line*}

test table-column {an absent vector fails} -body {
    column [read_table [file join $cases wave_good.dat]] v(tank)
} -returnCodes error -match glob -result {no vector v(tank)*}

# FREQUENCY

test frequency-known {a 28.5 MHz sine reads 28.5 MHz} -body {
    lassign [sampled 0 2e-6 0.1e-9 [sine 28.5e6 0.9 0.9]] times values
    expr {abs([frequency $times $values 0.9 0.1e-6 1.9e-6] / 28.5e6 - 1.0) < 1e-4}
} -result 1

test frequency-double {twice the frequency reads twice} -body {
    lassign [sampled 0 2e-6 0.1e-9 [sine 57e6 0.9 0.9]] times values
    expr {round([frequency $times $values 0.9 0.1e-6 1.9e-6] / 1e6)}
} -result 57

test frequency-dead {a ring that does not run reads 0} -body {
    lassign [sampled 0 2e-6 1e-9 {expr {0.72}}] times values
    frequency $times $values 0.9 0.1e-6 1.9e-6
} -result 0.0

test frequency-outside {a window past the run fails} -body {
    lassign [sampled 0 2e-6 1e-9 [sine 28.5e6]] times values
    frequency $times $values 0.0 1e-6 3e-6
} -returnCodes error -match glob -result {*outside the run*}

test duty-edges {a 30% duty reads 0.3, not its complement} -body {
    lassign [sampled 0 1e-6 0.05e-9 [square 20e6 1.8 0.3 1e-10]] times values
    format %.3f [duty $times $values 0.9 0.05e-6 0.95e-6]
} -result 0.300

test crossings-direction {rising and falling edges are told apart} -body {
    lassign [sampled 0 100e-9 0.1e-9 [square 20e6 1.8 0.3 1e-9]] times values
    set rise [lindex [crossings $times $values 0.9 rise] 0]
    set fall [lindex [crossings $times $values 0.9 fall] 0]
    list [expr {abs($rise - 1e-9) < 0.1e-9}] [expr {abs($fall - 16e-9) < 0.1e-9}]
} -result {1 1}

# SETTLING

test settling-up {20 to 30 MHz with tau 0.3 us settles to 1% in 1.05 us} -body {
    lassign [sampled 0 8e-6 0.1e-9 [chirp 20e6 30e6 2e-6 0.3e-6 1.8]] times values
    set result [settling $times $values 0.9 2e-6 8e-6]
    list [expr {abs([dict get $result time] - 0.3e-6 * log(10.0 / 0.3)) < 0.06e-6}] \
         [expr {abs([dict get $result final] / 30e6 - 1) < 1e-3}]
} -result {1 1}

test settling-down {30 to 20 MHz with tau 0.3 us settles to 1% in 1.17 us} -body {
    lassign [sampled 0 8e-6 0.1e-9 [chirp 30e6 20e6 2e-6 0.3e-6 1.8]] times values
    set result [settling $times $values 0.9 2e-6 8e-6]
    expr {abs([dict get $result time] - 0.3e-6 * log(10.0 / 0.2)) < 0.06e-6}
} -result 1

test settling-never {a frequency still moving at the end fails} -body {
    lassign [sampled 0 4e-6 0.1e-9 [chirp 20e6 30e6 1e-6 3e-6 1.8]] times values
    settling $times $values 0.9 1e-6 4e-6
} -returnCodes error -match glob -result {*still outside the band*}

test settling-dead {a dead ring after the step fails} -body {
    lassign [sampled 0 4e-6 1e-9 {expr {0.0}}] times values
    settling $times $values 0.9 1e-6 4e-6
} -returnCodes error -match glob -result {*too few to settle}

# LINEARITY

proc ramp_with {code error} {
    set volts {}
    for {set c 0} {$c < 256} {incr c} {
        lappend volts [expr {0.72 + 0.68 * $c / 256.0 + ($c >= $code ? $error * 0.68 / 256.0 : 0.0)}]
    }
    return $volts
}
set codes {}
for {set c 0} {$c < 256} {incr c} { lappend codes $c }

test dnl-ideal {a straight line has no DNL} -body {
    expr {[dict get [dnl $codes [ramp_with 0 0.0]] dnl] < 1e-9}
} -result 1

test dnl-known {a 0.5 LSB jump at code 128 reads 0.5 LSB there} -body {
    set result [dnl $codes [ramp_with 128 0.5]]
    list [format %.2f [dict get $result dnl]] [dict get $result code]
} -result {0.50 128}

test dnl-worst-order {the larger step wins wherever it lies} -body {
    set low [ramp_with 40 -0.6]
    set both [ramp_with 200 0.3]
    set volts {}
    foreach a $low b $both base [ramp_with 0 0.0] { lappend volts [expr {$a + $b - $base}] }
    set first [dnl $codes $volts]
    set low [ramp_with 40 0.3]
    set both [ramp_with 200 -0.6]
    set volts {}
    foreach a $low b $both base [ramp_with 0 0.0] { lappend volts [expr {$a + $b - $base}] }
    set second [dnl $codes $volts]
    list [dict get $first code] [dict get $second code] \
         [format %.1f [dict get $first signed]] [format %.1f [dict get $second signed]]
} -result {40 200 -0.6 -0.6}

test dnl-short {255 codes fail} -body {
    dnl [lrange $codes 0 254] [lrange [ramp_with 0 0.0] 0 254]
} -returnCodes error -match glob -result {DNL needs 256 codes*}

test dnl-order {codes out of order fail} -body {
    dnl [lreplace $codes 3 4 4 3] [ramp_with 0 0.0]
} -returnCodes error -match glob -result {codes must run*}

# CARRIER AMPLITUDE

test amplitude-known {3 mA at 28.5 MHz on 0.6 mA of DC reads 3 mA} -body {
    lassign [sampled 0 1e-6 0.05e-9 [sine 28.5e6 3e-3 0.6e-3 0.7]] times values
    format %.3f [expr {[amplitude $times $values 28.5e6 0.9e-6] * 1e3}]
} -result 3.000

test amplitude-other {a tone at twice the carrier reads nearly nothing} -body {
    lassign [sampled 0 1e-6 0.05e-9 [sine 57e6 3e-3]] times values
    expr {[amplitude $times $values 28.5e6 0.9e-6] < 3e-5}
} -result 1

test amplitude-bad {a zero frequency fails} -body {
    lassign [sampled 0 1e-6 1e-9 [sine 28.5e6]] times values
    amplitude $times $values 0 0.9e-6
} -returnCodes error -match glob -result {*positive frequency}
# EXTREMES

test extremes-known {a tank swinging 1.75 V about 1.8 V reads 0.05 V and 3.55 V} -body {
    lassign [sampled 0 1e-6 0.05e-9 [sine 28.5e6 1.75 1.8]] times values
    lmap value [extremes $times $values 0.2e-6 0.9e-6] {format %.3f $value}
} -result {0.050 3.550}

test extremes-window {a spike outside the window is not seen, one inside is} -body {
    set times {0 1 2 3 4}
    list [extremes $times {9 1 2 3 -9} 1 3] [extremes $times {0 1 7 -4 0} 1 3]
} -result {{1 3} {-4 7}}

test extremes-garbled {a value that is not a number fails} -body {
    extremes {0 1 2} {0 x 2} 0 2
} -returnCodes error -match glob -result {*not a number}

test extremes-outside {a window beyond the run fails} -body {
    extremes {0 1 2} {0 1 2} 0 3
} -returnCodes error -match glob -result {*outside the run*}

# BIT DECISIONS

set f0a6 {1 1 1 1 0 0 0 0 1 0 1 0 0 1 1 0}
set carrier 28.5e6
set bit_time [expr {1.0 / 2.85e6}]

test bits-f0a6 {F0A6 at a resonant tank reads right with full margin} -body {
    lassign [bpsk $f0a6 $carrier 0.2e-6 $bit_time 1.8 1.5e-9 [expr {-acos(-1) / 2}]] times car drain coil
    set result [decide $times $coil $car $drain 1.8 $f0a6 0.2e-6 $bit_time $carrier [expr {-acos(-1) / 2}]]
    list [dict get $result errors] [expr {abs([dict get $result margin] - 1.0) < 0.03}] \
         [expr {abs([dict get $result delay] - 1.5e-9) < 0.1e-9}] [dict get $result polarity]
} -result {0 1 1 1}

test bits-sagging {a drain pulse that sags and then peaks at twice its turn-on level still reads its turn-on} -body {
    lassign [bpsk $f0a6 $carrier 0.2e-6 $bit_time 1.8 1.5e-9 [expr {-acos(-1) / 2}] 0 {} 1] times car drain coil
    set result [decide $times $coil $car $drain 1.8 $f0a6 0.2e-6 $bit_time $carrier [expr {-acos(-1) / 2}]]
    list [dict get $result errors] [expr {abs([dict get $result delay] - 1.5e-9) < 0.1e-9}] [dict get $result polarity]
} -result {0 1 1}

test bits-sagging-swapped {a sagging pulse with a swapped polarity still reads every bit wrong} -body {
    lassign [bpsk $f0a6 $carrier 0.2e-6 $bit_time 1.8 1.5e-9 [expr {-acos(-1) / 2}] 1 {} 1] times car drain coil
    set result [decide $times $coil $car $drain 1.8 $f0a6 0.2e-6 $bit_time $carrier [expr {-acos(-1) / 2}]]
    list [dict get $result errors] [dict get $result polarity]
} -result {16 0}

test bits-swapped {a swapped polarity reads every bit wrong} -body {
    lassign [bpsk $f0a6 $carrier 0.2e-6 $bit_time 1.8 1.5e-9 [expr {-acos(-1) / 2}] 1] times car drain coil
    set result [decide $times $coil $car $drain 1.8 $f0a6 0.2e-6 $bit_time $carrier [expr {-acos(-1) / 2}]]
    list [dict get $result errors] [dict get $result polarity] [dict get $result margin]
} -result {16 0 -1.0}

test bits-late {a drain 9 ns late, past a quarter period, reads right} -body {
    lassign [bpsk $f0a6 $carrier 0.2e-6 $bit_time 1.8 9e-9 [expr {-acos(-1) / 2}]] times car drain coil
    set result [decide $times $coil $car $drain 1.8 $f0a6 0.2e-6 $bit_time $carrier [expr {-acos(-1) / 2}]]
    list [dict get $result errors] [expr {abs([dict get $result delay] - 9e-9) < 0.1e-9}] [dict get $result polarity]
} -result {0 1 1}

test bits-late-swapped {a swapped polarity with a drain 9 ns late reads every bit wrong} -body {
    lassign [bpsk $f0a6 $carrier 0.2e-6 $bit_time 1.8 9e-9 [expr {-acos(-1) / 2}] 1] times car drain coil
    set result [decide $times $coil $car $drain 1.8 $f0a6 0.2e-6 $bit_time $carrier [expr {-acos(-1) / 2}]]
    list [dict get $result errors] [dict get $result polarity]
} -result {16 0}

test bits-detuned {a detuned tank reads right only with its own phase} -body {
    set tank [expr {-(90.0 + 66.0) * acos(-1) / 180.0}]
    lassign [bpsk $f0a6 $carrier 0.2e-6 $bit_time 1.8 1.5e-9 $tank] times car drain coil
    set right [decide $times $coil $car $drain 1.8 $f0a6 0.2e-6 $bit_time $carrier $tank]
    set resonant [decide $times $coil $car $drain 1.8 $f0a6 0.2e-6 $bit_time $carrier [expr {-acos(-1) / 2}]]
    list [expr {abs([dict get $right margin] - 1.0) < 0.03}] \
         [expr {abs([dict get $resonant margin] - cos(66.0 * acos(-1) / 180.0)) < 0.05}]
} -result {1 1}

test bits-worst-order {the worst margin is the smaller, in either bit} -body {
    lassign [bpsk $f0a6 $carrier 0.2e-6 $bit_time 1.8 1.5e-9 [expr {-acos(-1) / 2}] 0 {3 1.0 12 0.5}] times car drain coil
    set first [dict get [decide $times $coil $car $drain 1.8 $f0a6 0.2e-6 $bit_time $carrier [expr {-acos(-1) / 2}]] margin]
    lassign [bpsk $f0a6 $carrier 0.2e-6 $bit_time 1.8 1.5e-9 [expr {-acos(-1) / 2}] 0 {3 0.5 12 1.0}] times car drain coil
    set second [dict get [decide $times $coil $car $drain 1.8 $f0a6 0.2e-6 $bit_time $carrier [expr {-acos(-1) / 2}]] margin]
    list [expr {abs($first - cos(1.0)) < 0.03}] [expr {abs($second - cos(1.0)) < 0.03}]
} -result {1 1}

test bits-garbled {a bit that is neither 0 nor 1 fails} -body {
    lassign [bpsk $f0a6 $carrier 0.2e-6 $bit_time 1.8 1.5e-9 0.0] times car drain coil
    decide $times $coil $car $drain 1.8 [lreplace $f0a6 2 2 x] 0.2e-6 $bit_time $carrier 0.0
} -returnCodes error -match glob -result {*neither 0 nor 1}

test bits-no-zero {a pattern with no DATA = 0 bit fails} -body {
    lassign [bpsk $f0a6 $carrier 0.2e-6 $bit_time 1.8 1.5e-9 0.0] times car drain coil
    decide $times $coil $car $drain 1.8 [lrepeat 16 1] 0.2e-6 $bit_time $carrier 0.0
} -returnCodes error -match glob -result {*no DATA = 0 bit*}

test bits-short {a run that ends before the last bit fails} -body {
    lassign [bpsk [lrange $f0a6 0 7] $carrier 0.2e-6 $bit_time 1.8 1.5e-9 0.0] times car drain coil
    decide $times $coil $car $drain 1.8 $f0a6 0.2e-6 $bit_time $carrier 0.0
} -returnCodes error -match glob -result {*outside the run*}

cleanupTests

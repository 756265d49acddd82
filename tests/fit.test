package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
namespace import ::siecar::model::*

proc close_to {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1.0)}
}

proc points_of {script} {
    set points {}
    foreach code $::siecar::model::fit_codes {
        lappend points [list $code [apply [list {c} [list expr $script]] $code]]
    }
    return $points
}

# MAP THROUGH THE FIT CODES

test map-exact {the map passes through every fit point} -body {
    set params [wide [points_of {6e6 + 1.5e5 * $c + 120.0 * $c * $c}]]
    set worst 0.0
    foreach code $::siecar::model::fit_codes {
        set worst [expr {max($worst, abs([frequency $params $code] - (6e6 + 1.5e5 * $code + 120.0 * $code * $code)))}]
    }
    expr {$worst < 1e-3}
} -result 1

test map-linear {a straight line stays straight between the fit codes} -body {
    set params [wide [points_of {8e6 + 1.6e5 * $c}]]
    list [close_to [frequency $params 85] [expr {8e6 + 1.6e5 * 85}] 1e-12] \
        [close_to [frequency $params 250] [expr {8e6 + 1.6e5 * 250}] 1e-12]
} -result {1 1}

# A curve that is flat to code 96 and then climbs: the map must not
# overshoot below a fit point or turn down anywhere.
test map-monotonic {a knee gives a map that never falls} -body {
    set params [wide [points_of {$c < 96 ? 7e6 + 3e4 * $c : 7e6 + 3e4 * $c + 250.0 * ($c - 96) * ($c - 96)}]]
    set falls 0
    for {set code 1} {$code < 256} {incr code} {
        if {[frequency $params $code] < [frequency $params [expr {$code - 1}]]} {
            incr falls
        }
    }
    set falls
} -result 0

test map-order {the map does not depend on the order of its points} -body {
    set points [points_of {6e6 + 1.5e5 * $c + 120.0 * $c * $c}]
    close_to [frequency [wide $points] 100] [frequency [wide [lreverse $points]] 100]
} -result 1

test map-missing {a missing fit code fails} -body {
    wide [lrange [points_of {8e6 + 1.6e5 * $c}] 1 end]
} -returnCodes error -match glob -result {*no fit point at code 0}

test map-extra {a point away from the fit codes fails} -body {
    wide [concat [points_of {8e6 + 1.6e5 * $c}] {{85 21.6e6}}]
} -returnCodes error -match glob -result {*other than the fit codes*}

test map-garbled {a point that is not numeric fails} -body {
    wide [lreplace [points_of {8e6 + 1.6e5 * $c}] 3 3 {96 fast}]
} -returnCodes error -match glob -result {*not numeric}

test map-dead {a fit code where the carrier stops fails} -body {
    wide [lreplace [points_of {8e6 + 1.6e5 * $c}] 0 0 {0 0.0}]
} -returnCodes error -match glob -result {*does not run at fit code 0}

# LOCAL CORRECTION

test refit-exact {the local correction is exact at k and k+1} -body {
    set local [refit_local [wide [points_of {6e6 + 1.5e5 * $c + 120.0 * $c * $c}]] 120 28.3e6 28.45e6]
    list [close_to [frequency $local 120] 28.3e6] [close_to [frequency $local 121] 28.45e6]
} -result {1 1}

# With k = 175 the correction is 20 kHz at k and 26 kHz at k+1. Eight codes
# out, half of each end value remains, and 16 codes out none.
test refit-tapered {the correction's end values fade over 16 codes, in both directions} -body {
    set wide [wide [points_of {8e6 + 1.6e5 * $c}]]
    set local [refit_local $wide 175 [expr {[frequency $wide 175] + 2e4}] [expr {[frequency $wide 176] + 2.6e4}]]
    list [close_to [frequency $local 64] [frequency $wide 64] 1e-12] \
        [close_to [frequency $local 159] [frequency $wide 159] 1e-12] \
        [close_to [frequency $local 192] [frequency $wide 192] 1e-12] \
        [close_to [frequency $local 167] [expr {[frequency $wide 167] + 1e4}] 1e-9] \
        [close_to [frequency $local 184] [expr {[frequency $wide 184] + 1.3e4}] 1e-9]
} -result {1 1 1 1 1}

# A 0.7 LSB step inside the bracket (223 reads 160 kHz low, 224 on the map)
# gives d1 = 160 kHz. Carried as a slope it would put code 214 0.7 MHz low;
# only the end value may reach it.
test refit-step {a step between k and k+1 is not carried out of the bracket} -body {
    set wide [wide [points_of {7e6 + 1.13e5 * $c}]]
    set local [refit_local $wide 223 [expr {[frequency $wide 223] - 1.6e5}] [frequency $wide 224]]
    expr {abs([frequency $local 214] - [frequency $wide 214]) <= 1.6e5 * 7.0 / 16.0 + 1e-3}
} -result 1

cleanupTests

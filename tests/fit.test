package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
namespace import ::siecar::model::*

proc close_to {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1.0)}
}

test fit-exact {points on a quadratic give it back} -body {
    set points {}
    foreach code {0 32 96 128 192 255} {
        lappend points [list $code [expr {6e6 + 1.5e5 * $code + 120.0 * $code * $code}]]
    }
    set params [fit_wide $points]
    list [close_to [dict get $params p0] 6e6] [close_to [dict get $params p1] 1.5e5] [close_to [dict get $params p2] 120.0]
} -result {1 1 1}

test fit-order {the fit does not depend on the order of its points} -body {
    set points {{255 50e6} {0 6e6} {128 28e6} {32 11e6}}
    set a [fit_wide $points]
    set b [fit_wide [lreverse $points]]
    close_to [frequency $a 100] [frequency $b 100]
} -result 1

test refit-exact {the local correction is exact at k and k+1} -body {
    set wide [dict create p0 6e6 p1 1.5e5 p2 120.0]
    set local [refit_local $wide 120 28.3e6 28.45e6]
    list [close_to [frequency $local 120] 28.3e6] [close_to [frequency $local 121] 28.45e6]
} -result {1 1}

test fit-few {two points are not enough} -body {
    fit_wide {{0 6e6} {255 50e6}}
} -returnCodes error -match glob -result {*three points*}

test fit-garbled {a point that is not numeric fails} -body {
    fit_wide {{0 6e6} {128 fast} {255 50e6}}
} -returnCodes error -match glob -result {*not numeric}

test fit-degenerate {one code three times fixes no quadratic} -body {
    fit_wide {{10 6e6} {10 6e6} {10 6e6}}
} -returnCodes error -match glob -result {*do not fix a quadratic}

cleanupTests

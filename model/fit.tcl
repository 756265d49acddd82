namespace eval ::siecar::model {
    namespace export wide refit_local frequency
    variable fit_codes {0 32 64 96 128 160 192 224 255}
    variable span 16.0
}

# CODE TO FREQUENCY
#   f(code) = H(code) + d0 + d1*(code - k)    for k <= code <= k+1
#   f(code) = H(code) + w * d0                below k
#   f(code) = H(code) + w * (d0 + d1)         above k+1
# H is the monotone cubic through the transistor frequencies at the fit
# codes, with Fritsch-Carlson slopes. d0 and d1 make the model exact at codes
# k and k+1, the two that bracket the first pick, and w falls from 1 there to
# 0 at `span` codes away. Only the end values are carried out of the bracket:
# d1 holds the step between k and k+1, so the ladder's local DNL there, and
# a tapered slope would carry it several times over to the codes beyond.
# model/siecar_carrier.sv holds the same map; tests/model.test compares them.
#
# Every fit code has D4 to D0 equal, so a slip between the low bits moves no
# fit point and shows only where the model is compared at other codes.

proc ::siecar::model::slopes {table} {
    variable fit_codes
    set count [llength $fit_codes]
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i == 0 || $i == $count - 1} {
            set a [expr {$i == 0 ? 0 : $i - 1}]
            lappend found [expr {([lindex $table [expr {$a + 1}]] - [lindex $table $a]) \
                / double([lindex $fit_codes [expr {$a + 1}]] - [lindex $fit_codes $a])}]
            continue
        }
        set h_before [expr {double([lindex $fit_codes $i] - [lindex $fit_codes [expr {$i - 1}]])}]
        set h_after [expr {double([lindex $fit_codes [expr {$i + 1}]] - [lindex $fit_codes $i])}]
        set before [expr {([lindex $table $i] - [lindex $table [expr {$i - 1}]]) / $h_before}]
        set after [expr {([lindex $table [expr {$i + 1}]] - [lindex $table $i]) / $h_after}]
        if {$before * $after <= 0} {
            lappend found 0.0
        } else {
            set w_before [expr {2 * $h_after + $h_before}]
            set w_after [expr {$h_after + 2 * $h_before}]
            lappend found [expr {($w_before + $w_after) / ($w_before / $before + $w_after / $after)}]
        }
    }
    return $found
}

proc ::siecar::model::taper {distance} {
    variable span
    return [expr {$distance >= $span ? 0.0 : 1.0 - $distance / $span}]
}

proc ::siecar::model::frequency {params code} {
    variable fit_codes
    set table [dict get $params table]
    set slope [slopes $table]
    set i 0
    while {$i < [llength $fit_codes] - 2 && $code > [lindex $fit_codes [expr {$i + 1}]]} {
        incr i
    }
    set x0 [lindex $fit_codes $i]
    set h [expr {double([lindex $fit_codes [expr {$i + 1}]] - $x0)}]
    set t [expr {($code - $x0) / $h}]
    set y0 [lindex $table $i]
    set y1 [lindex $table [expr {$i + 1}]]
    set m0 [lindex $slope $i]
    set m1 [lindex $slope [expr {$i + 1}]]
    set wide [expr {(2*$t*$t*$t - 3*$t*$t + 1) * $y0 + ($t*$t*$t - 2*$t*$t + $t) * $h * $m0 \
        + (3*$t*$t - 2*$t*$t*$t) * $y1 + ($t*$t*$t - $t*$t) * $h * $m1}]

    set d0 [expr {[dict exists $params d0] ? [dict get $params d0] : 0.0}]
    set d1 [expr {[dict exists $params d1] ? [dict get $params d1] : 0.0}]
    set k [expr {[dict exists $params k] ? [dict get $params k] : 0}]
    if {$code < $k} {
        set correction [expr {[taper [expr {$k - $code}]] * $d0}]
    } elseif {$code > $k + 1} {
        set correction [expr {[taper [expr {$code - $k - 1}]] * ($d0 + $d1)}]
    } else {
        set correction [expr {$d0 + $d1 * ($code - $k)}]
    }
    return [expr {$wide + $correction}]
}

# The map through {code frequency} points, one at each fit code.
proc ::siecar::model::wide {points} {
    variable fit_codes
    set given [dict create]
    foreach point $points {
        if {[llength $point] != 2} {
            error "a fit point is {code frequency}, not '$point'"
        }
        lassign $point code hertz
        if {![string is integer -strict $code] || ![string is double -strict $hertz]} {
            error "fit point '$point' is not numeric"
        }
        if {$hertz <= 0} {
            error "the carrier does not run at fit code $code"
        }
        dict set given $code $hertz
    }
    set table {}
    foreach code $fit_codes {
        if {![dict exists $given $code]} {
            error "no fit point at code $code"
        }
        lappend table [dict get $given $code]
    }
    if {[dict size $given] != [llength $fit_codes]} {
        error "fit points at codes other than the fit codes: [lsort -integer [dict keys $given]]"
    }
    return [dict create table $table]
}

# Local correction through the transistor frequencies at k and k+1.
proc ::siecar::model::refit_local {params k low high} {
    set wide [dict create table [dict get $params table]]
    set d0 [expr {$low - [frequency $wide $k]}]
    set d1 [expr {$high - [frequency $wide [expr {$k + 1}]] - $d0}]
    return [dict merge $wide [dict create d0 $d0 d1 $d1 k $k]]
}

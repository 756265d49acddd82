namespace eval ::siecar::model {
    namespace export fit_wide refit_local frequency
}

# CODE TO FREQUENCY
#   f(code) = p0 + p1*code + p2*code^2 + d0 + d1*(code - k)
# p0..p2 come from a least-squares fit over the whole range. d0 and d1 make
# the model exact at codes k and k+1, the two that bracket the first pick.

proc ::siecar::model::frequency {params code} {
    set p0 [dict get $params p0]
    set p1 [dict get $params p1]
    set p2 [dict get $params p2]
    set d0 [expr {[dict exists $params d0] ? [dict get $params d0] : 0.0}]
    set d1 [expr {[dict exists $params d1] ? [dict get $params d1] : 0.0}]
    set k [expr {[dict exists $params k] ? [dict get $params k] : 0}]
    return [expr {$p0 + $p1 * $code + $p2 * $code * $code + $d0 + $d1 * ($code - $k)}]
}

# Least squares through {code frequency} pairs, from the normal equations.
proc ::siecar::model::fit_wide {points} {
    if {[llength $points] < 3} {
        error "a quadratic fit needs three points or more, got [llength $points]"
    }
    set s [lrepeat 5 0.0]
    set t [lrepeat 3 0.0]
    foreach point $points {
        if {[llength $point] != 2} {
            error "a fit point is {code frequency}, not '$point'"
        }
        lassign $point code hertz
        if {![string is double -strict $code] || ![string is double -strict $hertz]} {
            error "fit point '$point' is not numeric"
        }
        for {set n 0} {$n < 5} {incr n} {
            lset s $n [expr {[lindex $s $n] + pow($code, $n)}]
        }
        for {set n 0} {$n < 3} {incr n} {
            lset t $n [expr {[lindex $t $n] + $hertz * pow($code, $n)}]
        }
    }
    set matrix {}
    for {set row 0} {$row < 3} {incr row} {
        lappend matrix [list [lindex $s $row] [lindex $s [expr {$row + 1}]] [lindex $s [expr {$row + 2}]] [lindex $t $row]]
    }
    lassign [solve3 $matrix] p0 p1 p2
    return [dict create p0 $p0 p1 $p1 p2 $p2]
}

# Gaussian elimination with partial pivoting on a 3 x 4 augmented matrix.
proc ::siecar::model::solve3 {matrix} {
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the fit points do not fix a quadratic"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set n $column} {$n < 4} {incr n} {
                lset matrix $row $n [expr {[lindex $matrix $row $n] - $factor * [lindex $matrix $column $n]}]
            }
        }
    }
    set answer {}
    for {set row 0} {$row < 3} {incr row} {
        lappend answer [expr {[lindex $matrix $row 3] / [lindex $matrix $row $row]}]
    }
    return $answer
}

# Local correction through the transistor frequencies at k and k+1.
proc ::siecar::model::refit_local {params k low high} {
    set wide [dict create p0 [dict get $params p0] p1 [dict get $params p1] p2 [dict get $params p2]]
    set d0 [expr {$low - [frequency $wide $k]}]
    set d1 [expr {$high - [frequency $wide [expr {$k + 1}]] - $d0}]
    return [dict merge $wide [dict create d0 $d0 d1 $d1 k $k]]
}

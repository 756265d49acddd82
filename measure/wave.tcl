namespace eval ::siecar::measure {}

# TABLES
# ngspice's wrdata with wr_singlescale and wr_vecnames: one header line of
# names, then one row of numbers a time point.

# Whole text of a file that a run wrote; what names it in the error.
proc ::siecar::measure::read_text {path what} {
    if {![file readable $path] || ![file isfile $path]} {
        error "no $what at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc ::siecar::measure::read_table {path} {
    set text [read_text $path table]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }
    set names [string tolower [lindex $lines 0]]
    set width [llength $names]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path has no header line of vector names"
        }
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "$path line $number has [llength $line] fields, not $width"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "$path line $number: '$field' is not a finite number"
            }
            lappend column($index) $field
            incr index
        }
    }
    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name $column($index)
        incr index
    }
    return $table
}

proc ::siecar::measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "no vector $name in the table (it has [dict keys $table])"
    }
    return [dict get $table $key]
}

# INTEGRALS

proc ::siecar::measure::window_check {times from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
}

# Trapezoidal integral of values times weight over [from, to], with the ends
# interpolated.
proc ::siecar::measure::integral {times values from to {weight {}}} {
    window_check $times $from $to
    set sum 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to || $t1 <= $t0} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        if {$weight ne ""} {
            set va [expr {$va * [{*}$weight $a]}]
            set vb [expr {$vb * [{*}$weight $b]}]
        }
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return $sum
}

proc ::siecar::measure::average {times values from to} {
    return [expr {[integral $times $values $from $to] / ($to - $from)}]
}

# Lowest and highest sample within [from, to]
proc ::siecar::measure::extremes {times values from to} {
    window_check $times $from $to
    set low {}
    set high {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {![string is double -strict $value]} {
            error "value '$value' at $time is not a number"
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        error "no sample between $from and $to"
    }
    return [list $low $high]
}

# Values at ascending grid times, linearly interpolated.
proc ::siecar::measure::resample {times values grid} {
    window_check $times [lindex $grid 0] [expr {[lindex $grid end] + 1e-30}]
    set i [lsearch -sorted -real -bisect $times [lindex $grid 0]]
    set i [expr {max($i, 0)}]
    set last [expr {[llength $times] - 1}]
    set found {}
    foreach time $grid {
        while {$i < $last - 1 && [lindex $times [expr {$i + 1}]] < $time} {
            incr i
        }
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        lappend found [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $found
}

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests signals.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# RESTORER BENCH

# Writes a carrier and supply current table as the restorer deck's last run
# does and runs its post script
proc restorer_run {name car {current {expr {20e-6}}} {stop 2.7e-6}} {
    set folder [makeDirectory restorer_$name]
    lassign [sampled 0 $stop 0.05e-9 $car] times values
    lassign [sampled 0 $stop 0.05e-9 $current] times amps
    set stream [open [file join $folder restorer.dat] w]
    puts $stream " time v(car) idd"
    foreach t $times value $values amp $amps {
        puts $stream " $t $value $amp"
    }
    close $stream
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    exec [info nameofexecutable] [file join $::root measure bench_restorer.tcl]
}

proc restorer_figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

test restorer-duty {a 30% carrier at 28.5 MHz reads 30%, not its complement} -body {
    set text [restorer_run low [square 28.5e6 1.8 0.3 1e-9]]
    list [format %.1f [restorer_figure $text duty_pct]] [format %.2f [restorer_figure $text f_mhz]]
} -result {30.0 28.50}

test restorer-current {the supply current is averaged over the window only, in uA} -body {
    set ramp {expr {$t < 1.4e-6 ? 1e-3 : 10e-6 + 10e-6 * ($t - 1.4e-6) / 1.2e-6}}
    set text [restorer_run ramp [square 28.5e6 1.8 0.6 1e-9] $ramp]
    list [format %.2f [restorer_figure $text idd_ua]] [format %.1f [restorer_figure $text duty_pct]]
} -result {15.00 60.0}

test restorer-near {a carrier 0.35% off target still reads its duty} -body {
    set text [restorer_run near [square 28.6e6 1.8 0.45 1e-9]]
    list [format %.1f [restorer_figure $text duty_pct]] [format %.2f [restorer_figure $text f_mhz]]
} -result {45.0 28.60}

test restorer-off {a carrier 0.7% off target fails after printing its frequency} -body {
    restorer_run off [square 28.7e6 1.8 0.5 1e-9]
} -returnCodes error -match glob -result {*f_mhz = 28.7*outside 0.5% of 28.5 MHz*}

test restorer-double {twice the frequency fails rather than reading a duty} -body {
    restorer_run double [square 57e6 1.8 0.5 1e-9]
} -returnCodes error -match glob -result {*carrier at 57.0?? MHz, outside*}

test restorer-dead {a carrier stuck at the ring's swing reads 0 MHz and fails} -body {
    restorer_run dead {expr {0.72}}
} -returnCodes error -match glob -result {*f_mhz = 0*carrier at 0.000 MHz*}

test restorer-short {a run that ends before the window fails} -body {
    restorer_run short [square 28.5e6 1.8] {expr {20e-6}} 2.5e-6
} -returnCodes error -match glob -result {*outside the run*}

test restorer-no-current {a table without the supply current fails} -body {
    set folder [makeDirectory restorer_no_current]
    lassign [sampled 0 2.7e-6 0.05e-9 [square 28.5e6 1.8]] times values
    set stream [open [file join $folder restorer.dat] w]
    puts $stream " time v(car)"
    foreach t $times value $values {
        puts $stream " $t $value"
    }
    close $stream
    set ::env(SIGNOFF_DIR) $folder
    exec [info nameofexecutable] [file join $::root measure bench_restorer.tcl]
} -returnCodes error -match glob -result {*no vector idd*}

test restorer-missing {a run folder without its table fails} -body {
    set ::env(SIGNOFF_DIR) [makeDirectory restorer_empty]
    exec [info nameofexecutable] [file join $::root measure bench_restorer.tcl]
} -returnCodes error -match glob -result {*no table at*}

test restorer-garbled {a table with a field that is not a number fails} -body {
    set folder [makeDirectory restorer_garbled]
    set stream [open [file join $folder restorer.dat] w]
    puts $stream " time v(car) idd\n 0.0 0.0 0.0\n 1e-9 nan 0.0\n 5e-6 1.8 0.0"
    close $stream
    set ::env(SIGNOFF_DIR) $folder
    exec [info nameofexecutable] [file join $::root measure bench_restorer.tcl]
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests

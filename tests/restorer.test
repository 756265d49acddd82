package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests signals.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# RESTORER BENCH

# Writes a carrier table as the restorer deck does and runs its post script
proc restorer_run {name script {stop 4.2e-6}} {
    set folder [makeDirectory restorer_$name]
    lassign [sampled 0 $stop 0.05e-9 $script] times car
    set stream [open [file join $folder restorer.dat] w]
    puts $stream " time v(car)"
    foreach t $times value $car {
        puts $stream " $t $value"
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

test restorer-double {twice the frequency reads twice, at the same duty} -body {
    set text [restorer_run double [square 57e6 1.8 0.5 1e-9]]
    list [format %.1f [restorer_figure $text duty_pct]] [format %.1f [restorer_figure $text f_mhz]]
} -result {50.0 57.0}

test restorer-dead {a carrier stuck at the ring's swing reads 0 MHz and 0%} -body {
    set text [restorer_run dead {expr {0.72}}]
    list [restorer_figure $text f_mhz] [restorer_figure $text duty_pct]
} -result {0 0}

test restorer-short {a run that ends before the window fails} -body {
    restorer_run short [square 28.5e6 1.8] 3e-6
} -returnCodes error -match glob -result {*outside the run*}

test restorer-missing {a run folder without its table fails} -body {
    set ::env(SIGNOFF_DIR) [makeDirectory restorer_empty]
    exec [info nameofexecutable] [file join $::root measure bench_restorer.tcl]
} -returnCodes error -match glob -result {*no table at*}

test restorer-garbled {a table with a field that is not a number fails} -body {
    set folder [makeDirectory restorer_garbled]
    set stream [open [file join $folder restorer.dat] w]
    puts $stream " time v(car)\n 0.0 0.0\n 1e-9 nan\n 5e-6 1.8"
    close $stream
    set ::env(SIGNOFF_DIR) $folder
    exec [info nameofexecutable] [file join $::root measure bench_restorer.tcl]
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests

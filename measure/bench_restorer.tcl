source [file join [file dirname [file normalize [info script]]] post.tcl]
namespace eval ::siecar::measure {}

# The ring starts from the supply ramp and runs by 2 us. A carrier that gives
# too few edges reads 0 MHz and 0%, so the duty row fails rather than the run.
::siecar::measure::main {
    namespace eval ::siecar::measure {
        set vdd [environment SIGNOFF_VDD]
        set table [run_table restorer.dat]
        set times [column $table time]
        set car [column $table v(car)]
        set level [expr {0.5 * $vdd}]
        set hertz [frequency $times $car $level 2e-6 4e-6]
        figure f_mhz [expr {$hertz / 1e6}]
        if {$hertz > 0.0} {
            figure duty_pct [expr {100.0 * [duty $times $car $level 2e-6 4e-6]}]
        } else {
            figure duty_pct 0.0
        }
    }
}

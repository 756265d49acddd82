source [file join [file dirname [file normalize [info script]]] post.tcl]
namespace eval ::siecar::measure {}

# The deck has searched VRING for 28.5 MHz, and its last run reaches 2.6 us.
# A carrier that ends off target fails rather than reading a duty at the
# wrong frequency.
::siecar::measure::main {
    namespace eval ::siecar::measure {
        set target 28.5e6
        set from 1.4e-6
        set to 2.6e-6
        set vdd [environment SIGNOFF_VDD]
        set table [run_table restorer.dat]
        set times [column $table time]
        set car [column $table v(car)]
        set level [expr {0.5 * $vdd}]
        set hertz [frequency $times $car $level $from $to]
        figure f_mhz [expr {$hertz / 1e6}]
        if {abs($hertz / $target - 1.0) > 0.005} {
            error [format "carrier at %.3f MHz, outside 0.5%% of 28.5 MHz" [expr {$hertz / 1e6}]]
        }
        figure duty_pct [expr {100.0 * [duty $times $car $level $from $to]}]
        figure idd_ua [expr {1e6 * [average $times [column $table idd] $from $to]}]
    }
}

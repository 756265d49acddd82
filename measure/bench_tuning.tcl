source [file join [file dirname [file normalize [info script]]] post.tcl]
namespace eval ::siecar::measure {}

# The deck holds code 0 until 3 us and code 255 after it.
::siecar::measure::main {
    namespace eval ::siecar::measure {
        set vdd [environment SIGNOFF_VDD]
        set table [run_table tuning.dat]
        set times [column $table time]
        set car [column $table v(car)]
        foreach code {0 255} window {{1.8e-6 3e-6} {3.4e-6 3.7e-6}} {
            set hertz [frequency $times $car [expr {0.5 * $vdd}] {*}$window]
            figure f_code${code}_mhz [expr {$hertz / 1e6}]
        }
    }
}

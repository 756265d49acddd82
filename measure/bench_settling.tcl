source [file join [file dirname [file normalize [info script]]] post.tcl]
namespace eval ::siecar::measure {}

# The deck steps one core from code 0 to 255 at 2.5 us and back at 4.9 us.
::siecar::measure::main {
    namespace eval ::siecar::measure {
        set vdd [environment SIGNOFF_VDD]
        set table [run_table settling.dat]
        set times [column $table time]
        set car [column $table v(car)]
        set worst 0.0
        foreach direction {up down} step {2.5e-6 4.9e-6} to [list 4.9e-6 [lindex $times end]] {
            set result [settling $times $car [expr {0.5 * $vdd}] $step $to]
            figure t_settle_${direction}_us [expr {[dict get $result time] * 1e6}]
            set worst [expr {max($worst, [dict get $result time])}]
        }
        figure t_settle_us [expr {$worst * 1e6}]
    }
}

source [file join [file dirname [file normalize [info script]]] post.tcl]
namespace eval ::siecar::measure {}

# The supply ramp starts at 0, so the settling time from 0 is the start-up time.
::siecar::measure::main {
    namespace eval ::siecar::measure {
        set vdd [environment SIGNOFF_VDD]
        set table [run_table startup.dat]
        set times [column $table time]
        set result [settling $times [column $table v(car)] [expr {0.5 * $vdd}] 0.0 [lindex $times end]]
        figure t_start_us [expr {[dict get $result time] * 1e6}]
        figure f_final_mhz [expr {[dict get $result final] / 1e6}]
    }
}

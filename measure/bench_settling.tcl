source [file join [file dirname [file normalize [info script]]] post.tcl]
namespace eval ::siecar::measure {}

# The deck steps its two cores at 3 us: one from code 0 to 255, one back.
::siecar::measure::main {
    namespace eval ::siecar::measure {
        set vdd [environment SIGNOFF_VDD]
        set table [run_table settling.dat]
        set times [column $table time]
        set worst 0.0
        foreach direction {up down} {
            set result [settling $times [column $table v(car_$direction)] [expr {0.5 * $vdd}] 3e-6 [lindex $times end]]
            figure t_settle_${direction}_us [expr {[dict get $result time] * 1e6}]
            set worst [expr {max($worst, [dict get $result time])}]
        }
        figure t_settle_us [expr {$worst * 1e6}]
    }
}

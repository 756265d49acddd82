source [file join [file dirname [file normalize [info script]]] post.tcl]
namespace eval ::siecar::measure {}

::siecar::measure::main {
    namespace eval ::siecar::measure {
        set vdd [environment SIGNOFF_VDD]
        set table [run_table tuning.dat]
        set times [column $table time]
        foreach code {0 255} {
            set hertz [frequency $times [column $table v(car$code)] [expr {0.5 * $vdd}] 3e-6 [lindex $times end]]
            figure f_code${code}_mhz [expr {$hertz / 1e6}]
        }
    }
}

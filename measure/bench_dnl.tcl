source [file join [file dirname [file normalize [info script]]] post.tcl]
namespace eval ::siecar::measure {}

::siecar::measure::main {
    namespace eval ::siecar::measure {
        set table [run_table dnl.dat]
        set names [dict keys $table]
        if {[llength $names] != 2} {
            error "dnl.dat must hold code and VRING, not $names"
        }
        set result [dnl [dict get $table [lindex $names 0]] [dict get $table [lindex $names 1]]]
        figure dnl_max_lsb [dict get $result dnl]
        figure dnl_worst_code [dict get $result code]
        figure vring_code0_v [lindex [dict get $table [lindex $names 1]] 0]
        figure vring_code255_v [lindex [dict get $table [lindex $names 1]] 255]
    }
}

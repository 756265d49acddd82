source [file join [file dirname [file normalize [info script]]] post.tcl]
namespace eval ::siecar::measure {}

# The deck's pattern: A6 from 2.2 us at 2.85 Mb/s on a 28.5 MHz carrier.
namespace eval ::siecar::measure {
    variable bits {1 0 1 0 0 1 1 0}
    variable start 2.2e-6
    variable bit_time [expr {1.0 / 2.85e6}]
}

::siecar::measure::main {
    namespace eval ::siecar::measure {
        set vdd [environment SIGNOFF_VDD]
        set table [run_table bpsk.dat]
        set times [column $table time]
        set car [column $table v(car)]
        set end [expr {$start + [llength $bits] * $bit_time}]
        set hertz [frequency $times $car [expr {0.5 * $vdd}] $start $end]
        if {$hertz <= 0} {
            error "the carrier source gave no edges"
        }
        set ac [run_table bpsk_ac.dat]
        set degrees [lindex [column $ac phase_deg] 1]
        set phase [expr {$degrees * acos(-1) / 180.0}]
        set decision [decide $times [column $table i(lcoil)] $car [column $table i(vsense)] $vdd \
            $bits $start $bit_time $hertz $phase]
        figure bit_errors [dict get $decision errors]
        figure bit_margin [dict get $decision margin]
        figure drain_delay_ns [expr {[dict get $decision delay] * 1e9}]
        figure tank_phase_deg $degrees
    }
}

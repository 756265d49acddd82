source [file join [file dirname [file normalize [info script]]] post.tcl]
namespace eval ::siecar::measure {}

# The deck's EN: standby from 2 to 12 us, then wakes at codes 0, 128 and
# 255, each held until the next standby.
namespace eval ::siecar::measure {
    variable standby_end 12e-6
    variable wakes {0 12e-6 16e-6 128 16.5e-6 19.8e-6 255 20.3e-6 22.7e-6}
}

::siecar::measure::main {
    namespace eval ::siecar::measure {
        set vdd [environment SIGNOFF_VDD]
        set table [run_table modes.dat]
        set times [column $table time]
        set car [column $table v(car)]
        set level [expr {0.5 * $vdd}]

        # STANDBY
        # Current into the IP from VDD, VREF and IBIAS over the last
        # microsecond, ending 10 ns before EN's rise starts
        set to [expr {$standby_end - 10e-9}]
        set from [expr {$to - 1e-6}]
        set total 0.0
        foreach vector {i(vsupply) i(vref)} {
            set total [expr {$total - [average $times [column $table $vector] $from $to]}]
        }
        set total [expr {$total + [average $times [column $table i(vsib)] $from $to]}]
        figure standby_ua [expr {$total * 1e6}]
        lassign [extremes $times [column $table v(xtop.vring)] $from $to] low high
        figure standby_vring_mv [expr {$high * 1e3}]

        # WAKES
        set worst 0.0
        foreach {code rise end} $wakes {
            set result [wake $times $car $level $rise $end]
            figure wake_${code}_us [expr {[dict get $result time] * 1e6}]
            figure f_${code}_mhz [expr {[dict get $result final] / 1e6}]
            set worst [expr {max($worst, [dict get $result time])}]
            if {$code == 128} {
                set coil [envelope_wake $times [column $table i(lcoil)] $car $level $rise $end]
                figure wake_coil_us [expr {[dict get $coil time] * 1e6}]
                figure coil_ma [expr {[dict get $coil final] * 1e3}]
            }
        }
        figure wake_us [expr {$worst * 1e6}]
    }
}

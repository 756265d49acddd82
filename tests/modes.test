package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure measure.tcl]
source [file join $root tests signals.tcl]

# A modes run as the deck writes it: 50 nA from VDD, 20 nA from VREF and
# 5 nA into IBIAS in standby, and after each wake (12, 16.5 and 20.3 us) a
# carrier that starts 0.3 us late at 10, 28.5 and 40 MHz with a coil current
# of 6 mA rising with tau 0.2 us. Each value is a script of t.
proc modes_run {folder {supply_sign -1.0}} {
    set stream [open [file join $folder modes.dat] w]
    puts $stream " time v(car) i(lcoil) i(vsupply) i(vref) i(vsib) v(xtop.vring)"
    set wakes {12e-6 16e-6 10e6 16.5e-6 19.8e-6 28.5e6 20.3e-6 22.7e-6 40e6}
    for {set n 0} {$n <= 22700} {incr n} {
        set t [expr {$n * 1e-9}]
        set car 0.0
        set coil 0.0
        foreach {rise end hertz} $wakes {
            if {$t >= $rise + 0.3e-6 && $t < $end} {
                set s [expr {$t - $rise - 0.3e-6}]
                set car [expr {0.9 * (1.0 - cos(2.0 * acos(-1) * $hertz * $s))}]
                set coil [expr {6e-3 * (1.0 - exp(-$s / 0.2e-6)) * sin(2.0 * acos(-1) * $hertz * $s)}]
            }
        }
        set standby [expr {$t >= 2e-6 && $t < 12e-6}]
        set supply [expr {$standby ? $supply_sign * 50e-9 : -600e-6}]
        set ref [expr {$standby ? -20e-9 : -5e-6}]
        set bias [expr {$standby ? 5e-9 : 10e-6}]
        puts $stream " $t $car $coil $supply $ref $bias 0.0"
    }
    close $stream
}

proc measured {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set text [exec [info nameofexecutable] [file join $::root measure bench_modes.tcl]]
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $text] {
        dict set found $name $value
    }
    return $found
}

set good [makeDirectory modes_good]
modes_run $good

test modes-standby {standby current sums VDD, VREF and IBIAS in the IP's direction} -body {
    format %.3f [dict get [measured $good] standby_ua]
} -result 0.075

test modes-standby-sign {a supply current of the wrong sign reads lower, not the same} -body {
    set folder [makeDirectory modes_sign]
    modes_run $folder 1.0
    format %.3f [dict get [measured $folder] standby_ua]
} -result -0.025

test modes-wakes {each wake reads its late start and its own frequency} -body {
    set found [measured $good]
    list [format %.2f [dict get $found f_0_mhz]] [format %.2f [dict get $found f_128_mhz]] \
        [format %.2f [dict get $found f_255_mhz]] [expr {[dict get $found wake_0_us] > 0.3 && [dict get $found wake_0_us] < 0.45}]
} -result {10.00 28.50 40.00 1}

test modes-coil {the coil wake reads near tau ln(10) past the late start} -body {
    set found [measured $good]
    list [expr {abs([dict get $found wake_coil_us] - 0.76) < 0.06}] [format %.1f [dict get $found coil_ma]]
} -result {1 6.0}

test modes-missing {a run folder without its table fails} -body {
    measured [makeDirectory modes_empty]
} -returnCodes error -match glob -result {*no table at*}

cleanupTests

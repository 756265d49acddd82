package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure measure.tcl]
source [file join $root tests signals.tcl]

# A run of the BPSK deck: A6 from 2.2 us at 2.85 Mb/s on 28.5 MHz, the drain
# 5 ns behind the carrier and the coil -107 degrees from the drain.
proc bpsk_run {folder {swapped 0} {degrees -107.0}} {
    set phase [expr {$degrees * acos(-1) / 180.0}]
    lassign [bpsk {1 0 1 0 0 1 1 0} 28.5e6 2.2e-6 [expr {1.0 / 2.85e6}] 1.8 5e-9 $phase $swapped] \
        times car drain coil
    set stream [open [file join $folder bpsk.dat] w]
    puts $stream " time v(car) i(lcoil) i(vsense)"
    foreach t $times c $car i $coil d $drain {
        puts $stream " $t $c $i $d"
    }
    close $stream
    set stream [open [file join $folder bpsk_ac.dat] w]
    puts $stream " frequency phase_deg"
    foreach hertz {28.499e6 28.5e6 28.501e6} {
        puts $stream " $hertz $degrees"
    }
    close $stream
}

proc measured {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set text [exec [info nameofexecutable] [file join $::root measure bench_bpsk.tcl]]
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $text] {
        dict set found $name $value
    }
    return $found
}

test bpsk-right {the right polarity reads no error and the drain delay} -body {
    set folder [makeDirectory bpsk_right]
    bpsk_run $folder
    set found [measured $folder]
    list [dict get $found bit_errors] [expr {abs([dict get $found drain_delay_ns] - 5.0) < 0.5}] \
        [expr {[dict get $found bit_margin] > 0.5}]
} -result {0 1 1}

test bpsk-swapped {a swapped modulator reads every bit wrong} -body {
    set folder [makeDirectory bpsk_swapped]
    bpsk_run $folder 1
    dict get [measured $folder] bit_errors
} -result 8

test bpsk-phase {a tank phase half a turn off reads every bit wrong} -body {
    set folder [makeDirectory bpsk_phase]
    bpsk_run $folder 0 -107.0
    file delete [file join $folder bpsk_ac.dat]
    set stream [open [file join $folder bpsk_ac.dat] w]
    puts $stream " frequency phase_deg\n 28.499e6 73.0\n 28.5e6 73.0\n 28.501e6 73.0"
    close $stream
    dict get [measured $folder] bit_errors
} -result 8

test bpsk-missing-ac {a run without the tank's phase fails} -body {
    set folder [makeDirectory bpsk_no_ac]
    bpsk_run $folder
    file delete [file join $folder bpsk_ac.dat]
    measured $folder
} -returnCodes error -match glob -result {*no table at*}

cleanupTests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts carrier.tcl]
source [file join $root tests signals.tcl]
set cases [file join $root tests cases]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# PATTERNS

test hex-f0a6 {F0A6 goes out most significant bit first} -body {
    ::siecar::carrier::hex_bits 0xF0A6 16
} -result {1 1 1 1 0 0 0 0 1 0 1 0 0 1 1 0}

test prbs7-maximal {the PRBS holds 64 ones and all 127 nonzero words} -body {
    set bits [::siecar::carrier::prbs7]
    set words {}
    for {set n 0} {$n < 127} {incr n} {
        set word 0
        for {set k 0} {$k < 7} {incr k} {
            set word [expr {($word << 1) | [lindex $bits [expr {($n + $k) % 127}]]}]
        }
        lappend words $word
    }
    list [llength $bits] [tcl::mathop::+ {*}$bits] [llength [lsort -unique $words]]
} -result {127 64 127}

test alternating-flips {the flip pattern turns at every bit, the first bit after DATA low included} -body {
    ::siecar::carrier::alternating 6
} -result {1 0 1 0 1 0}

test say-prefix {a second run's figures carry its prefix, the first run's none} -body {
    list [::siecar::carrier::say flips_ supply_ma 0.865] [::siecar::carrier::say "" supply_ma 0.781]
} -output "flips_supply_ma = 0.865\nsupply_ma = 0.781\n" -result {{} {}}

# SUPPLY CURRENT

# VDD draws 0.8 mA over the bits and 5 mA before them, VREF 4 uA; the
# bias source adds its 10 uA.
proc supply_table {stop {vref 1}} {
    set table [dict create]
    dict set table time [list 0.0 3.999e-6 4.0e-6 $stop]
    dict set table i(vsupply) {-5e-3 -5e-3 -0.8e-3 -0.8e-3}
    if {$vref} {
        dict set table i(vref) {-4e-6 -4e-6 -4e-6 -4e-6}
    }
    return $table
}

test supply-known {the supply over the bits is VDD's and VREF's current, sign turned, and the bias} -body {
    format %.4f [expr {[::siecar::carrier::supply_current [supply_table 5e-6] {1 0}] * 1e3}]
} -result 0.8140

test supply-no-vref {a run without the VREF current fails} -body {
    ::siecar::carrier::supply_current [supply_table 5e-6 0] {1 0}
} -returnCodes error -match glob -result {no vector i(vref)*}

test supply-short {a run that stops before the last bit fails} -body {
    ::siecar::carrier::supply_current [supply_table 4.5e-6] {1 0}
} -returnCodes error -match glob -result {*outside the run*}

test runs-f0a6 {F0A6 has two runs of four equal bits} -body {
    ::siecar::carrier::long_runs [::siecar::carrier::hex_bits 0xF0A6 16]
} -result {{0 3} {4 7}}

test runs-end {a run that ends the pattern counts} -body {
    ::siecar::carrier::long_runs {1 0 0 0 0 0}
} -result {{1 5}}

test drain-fingers {output fingers of either orientation are summed, replica, dummy and other cells left out} -body {
    lindex [::siecar::spice::drain_current xtop.xdrive [file join $cases driver_fingers.spice]] 0
} -result {@m.xtop.xdrive.x0.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xtop.xdrive.x2.msky130_fd_pr__nfet_g5v0d10v5[id]}

test drain-macro {in the flat macro the fingers on the driver's group gates are summed, the driver cell's left out} -body {
    lindex [::siecar::spice::drain_current xtop [file join $cases macro_fingers.spice] siecar_top] 0
} -result {@m.xtop.x9.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xtop.x22.msky130_fd_pr__nfet_g5v0d10v5[id]}

test drain-none {a driver without output fingers fails} -body {
    ::siecar::spice::drain_current xdrive [file join $cases driver_none.spice]
} -returnCodes error -match glob -result {no output finger*}

test drain-missing {a missing netlist fails} -body {
    ::siecar::spice::drain_current xdrive [file join $cases no_such.spice]
} -returnCodes error -match glob -result {*no_such.spice*}

test data-source {the data source switches only where the bit changes, with 1 ns edges} -body {
    ::siecar::carrier::data_source {0 1 1 0} 1e-6 1e-7 1.8
} -result {Vdata data_src 0 PWL(0 0 1.1e-06 0 1.101e-06 1.8 1.3e-06 1.8 1.301e-06 0)}

test supplies-code {code 0x96 drives its ones from the logic supply, MSB first} -body {
    set lines [::siecar::carrier::supplies 0x96 1.8]
    lrange $lines end-7 end
} -result {{Rd7 logic d7 1k} {Rd6 0 d6 1k} {Rd5 0 d5 1k} {Rd4 logic d4 1k} {Rd3 0 d3 1k} {Rd2 logic d2 1k} {Rd1 logic d1 1k} {Rd0 0 d0 1k}}

test stepped-supplies {each bit's source rises with the supply and switches only where its bit changes} -body {
    set lines [::siecar::carrier::stepped_supplies {{0 0} {2.5e-6 96} {3.7e-6 64}} 1.8]
    lsearch -all -inline -glob $lines {Vd[765]*}
} -result {{Vd7 b7 0 PWL(0 0 1e-6 0)} {Vd6 b6 0 PWL(0 0 1e-6 0 2.5e-06 0 2.501e-06 1.8)} {Vd5 b5 0 PWL(0 0 1e-6 0 2.5e-06 0 2.501e-06 1.8 3.7e-06 1.8 3.701e-06 0)}}

# STEADY COIL CURRENT

proc two_runs {first second} {
    set bits {1 1 1 1 0 0 0 0}
    set carrier 28.5e6
    set bit_time [expr {1.0 / 2.85e6}]
    set switch [expr {4 * $bit_time}]
    lassign [sampled 0 [expr {8.2 * $bit_time}] 0.1e-9 \
        "expr {0.6e-3 + (\$t < $switch ? $first : -$second) * sin(2.0 * acos(-1) * $carrier * \$t)}"] times values
    ::siecar::carrier::coil_amplitude $times $values $bits 0.0 $bit_time $carrier
}

test coil-smaller-second {the smaller run wins when it comes second} -body {
    format %.2f [expr {[two_runs 5e-3 3e-3] * 1e3}]
} -result 3.00

test coil-smaller-first {the smaller run wins when it comes first} -body {
    format %.2f [expr {[two_runs 3e-3 5e-3] * 1e3}]
} -result 3.00

test coil-no-run {a pattern without four equal bits fails} -body {
    lassign [sampled 0 1e-6 1e-9 [sine 28.5e6]] times values
    ::siecar::carrier::coil_amplitude $times $values {1 0 1 0} 0.0 1e-7 28.5e6
} -returnCodes error -match glob -result {*no run of four equal bits*}

# SETTLING BENCH

proc settling_run {up_tau down_tau} {
    set folder [makeDirectory settling_[string map {. _} $up_tau$down_tau]]
    lassign [sampled 0 10.4e-6 0.5e-9 [two_steps 40e6 10e6 $down_tau $up_tau]] times car
    set stream [open [file join $folder settling.dat] w]
    puts $stream " time v(car)"
    foreach t $times value $car {
        puts $stream " $t $value"
    }
    close $stream
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    exec [info nameofexecutable] [file join $::root measure bench_settling.tcl]
}

proc figure {text name} {
    regexp -line "^$name = (\\S+)" $text -> value
    return $value
}

test settling-worst-up {a slow step up sets the figure} -body {
    set text [settling_run 0.12e-6 0.03e-6]
    expr {abs([figure $text t_settle_us] - [figure $text t_settle_up_us]) < 1e-9 && [figure $text t_settle_us] > 0.4}
} -result 1

test settling-worst-down {a slow step down sets the figure} -body {
    set text [settling_run 0.03e-6 0.12e-6]
    expr {abs([figure $text t_settle_us] - [figure $text t_settle_down_us]) < 1e-9 && [figure $text t_settle_us] > 0.4}
} -result 1

test settling-missing {a run folder without its table fails} -body {
    set ::env(SIGNOFF_DIR) [makeDirectory settling_empty]
    exec [info nameofexecutable] [file join $::root measure bench_settling.tcl]
} -returnCodes error -match glob -result {*no table at*}

cleanupTests

# Whole-carrier command bench: block runs at this corner, the model fitted
# from them, the search on the model, then the whole circuit at that code.
#   tclsh scripts/carrier.tcl pattern|typ|cal
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure measure.tcl]
source [file join $root model fit.tcl]
source [file join $root model search.tcl]
source [file join $root scripts spice.tcl]

namespace eval ::siecar::carrier {
    variable target_hz 28.5e6
    variable target_count 1140
    variable bit_rate 2.85e6
    variable data_start 4e-6
    variable settle_time 3e-6
}

# BENCH SOURCES
# Supply ramp, reference through 100 ohm, bias current with its shunt, and the
# code's bits as flip-flop outputs through 1 kohm.
namespace eval ::siecar::carrier {
    variable code_pins {d7 d6 d5 d4 d3 d2 d1 d0}
}

proc ::siecar::carrier::power {vdd} {
    return [list "Vsupply supply 0 PWL(0 0 1u $vdd)" "Rsupply supply vdd 0.2" \
        "Vlogic logic 0 PWL(0 0 1u $vdd)" "Vref ref_src 0 0.5" "Rref ref_src vref 100" \
        "Ibias 0 ibias 10u" "Rshunt ibias 0 100Meg" "Ren logic en 1k" \
        "Rdrive1 logic drive1 1k" "Rdrive0 logic drive0 1k"]
}

proc ::siecar::carrier::supplies {code vdd} {
    set lines [power $vdd]
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend lines "Rd$bit [expr {($code >> $bit) & 1 ? "logic" : "0"}] d$bit 1k"
    }
    return $lines
}

# The same with the code stepping through {time code} pairs, each bit a
# source with 1 ns edges. The first code rises with the supply.
proc ::siecar::carrier::stepped_supplies {schedule vdd} {
    set lines [power $vdd]
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set level [expr {([lindex $schedule 0 1] >> $bit) & 1 ? $vdd : 0}]
        set points [list 0 0 1e-6 $level]
        foreach step [lrange $schedule 1 end] {
            lassign $step time code
            set next [expr {($code >> $bit) & 1 ? $vdd : 0}]
            if {$next != $level} {
                lappend points [format %.6g $time] $level [format %.6g [expr {$time + 1e-9}]] $next
                set level $next
            }
        }
        lappend lines "Vd$bit b$bit 0 PWL([join $points])" "Rd$bit b$bit d$bit 1k"
    }
    return $lines
}

# CODE RUNS
# One loaded core a run, stepped through its codes: a deck that held several
# cores would step every ring at the edges of all of them. The first code
# gets the start-up time and every later one a settling time (0.01% of
# frequency: about nine time constants of 30 ns at ss and a short slew for a
# step of 32 codes), then each is counted over its window, at least eleven
# cycles at 28.5 MHz. The counter needs three rising edges, which 0.4 us
# holds only from 7.5 MHz up, and code 48 runs at 7.2 MHz at ss_cold. Codes up
# to 80 get a window of four periods at the 3 MHz floor instead.
namespace eval ::siecar::carrier {
    variable startup 1.5e-6
    variable settle 0.4e-6
    variable window 0.4e-6
    variable slow_window 1.4e-6
    variable slow_codes 80
}

proc ::siecar::carrier::frequencies {codes name} {
    variable startup
    variable settle
    variable window
    variable slow_window
    variable slow_codes
    set vdd [::siecar::spice::vdd]
    set schedule {}
    set windows {}
    set time 0.0
    foreach code $codes {
        lappend schedule [list $time $code]
        set span [expr {$code <= $slow_codes ? $slow_window : $window}]
        set time [format %.6g [expr {$time + ($time == 0.0 ? $startup : $settle) + $span}]]
        lappend windows [list [format %.6g [expr {$time - $span}]] $time]
    }
    set body {}
    lappend body [::siecar::spice::include benches/loaded_core.sp]
    lappend body {*}[stepped_supplies $schedule $vdd]
    lappend body "Xcore vdd 0 en vref ibias $::siecar::carrier::code_pins car loaded_core" \
        ".tran 1n $time" ".control" "set wr_singlescale" "set wr_vecnames" "save v(car)" \
        "run" "wrdata $name.dat v(car)" ".endc"
    ::siecar::spice::run $name [join $body \n]
    set table [::siecar::measure::read_table [file join [::siecar::spice::folder] $name.dat]]
    set times [::siecar::measure::column $table time]
    set car [::siecar::measure::column $table v(car)]
    set found {}
    foreach code $codes span $windows {
        set hertz [::siecar::measure::frequency $times $car [expr {0.5 * $vdd}] {*}$span]
        if {$hertz <= 0} {
            error "the carrier does not run at code $code"
        }
        lappend found [list $code $hertz]
    }
    return $found
}

proc ::siecar::carrier::frequency_at {code name} {
    return [lindex [frequencies [list $code] $name] 0 1]
}

# SEARCH
# Wide fit, search, then a refit through the two codes that bracket the
# target next to the pick, and a second search. A pick outside that bracket
# is refitted again, at most three times in all.
proc ::siecar::carrier::calibrate {} {
    variable target_hz
    variable target_count
    set fitted [frequencies $::siecar::model::fit_codes fit]
    set wide [::siecar::model::wide $fitted]
    set params $wide
    set work [file join [::siecar::spice::folder] search]
    set pick [::siecar::search::run [dict merge $params [dict create target $target_count]] $work]
    set measured [dict create]
    for {set round 0} {$round < 3 && ![dict get $pick miss]} {incr round} {
        set code [dict get $pick code]
        set k [expr {[transistor measured $code] < $target_hz ? $code : $code - 1}]
        set k [expr {min(max($k, 0), 254)}]
        set params [::siecar::model::refit_local $wide $k [transistor measured $k] [transistor measured [expr {$k + 1}]]]
        set pick [::siecar::search::run [dict merge $params [dict create target $target_count]] $work]
        if {[dict get $pick code] in [list $k [expr {$k + 1}]]} {
            break
        }
    }
    return [dict create params $params pick $pick fitted $fitted measured $measured]
}

# Transistor frequency at a code, simulated once a calibration.
proc ::siecar::carrier::transistor {name code} {
    upvar 1 $name measured
    if {![dict exists $measured $code]} {
        dict set measured $code [frequency_at $code bracket$code]
    }
    return [dict get $measured $code]
}

# PATTERNS

proc ::siecar::carrier::prbs7 {} {
    set state 0x7f
    set bits {}
    for {set n 0} {$n < 127} {incr n} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# A phase flip at every bit, the densest data: 1010... after DATA low.
proc ::siecar::carrier::alternating {count} {
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        lappend bits [expr {($n + 1) % 2}]
    }
    return $bits
}

proc ::siecar::carrier::hex_bits {word width} {
    set bits {}
    for {set n [expr {$width - 1}]} {$n >= 0} {incr n -1} {
        lappend bits [expr {($word >> $n) & 1}]
    }
    return $bits
}

# Runs of four or more equal bits, as {first last} bit indices.
proc ::siecar::carrier::long_runs {bits} {
    set runs {}
    set first 0
    set count [llength $bits]
    for {set n 1} {$n <= $count} {incr n} {
        if {$n == $count || [lindex $bits $n] != [lindex $bits $first]} {
            if {$n - $first >= 4} {
                lappend runs [list $first [expr {$n - 1}]]
            }
            set first $n
        }
    }
    return $runs
}

# Steady coil current: the carrier's amplitude over the last five cycles of
# each run of four or more equal bits, the smallest of them. The beat after a
# phase flip and the driver's DC would both read high in a plain peak.
proc ::siecar::carrier::coil_amplitude {times coil bits start bit_time hertz} {
    set found {}
    foreach run [long_runs $bits] {
        set last [expr {$start + ([lindex $run 1] + 1) * $bit_time}]
        lappend found [::siecar::measure::amplitude $times $coil $hertz $last 5]
    }
    if {![llength $found]} {
        error "the pattern has no run of four equal bits to take the coil current from"
    }
    return [tcl::mathfunc::min {*}$found]
}

# WHOLE CIRCUIT

proc ::siecar::carrier::data_source {bits start bit_time vdd} {
    set points [list 0 0]
    set level 0
    set index 0
    foreach bit $bits {
        set edge [expr {$start + $index * $bit_time}]
        if {$bit != $level} {
            lappend points [format %.6g $edge] [expr {$level ? $vdd : 0}] \
                [format %.6g [expr {$edge + 1e-9}]] [expr {$bit ? $vdd : 0}]
            set level $bit
        }
        incr index
    }
    return "Vdata data_src 0 PWL([join $points])"
}

# The whole circuit runs at trtol 3 rather than the code runs' 1: 35% less
# time, the carrier 0.09% and the supply 0.2% lower at tt over the pattern's
# 9.7 us. Trapezoidal and Gear runs of the same deck already differ by 0.25%
# in frequency, and the code runs that the search reads keep trtol 1.
namespace eval ::siecar::carrier {
    variable whole_trtol ".option trtol=3"
}

proc ::siecar::carrier::whole_deck {code bits name} {
    variable data_start
    variable bit_rate
    set vdd [::siecar::spice::vdd]
    set bit_time [expr {1.0 / $bit_rate}]
    set stop [expr {$data_start + ([llength $bits] + 0.2) * $bit_time}]
    set body {}
    lappend body [::siecar::spice::include benches/tank_pad.sp] [::siecar::spice::include benches/search_car.sp]
    lappend body {*}[supplies $code $vdd]
    lappend body [data_source $bits $data_start $bit_time $vdd] "Rdata data_src data 50"
    lappend body "Lcoil vdd coil 1u" "Rcoil coil tank 8.95" "Xpad tank 0 siecar_tank_pad" \
        "Xsearch car vdd 0 siecar_search_car" \
        "Xtop vdd 0 en drive1 drive0 vref ibias $::siecar::carrier::code_pins data car tank siecar_top"
    lassign [::siecar::spice::drain_current xtop "" siecar_top] drain drain_vectors
    lappend body $::siecar::carrier::whole_trtol ".tran 1n [format %.6g $stop]" ".control" "set wr_singlescale" "set wr_vecnames" \
        "save v(car) v(tank) i(lcoil) i(vsupply) i(vref) [join $drain_vectors]" "run" "let drain = $drain" \
        "wrdata $name.dat v(car) v(tank) i(lcoil) drain i(vsupply) i(vref)" ".endc"
    return [join $body \n]
}

proc ::siecar::carrier::whole_table {name} {
    return [::siecar::measure::read_table [file join [::siecar::spice::folder] $name.dat]]
}

proc ::siecar::carrier::whole {code bits name} {
    ::siecar::spice::run $name [whole_deck $code $bits $name]
    return [whole_table $name]
}

# Phase of the coil current against the drain current at the carrier, from a
# small-signal run of the tank, the driver's drain and the pad at this corner.
proc ::siecar::carrier::tank_phase {hertz} {
    set vdd [::siecar::spice::vdd]
    set body {}
    lappend body [::siecar::spice::include benches/tank_pad.sp]
    lappend body "Vsupply vdd 0 $vdd" "Ibias 0 ibias 10u" "Rshunt ibias 0 100Meg" \
        "Xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "Rmod mod 0 1k" "Ren vdd en 1k" "Rdrive1 vdd drive1 1k" "Rdrive0 vdd drive0 1k" \
        "Xdrive vdd 0 en drive1 drive0 ibias mod tank siecar_driver" "Xtank vdd tank siecar_tank" \
        "Xpad tank 0 siecar_tank_pad" "Lcoil vdd coil 1u" "Rcoil coil tank 8.95" "Itest tank 0 dc 0 ac 1" \
        ".ac lin 3 [format %.8g [expr {$hertz - 1e3}]] [format %.8g [expr {$hertz + 1e3}]]" \
        ".control" "run" "let phase_deg = 180 / pi * cph(i(lcoil))" "print phase_deg\[1\]" ".endc"
    set log [::siecar::spice::run tank [join $body \n]]
    if {![regexp -line {^phase_deg\[1\]\s*=\s*(\S+)} $log -> degrees] || ![string is double -strict $degrees]} {
        error "the tank run printed no phase"
    }
    return [expr {$degrees * acos(-1) / 180.0}]
}

# VDD, VREF and IBIAS together over the bits.
proc ::siecar::carrier::supply_current {table bits} {
    variable data_start
    variable bit_rate
    set times [::siecar::measure::column $table time]
    set end [expr {$data_start + [llength $bits] / $bit_rate}]
    return [expr {-[::siecar::measure::average $times [::siecar::measure::column $table i(vsupply)] $data_start $end] \
        - [::siecar::measure::average $times [::siecar::measure::column $table i(vref)] $data_start $end] + 10e-6}]
}

# A pattern without runs of four equal bits has no steady coil current, so
# its coil figure is left out (steady 0). A second run in the same bench
# names its figures with a prefix.
proc ::siecar::carrier::judge {table bits code {steady 1} {prefix ""}} {
    variable data_start
    variable bit_rate
    variable target_hz
    variable settle_time
    set vdd [::siecar::spice::vdd]
    set bit_time [expr {1.0 / $bit_rate}]
    set times [::siecar::measure::column $table time]
    set car [::siecar::measure::column $table v(car)]
    set end [expr {$data_start + [llength $bits] * $bit_time}]
    set hertz [::siecar::measure::frequency $times $car [expr {0.5 * $vdd}] $settle_time $end]
    if {$hertz <= 0} {
        error "the carrier does not run in the whole circuit"
    }
    set phase [tank_phase $hertz]
    set decision [::siecar::measure::decide $times [::siecar::measure::column $table i(lcoil)] $car \
        [::siecar::measure::column $table drain] $vdd $bits $data_start $bit_time $hertz $phase]
    set supply [supply_current $table $bits]
    set say [list ::siecar::carrier::say $prefix]
    {*}$say code $code
    {*}$say bit_errors [dict get $decision errors]
    {*}$say bit_margin [dict get $decision margin]
    {*}$say drain_delay_ns [expr {[dict get $decision delay] * 1e9}]
    {*}$say tank_phase_deg [expr {$phase * 180.0 / acos(-1)}]
    {*}$say carrier_mhz [expr {$hertz / 1e6}]
    {*}$say carrier_error_pct [expr {100.0 * ($hertz - $target_hz) / $target_hz}]
    {*}$say car_duty_pct [expr {100.0 * [::siecar::measure::duty $times $car [expr {0.5 * $vdd}] $settle_time $end]}]
    if {$steady} {
        set coil [coil_amplitude $times [::siecar::measure::column $table i(lcoil)] $bits $data_start $bit_time $hertz]
        {*}$say coil_peak_ma [expr {$coil * 1e3}]
    }
    {*}$say supply_ma [expr {$supply * 1e3}]
    lassign [::siecar::measure::extremes $times [::siecar::measure::column $table v(tank)] $data_start $end] trough peak
    {*}$say tank_peak_v $peak
    {*}$say tank_trough_v $trough
}

proc ::siecar::carrier::say {prefix name value} {
    ::siecar::spice::figure $prefix$name $value
}

# MAIN

proc ::siecar::carrier::main {mode} {
    variable target_hz
    if {$mode ni {pattern typ cal}} {
        error "mode is pattern, typ or cal, not '$mode'"
    }
    set result [calibrate]
    set pick [dict get $result pick]
    set code [dict get $pick code]
    if {$mode eq "cal"} {
        set model [::siecar::model::frequency [dict get $result params] $code]
        ::siecar::spice::figure code $code
        ::siecar::spice::figure miss [dict get $pick miss]
        ::siecar::spice::figure count [dict get $pick count]
        ::siecar::spice::figure model_mhz [expr {$model / 1e6}]
        ::siecar::spice::figure error_pct [expr {100.0 * ($model - $target_hz) / $target_hz}]
        return
    }
    if {![dict get $pick done] || [dict get $pick miss]} {
        error "the search ended with done [dict get $pick done] and miss [dict get $pick miss]"
    }
    if {$mode eq "pattern"} {
        set bits [hex_bits 0xF0A6 16]
        judge [whole $code $bits pattern] $bits $code
        return
    }

    # The typical bench runs the PRBS and, beside it at the same code, a phase
    # flip at every bit, which draws the most supply. The two run at once:
    # the PRBS alone takes about 20 minutes on one core.
    set prbs [prbs7]
    set flips [alternating 32]
    ::siecar::spice::run_together [list typ [whole_deck $code $prbs typ] flips [whole_deck $code $flips flips]]
    judge [whole_table typ] $prbs $code
    judge [whole_table flips] $flips $code 0 flips_
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::siecar::carrier::main [lindex $argv 0]} message]} {
        puts stderr "carrier bench failed: $message"
        exit 1
    }
}

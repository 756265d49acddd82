# Model bench: block runs at this corner, the real-number model fitted from
# them, then model against transistors at codes that no fit uses.
#   tclsh scripts/model.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts carrier.tcl]
source [file join $root model model.tcl]

namespace eval ::siecar::modelbench {
    variable agreement_codes {85 171 214}
    variable codes {0 255 0}
    variable steps {2.5e-6 4.9e-6}
    variable stop 10.4e-6
    variable car_start 1.2e-6
    variable flip 3e-6
}

# AGREEMENT CODES
# A code that a fit or the bracket already uses moves up by one, or down
# where the code above is taken too.
proc ::siecar::modelbench::agreement {taken} {
    variable agreement_codes
    set chosen {}
    foreach code $agreement_codes {
        foreach candidate [list $code [expr {$code + 1}] [expr {$code - 1}]] {
            if {$candidate >= 0 && $candidate <= 255 && $candidate ni $taken && $candidate ni $chosen} {
                lappend chosen $candidate
                break
            }
        }
        if {[llength $chosen] < [lsearch -exact $agreement_codes $code] + 1} {
            error "no free code near $code"
        }
    }
    return $chosen
}

# SETTLING STEP
# One loaded core steps from code 0 to 255 and back at the settling bench's
# times, with VRING saved for the model's slew and time constant.
proc ::siecar::modelbench::step_run {} {
    variable codes
    variable steps
    variable stop
    set vdd [::siecar::spice::vdd]
    lassign $codes first second third
    lassign $steps up down
    set body {}
    lappend body [::siecar::spice::include benches/loaded_core.sp]
    lappend body {*}[::siecar::carrier::stepped_supplies [list [list 0 $first] [list $up $second] [list $down $third]] $vdd]
    lappend body "Xcore vdd 0 en vref ibias $::siecar::carrier::code_pins car loaded_core" \
        ".tran 1n $stop" ".control" "set wr_singlescale" "set wr_vecnames" "save v(car) v(xcore.vring)" \
        "run" "wrdata step.dat v(car) v(xcore.vring)" ".endc"
    ::siecar::spice::run step [join $body \n]
    return [::siecar::measure::read_table [file join [::siecar::spice::folder] step.dat]]
}

# BLOCK RUNS
# The driver's VBN comes from 10 uA into a diode-connected NMOS, as the
# driver bench has it, with the supply given as a source value.
proc ::siecar::modelbench::bias {supply} {
    return [list "Vsupply supply 0 $supply" "Rsupply supply vdd 0.2" "Ibias vdd vbn 10u" "Rshunt vdd vbn 100Meg" \
        "XMBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "Ren vdd en 1k" "Rdrive1 vdd drive1 1k" "Rdrive0 vdd drive0 1k"]
}

# Figures that a run's meas lines printed, as a dict.
proc ::siecar::modelbench::printed {log names what} {
    set found {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "the $what printed no $name"
        }
        dict set found $name $value
    }
    return $found
}

# TANK
# Resonance where the coil current lags the drain current by 90 degrees, and
# Q as the coil gain there, with the driver off and the pad in place.
proc ::siecar::modelbench::tank {} {
    set vdd [::siecar::spice::vdd]
    set body [list {*}[bias $vdd] "Rmod mod 0 1k" "Xdrive vdd 0 en drive1 drive0 vbn mod tank siecar_driver" "Xtank vdd tank siecar_tank" \
        [::siecar::spice::include benches/tank_pad.sp] "Xpad tank 0 siecar_tank_pad" "Lcoil vdd coil 1u" "Rcoil coil tank 8.95" "Itest tank 0 dc 0 ac 1" \
        ".ac lin 4001 15Meg 45Meg" ".control" "run" "let gain = abs(i(lcoil))" \
        "let lag = 180 / pi * cph(i(lcoil))" "meas ac f_tank when lag=-90" \
        "meas ac q_tank find gain when lag=-90" ".endc"]
    return [printed [::siecar::spice::run tank_ac [join $body \n]] {f_tank q_tank} "tank run"]
}

# DRIVER
# The on-current with the drain at VDD, and the on-conductance at 50 mV,
# from a DC sweep of the drain with MOD held high.
proc ::siecar::modelbench::driver {} {
    set vdd [::siecar::spice::vdd]
    set body [list {*}[bias $vdd] "Rmod vdd mod 1k" "Xdrive vdd 0 en drive1 drive0 vbn mod drain siecar_driver" "Vdrain drain 0 0" \
        ".dc Vdrain 0 $vdd 0.01" ".control" "run" "let id = -i(vdrain)" \
        "meas dc ion find id at=$vdd" "meas dc i_low find id at=0.05" ".endc"]
    set found [printed [::siecar::spice::run driver_dc [join $body \n]] {ion i_low} "driver run"]
    if {[dict get $found ion] <= 0 || [dict get $found i_low] <= 0} {
        error "the driver does not conduct with MOD high"
    }
    return [dict create ion [dict get $found ion] g_on [expr {[dict get $found i_low] / 0.05}]]
}

# PHASE FLIP
# XOR, driver, tank and coil at the searched carrier frequency, DATA rising
# once the tank has settled.
proc ::siecar::modelbench::flip_run {hertz} {
    variable car_start
    variable flip
    set vdd [::siecar::spice::vdd]
    set half [format %.6g [expr {0.5 / $hertz - 1e-9}]]
    set period [format %.9g [expr {1.0 / $hertz}]]
    set stop [expr {$flip + 1.02e-6}]
    set body [list {*}[bias "PWL(0 0 1u $vdd)"] \
        "Vcar car_src 0 PULSE(0 $vdd $car_start 1n 1n $half $period)" "Rcar car_src car 1k" \
        "Vdata data_src 0 PWL(0 0 $flip 0 [expr {$flip + 1e-9}] $vdd)" "Rdata data_src data 50" \
        "XMOD car data 0 0 vdd vdd mod sky130_fd_sc_hd__xor2_1" "CW_MOD mod 0 5f" \
        "Xdrive vdd 0 en drive1 drive0 vbn mod tank siecar_driver" "Xtank vdd tank siecar_tank" \
        [::siecar::spice::include benches/tank_pad.sp] "Xpad tank 0 siecar_tank_pad" \
        "Lcoil vdd coil 1u" "Rcoil coil tank 8.95"]
    lassign [::siecar::spice::drain_current xdrive] drain drain_vectors
    lappend body ".tran 0.1n [format %.6g $stop] 0 1n" ".control" "set wr_singlescale" "set wr_vecnames" \
        "save v(car) i(lcoil) [join $drain_vectors]" "run" "let drain = $drain" "wrdata flip.dat v(car) i(lcoil) drain" ".endc"
    ::siecar::spice::run flip [join $body \n]
    return [::siecar::measure::read_table [file join [::siecar::spice::folder] flip.dat]]
}

# FILES FOR THE DATASHEET

proc ::siecar::modelbench::write {name header rows} {
    set stream [open [file join [::siecar::spice::folder] $name] w]
    puts $stream $header
    foreach row $rows {
        puts $stream [join $row " "]
    }
    close $stream
}

# MAIN

proc ::siecar::modelbench::main {} {
    variable codes
    variable steps
    variable stop
    variable car_start
    variable flip
    set say ::siecar::spice::figure
    set vdd [::siecar::spice::vdd]
    set work [file join [::siecar::spice::folder] model]

    # code to frequency, as the search uses it
    set result [::siecar::carrier::calibrate]
    set params [dict get $result params]
    set measured [dict get $result measured]
    set code [dict get $result pick code]
    set points {}
    foreach point [dict get $result fitted] {
        lappend points [list {*}$point fit]
    }
    dict for {bracket hertz} $measured {
        lappend points [list $bracket $hertz bracket]
    }
    set taken {}
    foreach point $points {
        lappend taken [lindex $point 0]
    }
    set curve [::siecar::model::curve $params $work]

    # agreement
    set worst 0.0
    set agreed [::siecar::carrier::frequencies [agreement $taken] agree]
    foreach nominal $::siecar::modelbench::agreement_codes run $agreed {
        lassign $run chosen transistor
        lappend points [list $chosen $transistor agree]
        set error [expr {100.0 * ([lindex $curve $chosen] - $transistor) / $transistor}]
        $say code_$nominal $chosen
        $say error_${nominal}_pct $error
        set worst [expr {max($worst, abs($error))}]
    }
    $say agree_pct $worst

    # settling
    lassign $steps up down
    set table [step_run]
    set times [::siecar::measure::column $table time]
    set vring [::siecar::measure::column $table v(xcore.vring)]
    set car [::siecar::measure::column $table v(car)]
    set rise [::siecar::measure::step_response $times $vring $up $down]
    set fall [::siecar::measure::step_response $times $vring $down $stop]
    set span [expr {([lindex $curve 255] - [lindex $curve 0]) / abs([dict get $rise final] - [dict get $rise initial])}]
    set tau [expr {0.5 * ([dict get $fall tau] + [dict get $rise tau])}]
    dict set params tau $tau
    dict set params slew_up [expr {[dict get $rise slew] * $span}]
    dict set params slew_down [expr {[dict get $fall slew] * $span}]
    set edges [::siecar::model::edges $params $codes $steps $stop $work]
    set transistor_settle 0.0
    set model_settle 0.0
    foreach from [list $up $down] to [list $down $stop] {
        set tr [::siecar::measure::settling $times $car [expr {0.5 * $vdd}] $from $to]
        set inside {}
        foreach edge $edges {
            if {$edge > $from && $edge <= $to} {
                lappend inside $edge
            }
        }
        set md [::siecar::measure::settled [::siecar::measure::periods $inside] $from]
        set transistor_settle [expr {max($transistor_settle, [dict get $tr time])}]
        set model_settle [expr {max($model_settle, [dict get $md time])}]
    }
    $say tau_ns [expr {$tau * 1e9}]
    $say slew_up_v_us [expr {[dict get $rise slew] * 1e-6}]
    $say slew_down_v_us [expr {[dict get $fall slew] * 1e-6}]
    $say settle_us [expr {$transistor_settle * 1e6}]
    $say model_settle_us [expr {$model_settle * 1e6}]

    # BPSK output at the searched code's transistor frequency
    if {[dict exists $measured $code]} {
        set hertz [dict get $measured $code]
    } else {
        set hertz [::siecar::carrier::frequency_at $code pick$code]
    }
    set tank [tank]
    set table [flip_run $hertz]
    set times [::siecar::measure::column $table time]
    set coil [::siecar::measure::column $table i(lcoil)]
    set drain [::siecar::measure::column $table drain]
    set bit_time [expr {1.0 / $::siecar::carrier::bit_rate}]
    set delay [::siecar::measure::drain_delay $times [::siecar::measure::column $table v(car)] $drain $vdd \
        {0 1} [expr {$flip - $bit_time}] $bit_time $hertz]
    set on [driver]
    dict set params delay $delay
    dict set params ion [dict get $on ion]
    dict set params g_on [dict get $on g_on]
    dict set params vdd $vdd
    dict set params f_tank [dict get $tank f_tank]
    dict set params q_tank [dict get $tank q_tank]
    lassign [::siecar::model::flip $params $hertz [expr {$car_start + 0.5e-9}] $flip \
        [expr {$flip - 1.2e-6}] [expr {$flip + 1.02e-6}] $work] model_times model_coil
    set coil_amplitude [::siecar::measure::amplitude $times $coil $hertz $flip]
    set model_amplitude [::siecar::measure::amplitude $model_times $model_coil $hertz $flip]
    $say f_tank_mhz [expr {[dict get $tank f_tank] * 1e-6}]
    $say q_tank [dict get $tank q_tank]
    $say delay_ns [expr {$delay * 1e9}]
    $say ion_ma [expr {[dict get $on ion] * 1e3}]
    $say g_on_ms [expr {[dict get $on g_on] * 1e3}]
    $say coil_ma [expr {$coil_amplitude * 1e3}]
    $say model_coil_ma [expr {$model_amplitude * 1e3}]
    $say code $code
    $say carrier_mhz [expr {[lindex $curve $code] * 1e-6}]

    # curves for the datasheet
    set rows {}
    for {set c 0} {$c < 256} {incr c} {
        lappend rows [list $c [lindex $curve $c]]
    }
    write curve.dat "code model_hz" $rows
    write points.dat "code transistor_hz role" [lsort -integer -index 0 $points]
    set grid {}
    for {set n -1000} {$n <= 1000} {incr n} {
        lappend grid [expr {$flip + $n * 1e-9}]
    }
    set rows {}
    foreach time $grid transistor [::siecar::measure::resample $times $coil $grid] \
            model [::siecar::measure::resample $model_times $model_coil $grid] {
        lappend rows [list [format %.4g [expr {$time - $flip}]] [format %.6g [expr {$transistor * 1e3}]] \
            [format %.6g [expr {$model * 1e3}]]]
    }
    write flip.dat "time_s transistor_ma model_ma" $rows
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::siecar::modelbench::main} message]} {
        puts stderr "model bench failed: $message"
        exit 1
    }
}

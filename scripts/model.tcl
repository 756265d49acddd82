# Model bench: block runs at this corner, the real-number model fitted from
# them, then model against transistors at codes that no fit uses.
#   tclsh scripts/model.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts carrier.tcl]
source [file join $root model model.tcl]

namespace eval ::siecar::modelbench {
    variable agreement_codes {85 171 214}
    variable codes {0 255 0}
    variable steps {2.5e-6 3.7e-6}
    variable stop 9.2e-6
    variable car_start 1.2e-6
    variable flip 3e-6
    variable check_code 255
    variable sleep 0.3e-6
    variable awake {0.9e-6 0.8e-6}
    variable setting 01
    variable settle 1.2e-6
    variable decay_from 0.1e-6
    variable decay_to 0.4e-6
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

# SETTLING STEP AND WAKES
# One loaded core steps from code 0 to 255 at 2.5 us and back at 3.7 us,
# with VRING saved for the model's slew and time constant. Code 255 holds
# 1.2 us rather than the settling bench's 2.4 us, because its edges cost most
# of the run and it settles in 0.27 us at worst; code 0 holds 5.5 us, as
# there. Then EN
# falls twice for `sleep`, and the core wakes at each code of the run, set
# halfway through standby, and runs for the matching time of `awake`: the
# wake and ten cycles at ss_cold with a margin, 28.5 MHz for the searched
# code and 40 MHz for code 255. VRING is at 0 V 0.1 us after EN falls at
# tt. The bias source is switched with EN, as in the modes bench, and EN has
# 1 ns edges through 1 kohm, as every logic pin of this run. The windows
# are {fall rise end}, one a wake.
proc ::siecar::modelbench::wake_windows {} {
    variable stop
    variable sleep
    variable awake
    set windows {}
    set time $stop
    foreach running $awake {
        lappend windows [list $time [expr {$time + $sleep}] [expr {$time + $sleep + $running}]]
        set time [expr {$time + $sleep + $running}]
    }
    return $windows
}

# A PWL source that is `high` except over each window's {from to}, with 1 ns
# edges, starting from a ramp over 1 us when `ramp` is set.
proc ::siecar::modelbench::switched {high windows ramp} {
    set points [list 0 $high]
    if {$ramp} {
        set points [list 0 0 1e-6 $high]
    }
    foreach window $windows {
        lassign $window from to
        lappend points [format %.6g $from] $high [format %.6g [expr {$from + 1e-9}]] 0 \
            [format %.6g $to] 0 [format %.6g [expr {$to + 1e-9}]] $high
    }
    return "PWL([join $points])"
}

proc ::siecar::modelbench::step_run {wakes} {
    variable codes
    variable steps
    variable sleep
    set vdd [::siecar::spice::vdd]
    lassign $codes first second third
    lassign $steps up down
    set schedule [list [list 0 $first] [list $up $second] [list $down $third]]
    set standby {}
    foreach window [wake_windows] code $wakes {
        lassign $window from rise end
        lappend schedule [list [expr {$from + 0.5 * $sleep}] $code]
        lappend standby [list $from $rise]
        set finish $end
    }
    set body {}
    lappend body [::siecar::spice::include benches/loaded_core.sp]
    foreach line [::siecar::carrier::stepped_supplies $schedule $vdd] {
        switch -glob -- $line {
            "Ren *" {
                lappend body "Ven en_src 0 [switched $vdd $standby 1]" "Ren en_src en 1k"
            }
            "Ibias *" {
                lappend body "Ibias 0 ibias [switched 10u $standby 0]"
            }
            default {
                lappend body $line
            }
        }
    }
    if {[llength [lsearch -all -glob $body "Ven *"]] != 1 || [llength [lsearch -all -glob $body "Ibias *"]] != 1} {
        error "the step run's supplies have no single EN and IBIAS source to switch"
    }
    lappend body "Xcore vdd 0 en vref ibias $::siecar::carrier::code_pins car loaded_core" \
        ".tran 1n [format %.6g $finish]" ".control" "set wr_singlescale" "set wr_vecnames" "save v(car) v(xcore.vring)" \
        "run" "wrdata step.dat v(car) v(xcore.vring)" ".endc"
    ::siecar::spice::run step [join $body \n]
    return [::siecar::measure::read_table [file join [::siecar::spice::folder] step.dat]]
}

# The model's wake time at a code, with the transistors' standby and awake
# times. The code is set before standby, so the carrier starts settled.
proc ::siecar::modelbench::model_wake {params code running work} {
    variable sleep
    set rise [expr {2 * $sleep}]
    set edges [::siecar::model::wake $params [list $code $code] $sleep $rise [expr {$rise + $running}] $work]
    return [edge_wake $edges $rise]
}

# Wake time from rising carrier edges, read as measure::wake reads it from a
# waveform.
proc ::siecar::modelbench::edge_wake {edges rise} {
    set after {}
    foreach edge $edges {
        if {$edge > $rise} {
            lappend after $edge
        }
    }
    if {![llength $after]} {
        error "the model's carrier has no edge after the wake at $rise"
    }
    set result [::siecar::measure::settled [::siecar::measure::periods $after] $rise]
    return [expr {max([dict get $result time], [lindex $after 0] - $rise)}]
}

# BLOCK RUNS
# The driver's VBN comes from 10 uA into a diode-connected NMOS, as the
# driver bench has it, with the supply given as a source value.
proc ::siecar::modelbench::bias {supply {bias 10u} {en "Ren vdd en 1k"}} {
    return [list "Vsupply supply 0 $supply" "Rsupply supply vdd 0.2" "Ibias vdd vbn $bias" "Rshunt vdd vbn 100Meg" \
        "XMBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        $en "Rdrive1 vdd drive1 1k" "Rdrive0 vdd drive0 1k" "Rlow 0 low 1k"]
}

# DRIVE pins of a setting such as 01, as {DRIVE1 DRIVE0} nodes.
proc ::siecar::modelbench::drive_pins {setting} {
    if {![regexp {^[01][01]$} $setting]} {
        error "a drive setting is two bits, not '$setting'"
    }
    return [lmap bit [split $setting ""] name {drive1 drive0} {expr {$bit ? $name : "low"}}]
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
# DRIVE 11's DC curve from a sweep of the drain with MOD held high, with the
# on-current at VDD and the on-conductance at 50 mV. Then one driver at each
# drive setting on the same bias, at two operating points: each setting's
# fraction is its on-current over DRIVE 11's. A sweep of those four would
# need gmin stepping at every point of DRIVE 00's.
namespace eval ::siecar::modelbench {
    variable settings {00 01 10 11}
    variable iv_points 33
}

proc ::siecar::modelbench::driver {} {
    variable settings
    variable iv_points
    set vdd [::siecar::spice::vdd]
    set body [list {*}[bias $vdd] "Rmod vdd mod 1k" "Xdrive vdd 0 en drive1 drive0 vbn mod drain siecar_driver" "Vdrain drain 0 0" \
        ".dc Vdrain 0 $vdd 0.01" ".control" "set wr_singlescale" "set wr_vecnames" "run" "let id = -i(vdrain)" \
        "meas dc ion find id at=$vdd" "meas dc i_low find id at=0.05" "wrdata driver_dc.dat id" ".endc"]
    set found [printed [::siecar::spice::run driver_dc [join $body \n]] {ion i_low} "driver run"]
    if {[dict get $found ion] <= 0 || [dict get $found i_low] <= 0} {
        error "the driver does not conduct with MOD high"
    }
    set table [::siecar::measure::read_table [file join [::siecar::spice::folder] driver_dc.dat]]
    set step [expr {$vdd / ($iv_points - 1)}]
    set grid {}
    for {set n 0} {$n < $iv_points} {incr n} {
        lappend grid [expr {min($n * $step, $vdd)}]
    }
    set ion [dict get $found ion]
    set result [dict create ion $ion g_on [expr {[dict get $found i_low] / 0.05}] iv_step $step \
        iv [::siecar::measure::resample [::siecar::measure::column $table v-sweep] \
            [::siecar::measure::column $table id] $grid]]

    set body [list {*}[bias $vdd] "Rmod vdd mod 1k" "Vdrain drain 0 $vdd"]
    set names {}
    foreach setting $settings {
        lappend body "Vsense$setting drain drain$setting 0" \
            "Xdrive$setting vdd 0 en [drive_pins $setting] vbn mod drain$setting siecar_driver"
        lappend names ion_$setting
    }
    lappend body ".control" "op"
    foreach setting $settings {
        lappend body "let ion_$setting = i(vsense$setting)"
    }
    lappend body "print $names" ".endc"
    set found [printed [::siecar::spice::run driver_drive [join $body \n]] $names "drive setting run"]
    foreach setting $settings {
        if {[dict get $found ion_$setting] <= 0} {
            error "the driver does not conduct at DRIVE $setting with MOD high"
        }
        dict set result fraction_$setting [expr {[dict get $found ion_$setting] / [dict get $found ion_11]}]
    }
    return $result
}

# PHASE FLIP, DRIVE SETTING AND STANDBY
# XOR, driver, tank and coil at the searched carrier frequency, DATA rising
# once the tank has settled. After the flip's window DRIVE changes from 11
# to `setting`, and `settle` later, about five of the tank's time constants,
# EN and the bias source fall together and the coil current rings down. A
# second chain at `setting` would double the run. The times are
# {drive_at sleep stop}.
proc ::siecar::modelbench::flip_times {} {
    variable flip
    variable settle
    variable decay_to
    set drive_at [expr {$flip + 1.04e-6}]
    set sleep [expr {$drive_at + $settle}]
    return [list $drive_at $sleep [expr {$sleep + $decay_to + 0.1e-6}]]
}

proc ::siecar::modelbench::flip_run {hertz} {
    variable car_start
    variable flip
    variable setting
    set vdd [::siecar::spice::vdd]
    set half [format %.6g [expr {0.5 / $hertz - 1e-9}]]
    set period [format %.9g [expr {1.0 / $hertz}]]
    lassign [flip_times] drive_at sleep stop
    set standby [list [list $sleep [expr {$stop + 1e-6}]]]
    set changed [list [list $drive_at [expr {$stop + 1e-6}]]]
    set body {}
    foreach line [bias "PWL(0 0 1u $vdd)" [switched 10u $standby 0] "Ven en_src 0 [switched $vdd $standby 1]"] {
        if {[regexp {^Rdrive(\d) vdd (\S+) 1k$} $line -> bit node]} {
            set level [string index $setting [expr {1 - $bit}]]
            lappend body "Vdrive$bit drive${bit}_src 0 [switched $vdd [expr {$level ? {} : $changed}] 1]" \
                "Rdrive$bit drive${bit}_src $node 1k"
        } else {
            lappend body $line
        }
    }
    if {[llength [lsearch -all -glob $body "Vdrive*"]] != 2} {
        error "the flip run's bias has no two DRIVE pins to set"
    }
    lappend body "Ren en_src en 1k" \
        "Vcar car_src 0 PULSE(0 $vdd $car_start 1n 1n $half $period)" "Rcar car_src car 1k" \
        "Vdata data_src 0 PWL(0 0 $flip 0 [expr {$flip + 1e-9}] $vdd)" "Rdata data_src data 50" \
        "XMOD car data 0 0 vdd vdd mod sky130_fd_sc_hd__xor2_1" "CW_MOD mod 0 5f" \
        "Xdrive vdd 0 en drive1 drive0 vbn mod tank siecar_driver" "Xtank vdd tank siecar_tank" \
        [::siecar::spice::include benches/tank_pad.sp] "Xpad tank 0 siecar_tank_pad" \
        "Lcoil vdd coil 1u" "Rcoil coil tank 8.95"
    lassign [::siecar::spice::drain_current xdrive] drain drain_vectors
    lappend body ".tran 0.1n [format %.6g $stop] 0 1n" ".control" "set wr_singlescale" "set wr_vecnames" \
        "save v(car) i(lcoil) [join $drain_vectors]" "run" "let drain = $drain" "wrdata flip.dat v(car) i(lcoil) drain" ".endc"
    ::siecar::spice::run flip [join $body \n]
    return [::siecar::measure::read_table [file join [::siecar::spice::folder] flip.dat]]
}

# Time constant of the coil current's envelope from decay_from to decay_to
# after EN falls, from its amplitude at the tank's resonance over two cycles
# at each end.
proc ::siecar::modelbench::decay {times coil hertz sleep} {
    variable decay_from
    variable decay_to
    set early [::siecar::measure::amplitude $times $coil $hertz [expr {$sleep + $decay_from}] 2]
    set late [::siecar::measure::amplitude $times $coil $hertz [expr {$sleep + $decay_to}] 2]
    if {$late <= 0 || $early <= $late} {
        error "the coil current does not ring down after EN falls"
    }
    return [expr {($decay_to - $decay_from) / log($early / $late)}]
}

# Largest error by size, as a percentage with its sign dropped.
proc ::siecar::modelbench::worst {errors} {
    if {![llength $errors]} {
        error "no error to take the worst of"
    }
    set found 0.0
    foreach error $errors {
        if {![string is double -strict $error]} {
            error "error '$error' is not a number"
        }
        set found [expr {max($found, abs($error))}]
    }
    return $found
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
    variable check_code
    variable awake
    variable setting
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

    # driver at every drive setting
    set on [driver]
    dict for {key value} $on {
        dict set params $key $value
    }

    # settling
    lassign $steps up down
    set other [expr {$code != $check_code ? $check_code : 224}]
    set table [step_run [list $code $other]]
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

    # wake, fitted at the searched code and compared at another
    set wakes {}
    foreach window [wake_windows] {
        lassign $window from rise end
        lappend wakes [dict get [::siecar::measure::wake $times $car [expr {0.5 * $vdd}] $rise $end] time]
    }
    lassign $wakes fit_wake transistor_wake
    lassign $awake fit_running other_running
    set quick [model_wake [dict merge $params {wake 0}] $code $fit_running $work]
    if {$fit_wake <= $quick} {
        error "the carrier wakes at code $code within its first half period"
    }
    dict set params wake [expr {$fit_wake - $quick}]
    set model_wake [model_wake $params $other $other_running $work]
    set wake_error [expr {100.0 * ($model_wake - $transistor_wake) / $transistor_wake}]
    $say wake_fit_us [expr {$fit_wake * 1e6}]
    $say wake_code $other
    $say wake_us [expr {$transistor_wake * 1e6}]
    $say model_wake_us [expr {$model_wake * 1e6}]
    $say wake_error_pct $wake_error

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
    dict set params delay $delay
    dict set params vdd $vdd
    dict set params f_tank [dict get $tank f_tank]
    dict set params q_tank [dict get $tank q_tank]
    lassign [flip_times] drive_at sleep stop_flip
    lassign [::siecar::model::flip [dict merge $params [dict create drive [scan $setting %b] drive_at $drive_at sleep $sleep]] \
        $hertz [expr {$car_start + 0.5e-9}] $flip [expr {$flip - 1.2e-6}] $stop_flip $work] model_times model_coil
    set coil_amplitude [::siecar::measure::amplitude $times $coil $hertz $flip]
    set model_amplitude [::siecar::measure::amplitude $model_times $model_coil $hertz $flip]

    # drive setting and standby
    set transistor_setting [::siecar::measure::amplitude $times $coil $hertz $sleep]
    set model_setting [::siecar::measure::amplitude $model_times $model_coil $hertz $sleep]
    set drive_error [expr {100.0 * ($model_setting - $transistor_setting) / $transistor_setting}]
    set transistor_decay [decay $times $coil [dict get $tank f_tank] $sleep]
    set model_decay [decay $model_times $model_coil [dict get $tank f_tank] $sleep]
    set decay_error [expr {100.0 * ($model_decay - $transistor_decay) / $transistor_decay}]
    $say f_tank_mhz [expr {[dict get $tank f_tank] * 1e-6}]
    $say q_tank [dict get $tank q_tank]
    $say delay_ns [expr {$delay * 1e9}]
    $say ion_ma [expr {[dict get $on ion] * 1e3}]
    $say g_on_ms [expr {[dict get $on g_on] * 1e3}]
    $say coil_ma [expr {$coil_amplitude * 1e3}]
    $say model_coil_ma [expr {$model_amplitude * 1e3}]
    foreach drive [lrange $::siecar::modelbench::settings 0 end-1] {
        $say fraction_$drive [dict get $on fraction_$drive]
    }
    $say coil_${setting}_ma [expr {$transistor_setting * 1e3}]
    $say model_coil_${setting}_ma [expr {$model_setting * 1e3}]
    $say drive_error_pct $drive_error
    $say decay_ns [expr {$transistor_decay * 1e9}]
    $say model_decay_ns [expr {$model_decay * 1e9}]
    $say decay_error_pct $decay_error
    $say modes_err_pct [worst [list $wake_error $drive_error $decay_error]]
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

source [file join [file dirname [file normalize [info script]]] search.tcl]

namespace eval ::siecar::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable keys {table d0 d1 k dead_below tau slew_up slew_down delay ion g_on vdd f_tank q_tank
                   wake fraction_00 fraction_01 fraction_10 fraction_11 iv iv_step
                   mode code_a code_b code_c step_b step_c stop f_car car_start flip from drive drive_at sleep rise}
}

# REAL-NUMBER MODEL RUNS
# Every run goes through model/siecar_model_tb.sv in Icarus, so the curve,
# the steps and the phase flip all come from the same SystemVerilog that the
# search runs on.

proc ::siecar::model::simulate {params workdir} {
    variable root
    variable keys
    set files [list [file join $root model siecar_carrier.sv] [file join $root model siecar_bpsk.sv] \
        [file join $root model siecar_top.sv] [file join $root model siecar_model_tb.sv]]
    set arguments {}
    dict for {key value} $params {
        if {$key ni $keys} {
            error "unknown model parameter '$key'"
        }
        if {$key eq "table"} {
            lappend arguments {*}[::siecar::search::table_arguments $value]
        } elseif {$key eq "iv"} {
            lappend arguments +iv_count=[llength $value]
            set index 0
            foreach amps $value {
                if {![string is double -strict $amps]} {
                    error "point $index of the model's DC curve must be a number, not '$amps'"
                }
                lappend arguments +iv$index=[format %.17g $amps]
                incr index
            }
        } elseif {$key eq "mode"} {
            if {$value ni {curve steps flip wake}} {
                error "model mode is curve, steps, flip or wake, not '$value'"
            }
            lappend arguments +mode=$value
        } elseif {![string is double -strict $value]} {
            error "model parameter $key must be a number, not '$value'"
        } elseif {$key in {dead_below code_a code_b code_c drive}} {
            lappend arguments +$key=[expr {int($value)}]
        } else {
            lappend arguments +$key=[format %.17g $value]
        }
    }
    set image [::siecar::search::build [file normalize $workdir] siecar_model_tb $files]
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        set said [lsearch -all -inline -regexp [split $output \n] {^(?!(curve|edge|coil) )}]
        error "the model run failed: [string range [join $said \n] 0 400]"
    }
    return [split $output \n]
}

# Frequency at every code: a list of 256 values.
proc ::siecar::model::curve {params workdir} {
    set found {}
    foreach line [simulate [dict merge $params {mode curve}] $workdir] {
        if {[regexp {^curve (\d+) (\S+)$} $line -> code hertz]} {
            if {$code != [llength $found] || ![string is double -strict $hertz]} {
                error "the model's curve is garbled at '$line'"
            }
            lappend found $hertz
        }
    }
    if {[llength $found] != 256} {
        error "the model printed [llength $found] codes of its curve, not 256"
    }
    return $found
}

# Rising carrier edges through two code steps.
proc ::siecar::model::edges {params codes steps stop workdir} {
    lassign $codes a b c
    lassign $steps step_b step_c
    set run [dict merge $params [dict create mode steps code_a $a code_b $b code_c $c \
        step_b $step_b step_c $step_c stop $stop]]
    set found {}
    foreach line [simulate $run $workdir] {
        if {[regexp {^edge (\S+)$} $line -> time]} {
            lappend found $time
        }
    }
    if {[llength $found] < 3} {
        error "the model's carrier gave [llength $found] edges"
    }
    return $found
}

# Coil current through a phase flip: {times amps}.
proc ::siecar::model::flip {params f_car car_start flip from stop workdir} {
    set run [dict merge $params [dict create mode flip f_car $f_car car_start $car_start flip $flip \
        from $from stop $stop]]
    set times {}
    set amps {}
    foreach line [simulate $run $workdir] {
        if {[regexp {^coil (\S+) (\S+) (\S+)$} $line -> time amp]} {
            lappend times $time
            lappend amps $amp
        }
    }
    if {[llength $times] < 10} {
        error "the model printed [llength $times] samples of the coil current"
    }
    return [list $times $amps]
}

# Rising CAR edges of the whole model at code_a, with EN low from sleep to
# rise and the code stepped to code_b in standby.
proc ::siecar::model::wake {params codes sleep rise stop workdir} {
    lassign $codes a b
    set run [dict merge $params [dict create mode wake code_a $a code_b $b sleep $sleep rise $rise stop $stop]]
    set found {}
    foreach line [simulate $run $workdir] {
        if {[regexp {^edge (\S+)$} $line -> time]} {
            lappend found $time
        }
    }
    return $found
}

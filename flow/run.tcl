package require json

namespace eval ::siecar::flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
    variable logic_macro siecar_search_macro
    variable analog_macro siecar_top

    # Shared nets: {logic's direction, analog macro's direction}
    variable shared {
        EN {INPUT INPUT}
        CAR {INPUT OUTPUT}
        D7 {OUTPUT INPUT} D6 {OUTPUT INPUT} D5 {OUTPUT INPUT} D4 {OUTPUT INPUT}
        D3 {OUTPUT INPUT} D2 {OUTPUT INPUT} D1 {OUTPUT INPUT} D0 {OUTPUT INPUT}
    }

    # Leakage is read at tt and at the kit's hottest fast Liberty, where it
    # peaks. The timing's fast corner is the cold one, where hold binds.
    variable leakage_libraries {
        tt   sky130_fd_sc_hd__tt_025C_1v80.lib
        fast sky130_fd_sc_hd__ff_100C_1v95.lib
    }
}

# READING

# The worst setup and hold slack over both corners and the logic area, from
# the lines that flow/final_sta.tcl prints.
proc ::siecar::flow::read_timing {text} {
    variable corners
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^siecar (\S+) (.*)$} [string trim $line] -> name rest]} {
            continue
        }
        if {$name eq "area"} {
            set key area
            set value [string trim $rest]
        } elseif {$name in {setup hold} && [regexp {^(\S+) (\S+)$} $rest -> corner value]} {
            if {$corner ni $corners} {
                error "slack for an unknown corner '$corner'"
            }
            set key [list $name $corner]
        } else {
            error "unreadable line '$line'"
        }
        if {[dict exists $found $key]} {
            error "'$key' was printed twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "'$key' is '$value', not a number"
        }
        # OpenSTA gives an infinite slack where no path was timed.
        if {abs($value) >= 1e20} {
            error "'$key' found no timed path"
        }
        dict set found $key $value
    }

    set figures {}
    foreach check {setup hold} {
        set slacks {}
        foreach corner $corners {
            if {![dict exists $found [list $check $corner]]} {
                error "no $check slack at the $corner corner"
            }
            lappend slacks [dict get $found [list $check $corner]]
        }
        dict set figures $check [tcl::mathfunc::min {*}$slacks]
    }
    if {![dict exists $found area]} {
        error "no area"
    }
    if {[dict get $found area] <= 0} {
        error "an area of [dict get $found area]"
    }
    dict set figures area [dict get $found area]
    return $figures
}

# Detailed-route violations from the route step's metrics, which must agree
# with the violations listed in its report.
proc ::siecar::flow::read_violations {metrics report} {
    foreach file [list $metrics $report] {
        if {![file isfile $file]} {
            error "no [file tail $file]"
        }
    }
    set stream [open $metrics]
    set text [read $stream]
    close $stream
    if {[catch {::json::json2dict $text} values]} {
        error "[file tail $metrics] is not JSON"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $values $key]} {
        error "[file tail $metrics] has no $key"
    }
    set count [dict get $values $key]
    if {![string is digit -strict $count]} {
        error "$key is '$count'"
    }

    set stream [open $report]
    set listed [regexp -all -line {^\s*violation type:} [read $stream]]
    close $stream
    if {$listed != $count} {
        error "[file tail $report] lists $listed violations and the metrics $count"
    }
    return $count
}

# The supply at which a Liberty file gives its cells' power.
proc ::siecar::flow::liberty_supply {file} {
    if {![file isfile $file]} {
        error "no [file tail $file]"
    }
    set stream [open $file]
    set head [read $stream 65536]
    close $stream
    if {![regexp -line {^\s*nom_voltage\s*:\s*([^;]*);} $head -> volts]} {
        error "[file tail $file] gives no nom_voltage"
    }
    set volts [string trim $volts]
    if {![string is double -strict $volts] || $volts <= 0} {
        error "[file tail $file] gives nom_voltage as '$volts'"
    }
    return $volts
}

# Leakage current in nA at each corner, from the watts that
# flow/leakage.tcl prints and each corner's supply in volts.
proc ::siecar::flow::read_leakage {text supplies} {
    set watts {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "siecar *" $line]} {
            continue
        }
        if {![regexp {^siecar leakage (\S+) (\S+)$} $line -> corner value]} {
            error "unreadable line '$line'"
        }
        if {![dict exists $supplies $corner]} {
            error "leakage for an unknown corner '$corner'"
        }
        if {[dict exists $watts $corner]} {
            error "the $corner leakage was printed twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "the $corner leakage is '$value', not a number"
        }
        # A routed block always leaks, so zero means no cell was costed.
        if {$value <= 0} {
            error "the $corner leakage is $value W"
        }
        dict set watts $corner $value
    }

    set figures {}
    dict for {corner volts} $supplies {
        if {![dict exists $watts $corner]} {
            error "no leakage at the $corner corner"
        }
        dict set figures $corner [expr {[dict get $watts $corner] / $volts * 1e9}]
    }
    return $figures
}

# CARRIER INPUT
# Pins on the CAR net of the routed netlist that are not the clock pin of a
# kit clock gate, as "instance cell pin". The whole-circuit benches load CAR
# with one such gate, whose output stays low once the search has finished,
# so any other load would draw current there that they do not count. An
# assign that names CAR is counted too, because it hides its loads.
proc ::siecar::flow::ungated_car_loads {text} {
    set body [regsub -all {//[^\n]*} $text ""]
    if {![regexp {\mmodule\s+\S+} $body] || ![regexp {\mendmodule\M} $body]} {
        error "the routed netlist has no whole module"
    }
    set loads {}
    set gates 0
    foreach statement [lrange [split [regsub -all {\s+} $body " "] ";"] 0 end-1] {
        set statement [string trim $statement]
        if {[string match "assign *" $statement]} {
            if {[regexp {(^|[^\w\\.$\[])CAR($|[^\w\[])} [lindex [split $statement =] 1]]} {
                lappend loads "assign [string range $statement 7 end]"
            }
            continue
        }
        if {![regexp {^(\S+) (\\\S+|[A-Za-z_][\w$]*) ?\((.*)\)$} $statement -> cell instance ports]
                || $cell eq "module"} {
            continue
        }
        foreach {- pin net} [regexp -all -inline {\.(\w+)\(\s*([^()]*?)\s*\)} $ports] {
            if {![regexp {(^|[^\w\\.$\[])CAR($|[^\w\[])} $net]} {
                continue
            }
            if {$net eq "CAR" && [string match sky130_fd_sc_hd__dlclkp_* $cell] && $pin eq "CLK"} {
                incr gates
            } else {
                lappend loads "$instance $cell $pin"
            }
        }
    }
    if {$gates == 0 && ![llength $loads]} {
        error "nothing in the routed netlist takes CAR"
    }
    return $loads
}

proc ::siecar::flow::read_car_loads {path} {
    if {![file isfile $path]} {
        error "no routed netlist [file tail $path]"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return [ungated_car_loads $text]
}

# ABUTMENT
# Pins of a LEF macro, {name direction} in the order written.
proc ::siecar::flow::lef_pins {text macro} {
    set inside 0
    set ended 0
    set pin ""
    set pins {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words first second third
        if {!$inside} {
            if {$first eq "MACRO" && $second eq $macro} {
                set inside 1
            }
            continue
        }
        if {$first eq "END" && $second eq $macro && $pin eq ""} {
            set ended 1
            break
        }
        if {$first eq "PIN" && $pin eq ""} {
            set pin $second
            if {[dict exists $pins $pin]} {
                error "pin $pin of $macro is written twice"
            }
            dict set pins $pin ""
        } elseif {$first eq "DIRECTION" && $pin ne ""} {
            dict set pins $pin [string toupper $second]
        } elseif {$first eq "END" && $second eq $pin && $pin ne ""} {
            if {[dict get $pins $pin] eq ""} {
                error "pin $pin of $macro has no direction"
            }
            set pin ""
        }
    }
    if {!$inside} {
        error "the LEF has no macro $macro"
    }
    if {!$ended} {
        error "macro $macro is cut short"
    }
    if {![dict size $pins]} {
        error "macro $macro has no pins"
    }
    return $pins
}

# Nets that the two macros share, each an output of one and an input of the
# other. Returns the shared names that either macro lacks or drives the wrong
# way, as "name: reason".
proc ::siecar::flow::unmatched {logic analog} {
    variable shared
    set found {}
    dict for {name way} $shared {
        lassign $way logic_direction analog_direction
        foreach {side pins wanted} [list logic $logic $logic_direction analog $analog $analog_direction] {
            if {![dict exists $pins $name]} {
                lappend found "$name: no pin in the $side macro"
            } elseif {[dict get $pins $name] ne $wanted} {
                lappend found "$name: [dict get $pins $name] in the $side macro, not $wanted"
            }
        }
    }
    return $found
}

proc ::siecar::flow::read_lef {path macro} {
    if {![file isfile $path]} {
        error "no LEF [file tail $path]"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return [lef_pins $text $macro]
}

# RUNNING

proc ::siecar::flow::need {} {
    foreach tool {make openroad yosys klayout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    if {![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "no ORFS Makefile under FLOW_HOME"
    }
}

# make on the stock Makefile, run from the work folder so that nothing is
# written under FLOW_HOME.
proc ::siecar::flow::run_make {work log targets} {
    variable root
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        FLOW_HOME=$::env(FLOW_HOME) WORK_HOME=$work NUM_CORES=2 \
        OPENROAD_EXE=[lindex [auto_execok openroad] 0] \
        YOSYS_EXE=[lindex [auto_execok yosys] 0] {*}$targets]
    set here [pwd]
    cd $work
    set failed [catch {exec {*}$command >& $log} message]
    cd $here
    if {$failed} {
        set stream [open $log]
        set lines [lrange [split [string trimright [read $stream]] \n] end-25 end]
        close $stream
        puts stderr [join $lines \n]
        error "the flow failed ($message); see $log"
    }
}

proc ::siecar::flow::variables {work names} {
    set log [file join $work variables.log]
    run_make $work $log [lmap name $names {string cat print- $name}]
    set stream [open $log]
    set text [read $stream]
    close $stream
    set values {}
    foreach name $names {
        if {![regexp -line "^$name: (.*)\$" $text -> value] || [string trim $value] eq ""} {
            error "the flow does not name $name"
        }
        dict set values $name [string trim $value]
    }
    return $values
}

proc ::siecar::flow::main {build} {
    variable root
    need
    set work [file join [file normalize $build] orfs]
    file delete -force $work
    file mkdir $work

    set started [clock seconds]
    run_make $work [file join $work flow.log] {finish generate_abstract}
    puts stderr "flow: ORFS took [expr {[clock seconds] - $started}] s"

    set folders [variables $work {RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES}]
    set violations [read_violations \
        [file join [dict get $folders LOG_DIR] 5_2_route.json] \
        [file join [dict get $folders REPORTS_DIR] 5_route_drc.rpt]]

    set ::env(SIECAR_RESULTS) [dict get $folders RESULTS_DIR]
    set ::env(SIECAR_SDC) [file join $root flow siecar_search.sdc]
    set ::env(SIECAR_SLOW_LIB) [dict get $folders SLOW_LIB_FILES]
    set ::env(SIECAR_FAST_LIB) [dict get $folders FAST_LIB_FILES]
    set script [file join $root flow final_sta.tcl]
    if {[catch {exec openroad -exit -no_init -threads 1 $script 2>@1} output]} {
        puts stderr $output
        error "the final timing run failed"
    }
    set figures [read_timing $output]

    variable leakage_libraries
    set folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set supplies {}
    dict for {corner library} $leakage_libraries {
        dict set supplies $corner [liberty_supply [file join $folder $library]]
    }
    set ::env(SIECAR_TT_LIB) [file join $folder [dict get $leakage_libraries tt]]
    set ::env(SIECAR_LEAKAGE_FAST_LIB) [file join $folder [dict get $leakage_libraries fast]]
    set script [file join $root flow leakage.tcl]
    if {[catch {exec openroad -exit -no_init -threads 1 $script 2>@1} output]} {
        puts stderr $output
        error "the leakage run failed"
    }
    set leakage [read_leakage $output $supplies]

    # The analog macro's LEF comes from make layout.
    variable logic_macro
    variable analog_macro
    set logic [read_lef [file join [dict get $folders RESULTS_DIR] $logic_macro.lef] $logic_macro]
    set analog [read_lef [file join $root build layout $analog_macro.lef] $analog_macro]
    set unmatched [unmatched $logic $analog]
    foreach line $unmatched {
        puts stderr "flow: $line"
    }
    set car_loads [read_car_loads [file join [dict get $folders RESULTS_DIR] 6_final.v]]
    foreach load $car_loads {
        puts stderr "flow: CAR reaches $load"
    }

    puts "setup_slack_ns = [format %.4f [dict get $figures setup]]"
    puts "hold_slack_ns = [format %.4f [dict get $figures hold]]"
    puts "route_violations = $violations"
    puts "area_um2 = [format %.1f [dict get $figures area]]"
    puts "leakage_tt_na = [format %.3f [dict get $leakage tt]]"
    puts "leakage_fast_na = [format %.1f [dict get $leakage fast]]"
    puts "logic_pins = [dict size $logic]"
    puts "unmatched_pins = [llength $unmatched]"
    puts "ungated_car_loads = [llength $car_loads]"
    puts stderr "flow: [expr {[clock seconds] - $started}] s in all"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh flow/run.tcl BUILD-FOLDER"
        exit 2
    }
    if {[catch {::siecar::flow::main [lindex $argv 0]} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}

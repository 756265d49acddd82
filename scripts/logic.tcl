set root [file dirname [file dirname [file normalize [info script]]]]

if {$argc > 1} {
    puts stderr "usage: tclsh scripts/logic.tcl ?build-directory?"
    exit 2
}
if {$argc == 1} {
    set build [file normalize [lindex $argv 0]]
} else {
    set build [file join $root build logic]
}
file mkdir $build

# BENCHES
# Each bench also prints how much it ran, so an empty run is caught.
set benches {
    siecar_search_tb failures        {^cases = ([0-9]+)$}
    siecar_reset_tb  unknown_outputs {^checks = ([0-9]+)$}
}

proc run_bench {root build bench figure ran} {
    set sources [list \
        [file join $root rtl siecar_clock_gate.sv] \
        [file join $root rtl siecar_search.sv] \
        [file join $root model siecar_carrier.sv] \
        [file join $root model siecar_search_rig.sv] \
        [file join $root tb $bench.sv]]
    set image [file join $build $bench.vvp]

    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "$bench does not compile: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "$bench failed in vvp: $output"
    }

    foreach line [split $output \n] {
        if {[string match FAIL* $line]} {
            puts stderr $line
        }
    }

    if {![regexp -line $ran $output -> count] || $count == 0} {
        error "$bench ran no case"
    }
    set found [regexp -all -line -inline "^$figure = (.*)\$" $output]
    if {[llength $found] != 2} {
        error "$bench printed [expr {[llength $found] / 2}] lines of $figure, not one"
    }
    set value [string trim [lindex $found 1]]
    if {![string is digit -strict $value]} {
        error "$bench printed $figure as '$value'"
    }
    return $value
}

# RUN
set broken 0
foreach {bench figure ran} $benches {
    if {[catch {run_bench $root $build $bench $figure $ran} value]} {
        puts stderr "logic: $value"
        set broken 1
    } else {
        puts "$figure = $value"
    }
}
exit $broken

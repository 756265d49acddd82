package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
set cases [file join $root tests cases]
set folder [file join $root build tests spice]
file delete -force $folder
file mkdir $folder
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_HEADER) [file join $cases spice_header.spice]
set env(SIGNOFF_NETLIST) [file join $cases spice_netlist.spice]

# A deck body that prints the divider's output from a source of the given
# volts, as "out = value".
proc divided {volts} {
    return [join [list "vin in 0 $volts" "xhalf in out 0 half" ".op" ".control" "run" \
        "print v(out)" ".endc"] \n]
}

proc printed {text} {
    if {![regexp -line {^v\(out\)\s*=\s*(\S+)} $text -> value]} {
        return "none"
    }
    return [format %.4g $value]
}

# RUNS

test run-one {one run prints half its source} -body {
    printed [::siecar::spice::run one [divided {{vdd}}]]
} -result 0.9

test together-order {two runs at once return their logs in the order given} -body {
    lmap text [::siecar::spice::run_together [list high [divided 1.6] low [divided 0.4]]] {printed $text}
} -result {0.8 0.2}

test together-order-swapped {the same runs named the other way round} -body {
    lmap text [::siecar::spice::run_together [list low [divided 0.4] high [divided 1.6]]] {printed $text}
} -result {0.2 0.8}

test together-failure {an error in the first run fails the pair once the second has finished} -body {
    file delete [file join $folder good.log]
    set failed [catch {::siecar::spice::run_together [list bad "xnone in out 0 nosuchcell\n.op" good [divided 1.0]]} message]
    set stream [open [file join $folder good.log]]
    set log [read $stream]
    close $stream
    list $failed [string match "ngspice*bad*" $message] [printed $log]
} -result {1 1 0.5}

test run-unset {a run outside signoff fails} -body {
    set saved $env(SIGNOFF_HEADER)
    unset env(SIGNOFF_HEADER)
    set failed [catch {::siecar::spice::run one [divided 1.0]} message]
    set env(SIGNOFF_HEADER) $saved
    list $failed $message
} -result {1 {SIGNOFF_HEADER is not set; this bench runs under signoff}}

cleanupTests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure measure.tcl]
namespace import ::siecar::measure::*
set cases [file join $root tests cases]
set work [file join $root build tests wires]
file mkdir $work

# READING

test wires-read {resistors are grouped by net} -body {
    set nets [read_wires [file join $cases wires_known.spice]]
    list [lsort [dict keys $nets]] [llength [dict get $nets m7]] [llength [dict get $nets VREF]]
} -result {{VREF XDAC.n0 m7} 3 4}

test wires-read-suffix {a net whose own name ends in .n0 keeps it} -body {
    set nets [read_wires [file join $cases wires_known.spice]]
    lsort [dict get $nets XDAC.n0]
} -result {{XDAC.n0 XDAC.n0.n1 3} {XDAC.n0.n1 XDAC.n0.t0 4} {XDAC.n0.n1 XDAC.n0.t1 5}}

test wires-crossed {a resistor between two nets fails} -body {
    read_wires [file join $cases wires_crossed.spice]
} -returnCodes error -result {line 2 joins nets m7 and s7}

test wires-missing {a missing netlist fails} -body {
    read_wires [file join $cases no_such.spice]
} -returnCodes error -match glob -result {no netlist at *}

test wires-garbled {a resistance that is not a number fails} -body {
    read_wires [file join $cases wires_garbled.spice]
} -returnCodes error -match glob -result {line 2: 'twenty' is not a resistance}

test wires-none {a netlist with no wire resistor fails} -body {
    read_wires [file join $cases wires_none.spice]
} -returnCodes error -match glob -result {*holds no extracted wire resistor}

# RESISTANCE

test wires-series {terminals through a star read the two arms in series} -body {
    set nets [read_wires [file join $cases wires_known.spice]]
    format %.6f [wire_resistances [dict get $nets m7] {{m7.t0 m7.t1}} $work]
} -result 30.000000

test wires-parallel {two equal arms read half of one} -body {
    set nets [read_wires [file join $cases wires_known.spice]]
    format %.6f [wire_resistances [dict get $nets VREF] {{VREF VREF.t1}} $work]
} -result 14.000000

test wires-symmetric {the resistance reads the same from either end} -body {
    set nets [read_wires [file join $cases wires_known.spice]]
    set m7 [dict get $nets m7]
    lassign [wire_resistances $m7 {{m7.t1 m7.t2} {m7.t2 m7.t1}} $work] forth back
    list [format %.6f $forth] [expr {abs($forth - $back) < 1e-6}]
} -result {25.000000 1}

test wires-open {terminals that no wire joins fail} -body {
    set nets [read_wires [file join $cases wires_open.spice]]
    wire_resistances [dict get $nets m7] {{m7.t0 m7.t1}} $work
} -returnCodes error -match glob -result {*not joined by wire}

test wires-absent {a node that is not on the net fails} -body {
    set nets [read_wires [file join $cases wires_known.spice]]
    wire_resistances [dict get $nets m7] {{m7.t0 m7.t9}} $work
} -returnCodes error -match glob -result {node m7.t9 is not on the net}

# WORST

test wires-worst-pairs {the worst pair of an inner net is the longest path} -body {
    set nets [read_wires [file join $cases wires_known.spice]]
    lassign [wire_worst [dict get $nets m7] $work] ohms from to
    list [format %.3f $ohms] $from $to
} -result {30.000 m7.t0 m7.t1}

test wires-worst-order {the worst does not depend on the order of the resistors} -body {
    set nets [read_wires [file join $cases wires_known.spice]]
    lassign [wire_worst [lreverse [dict get $nets m7]] $work] ohms from to
    list [format %.3f $ohms] $from $to
} -result {30.000 m7.t0 m7.t1}

test wires-worst-port {a bus is judged from its port to each terminal} -body {
    set nets [read_wires [file join $cases wires_known.spice]]
    lassign [wire_worst [dict get $nets VREF] $work VREF] ohms from to
    list [format %.3f $ohms] $from $to
} -result {14.000 VREF VREF.t1}

test wires-worst-port-order {the bus worst holds with the other terminal first} -body {
    set nets [read_wires [file join $cases wires_known.spice]]
    set swapped [string map {VREF.t0 VREF.tX VREF.t1 VREF.t0} [dict get $nets VREF]]
    set swapped [string map {VREF.tX VREF.t1} $swapped]
    lassign [wire_worst $swapped $work VREF] ohms from to
    list [format %.3f $ohms] $from $to
} -result {14.000 VREF VREF.t0}

test wires-worst-chosen {a bus is judged at the terminals it is given} -body {
    set nets [read_wires [file join $cases wires_known.spice]]
    lassign [wire_worst [dict get $nets VREF] $work VREF VREF.t0] ohms from to
    list [format %.3f $ohms] $from $to
} -result {10.000 VREF VREF.t0}

cleanupTests

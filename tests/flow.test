package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow run.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set stream [open [file join $::cases $name]]
    set text [read $stream]
    close $stream
    return $text
}

# TIMING

test flow-timing-known {the worst setup is the slow corner's and the worst hold the fast one's} -body {
    set figures [::siecar::flow::read_timing [case_text flow_sta_known.log]]
    list [dict get $figures setup] [dict get $figures hold] [dict get $figures area]
} -result {3.64495910437862 0.20189409049361517 5981.9872}

test flow-timing-swapped {a negative setup slack at fast and the worst hold at slow are found} -body {
    set figures [::siecar::flow::read_timing [case_text flow_sta_swapped.log]]
    list [dict get $figures setup] [dict get $figures hold] [dict get $figures area]
} -result {-0.125 0.04 6120.5}

test flow-timing-missing {a corner without its hold slack fails} -body {
    ::siecar::flow::read_timing [case_text flow_sta_missing.log]
} -returnCodes error -result {no hold slack at the fast corner}

test flow-timing-garbled {a slack that is not a number fails} -body {
    ::siecar::flow::read_timing [case_text flow_sta_garbled.log]
} -returnCodes error -result {'hold fast' is '-nan', not a number}

test flow-timing-untimed {an infinite slack, where nothing was timed, fails} -body {
    ::siecar::flow::read_timing [case_text flow_sta_untimed.log]
} -returnCodes error -result {'setup slow' found no timed path}

test flow-timing-twice {a slack printed twice fails} -body {
    ::siecar::flow::read_timing [case_text flow_sta_twice.log]
} -returnCodes error -result {'hold fast' was printed twice}

test flow-timing-empty {output without figures fails} -body {
    ::siecar::flow::read_timing "OpenROAD 26Q2\nError: final_sta.tcl, 12 boom\n"
} -returnCodes error -result {no setup slack at the slow corner}

# ROUTE

test flow-route-clean {a clean route reads zero} -body {
    ::siecar::flow::read_violations [file join $cases flow_route_clean.json] [file join $cases flow_route_clean.rpt]
} -result 0

test flow-route-three {three violations read three} -body {
    ::siecar::flow::read_violations [file join $cases flow_route_three.json] [file join $cases flow_route_three.rpt]
} -result 3

test flow-route-disagree {metrics that disagree with the report fail} -body {
    ::siecar::flow::read_violations [file join $cases flow_route_clean.json] [file join $cases flow_route_three.rpt]
} -returnCodes error -result {flow_route_three.rpt lists 3 violations and the metrics 0}

test flow-route-missing {a missing report fails} -body {
    ::siecar::flow::read_violations [file join $cases flow_route_clean.json] [file join $cases no_such.rpt]
} -returnCodes error -result {no no_such.rpt}

test flow-route-unnamed {metrics without the violation count fail} -body {
    ::siecar::flow::read_violations [file join $cases flow_route_unnamed.json] [file join $cases flow_route_clean.rpt]
} -returnCodes error -result {flow_route_unnamed.json has no detailedroute__route__drc_errors}

test flow-route-garbled {metrics that are not JSON fail} -body {
    ::siecar::flow::read_violations [file join $cases flow_route_garbled.json] [file join $cases flow_route_clean.rpt]
} -returnCodes error -result {flow_route_garbled.json is not JSON}

test flow-route-fraction {a count that is not a whole number fails} -body {
    ::siecar::flow::read_violations [file join $cases flow_route_fraction.json] [file join $cases flow_route_clean.rpt]
} -returnCodes error -result {detailedroute__route__drc_errors is '2.5'}

cleanupTests

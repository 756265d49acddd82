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

# CARRIER INPUT

test flow-car-gated {CAR on a clock gate's clock pin alone leaves no ungated load, whatever else is named like it} -body {
    ::siecar::flow::read_car_loads [file join $cases flow_car_gated.v]
} -result {}

test flow-car-tree {CAR into a clock buffer is an ungated load} -body {
    ::siecar::flow::read_car_loads [file join $cases flow_car_tree.v]
} -result {{clkbuf_0_CAR sky130_fd_sc_hd__clkbuf_16 A}}

test flow-car-mixed {a flip-flop clocked by CAR and CAR on a gate's enable are found beside a proper gate} -body {
    ::siecar::flow::read_car_loads [file join $cases flow_car_mixed.v]
} -result {{\search.gate_meta$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 CLK} {\search.wrong_pin sky130_fd_sc_hd__dlclkp_1 GATE}}

test flow-car-assign {an assign that copies CAR counts as a load} -body {
    llength [::siecar::flow::read_car_loads [file join $cases flow_car_assign.v]]
} -result 1

test flow-car-none {a netlist in which nothing takes CAR fails} -body {
    ::siecar::flow::read_car_loads [file join $cases flow_car_none.v]
} -returnCodes error -result {nothing in the routed netlist takes CAR}

test flow-car-cut {a netlist cut short fails} -body {
    ::siecar::flow::read_car_loads [file join $cases flow_car_cut.v]
} -returnCodes error -result {the routed netlist has no whole module}

test flow-car-missing {a missing netlist fails} -body {
    ::siecar::flow::read_car_loads [file join $cases flow_car_absent.v]
} -returnCodes error -result {no routed netlist flow_car_absent.v}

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

# LEAKAGE
# 3.6 nW at 1.8 V is 2 nA, and 7.8 uW at 1.95 V is 4 uA.

set supplies {tt 1.8 fast 1.95}

test flow-leakage-known {watts at each corner become nA at its supply} -body {
    set figures [::siecar::flow::read_leakage "OpenROAD 26Q2\nsiecar leakage tt 3.6e-9\nsiecar leakage fast 7.8e-6\n" $supplies]
    list [format %.4f [dict get $figures tt]] [format %.2f [dict get $figures fast]]
} -result {2.0000 4000.00}

test flow-leakage-order {the fast corner printed first keeps each figure with its corner} -body {
    set figures [::siecar::flow::read_leakage "siecar leakage fast 7.8e-6\nsiecar leakage tt 3.6e-9" $supplies]
    list [format %.4f [dict get $figures tt]] [format %.2f [dict get $figures fast]]
} -result {2.0000 4000.00}

test flow-leakage-missing {a corner without its leakage fails} -body {
    ::siecar::flow::read_leakage "siecar leakage tt 3.6e-9\nError: leakage.tcl, 30 boom" $supplies
} -returnCodes error -result {no leakage at the fast corner}

test flow-leakage-garbled {a leakage that is not a number fails} -body {
    ::siecar::flow::read_leakage "siecar leakage tt nan\nsiecar leakage fast 7.8e-6" $supplies
} -returnCodes error -result {the tt leakage is 'nan', not a number}

test flow-leakage-zero {a leakage of zero, where no cell was costed, fails} -body {
    ::siecar::flow::read_leakage "siecar leakage tt 0.0\nsiecar leakage fast 7.8e-6" $supplies
} -returnCodes error -result {the tt leakage is 0.0 W}

test flow-leakage-twice {a leakage printed twice fails} -body {
    ::siecar::flow::read_leakage "siecar leakage tt 3.6e-9\nsiecar leakage tt 3.7e-9\nsiecar leakage fast 7.8e-6" $supplies
} -returnCodes error -result {the tt leakage was printed twice}

test flow-leakage-corner {leakage at a corner that was not asked for fails} -body {
    ::siecar::flow::read_leakage "siecar leakage slow 3.6e-9" $supplies
} -returnCodes error -result {leakage for an unknown corner 'slow'}

test flow-supply-known {the supply is the Liberty's nominal voltage} -setup {
    set file [makeFile "library (\"hd_ff\") \{\n    nom_temperature : 100.00000000;\n    nom_voltage : 1.9500000000;\n" flow_supply.lib]
} -body {
    ::siecar::flow::liberty_supply $file
} -cleanup {
    removeFile flow_supply.lib
} -result 1.9500000000

test flow-supply-absent {a Liberty without a nominal voltage fails} -setup {
    set file [makeFile "library (\"hd_ff\") \{\n    nom_temperature : 100.00000000;\n" flow_supply.lib]
} -body {
    ::siecar::flow::liberty_supply $file
} -cleanup {
    removeFile flow_supply.lib
} -returnCodes error -result {flow_supply.lib gives no nom_voltage}

test flow-supply-garbled {a nominal voltage that is not a number fails} -setup {
    set file [makeFile "library (\"hd_ff\") \{\n    nom_voltage : high;\n" flow_supply.lib]
} -body {
    ::siecar::flow::liberty_supply $file
} -cleanup {
    removeFile flow_supply.lib
} -returnCodes error -result {flow_supply.lib gives nom_voltage as 'high'}

test flow-supply-missing {a missing Liberty fails} -body {
    ::siecar::flow::liberty_supply [file join $cases no_such.lib]
} -returnCodes error -result {no no_such.lib}

# ABUTMENT

test flow-lef-pins {the pins and directions of a macro are read in order} -body {
    set pins [::siecar::flow::read_lef [file join $cases flow_logic.lef] siecar_search_macro]
    list [dict size $pins] [dict get $pins CAR] [dict get $pins D0] [lindex [dict keys $pins] 0]
} -result {16 INPUT OUTPUT CLK_REF}

test flow-lef-match {the two macros share EN, CAR and D7 to D0 with opposite directions} -body {
    ::siecar::flow::unmatched [::siecar::flow::read_lef [file join $cases flow_logic.lef] siecar_search_macro] \
        [::siecar::flow::read_lef [file join $cases flow_analog.lef] siecar_top]
} -result {}

test flow-lef-wrong {a missing pin and a pin driven the wrong way are both found} -body {
    ::siecar::flow::unmatched [::siecar::flow::read_lef [file join $cases flow_logic.lef] siecar_search_macro] \
        [::siecar::flow::read_lef [file join $cases flow_analog_wrong.lef] siecar_top]
} -result {{CAR: INPUT in the analog macro, not OUTPUT} {D3: no pin in the analog macro}}

test flow-lef-swapped {with the macros given the wrong way round every code pin and CAR are found wrong} -body {
    llength [::siecar::flow::unmatched [::siecar::flow::read_lef [file join $cases flow_analog_wrong.lef] siecar_top] \
        [::siecar::flow::read_lef [file join $cases flow_logic.lef] siecar_search_macro]]
} -result 17

test flow-lef-other-macro {a LEF without the named macro fails} -body {
    ::siecar::flow::read_lef [file join $cases flow_logic.lef] siecar_top
} -returnCodes error -result {the LEF has no macro siecar_top}

test flow-lef-cut {a LEF cut short inside the macro fails} -body {
    ::siecar::flow::read_lef [file join $cases flow_analog_cut.lef] siecar_top
} -returnCodes error -result {macro siecar_top is cut short}

test flow-lef-missing {a missing LEF fails} -body {
    ::siecar::flow::read_lef [file join $cases no_such.lef] siecar_top
} -returnCodes error -result {no LEF no_such.lef}

cleanupTests

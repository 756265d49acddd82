# DESIGN
define_corners slow fast
foreach library $::env(SIECAR_SLOW_LIB) {
    read_liberty -corner slow $library
}
foreach library $::env(SIECAR_FAST_LIB) {
    read_liberty -corner fast $library
}
read_db [file join $::env(SIECAR_RESULTS) 6_final.odb]
read_spef [file join $::env(SIECAR_RESULTS) 6_final.spef]
set ::clock_tree_built 1
read_sdc $::env(SIECAR_SDC)

# CONSTRAINTS
# An unclocked register or an unconstrained endpoint would leave the worst
# slack on the paths that remain, so either one stops the run.
sta::redirect_string_begin
set clean [check_setup -verbose -unconstrained_endpoints -no_clock -loops -multiple_clock -generated_clocks]
set warnings [string trim [sta::redirect_string_end]]
if {!$clean || $warnings ne ""} {
    puts stderr $warnings
    error "the routed block is not fully constrained"
}

# SLACK
foreach corner {slow fast} {
    puts "siecar setup $corner [worst_slack -max -corner $corner]"
    puts "siecar hold $corner [worst_slack -min -corner $corner]"
}

# AREA
# Tap and fill cells are left out of the logic's area.
set area 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE_WELLTAP CORE_SPACER}} {
        continue
    }
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
puts "siecar area [expr {double($area) / $micron / $micron}]"

# DESIGN
define_corners tt fast
read_liberty -corner tt $::env(SIECAR_TT_LIB)
read_liberty -corner fast $::env(SIECAR_LEAKAGE_FAST_LIB)
read_db [file join $::env(SIECAR_RESULTS) 6_final.odb]

# VIEWS
# Taps and fillers hold no device and have no Liberty view. Any other cell
# without one would leave its leakage out, so it stops the run.
set libraries [lmap library [get_libs *] {get_name $library}]
if {[llength $libraries] != 2} {
    error "[llength $libraries] Liberty libraries were read, not 2"
}
set missing {}
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE_WELLTAP CORE_SPACER}} {
        continue
    }
    foreach library $libraries {
        if {[llength [get_lib_cells -quiet $library/[$master getName]]] != 1} {
            lappend missing "[$master getName] in $library"
        }
    }
}
if {[llength $missing]} {
    error "no Liberty view for [join [lsort -unique $missing] {, }]"
}

# LEAKAGE
# Every other instance counts, decaps and clock buffers included. The
# figure is in watts at the Liberty's own supply.
foreach corner {tt fast} {
    set power [sta::design_power [sta::find_scene $corner]]
    puts "siecar leakage $corner [lindex $power 2]"
}

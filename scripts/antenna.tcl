# Connectivity and devices are all the check needs, so the extraction skips
# parasitics. The debug flag makes antennacheck print each violation, and
# the two markers bracket its output for the reader.
proc antenna_check {cell} {
    load $cell
    select top cell
    extract do local
    extract no all
    extract all

    puts "antenna begin $cell"
    flush stdout
    antennacheck debug
    antennacheck
    puts "antenna end $cell"
    flush stdout
}

# BATCH RUN
# make antenna runs Magic in the cell's own folder with ANTENNA_CELL naming
# the cell. Tests source this file without it and draw their own cells.
if {[info exists ::env(ANTENNA_CELL)]} {
    set cell $::env(ANTENNA_CELL)
    set root [file dirname [file dirname [file normalize [info script]]]]
    set gds [file join $root build layout $cell.gds]
    if {![file exists $gds]} {
        puts "antenna error: no GDS at $gds"
    } else {
        gds read $gds
        if {[cellname list exists $cell] eq "0"} {
            puts "antenna error: $gds holds no cell $cell"
        } else {
            antenna_check $cell
        }
    }
    quit -noprompt
}

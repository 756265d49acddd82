set here [file dirname [file normalize [info script]]]
foreach part {dac buf ring core} {
    source [file join $here $part.tcl]
}
draw_core
gds write siecar_core.gds
quit -noprompt

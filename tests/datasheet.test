package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]
source [file join $root tests signals.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests datasheet]
file delete -force $scratch
file mkdir $scratch
set ::siecar::datasheet::configs [file join $cases datasheet_config]

# RUN FOLDERS
# A small run in signoff's layout: the case files, and waveforms with a known
# answer written here (the code steps, a flip at the deck's first falling
# DATA edge, and ladders with one known DNL step each).

proc write_text {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc write_wave {path names columns} {
    set text "[join $names { }]\n"
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        set fields {}
        foreach column $columns {
            lappend fields [format %.10e [lindex $column $index]]
        }
        append text [join $fields { }] \n
    }
    write_text $path $text
}

# VRING at every code with one step of 1 + error LSB at code up and one of
# 1 - error at code down, so the endpoints and the LSB stay exact.
proc ladder {up down error} {
    set volts {}
    set volt 0.72
    for {set code 0} {$code < 256} {incr code} {
        if {$code > 0} {
            set step [expr {$code == $up ? 1.0 + $error : $code == $down ? 1.0 - $error : 1.0}]
            set volt [expr {$volt + 2.66e-3 * $step}]
        }
        lappend volts $volt
    }
    return $volts
}

proc codes {} {
    return [lsearch -all [lrepeat 256 x] x]
}

proc make_run {name {model 1}} {
    global cases scratch waves
    set folder [file join $scratch $name]
    set spec [file join $folder spec]
    file delete -force $folder
    file mkdir $spec
    file copy [file join $cases datasheet_run report.json] $folder
    foreach file {table.md values.csv} {
        file copy [file join $cases datasheet_run $file] $spec
    }
    if {![info exists waves]} {
        lassign [sampled 0 11e-6 0.5e-9 [two_steps 49e6 7e6 0.05e-6 0.05e-6]] times car
        set waves [list $times $car]
    }
    write_wave [file join $spec settling tt settling.dat] {time v(car)} $waves
    write_text [file join $spec flow tt command.log] "setup_slack_ns = 3.645\nhold_slack_ns = 0.2019\nroute_violations = 0\narea_um2 = 5982.0\n"
    set flip 5.40401e-6
    lassign [sampled 4.3e-6 6.5e-6 2e-9 "expr {0.8e-3 + 10e-3 * (\$t < $flip ? 1 : -1) * sin(2.0 * acos(-1) * 28.5e6 * \$t)}"] times coil
    write_wave [file join $spec pattern tt pattern.dat] {time i(lcoil)} [list $times $coil]
    file copy [file join $cases datasheet_run pattern.sp] [file join $spec pattern tt]
    foreach {run up down error seed} {tt_sample_2 128 64 0.25 2 ss_cold_sample_1 192 32 0.3 1} {
        write_wave [file join $spec dnl $run dnl.dat] {v-sweep v(vring)} [list [codes] [ladder $up $down $error]]
        write_text [file join $spec dnl $run run.sp] "SIECAR dnl\n.option seed=$seed klu\n.end\n"
    }
    if {$model} {
        file copy [file join $cases datasheet_model] [file join $spec model]
    }
    return $folder
}

proc generate {run arguments} {
    global cases scratch
    set out [file join $scratch [file tail $run]_out]
    file delete -force $out
    ::siecar::datasheet::main [list -run $run -core [file join $cases datasheet_core] -out $out \
        -work [file join $scratch [file tail $run]_work] {*}$arguments]
    return $out
}

proc read_back {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# gnuplot runs in one test only; the others get a stand-in that writes a
# placeholder image where the script asks for one.
proc stand_in {} {
    rename ::siecar::datasheet::gnuplot ::real_gnuplot
    proc ::siecar::datasheet::gnuplot {script} {
        regexp {set output '([^']*)'} [read_back $script] -> image
        write_text $image placeholder
    }
}

proc restore {} {
    rename ::siecar::datasheet::gnuplot {}
    rename ::real_gnuplot ::siecar::datasheet::gnuplot
}

# RESULTS TABLES

test table-read {signoff's table reads a row a line, cells by column} -body {
    set rows [::siecar::datasheet::read_spec_table [file join $cases datasheet_run table.md]]
    set row [lindex $rows 3]
    list [llength $rows] [dict get $row row] [dict get $row worst] [dict get $row where] [dict get [lindex $rows 2] status]
} -result {6 {Linearity: DNL, all 256 codes} 0.3 {ss_cold sample 1} {not met (stretch)}}

test table-garbled {a row short of a cell fails with its line} -body {
    ::siecar::datasheet::read_spec_table [file join $cases datasheet_table_garbled.md]
} -returnCodes error -match glob -result {*line 4 has 7 cells, not 8}

test table-missing {a missing table fails} -body {
    ::siecar::datasheet::read_spec_table [file join $cases no_such_table.md]
} -returnCodes error -match glob -result {no results table at *}

test values-read {values read a row and corner or sample a line} -body {
    set values [::siecar::datasheet::read_values [file join $cases datasheet_run values.csv]]
    set value [lindex $values 11]
    list [llength $values] [dict get $value row] [dict get $value where] [dict get $value value] [dict get $value unit]
} -result {18 linearity {ss_cold sample 1} 0.3 LSB}

test values-garbled {a value that is not a number fails with its line} -body {
    ::siecar::datasheet::read_values [file join $cases datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {*line 3: '5.l9' is not a finite number}

test values-header {a table that is not signoff's values fails} -body {
    ::siecar::datasheet::read_values [file join $cases datasheet_table_garbled.md]
} -returnCodes error -match glob -result {*not row,where,value,unit,netlist}

test values-missing {a missing values table fails} -body {
    ::siecar::datasheet::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {no values table at *}

test config-read {rows, includes, stretch and a cell list over two lines} -body {
    set config [::siecar::datasheet::read_config [file join $cases datasheet_config siecar.toml]]
    set rows {}
    foreach row [dict get $config rows] {
        lappend rows [dict get $row name] [dict get $row locked] [dict get $row stretch]
    }
    set cal [lindex [dict get $config benches] 1]
    list $rows [dict get $cal command] [llength [dict get $cal cell]] \
        [::siecar::datasheet::corner_vdd $config tt] [::siecar::datasheet::core_drawn $config]
} -result {{tuning_low 1 0 calibration 1 0 calibration_stretch 1 1 linearity 1 0 model_agreement 1 0 tuning_floor 0 0} {tclsh scripts/carrier.tcl cal # kept} 3 1.8 1}

test config-garbled {a line that is no key and value fails with its line} -body {
    ::siecar::datasheet::read_toml [file join $cases datasheet_garbled.toml]
} -returnCodes error -match glob -result {*line 3: cannot read 'max 15'}

# WORST VALUES

test worst-max {a row held to a most takes the largest, in either order} -body {
    list [::siecar::datasheet::worst_of {0.2 0.3} "" 0.75] [::siecar::datasheet::worst_of {0.3 0.2} "" 0.75]
} -result {0.3 0.3}

test worst-min {a row held to a least takes the smallest, in either order} -body {
    list [::siecar::datasheet::worst_of {74.8 74.6} 45 ""] [::siecar::datasheet::worst_of {74.6 74.8} 45 ""]
} -result {74.6 74.6}

test worst-window {a row held both ways takes the value nearest a bound} -body {
    list [::siecar::datasheet::worst_of {0.41 -0.62} -1 1] [::siecar::datasheet::worst_of {-0.62 0.41} -1 1] \
        [::siecar::datasheet::worst_of {-0.3 0.7} -1 1]
} -result {-0.62 -0.62 0.7}

test dnl-worst-run {the largest DNL run is picked, in either order, and its folder named} -body {
    set first [list [dict create row linearity where {tt sample 1} value 0.2] [dict create row linearity where {ss_cold sample 3} value 0.35]]
    set second [lreverse $first]
    set picks {}
    foreach values [list $first $second] {
        set worst [::siecar::datasheet::worst_dnl_run $values]
        lappend picks [dict get $worst folder] [dict get [::siecar::datasheet::worst_dnl_run $values tt] where]
    }
    set picks
} -result {ss_cold_sample_3 {tt sample 1} ss_cold_sample_3 {tt sample 1}}

test dnl-worst-none {a run without linearity values fails} -body {
    ::siecar::datasheet::worst_dnl_run [list [dict create row tuning_low where tt value 6.96]] tt
} -returnCodes error -match glob -result {*no linearity value at tt}

# PLOT DATA

test dnl-steps {a wide step at 128 reads +0.25 LSB and a narrow one at 64 reads -0.25} -body {
    set result [::siecar::datasheet::dnl_steps [codes] [ladder 128 64 0.25]]
    set steps [dict get $result steps]
    list [llength $steps] [format %.4f [lindex $steps 127 1]] [format %.4f [lindex $steps 63 1]] \
        [expr {abs([lindex $steps 99 1]) < 1e-9}] [lindex $steps 127 0] [format %.4f [dict get $result worst]]
} -result {255 0.2500 -0.2500 1 128 0.2500}

test cycles-known {a 10 MHz sine reads 10 MHz a cycle, placed mid-cycle} -body {
    lassign [sampled 0 1e-6 0.1e-9 [sine 10e6 0.9 0.9]] times values
    set points [::siecar::datasheet::cycle_frequencies $times $values 0.9 0.05e-6 0.95e-6]
    list [llength $points] [format %.4f [lindex $points 0 0]] [format %.4f [lindex $points 0 1]] [format %.4f [lindex $points end 1]]
} -result {8 0.1500 10.0000 10.0000}

test cycles-step {a step from 7 to 49 MHz reads 7 before and 49 after, not the reverse} -body {
    lassign [sampled 2.5e-6 4e-6 0.5e-9 [chirp 7e6 49e6 3e-6 0.05e-6 1.8]] times values
    set points [::siecar::datasheet::cycle_frequencies $times $values 0.9 2.5e-6 4e-6]
    list [format %.2f [lindex $points 0 1]] [format %.2f [lindex $points end 1]]
} -result {7.00 49.00}

test flip-deck {the first falling DATA edge of F0A6 lies 4 bits after 4 us} -body {
    set flip [::siecar::datasheet::first_flip [file join $cases datasheet_run pattern.sp]]
    expr {abs($flip - (4e-6 + 4 / 2.85e6) - 0.5e-9) < 2e-12}
} -result 1

test flip-none {a deck with no DATA source fails} -body {
    ::siecar::datasheet::first_flip [file join $cases datasheet_garbled.toml]
} -returnCodes error -match glob -result {*has no PWL source Vdata}

test coil-window {the coil trace is timed from the flip and given in mA} -body {
    set points {}
    foreach point [::siecar::datasheet::window {1e-6 2e-6 3e-6 4e-6} {0.001 0.002 -0.003 0.004} 1.5e-6 3.5e-6 2e-6 1e3] {
        lappend points [format "%.6f %.6f" {*}$point]
    }
    set points
} -result {{0.000000 2.000000} {1.000000 -3.000000}}

test model-points-garbled {a transistor point with an unknown role fails} -body {
    set path [file join $scratch points.dat]
    write_text $path "code transistor_hz role\n85 1.7e7 agree\n171 3.1e7 guess\n"
    ::siecar::datasheet::read_points $path
} -returnCodes error -match glob -result {*line 3: role 'guess' is not fit, bracket or agree}

test model-curve-short {a model curve short of 256 codes fails} -body {
    set path [file join $scratch curve.dat]
    write_text $path "code model_hz\n0 6.9e6\n1 7.0e6\n"
    ::siecar::datasheet::read_curve $path
} -returnCodes error -match glob -result {*has 2 codes, not 256}

# WHOLE DATASHEET

test model-missing {without the model folder the generator fails and writes nothing} -setup stand_in -body {
    set run [make_run nomodel 0]
    set failed [catch {generate $run {}} message]
    list $failed [string match "*frequency plot is missing*spec/model folder*no model bench*" $message] \
        [file exists [file join $scratch nomodel_out datasheet.md]]
} -cleanup restore -result {1 1 0}

test model-missing-partial {with -partial it writes the datasheet and says what is missing} -setup stand_in -body {
    set run [make_run nomodel 0]
    set text [read_back [file join [generate $run -partial] datasheet.md]]
    list [string match "*### Frequency against code\n\nThe frequency plot is missing: *" $text] \
        [string match "*This datasheet is partial.*" $text] [string match "*!\\\[frequency\\\]*" $text] \
        [file exists [file join $scratch nomodel_out datasheet frequency.png]]
} -cleanup restore -result {1 1 0 0}

test datasheet-whole {a whole run gives the datasheet and four plots from gnuplot} -body {
    set run [make_run whole]
    set out [generate $run {}]
    set text [read_back [file join $out datasheet.md]]
    set images {}
    foreach name {frequency settling coil dnl} {
        set stream [open [file join $out datasheet $name.png] rb]
        lappend images [string equal [read $stream 4] "\x89PNG"]
        close $stream
    }
    list $images [string match "<!-- Generated by scripts/datasheet.tcl*by hand*" $text] \
        [regexp {\| Linearity: DNL, all 256 codes \| at most 0.75 \| 0.25 \| 0.3 \| ss_cold sample 1 \| LSB \| extracted \| met \|} $text] \
        [regexp {\| Calibration, stretch: [^|]*\|[^|]*\| 0.41 \| -0.62 \| ss_cold \| % \| model \| \*\*not met\*\* \(stretch\) \|} $text] \
        [regexp {\| Model against transistors \| at most 2 \|  \|  \|  \| % \| model and extracted \| \*\*not measured\*\*, pending \|} $text] \
        [string match "*worst run at tt (tt sample 2, 0.25 LSB)*" $text] \
        [string match "*Run of `tests/cases/datasheet_config/siecar.toml`, SIGNOFF OPEN, written * UTC, commit *" $text] \
        [string match "*128,802 um2*" $text] [string match "*| siecar_search | routed | 5,982 um2*" $text]
} -result {{1 1 1 1} 1 1 1 1 1 1 1 1}

test datasheet-flow-garbled {a flow log without its area fails} -body {
    set run [make_run flow_garbled]
    write_text [file join $run spec flow tt command.log] "setup_slack_ns = 3.6\n"
    generate $run {}
} -returnCodes error -match glob -result {*has no area_um2*}

cleanupTests

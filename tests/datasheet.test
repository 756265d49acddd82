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
set ::siecar::datasheet::pictures [file join $scratch pictures]

# RUN FOLDERS
# A small run in signoff's layout: the case files (tables, report, decks and
# bench logs), and waveforms with a known answer written here (the code
# steps, a flip at the deck's first falling DATA edge, and ladders with one
# known DNL step each).

proc write_text {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc read_back {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc write_wave {path names columns} {
    set text "[join $names { }]\n"
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        append text [join [lmap column $columns {format %.10e [lindex $column $index]}] { }] \n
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
    set fixture [file join $cases datasheet_run]
    file copy [file join $fixture report.json] $folder
    file copy [file join $fixture table.md] [file join $fixture values.csv] $spec
    foreach log [glob -directory [file join $fixture logs] *.log] {
        regexp {^([^.]+)\.(.+)\.log$} [file tail $log] -> bench point
        file mkdir [file join $spec $bench $point]
        file copy $log [file join $spec $bench $point command.log]
    }
    file mkdir [file join $spec settling tt]
    file copy [file join $fixture settling.sp] [file join $spec settling tt run.sp]
    file copy [file join $fixture pattern.sp] [file join $spec pattern tt]
    if {![info exists waves]} {
        set waves [sampled 0 10.4e-6 0.5e-9 [two_steps 49e6 7e6 0.05e-6 0.05e-6]]
    }
    write_wave [file join $spec settling tt settling.dat] {time v(car)} $waves
    set flip 5.40401e-6
    lassign [sampled 4.3e-6 6.5e-6 2e-9 "expr {0.8e-3 + 10e-3 * (\$t < $flip ? 1 : -1) * sin(2.0 * acos(-1) * 28.5e6 * \$t)}"] times coil
    write_wave [file join $spec pattern tt pattern.dat] {time i(lcoil)} [list $times $coil]
    foreach {run up down error seed} {tt_sample_2 128 64 0.25 2 ss_cold_sample_1 192 32 0.3 1} {
        write_wave [file join $spec dnl $run dnl.dat] {v-sweep v(vring)} [list [codes] [ladder $up $down $error]]
        write_text [file join $spec dnl $run run.sp] "SIECAR dnl\n.option seed=$seed klu\n.end\n"
    }
    if {$model} {
        file copy [file join $cases datasheet_model] [file join $spec model]
    }
    return $folder
}

# A picture for each drawn block but those left out.
proc make_pictures {{left_out {}}} {
    file delete -force $::siecar::datasheet::pictures
    foreach {block what} $::siecar::datasheet::blocks {
        if {$block ni $left_out} {
            write_text [file join $::siecar::datasheet::pictures $block.png] placeholder
        }
    }
}

# The block runs, less those left out and with any reports replaced.
proc make_blocks {name {left_out {}} {replaced {}}} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy [file join $cases datasheet_blocks] $folder
    foreach block $left_out {
        file delete -force [file join $folder $block]
    }
    dict for {block text} $replaced {
        write_text [file join $folder $block report.json] $text
    }
    return $folder
}

# The generator with its outputs in the scratch folder, and a copy of the
# README fixture as the README that it reads and writes.
proc generate {run arguments {blocks ""}} {
    global cases scratch
    set name [file tail $run]
    set out [file join $scratch ${name}_out]
    file delete -force $out
    file mkdir $out
    file copy -force [file join $cases datasheet_readme.md] [file join $out README.md]
    if {$blocks eq ""} {
        set blocks [file join $cases datasheet_blocks]
    }
    ::siecar::datasheet::main [list -run $run -blocks $blocks -out $out -work [file join $scratch ${name}_work] \
        -readme [file join $out README.md] {*}$arguments]
    return $out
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

proc fixture_report {} {
    return [::siecar::datasheet::read_report [file join $::cases datasheet_run report.json]]
}

proc fixture_table {} {
    return [::siecar::datasheet::read_spec_table [file join $::cases datasheet_run table.md]]
}

proc fixture_values {} {
    return [::siecar::datasheet::read_values [file join $::cases datasheet_run values.csv]]
}

make_pictures

# SIGN-OFF TABLES

test table-read {signoff's table reads a row a line, cells by column} -body {
    set rows [fixture_table]
    set row [lindex $rows 3]
    list [llength $rows] [dict get $row about] [dict get $row worst] [dict get $row where] [dict get [lindex $rows 2] status]
} -result {11 {Linearity: DNL, all 256 codes} 0.3 {ss_cold sample 1} {missed (stretch)}}

test table-garbled {a row short of a cell fails with its line} -body {
    ::siecar::datasheet::read_spec_table [file join $cases datasheet_table_garbled.md]
} -returnCodes error -match glob -result {*line 4 has 7 cells, not 8}

test table-number {a Least that is not a number fails with its line} -body {
    set path [file join $scratch table_least.md]
    write_text $path "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| Tuning | at most 15 | 9.6 | MHz | ff_hot | 5.l9 | 9.6 | met |\n"
    ::siecar::datasheet::read_spec_table $path
} -returnCodes error -match glob -result {*line 3: Least '5.l9' is not a number}

test table-missing {a missing table fails} -body {
    ::siecar::datasheet::read_spec_table [file join $cases no_such_table.md]
} -returnCodes error -match glob -result {no results table at *}

test values-read {values read a row and corner or sample a line} -body {
    set values [fixture_values]
    set value [lindex $values 17]
    list [llength $values] [dict get $value row] [dict get $value where] [dict get $value value] [dict get $value unit]
} -result {39 linearity {ss_cold sample 1} 0.3 LSB}

test values-garbled {a value that is not a number fails with its line} -body {
    ::siecar::datasheet::read_values [file join $cases datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {*line 3: '5.l9' is not a finite number}

test values-quoted {a quoted corner with a comma reads as one field} -body {
    set values [::siecar::datasheet::read_values [file join $cases datasheet_values_quoted.csv]]
    lmap value $values {list [dict get $value where] [dict get $value value]}
} -result {{{ss_cold, 3sigma of 20 samples} 35.9} {{ss_hot, 3sigma of 20 samples} 43.3}}

test commit-numeric {a hash that reads as a number is named as it is, clean or changed} -body {
    list [::siecar::datasheet::commit_words 22e1437 ""] [::siecar::datasheet::commit_words 22e1437 " M README.md"]
} -result {22e1437 {22e1437 plus uncommitted changes}}

test values-header {a table that is not signoff's values fails} -body {
    ::siecar::datasheet::read_values [file join $cases datasheet_table_garbled.md]
} -returnCodes error -match glob -result {*not row,where,value,unit,netlist}

test values-missing {a missing values table fails} -body {
    ::siecar::datasheet::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {no values table at *}

test report-garbled {a report that is not JSON fails} -body {
    ::siecar::datasheet::read_report [file join $cases datasheet_run values.csv]
} -returnCodes error -match glob -result {*is not JSON*}

test bounds-known {limits as sign-off words them, each bound on its side} -body {
    lmap text {{at most 15} {at least 35} {at least -1, at most 1} {no limit}} {::siecar::datasheet::bounds $text}
} -result {{{} 15} {35 {}} {-1 1} {{} {}}}

test bounds-garbled {a limit in other words or with no number fails} -body {
    list [catch {::siecar::datasheet::bounds {below 3}} first] $first \
        [catch {::siecar::datasheet::bounds {at most fifteen}} second] $second
} -result {1 {limit 'below 3' is not sign-off's wording} 1 {limit 'at most fifteen' holds 'fifteen', which is no number}}

test status-known {status words, on the schematic and stretch apart} -body {
    lmap text {met {met on the schematic} {missed (stretch)} {not measured} {measured on the schematic (stretch)}} {
        ::siecar::datasheet::status_parts $text
    }
} -result {{met 0 0} {met 1 0} {missed 0 1} {{not measured} 0 0} {measured 1 1}}

test status-garbled {a status that sign-off does not write fails} -body {
    ::siecar::datasheet::status_parts {not met (stretch)}
} -returnCodes error -result {status 'not met (stretch)' is none of sign-off's words}

# ROW NAMES AND LOCKED ROWS

test names-read {binding rows from the items and stretch rows from the notes, in the table's order} -body {
    ::siecar::datasheet::row_names [fixture_report] [fixture_table] report.json
} -result {tuning_low calibration calibration_stretch linearity power model_agreement logic_bench flow_setup tuning_floor tank_peak tank_trough}

test names-short {a report without the stretch row's note fails} -body {
    set report [fixture_report]
    dict set report checks spec notes [lrange [dict get $report checks spec notes] 0 0]
    ::siecar::datasheet::row_names $report [fixture_table] report.json
} -returnCodes error -result {report.json names fewer stretch rows than the results table}

test names-extra {a report with a row that the table lacks fails} -body {
    set report [fixture_report]
    dict set report checks spec items [linsert [dict get $report checks spec items] 0 {name startup status pass} {name corners status pass}]
    ::siecar::datasheet::row_names $report [fixture_table] report.json
} -returnCodes error -result {report.json names rows that the results table lacks: tank_trough}

test names-no-spec {a report without its spec check fails} -body {
    ::siecar::datasheet::row_names {name siecar verdict FAIL figures {}} [fixture_table] report.json
} -returnCodes error -result {report.json has no spec check}

test locked-read {locked rows are the [[spec]] tables of the limits file} -body {
    ::siecar::datasheet::locked_rows [file join $cases datasheet_config siecar.limits.toml]
} -result {tuning_low calibration calibration_stretch linearity power model_agreement logic_bench flow_setup}

test locked-garbled {a [[spec]] table without a name fails} -body {
    ::siecar::datasheet::locked_rows [file join $cases datasheet_garbled.toml]
} -returnCodes error -match glob -result {a \[\[spec\]\] table of *datasheet_garbled.toml has no name or two}

test locked-missing {a missing limits file fails} -body {
    ::siecar::datasheet::locked_rows [file join $cases no_such.limits.toml]
} -returnCodes error -match glob -result {no locked limits at *}

# VIEWS AND BENCHES

test view-words {the status word gives the view, and benches that simulate no circuit keep their own} -body {
    lmap case {{tuning_low met 0} {tuning_low met 1} {tank_peak missed 1} {calibration met 1} {model_agreement met 0}
        {model_agreement met 1} {model_agreement {not measured} 0} {logic_bench met 0} {flow_setup met 0} {ladder_wires met 0} {startup {not measured} 0}} {
        ::siecar::datasheet::row_view {*}$case
    }
} -result {extracted schematic schematic model {model and extracted} {model and schematic} model RTL routed layout {}}

test bench-check-known {each listed row's values are printed by its bench} -body {
    ::siecar::datasheet::check_benches [make_run benches] [fixture_values]
} -result {}

test bench-check-stale {a listed row whose bench prints another value fails} -body {
    set run [make_run benches_stale]
    write_text [file join $run spec cal ss_cold command.log] "code = 190\nerror_pct = -0.26\n"
    ::siecar::datasheet::check_benches $run [fixture_values]
} -returnCodes error -match glob -result {row calibration is listed under bench cal, but */cal/ss_cold/command.log does not print -0.62}

test bench-check-missing {a listed row whose bench has no log fails} -body {
    set run [make_run benches_missing]
    file delete [file join $run spec logic tt command.log]
    ::siecar::datasheet::check_benches $run [fixture_values]
} -returnCodes error -match glob -result {no bench log at */logic/tt/command.log}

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

test worst-no-limit {a row without a limit gives its first value, as sign-off does} -body {
    list [::siecar::datasheet::worst_of {3 5} "" ""] [::siecar::datasheet::worst_of {5 3} "" ""]
} -result {3 5}

test dnl-worst-run {the largest DNL run is picked, in either order, and its folder named} -body {
    set first [list [dict create row linearity where {tt sample 1} value 0.2] [dict create row linearity where {ss_cold sample 3} value 0.35]]
    set picks {}
    foreach values [list $first [lreverse $first]] {
        set worst [::siecar::datasheet::worst_dnl_run $values]
        lappend picks [dict get $worst folder] [dict get [::siecar::datasheet::worst_dnl_run $values tt] where]
    }
    set picks
} -result {ss_cold_sample_3 {tt sample 1} ss_cold_sample_3 {tt sample 1}}

test dnl-worst-none {a run without linearity values fails} -body {
    ::siecar::datasheet::worst_dnl_run [list [dict create row tuning_low where tt value 6.96]] tt
} -returnCodes error -match glob -result {*no linearity value at tt}

test characteristics-known {each row gets its typical value, view, lock and pending reason} -body {
    set ::siecar::datasheet::gaps {}
    set table [fixture_table]
    set report [fixture_report]
    set lines [::siecar::datasheet::characteristics $table [::siecar::datasheet::row_names $report $table report.json] [fixture_values] $report \
        [::siecar::datasheet::locked_rows [file join $cases datasheet_config siecar.limits.toml]]]
    list [lmap line $lines {dict get $line tt}] [lmap line $lines {dict get $line locked}] [dict get [lindex $lines 5] pending] $::siecar::datasheet::gaps
} -result {{6.96 0.41 0.41 0.25 0.8548 {} 0.0 3.645 6.96 3.75 -0.12} {1 1 1 1 1 1 1 1 0 0 0} {the model bench is not built yet} {}}

test characteristics-unpaired {a table worst that the row's values do not give fails} -body {
    set values [lmap value [fixture_values] {
        expr {[dict get $value row] eq "calibration" && [dict get $value where] eq "ss_cold" ? [dict replace $value value -0.7] : $value}
    }]
    set table [fixture_table]
    ::siecar::datasheet::characteristics $table [::siecar::datasheet::row_names [fixture_report] $table report.json] $values [fixture_report] {}
} -returnCodes error -result {row calibration: -0.7 where the run reports -0.62}

test characteristics-stray {values of a row that the table lacks fail} -body {
    set table [fixture_table]
    ::siecar::datasheet::characteristics $table [::siecar::datasheet::row_names [fixture_report] $table report.json] \
        [linsert [fixture_values] end {row startup where tt value 1.1 unit us}] [fixture_report] {}
} -returnCodes error -result {values.csv holds row startup, which the results table lacks}

test characteristics-locked-absent {a locked row that the run lacks is a gap} -body {
    set ::siecar::datasheet::gaps {}
    set table [fixture_table]
    ::siecar::datasheet::characteristics $table [::siecar::datasheet::row_names [fixture_report] $table report.json] \
        [fixture_values] [fixture_report] {tuning_low settling}
    set ::siecar::datasheet::gaps
} -result {{Row settling of the specification is not in the run.}}

# BENCH LOGS AND DECKS

test log-figures-known {figures of the pattern bench's log by name, "" where one is not printed} -body {
    ::siecar::datasheet::log_figures [file join $cases datasheet_run logs pattern.ss_cold.log] {tank_trough_v supply_ma tank_peak_v startup_us}
} -result {tank_trough_v -0.21 supply_ma 0.745 tank_peak_v 3.3 startup_us {}}

test log-figures-twice {a figure printed twice fails} -body {
    set path [file join $scratch twice.log]
    write_text $path "supply_ma = 0.81\nsupply_ma = 0.82\n"
    ::siecar::datasheet::log_figures $path supply_ma
} -returnCodes error -match glob -result {*twice.log prints supply_ma 2 times}

test log-figures-garbled {a figure that is not a number fails} -body {
    set path [file join $scratch garbled.log]
    write_text $path "supply_ma = 0.8l\n"
    ::siecar::datasheet::log_figures $path supply_ma
} -returnCodes error -match glob -result {*garbled.log prints supply_ma = 0.8l, which is no finite number}

test deck-vdd-known {the supply is sign-off's last .param vdd, not the deck's own default} -body {
    set path [file join $scratch ss_cold.sp]
    write_text $path "* run at ss_cold, 1.62 V, 0 C\n.param vdd=1.62\n.include cells.spice\n.param vdd=1.8\n.param vdd=1.62\n.end\n"
    set later [file join $scratch ff_cold.sp]
    write_text $later "* run\n.param vdd=1.5\n.param VDD = 1.98\n.end\n"
    lmap deck [list [file join $cases datasheet_run settling.sp] $path $later] {::siecar::datasheet::deck_vdd $deck}
} -result {1.8 1.62 1.98}

test deck-vdd-garbled {a deck whose supply is no number, or that sets none, fails} -body {
    set path [file join $scratch vdd_word.sp]
    write_text $path "* run\n.param vdd=high\n.end\n"
    list [catch {::siecar::datasheet::deck_vdd $path} first] $first \
        [catch {::siecar::datasheet::deck_vdd [file join $cases datasheet_run pattern.sp]} second] [string match "*sets no .param vdd that is a supply" $second]
} -match glob -result {1 {*vdd_word.sp sets no .param vdd that is a supply (it sets 'high')} 1 1}

test pattern-corners {supply current and TANK's extremes at every corner of the run} -body {
    set ::siecar::datasheet::gaps {}
    set figures [::siecar::datasheet::pattern_figures [make_run pattern] {tt ss_cold ss_hot ff_cold ff_hot}]
    list [dict keys $figures] [dict get $figures tt supply_ma] [dict get $figures ff_hot supply_ma] [dict get $figures ss_cold tank_trough_v] $::siecar::datasheet::gaps
} -result {{tt ss_cold ss_hot ff_cold ff_hot} 0.812 0.95 -0.21 {}}

test pattern-missing {a corner without its log or a figure is a gap} -body {
    set ::siecar::datasheet::gaps {}
    set run [make_run pattern_missing]
    file delete [file join $run spec pattern ss_hot command.log]
    write_text [file join $run spec pattern ff_cold command.log] "supply_ma = 0.93\ntank_peak_v = 3.95\n"
    set figures [::siecar::datasheet::pattern_figures $run {tt ss_cold ss_hot ff_cold ff_hot}]
    list [dict keys $figures] $::siecar::datasheet::gaps
} -result {{tt ss_cold ff_hot} {{The pattern bench has no log at ss_hot (spec/pattern/ss_hot/command.log), so its supply current and TANK's range there are missing.} {The pattern bench's log at ff_cold prints no tank_trough_v.}}}

test tank-range {lowest trough and highest peak, each with its corner, in either order} -body {
    set first {ss_cold {supply_ma 0.745 tank_peak_v 3.3 tank_trough_v -0.21} ff_hot {supply_ma 0.95 tank_peak_v 4.02 tank_trough_v -0.08}}
    set second {ff_hot {supply_ma 0.95 tank_peak_v 4.02 tank_trough_v -0.08} ss_cold {supply_ma 0.745 tank_peak_v 3.3 tank_trough_v -0.21}}
    list [::siecar::datasheet::tank_range $first] [::siecar::datasheet::tank_range $second]
} -result {{-0.21 ss_cold 4.02 ff_hot} {-0.21 ss_cold 4.02 ff_hot}}

# AREAS AND PICTURES

test block-areas {each drawn block's area from its own run} -body {
    set ::siecar::datasheet::gaps {}
    set lines [::siecar::datasheet::block_areas [file join $cases datasheet_blocks]]
    list [lmap line $lines {lindex [split $line |] 2}] [string match "*`tests/cases/datasheet_config/siecar_driver.toml`, SIGNOFF OPEN, written * UTC |" [lindex $lines 2]] $::siecar::datasheet::gaps
} -result {{{ 128,802 um2 (0.129 mm2) } { 6,991 um2 (0.007 mm2) } { 21,452 um2 (0.021 mm2) } { 40,311 um2 (0.040 mm2) }} 1 {}}

test block-areas-missing {a missing block run or area figure is a gap in its line} -body {
    set ::siecar::datasheet::gaps {}
    set folder [make_blocks blocks_missing siecar_driver {siecar_tank {{"name": "siecar_tank", "verdict": "FAIL", "figures": {}}}}]
    set lines [::siecar::datasheet::block_areas $folder]
    list [lindex $lines 2] [lindex [split [lindex $lines 3] |] 2] $::siecar::datasheet::gaps
} -result {{| siecar_driver (coil driver and its bias replica) | The siecar_driver run is missing: there is no siecar_driver/report.json. | |} { The siecar_tank run has no figure siecar_tank.area_um2. } {{The siecar_driver run is missing: there is no siecar_driver/report.json.} {The siecar_tank run has no figure siecar_tank.area_um2.}}}

test block-areas-other-run {a block folder holding another configuration's run fails} -body {
    set folder [make_blocks blocks_other {} {siecar_tank {{"name": "siecar_core", "verdict": "PASS", "figures": {"siecar_core.area_um2": 1.0}}}}]
    ::siecar::datasheet::block_areas $folder
} -returnCodes error -match glob -result {*siecar_tank/report.json is the run of siecar_core, not of siecar_tank}

test flow-area {the routed logic's area from the flow bench's log} -body {
    ::siecar::datasheet::flow_area [make_run flow]
} -result {5,982 um2 (0.0060 mm2)}

test flow-area-missing {a run without the flow bench's log is a gap} -body {
    set ::siecar::datasheet::gaps {}
    set run [make_run flow_missing]
    file delete [file join $run spec flow tt command.log]
    list [::siecar::datasheet::flow_area $run] [llength $::siecar::datasheet::gaps]
} -result {{The routed logic's area is missing: the run has no spec/flow/tt/command.log.} 1}

test flow-area-garbled {a flow log with an area that is no number, or none above zero, fails} -body {
    set result {}
    set run [make_run flow_garbled_area]
    set log [file join $run spec flow tt command.log]
    write_text $log "area_um2 = 59x2\n"
    lappend result [catch {::siecar::datasheet::flow_area $run} message] [string match "*prints area_um2 = 59x2, which is no finite number" $message]
    write_text $log "area_um2 = 0\n"
    lappend result [catch {::siecar::datasheet::flow_area $run} message] [string match "*gives the routed logic an area of 0 um2" $message]
} -result {1 1 1 1}

test layout-pictures {every block's picture, and a gap for one without} -body {
    set ::siecar::datasheet::gaps {}
    make_pictures siecar_restorer
    set found [::siecar::datasheet::layout_pictures $scratch]
    make_pictures
    list [lmap picture $found {expr {[dict exists $picture path] ? [dict get $picture path] : [dict get $picture missing]}}] [dict get [lindex $found 0] commit]
} -result {{pictures/siecar_core.png {The layout picture of siecar_restorer is missing: there is no doc/layout/siecar_restorer.png (make picture draws it).} pictures/siecar_driver.png pictures/siecar_tank.png} {not committed yet}}

test last-commit {a tracked file names its last commit, and a file outside the history none} -body {
    list [string match "last committed in ???????*" [::siecar::datasheet::last_commit [file join $root tests all.tcl]]] \
        [::siecar::datasheet::last_commit [file join $scratch pictures siecar_core.png]]
} -result {1 {not committed yet}}

# README

test readme-table {the README's lines: units on every number, project rows and unmet rows marked} -body {
    ::siecar::datasheet::readme_table [list \
        {about Tuning locked 1 unit MHz limit {at most 15} tt 6.96 worst 9.625 where ff_hot status met view extracted} \
        {about Calibration locked 1 unit % limit {at least -0.5, at most 0.5} tt 0.41 worst -0.62 where ss_cold status missed view model} \
        {about Agreement locked 1 unit % limit {at most 2} tt {} worst {} where {} status {not measured} view model} \
        {about Trough locked 0 unit V limit {at least -0.3} tt -0.12 worst -0.21 where ss_cold status met view schematic} \
        {about Logic locked 1 unit {} limit {at most 0} tt 0.0 worst 0 where tt status met view RTL}]
} -result {{| Row | Limit | tt | Worst | At | View |} |---|---|---|---|---|---| {| Tuning | at most 15 MHz | 6.96 MHz | 9.625 MHz | ff_hot | extracted |} {| Calibration | at least -0.5%, at most 0.5% | 0.41% | -0.62% (missed) | ss_cold | model |} {| Agreement | at most 2% |  | not measured |  | model |} {| Trough (project row) | at least -0.3 V | -0.12 V | -0.21 V | ss_cold | schematic |} {| Logic | at most 0 | 0 | 0 | tt | RTL |}}

# The README's text less its results table or generated block.
proc without_table {text} {
    set lines [split $text \n]
    set first [lsearch -exact $lines [lindex $::siecar::datasheet::readme_marks 0]]
    if {$first >= 0} {
        set last [lsearch -exact $lines [lindex $::siecar::datasheet::readme_marks 1]]
    } else {
        set first [lsearch -exact $lines "| Row | Limit | tt | Worst | At | View |"]
        for {set last $first} {[string match |* [lindex $lines $last+1]]} {incr last} {}
    }
    return [join [lreplace $lines $first $last] \n]
}

test readme-write {the hand-written table is replaced between the markers, the rest kept, and later runs rewrite it there} -body {
    set path [file join $scratch README_write.md]
    file copy -force [file join $cases datasheet_readme.md] $path
    ::siecar::datasheet::write_readme $path {{| Row | Limit | tt | Worst | At | View |} |---|---|---|---|---|---| {| A | at most 1 | 0.5 | 0.7 | tt | extracted |}}
    set once [read_back $path]
    ::siecar::datasheet::write_readme $path {{| Row | Limit | tt | Worst | At | View |} |---|---|---|---|---|---| {| B | at most 2 | 1 | 1.5 | ss_cold | schematic |}}
    set twice [read_back $path]
    set marks $::siecar::datasheet::readme_marks
    list [string equal [without_table $once] [without_table [read_back [file join $cases datasheet_readme.md]]]] \
        [string equal [without_table $twice] [without_table $once]] \
        [string match "*\n\n[lindex $marks 0]\n| Row | Limit | tt | Worst | At | View |\n|---|---|---|---|---|---|\n| B | at most 2 | 1 | 1.5 | ss_cold | schematic |\n[lindex $marks 1]\n\nThe tt column*" $twice] \
        [string first "| A |" $twice] [string first "Tuning, code 0" $once]
} -result {1 1 1 -1 -1}

test readme-real-copy {on a copy of the project's README only the results table changes} -body {
    set path [file join $scratch README_real.md]
    file copy -force [file join $root README.md] $path
    set before [read_back $path]
    ::siecar::datasheet::write_readme $path {{| Row | Limit | tt | Worst | At | View |} |---|---|---|---|---|---| {| A | at most 1 | 0.5 | 0.7 | tt | extracted |}}
    set after [read_back $path]
    list [string equal [without_table $after] [without_table $before]] [string match "*[lindex $::siecar::datasheet::readme_marks 0]*| A | at most 1 |*" $after]
} -result {1 1}

test readme-garbled {a README without its results table, or with one marker alone, fails} -body {
    set result {}
    set path [file join $scratch README_garbled.md]
    write_text $path "# SIECAR\n\n## Results\n\nNo table yet.\n\n## Set-up\n\n| Folder | Contents |\n"
    lappend result [catch {::siecar::datasheet::write_readme $path {{| Row | Limit | tt | Worst | At | View |}}} message] \
        [string match "*has neither the generated table's marker lines nor a results table under ## Results" $message]
    write_text $path "# SIECAR\n\n## Results\n\n[lindex $::siecar::datasheet::readme_marks 0]\n| Row |\n"
    lappend result [catch {::siecar::datasheet::write_readme $path {{| Row | Limit | tt | Worst | At | View |}}} message] \
        [string match "*has one of the generated table's marker lines without the other" $message]
} -result {1 1 1 1}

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
    ::siecar::datasheet::first_flip [file join $cases datasheet_run settling.sp]
} -returnCodes error -match glob -result {*has no PWL source Vdata}

test coil-window {the coil trace is timed from the flip and given in mA} -body {
    lmap point [::siecar::datasheet::window {1e-6 2e-6 3e-6 4e-6} {0.001 0.002 -0.003 0.004} 1.5e-6 3.5e-6 2e-6 1e3] {
        format "%.6f %.6f" {*}$point
    }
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

test options-known {options default to the project's runs, outputs and README} -body {
    set options [::siecar::datasheet::options [list -run [file join $scratch a] -readme [file join $scratch README.md] -partial]]
    list [dict get $options run] [dict get $options readme] [dict get $options partial] [dict get $options blocks] [dict get $options out]
} -result [list [file join $scratch a] [file join $scratch README.md] 1 [file join $root build signoff] [file join $root doc]]

test options-unknown {an option that the generator does not take fails} -body {
    list [catch {::siecar::datasheet::options {-core build/signoff/siecar_core}} first] $first \
        [catch {::siecar::datasheet::options {-partial 1}} second] [catch {::siecar::datasheet::options {-out}} third]
} -result {1 {usage: tclsh scripts/datasheet.tcl ?-run DIR? ?-blocks DIR? ?-out DIR? ?-work DIR? ?-readme FILE? ?-partial?} 1 1}

test model-missing {without the model folder the generator fails and writes nothing} -setup stand_in -body {
    set run [make_run nomodel 0]
    set failed [catch {generate $run {}} message]
    list $failed [string match "*frequency plot is missing*spec/model folder*" $message] \
        [file exists [file join $scratch nomodel_out datasheet.md]] \
        [string equal [read_back [file join $scratch nomodel_out README.md]] [read_back [file join $cases datasheet_readme.md]]]
} -cleanup restore -result {1 1 0 1}

test model-missing-partial {with -partial it writes the datasheet and says what is missing} -setup stand_in -body {
    set run [make_run nomodel 0]
    set text [read_back [file join [generate $run -partial] datasheet.md]]
    list [string match "*### Frequency against code\n\nThe frequency plot is missing: *" $text] \
        [string match "*This datasheet is partial.*" $text] [string match "*!\\\[frequency\\\]*" $text] \
        [file exists [file join $scratch nomodel_out datasheet frequency.png]]
} -cleanup restore -result {1 1 0 0}

test datasheet-gaps {a missing pattern corner, block run and picture each fail, and -partial writes each in place} -setup stand_in -body {
    set run [make_run gaps]
    file delete [file join $run spec pattern ss_hot command.log]
    set blocks [make_blocks gaps_blocks siecar_driver]
    make_pictures siecar_tank
    set failed [catch {generate $run {} $blocks} message]
    set text [read_back [file join [generate $run -partial $blocks] datasheet.md]]
    make_pictures
    list $failed [regexp -all {\n  The (pattern bench has no log at ss_hot|siecar_driver run is missing|layout picture of siecar_tank is missing)} $message] \
        [string match "*| Supply current (mA) | 0.812 | 0.745 | missing | 0.93 | 0.95 |*" $text] \
        [string match "*| siecar_driver (coil driver and its bias replica) | The siecar_driver run is missing: *" $text] \
        [string match "*### Layout*siecar_driver (coil driver and its bias replica), drawn*The layout picture of siecar_tank is missing*" $text] \
        [string match "*TANK swings from -0.21 V (ss_cold) to 4.02 V (ff_hot)*" $text]
} -cleanup restore -result {1 3 1 1 1 1}

test datasheet-flow-garbled {a flow log without its area fails} -setup stand_in -body {
    set run [make_run flow_garbled]
    write_text [file join $run spec flow tt command.log] "setup_slack_ns = 3.645\n"
    generate $run {}
} -cleanup restore -returnCodes error -match glob -result {*has no area_um2*}

test datasheet-whole {a whole run gives the datasheet, four plots from gnuplot and the README's table} -body {
    set run [make_run whole]
    set out [generate $run {}]
    set text [read_back [file join $out datasheet.md]]
    set readme [read_back [file join $out README.md]]
    set images {}
    foreach name {frequency settling coil dnl} {
        set stream [open [file join $out datasheet $name.png] rb]
        lappend images [string equal [read $stream 4] "\x89PNG"]
        close $stream
    }
    set project [string first "### Project rows" $text]
    list $images [string match "<!-- Generated by scripts/datasheet.tcl*by hand*" $text] \
        [string match "*| Linearity: DNL, all 256 codes | at most 0.75 | 0.25 | 0.3 | ss_cold sample 1 | LSB | extracted | met |*" $text] \
        [regexp {\| Calibration, stretch: [^|]*\|[^|]*\| 0.41 \| -0.62 \| ss_cold \| % \| model \| \*\*missed\*\* \(stretch\) \|} $text] \
        [string match "*| Model against transistors | at most 2 |  |  |  | % | model | **not measured**, pending |*" $text] \
        [string match "*| 0.8548 | 0.8548 | tt | mA | schematic | met |*| 0 | 0 | tt |  | RTL | met |*| 3.645 | 3.645 | tt | ns | routed | met |*" $text] \
        [expr {[string first "| Highest TANK voltage over the pattern |" $text] > $project && [string first "| Logic flow:" $text] < $project}] \
        [string match "*| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |\n|---|---|---|---|---|---|\n| Supply current (mA) | 0.812 | 0.745 | 0.77 | 0.93 | 0.95 |*" $text] \
        [string match "*| TANK | out |*### TANK pad\n\nOver the pattern bench at tt, ss_cold, ss_hot, ff_cold and ff_hot, TANK swings from -0.21 V (ss_cold) to 4.02 V (ff_hot).*sky130_ef_io__analog_noesd_pad*## Electrical characteristics*" $text] \
        [string match "*| siecar_core (ladder, buffer and ring) | 128,802 um2 (0.129 mm2) | `tests/cases/datasheet_config/siecar_core.toml`, SIGNOFF PASS, written * UTC |*| siecar_tank (tank capacitor) | 40,311 um2 (0.040 mm2) |*| siecar_search (routed logic) | 5,982 um2 (0.0060 mm2) |*" $text] \
        [regexp -all {!\[siecar_(core|restorer|driver|tank)\]\(\.\./pictures/siecar_\1\.png\)\n\nsiecar_\1 \([^)]*\), drawn by `make picture` from the GDS that `layout/siecar_\1.tcl` writes} $text] \
        [string match "*worst run at tt (tt sample 2, 0.25 LSB)*" $text] \
        [string match "*Run of `tests/cases/datasheet_config/siecar.toml`, SIGNOFF OPEN, written * UTC, commit *" $text] \
        [string match "*\n- RTL: the search logic in Icarus.\n- routed: the search logic after the OpenROAD flow.\n*" $text] \
        [string match "*\n| Linearity: DNL, all 256 codes | at most 0.75 LSB | 0.25 LSB | 0.3 LSB | ss_cold sample 1 | extracted |\n*" $readme] \
        [string match "*\n| Calibration, stretch: carrier error after the search | at least -0.5%, at most 0.5% | 0.41% | -0.62% (missed) | ss_cold | model |\n*" $readme] \
        [string match "*\n| Highest TANK voltage over the pattern (project row) | at most 5.5 V | 3.75 V | 4.02 V | ff_hot | schematic |\n*" $readme] \
        [string match "*\n| Model against transistors | at most 2% |  | not measured |  | model |\n*" $readme] \
        [llength [lrange [split $readme \n] [lsearch [split $readme \n] "<!-- Table generated*"] [lsearch [split $readme \n] "<!-- End of the table*"]]]
} -result {{1 1 1 1} 1 1 1 1 1 1 1 1 1 4 1 1 1 1 1 1 1 15}

cleanupTests

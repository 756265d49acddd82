package require json
package require csv
source [file join [file dirname [file dirname [file normalize [info script]]]] measure measure.tcl]

namespace eval ::siecar::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable configs [file join $root signoff]
    variable pictures [file join $root doc layout]
    variable gaps {}
}

source [file join $::siecar::datasheet::root scripts datasheet_runs.tcl]
source [file join $::siecar::datasheet::root scripts datasheet_blocks.tcl]
source [file join $::siecar::datasheet::root scripts datasheet_plots.tcl]
source [file join $::siecar::datasheet::root scripts datasheet_tables.tcl]
source [file join $::siecar::datasheet::root scripts datasheet_readme.tcl]

# MAIN

proc ::siecar::datasheet::options {arguments} {
    variable root
    set options [dict create run [file join $root build signoff siecar] blocks [file join $root build signoff] \
        out [file join $root doc] work [file join $root build datasheet] readme [file join $root README.md] partial 0]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        set key [string range $option 1 end]
        if {$option eq "-partial"} {
            dict set options partial 1
        } elseif {[string index $option 0] eq "-" && [dict exists $options $key] && $key ne "partial" && [llength $arguments]} {
            set arguments [lassign $arguments value]
            dict set options $key [file normalize $value]
        } else {
            error "usage: tclsh scripts/datasheet.tcl ?-run DIR? ?-blocks DIR? ?-out DIR? ?-work DIR? ?-readme FILE? ?-partial?"
        }
    }
    return $options
}

proc ::siecar::datasheet::main {arguments} {
    variable root
    variable configs
    variable gaps
    variable plots
    set gaps {}
    set options [options $arguments]
    dict with options {}

    # INPUTS
    set report [read_report [file join $run report.json]]
    set table [read_spec_table [file join $run spec table.md]]
    set values [read_values [file join $run spec values.csv]]
    set names [row_names $report $table [file join $run report.json]]
    set parts [readme_parts $readme]
    check_benches $run $values
    set lines [characteristics $table $names $values $report [locked_rows [file join $configs [dict get $report name].limits.toml]]]
    set corners [run_corners $values]
    set commit [commit]
    check_inputs $report main
    set source "Run of [run_words $run $report], commit $commit."

    # PARTS
    set pattern [pattern_figures $run $corners]
    set modes [modes_figures $run $corners]
    set drive [drive_figures $run $corners]
    check_rows $values $modes {standby_current standby_ua standby_current_tt standby_ua wake_frequency wake_us wake_coil wake_coil_us}
    check_rows $values [dict map {corner found} $drive {drive_steps $found}] \
        {drive_ion_step ion_step_pct drive_coil_rise coil_step_pct drive_coil_step_ss coil_step_pct drive_supply_ratio supply_ratio_pct}
    set areas [block_areas $blocks]
    set routed [flow_area $run]
    set macro [macro_parts $blocks $out]
    set pins [pin_block $macro]
    set drawn [list [frequency_plot $run $corners] [settling_plot $run $values] [coil_plot $run] [dnl_plot $run $lines $values] [drive_plot $drive]]
    set pictures [layout_pictures $out]
    fail_if {[llength $gaps] && !$partial} {the datasheet would have gaps, so nothing is written (-partial writes it with them):\n  [join $gaps "\n  "]}
    file mkdir $work
    set images [lmap plot $drawn {expr {[dict exists $plot missing] ? [continue] : [draw $plot $work]}}]

    # OUTPUT
    set folder [file join $out datasheet]
    file mkdir $folder
    foreach name $plots {
        file delete [file join $folder $name.png]
    }
    foreach image $images {
        file copy -force $image $folder
        puts [format "%s: %.1f kB" [relative $root [file join $folder [file tail $image]]] [expr {[file size $image] / 1024.0}]]
    }
    set text [concat [head_section $parts] [ports_section $parts $pattern $pins] [rows_section $lines $pattern $corners $source] \
        [modes_section $modes $drive $corners $lines $source] [area_section $areas $routed $source] [macro_section $macro $commit] \
        [plots_section $drawn $lines $source] [layout_section $pictures]]
    set stream [open [file join $out datasheet.md] w]
    puts $stream [join $text \n]
    close $stream
    write_readme $readme [readme_table $lines]
    write_pins $readme [lrange $pins 0 end-1]
    set count [llength $gaps]
    puts "[relative $root [file join $out datasheet.md]] and the results and pin tables of [relative $root $readme] written[expr {$count == 0 ? "" : $count == 1 ? " with 1 gap" : " with $count gaps"}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::siecar::datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}

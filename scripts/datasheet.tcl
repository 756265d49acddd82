package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] measure measure.tcl]

namespace eval ::siecar::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable configs [file join $root signoff]
    variable steps {down 3e-6 up 8.5e-6}  ;# code steps of the settling deck
    variable flip_span 1e-6             ;# coil plot, either side of the flip
    variable plots {frequency settling coil dnl}
    variable gaps {}
    variable corner_colours {tt #1f77b4 ss_cold #2ca02c ss_hot #d62728 ff_cold #9467bd ff_hot #ff7f0e}
    variable spare_colours {#8c564b #e377c2 #7f7f7f #bcbd22 #17becf}
    variable role_points {fit 7 bracket 9 agree 5}

    # What each bench simulates. A bench that places the core is extracted
    # once siecar_core has its layout key.
    variable bench_views {
        tuning core settling core stability core dnl core startup core
        pattern core typ core cal model model {model and extracted}
        logic RTL flow routed driver schematic driver_loop schematic wires layout
    }
    variable view_notes {
        extracted {the drawn core (ladder, buffer and ring) from its layout with the extracted capacitance, and the restorer, XOR, driver and tank as schematics where the bench has them}
        schematic {hand-written netlists with estimated wire loads}
        model {the code-to-frequency model with the search logic, fitted from block benches of the same run}
        {model and extracted} {the model against the whole extracted core}
        RTL {the search logic in Icarus}
        routed {the search logic after the OpenROAD flow}
        layout {read from the drawn core by Magic's resistance extraction}
    }
}

# The routed logic's cell area, as the flow bench printed it, or "" where
# the run has no flow bench. A log without the figure is garbled.
proc ::siecar::datasheet::flow_area {run} {
    set log [file join $run spec flow tt command.log]
    if {![file exists $log]} {
        return ""
    }
    set text [::siecar::measure::read_text $log "the flow bench log"]
    if {![regexp -line {^area_um2 = (\S+)$} $text -> area] || ![string is double -strict $area] || $area <= 0} {
        error "the flow bench log $log has no area_um2"
    }
    return $area
}

# GAPS
# A plot or row that the run cannot give is written down where it belongs and
# collected here, so that the generator fails unless -partial is given.
proc ::siecar::datasheet::gap {text} {
    variable gaps
    lappend gaps $text
    return $text
}

# TOML
# Only what the project's configurations use: tables, arrays of tables,
# strings, numbers, booleans and arrays, which may run over several lines.

# Text of a line before its comment, and the bracket depth it leaves open.
proc ::siecar::datasheet::toml_code {line} {
    set quote ""
    set depth 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$quote ne ""} {
            if {$c eq "\\" && $quote eq "\""} {
                incr i
            } elseif {$c eq $quote} {
                set quote ""
            }
            continue
        }
        switch -- $c {
            "\"" - "'" { set quote $c }
            "\[" { incr depth }
            "\]" { incr depth -1 }
            "#" { return [list [string range $line 0 [expr {$i - 1}]] $depth] }
        }
    }
    if {$quote ne ""} {
        error "unterminated string"
    }
    return [list $line $depth]
}

# One value from index on: {value next-index}.
proc ::siecar::datasheet::toml_value {text index} {
    regexp -start $index -indices {\S} $text found
    if {![info exists found]} {
        error "a value is missing"
    }
    set index [lindex $found 0]
    set c [string index $text $index]
    if {$c eq "\""} {
        set value ""
        for {incr index} {$index < [string length $text]} {incr index} {
            set c [string index $text $index]
            if {$c eq "\""} {
                return [list $value [expr {$index + 1}]]
            }
            if {$c eq "\\"} {
                incr index
                set c [string map {n \n t \t} [string index $text $index]]
            }
            append value $c
        }
        error "unterminated string"
    }
    if {$c eq "'"} {
        set end [string first ' $text [expr {$index + 1}]]
        if {$end < 0} {
            error "unterminated string"
        }
        return [list [string range $text [expr {$index + 1}] [expr {$end - 1}]] [expr {$end + 1}]]
    }
    if {$c eq "\["} {
        set items {}
        incr index
        while 1 {
            if {![regexp -start $index -indices {[^\s,]} $text found]} {
                error "unterminated array"
            }
            set index [lindex $found 0]
            if {[string index $text $index] eq "\]"} {
                return [list $items [expr {$index + 1}]]
            }
            lassign [toml_value $text $index] item index
            lappend items $item
            if {![regexp -start $index -indices {\S} $text found] || [string index $text [lindex $found 0]] ni {, ]}} {
                error "array items must be separated by commas"
            }
        }
    }
    if {![regexp {^[-+A-Za-z0-9_.]+} [string range $text $index end] token]} {
        error "cannot read a value at '[string range $text $index end]'"
    }
    set next [expr {$index + [string length $token]}]
    if {$token in {true false}} {
        return [list [expr {$token eq "true"}] $next]
    }
    set number [string map {_ ""} $token]
    if {![string is double -strict $number]} {
        error "'$token' is not a value"
    }
    return [list $number $next]
}

# A list of {table name, array 0 or 1, keys dict}; the first entry holds the
# top-level keys.
proc ::siecar::datasheet::read_toml {path} {
    set text [::siecar::measure::read_text $path configuration]
    set entries [list [dict create table "" array 0 keys {}]]
    set held ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[catch {toml_code "$held$line"} result]} {
            error "$path line $number: $result"
        }
        lassign $result code depth
        if {$depth > 0} {
            set held "$code "
            continue
        }
        set held ""
        if {[string trim $code] eq ""} {
            continue
        }
        if {[regexp {^\s*\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*$} $code -> name]} {
            lappend entries [dict create table $name array 1 keys {}]
            continue
        }
        if {[regexp {^\s*\[\s*([A-Za-z0-9_.-]+)\s*\]\s*$} $code -> name]} {
            lappend entries [dict create table $name array 0 keys {}]
            continue
        }
        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=(.*)$} $code -> key rest]} {
            error "$path line $number: cannot read '[string trim $line]'"
        }
        if {[catch {toml_value $rest 0} result]} {
            error "$path line $number: $result"
        }
        lassign $result value next
        if {[string trim [string range $rest $next end]] ne ""} {
            error "$path line $number: text after the value of $key"
        }
        set entry [lindex $entries end]
        if {[dict exists $entry keys $key]} {
            error "$path line $number: $key is given twice"
        }
        dict set entry keys $key $value
        lset entries end $entry
    }
    if {$held ne ""} {
        error "$path ends inside an array"
    }
    return $entries
}

# Rows, cells, benches and corners of a configuration and its includes. Paths
# are relative to the project's root, as signoff reads them.
proc ::siecar::datasheet::read_config {path {config {}}} {
    variable root
    if {$config eq ""} {
        set config [dict create rows {} cells {} benches {} corners {} files {}]
    }
    set path [file normalize $path]
    if {$path in [dict get $config files]} {
        error "$path is included twice"
    }
    dict lappend config files $path
    set locked [string match *.limits.toml $path]
    foreach entry [read_toml $path] {
        set keys [dict get $entry keys]
        switch -- [dict get $entry table] {
            "" {
                if {[dict exists $keys include]} {
                    foreach include [dict get $keys include] {
                        set config [read_config [file join $root $include] $config]
                    }
                }
            }
            spec {
                foreach key {name about} {
                    if {![dict exists $keys $key]} {
                        error "a row of $path has no $key"
                    }
                }
                set row [dict create name [dict get $keys name] about [dict get $keys about] \
                    min "" max "" unit "" stretch 0 figure "" locked $locked]
                foreach key {min max unit stretch figure} {
                    if {[dict exists $keys $key]} {
                        dict set row $key [dict get $keys $key]
                    }
                }
                foreach other [dict get $config rows] {
                    if {[dict get $other name] eq [dict get $row name]} {
                        error "row [dict get $row name] is given twice"
                    }
                }
                dict lappend config rows $row
            }
            cell { dict lappend config cells $keys }
            bench { dict lappend config benches $keys }
            corner { dict lappend config corners $keys }
        }
    }
    return $config
}

proc ::siecar::datasheet::corner_names {config} {
    set names {}
    foreach corner [dict get $config corners] {
        lappend names [dict get $corner name]
    }
    return $names
}

proc ::siecar::datasheet::corner_vdd {config name} {
    foreach corner [dict get $config corners] {
        if {[dict get $corner name] eq $name && [dict exists $corner vdd]} {
            return [dict get $corner vdd]
        }
    }
    error "the configuration gives no supply for corner $name"
}

# RUN RESULTS

proc ::siecar::datasheet::table_cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        return -code error "not a table line"
    }
    set cells {}
    foreach cell [split [string range $line 1 end-1] |] {
        lappend cells [string trim $cell]
    }
    return $cells
}

# signoff's spec/table.md: one row a line, under a fixed header.
proc ::siecar::datasheet::read_spec_table {path} {
    set columns {Row Limit Worst Unit Where Least Greatest Status}
    set lines {}
    set number 0
    foreach line [split [::siecar::measure::read_text $path "results table"] \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines [list $number $line]
        }
    }
    if {[llength $lines] < 3} {
        error "$path holds no rows"
    }
    lassign [lindex $lines 0] number line
    if {[catch {table_cells $line} cells] || $cells ne $columns} {
        error "$path line $number is not the header '| [join $columns { | }] |'"
    }
    lassign [lindex $lines 1] number line
    if {[catch {table_cells $line} cells] || [llength $cells] != 8 || [lsearch -not -regexp $cells {^:?-+:?$}] >= 0} {
        error "$path line $number is not the header's rule"
    }
    set rows {}
    foreach pair [lrange $lines 2 end] {
        lassign $pair number line
        if {[catch {table_cells $line} cells]} {
            error "$path line $number is not a table row"
        }
        if {[llength $cells] != 8} {
            error "$path line $number has [llength $cells] cells, not 8"
        }
        set row [dict create]
        foreach column $columns cell $cells {
            if {$column in {Worst Least Greatest} && $cell ne "" && ![string is double -strict $cell]} {
                error "$path line $number: $column '$cell' is not a number"
            }
            dict set row [string tolower $column] $cell
        }
        if {[dict get $row row] eq ""} {
            error "$path line $number names no row"
        }
        lappend rows $row
    }
    return $rows
}

# signoff's spec/values.csv: one line a row and corner or sample.
proc ::siecar::datasheet::read_values {path} {
    set lines [split [string trim [::siecar::measure::read_text $path "values table"]] \n]
    set header [string trim [lindex $lines 0]]
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path begins with '$header', not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            error "$path line $number names no row or no corner"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path line $number: '$value' is not a finite number"
        }
        lappend values [dict create row $row where $where value $value unit $unit]
    }
    if {[llength $values] == 0} {
        error "$path holds no values"
    }
    return $values
}

proc ::siecar::datasheet::read_report {path} {
    set text [::siecar::measure::read_text $path report]
    if {[catch {::json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    foreach key {name verdict figures} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    return $report
}

# Values of one row, optionally at one corner (its samples included).
proc ::siecar::datasheet::row_values {values row {corner ""}} {
    set found {}
    foreach value $values {
        if {[dict get $value row] ne $row} {
            continue
        }
        set where [dict get $value where]
        if {$corner eq "" || $where eq $corner || [string match "$corner sample *" $where]} {
            lappend found $value
        }
    }
    return $found
}

# The value nearest its limit (the least margin), the first of equals.
proc ::siecar::datasheet::worst_of {numbers low high} {
    if {$low eq "" && $high eq ""} {
        error "a row without a limit has no worst value"
    }
    set worst ""
    foreach number $numbers {
        set margin Inf
        if {$low ne ""} {
            set margin [expr {min($margin, $number - $low)}]
        }
        if {$high ne ""} {
            set margin [expr {min($margin, $high - $number)}]
        }
        if {$worst eq "" || $margin < $least} {
            set worst $number
            set least $margin
        }
    }
    return $worst
}

# The run of largest DNL, at one corner or over all of them.
proc ::siecar::datasheet::worst_dnl_run {values {corner ""}} {
    set worst ""
    foreach value [row_values $values linearity $corner] {
        if {$worst eq "" || [dict get $value value] > [dict get $worst value]} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "the run has no linearity value[expr {$corner eq "" ? "" : " at $corner"}]"
    }
    dict set worst folder [string map {" " _} [dict get $worst where]]
    return $worst
}

# Row status as the table states it, with stretch and pending kept apart.
proc ::siecar::datasheet::status_word {text} {
    foreach word {{not measured} {not met} met} {
        if {[string match "$word*" $text]} {
            return $word
        }
    }
    error "status '$text' is neither met, not met nor not measured"
}

proc ::siecar::datasheet::row_view {config row} {
    variable bench_views
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $bench_views $bench]} {
        error "row [dict get $row name] comes from bench '$bench', whose view the datasheet does not know"
    }
    set view [dict get $bench_views $bench]
    if {$view eq "core"} {
        set view [expr {[core_drawn $config] ? "extracted" : "schematic"}]
    }
    return $view
}

proc ::siecar::datasheet::core_drawn {config} {
    foreach cell [dict get $config cells] {
        if {[dict get $cell name] eq "siecar_core" && [dict exists $cell layout]} {
            return 1
        }
    }
    return 0
}

# One line of the characteristics a row of the run's table.
proc ::siecar::datasheet::characteristics {table values report config} {
    set items {}
    if {[dict exists $report checks spec items]} {
        foreach item [dict get $report checks spec items] {
            dict set items [dict get $item name] $item
        }
    }
    set lines {}
    set seen {}
    foreach entry $table {
        set about [dict get $entry row]
        set row ""
        foreach candidate [dict get $config rows] {
            if {[dict get $candidate about] eq $about} {
                set row $candidate
            }
        }
        if {$row eq ""} {
            error "row '$about' of the run is in no configuration; the run is older than signoff/"
        }
        set name [dict get $row name]
        lappend seen $name
        set typical {}
        foreach value [row_values $values $name tt] {
            lappend typical [dict get $value value]
        }
        set line [dict merge $row $entry]
        dict set line tt [expr {[llength $typical] ? [worst_of $typical [dict get $row min] [dict get $row max]] : ""}]
        dict set line status [status_word [dict get $entry status]]
        dict set line view [row_view $config $row]
        dict set line pending ""
        if {[dict exists $items $name pending]} {
            dict set line pending [dict get $items $name pending]
        }
        lappend lines $line
    }
    foreach row [dict get $config rows] {
        if {[dict get $row name] ni $seen} {
            gap "Row [dict get $row name] ([dict get $row about]) is in the configuration but not in the run."
        }
    }
    return $lines
}

# PROVENANCE

proc ::siecar::datasheet::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        error "no git commit to name: $head"
    }
    set changes [exec git -C $root status --porcelain --untracked-files=no]
    return [expr {$changes eq "" ? $head : "$head plus uncommitted changes"}]
}

proc ::siecar::datasheet::provenance {folder report commit} {
    variable configs
    variable root
    set config [relative $root [file join $configs [dict get $report name].toml]]
    set written [clock format [file mtime [file join $folder report.json]] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
    return "Run of `$config`, SIGNOFF [dict get $report verdict], written $written, commit $commit."
}

# Tracked files that the run read must be the ones in this tree, or the
# commit named beside its figures would not be the one that made them.
proc ::siecar::datasheet::check_inputs {report label} {
    variable root
    if {![dict exists $report inputs] || [dict size [dict get $report inputs]] == 0} {
        return
    }
    set tracked [split [exec git -C $root ls-files] \n]
    set changed {}
    dict for {input hash} [dict get $report inputs] {
        set path [relative $root [file normalize [file join $root $input]]]
        if {$path ni $tracked} {
            continue
        }
        set sum [lindex [exec sha256sum [file join $root $path]] 0]
        if {$sum ne $hash} {
            lappend changed $path
        }
    }
    if {[llength $changed]} {
        gap "The $label run read other versions of [join $changed {, }] than this tree holds."
    }
}

proc ::siecar::datasheet::relative {from path} {
    set from [file split [file normalize $from]]
    set path [file split [file normalize $path]]
    set common 0
    while {$common < [llength $from] && $common < [llength $path] && [lindex $from $common] eq [lindex $path $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    lappend parts {*}[lrange $path $common end]
    return [expr {[llength $parts] ? [join $parts /] : "."}]
}

# README
# The design and its ports are described once, in README.md.
proc ::siecar::datasheet::readme_parts {path} {
    set lines [split [::siecar::measure::read_text $path README] \n]
    set title [lsearch -regexp $lines {^# }]
    if {$title < 0} {
        error "$path has no title"
    }
    set intro {}
    set index [expr {$title + 1}]
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} {
        incr index
    }
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] ne ""} {
        lappend intro [lindex $lines $index]
        incr index
    }
    set open [lsearch -start $index -regexp $lines {^```}]
    set close [expr {$open < 0 ? -1 : [lsearch -start [expr {$open + 1}] -regexp $lines {^```}]}]
    set section [lsearch -exact $lines "## Ports and operating conditions"]
    if {$intro eq "" || $close < 0 || $section < 0} {
        error "$path lacks its opening paragraph, its diagram or its section on ports and operating conditions"
    }
    set end [lsearch -start [expr {$section + 1}] -regexp $lines {^## }]
    set end [expr {$end < 0 ? [llength $lines] : $end}]
    set ports [string trim [join [lrange $lines [expr {$section + 1}] [expr {$end - 1}]] \n]]
    return [dict create intro [join $intro \n] diagram [join [lrange $lines $open $close] \n] ports $ports]
}

# PLOT DATA

# One {time_us frequency_MHz} a cycle, at the cycle's middle.
proc ::siecar::datasheet::cycle_frequencies {times values level from to} {
    set points {}
    foreach cycle [::siecar::measure::cycles $times $values $level $from $to] {
        lassign $cycle end hertz
        lappend points [list [expr {($end - 0.5 / $hertz) * 1e6}] [expr {$hertz / 1e6}]]
    }
    if {[llength $points] < 2} {
        error "fewer than two cycles between $from and $to s"
    }
    return $points
}

# DNL of every code from 1 to 255, in the endpoint LSB of the sign-off
# measurement, and the largest magnitude that it reports.
proc ::siecar::datasheet::dnl_steps {codes volts} {
    set result [::siecar::measure::dnl $codes $volts]
    set lsb [dict get $result lsb]
    set steps {}
    for {set code 1} {$code < 256} {incr code} {
        lappend steps [list $code [expr {([lindex $volts $code] - [lindex $volts [expr {$code - 1}]]) / $lsb - 1.0}]]
    }
    return [dict create steps $steps worst [dict get $result dnl]]
}

# Middle of the first falling DATA edge in the deck's PWL source: the first
# phase flip of the pattern.
proc ::siecar::datasheet::first_flip {deck} {
    set text [::siecar::measure::read_text $deck "pattern deck"]
    if {![regexp -nocase -line {^\s*Vdata\s+\S+\s+\S+\s+PWL\s*\(([^)]*)\)} $text -> points]} {
        error "$deck has no PWL source Vdata"
    }
    if {[llength $points] % 2 || [llength $points] < 4} {
        error "$deck: Vdata's PWL has no whole pairs"
    }
    foreach {time level} $points {
        if {![string is double -strict $time] || ![string is double -strict $level]} {
            error "$deck: Vdata's PWL holds '$time $level'"
        }
    }
    set count [expr {[llength $points] / 2}]
    for {set i 1} {$i < $count} {incr i} {
        lassign [lrange $points [expr {2 * $i - 2}] [expr {2 * $i - 1}]] t0 v0
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] t1 v1
        if {$v1 < $v0} {
            return [expr {0.5 * ($t0 + $t1)}]
        }
    }
    error "$deck: DATA never falls"
}

# {time_from_flip_us value_scaled} pairs inside [from, to].
proc ::siecar::datasheet::window {times values from to origin scale} {
    ::siecar::measure::window_check $times $from $to
    set points {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend points [list [expr {($time - $origin) * 1e6}] [expr {$value * $scale}]]
        }
    }
    return $points
}

proc ::siecar::datasheet::expect_names {table expected path} {
    if {[dict keys $table] ne $expected} {
        error "$path has columns [dict keys $table], not $expected"
    }
}

# model/CORNER/curve.dat: the model's frequency at every code.
proc ::siecar::datasheet::read_curve {path} {
    set table [::siecar::measure::read_table $path]
    expect_names $table {code model_hz} $path
    set codes [dict get $table code]
    if {[llength $codes] != 256} {
        error "$path has [llength $codes] codes, not 256"
    }
    set points {}
    foreach code $codes hertz [dict get $table model_hz] expected [lsearch -all [lrepeat 256 x] x] {
        if {$code != $expected} {
            error "$path: code $code where $expected belongs"
        }
        if {$hertz <= 0} {
            error "$path: code $code runs at $hertz Hz"
        }
        lappend points [list $expected $hertz]
    }
    return $points
}

# model/CORNER/points.dat: one transistor run a line, with its role.
proc ::siecar::datasheet::read_points {path} {
    set lines [split [string trim [::siecar::measure::read_text $path "transistor points"]] \n]
    if {[lindex $lines 0] ne "code transistor_hz role"} {
        error "$path begins with '[lindex $lines 0]', not 'code transistor_hz role'"
    }
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 3} {
            error "$path line $number has [llength $line] fields, not 3"
        }
        lassign $line code hertz role
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "$path line $number: '$code' is not a code"
        }
        if {![string is double -strict $hertz] || $hertz <= 0 || [string match -nocase *nan* $hertz] || [string match -nocase *inf* $hertz]} {
            error "$path line $number: '$hertz' is not a frequency"
        }
        if {$role ni {fit bracket agree}} {
            error "$path line $number: role '$role' is not fit, bracket or agree"
        }
        lappend points [list $code $hertz $role]
    }
    if {[llength $points] == 0} {
        error "$path holds no points"
    }
    return $points
}

# model/CORNER/flip.dat, timed from the DATA edge that flips the phase.
# {time_us block_run_ma model_ma} rows of the model bench's flip.
proc ::siecar::datasheet::read_flip {path} {
    set table [::siecar::measure::read_table $path]
    expect_names $table {time_s transistor_ma model_ma} $path
    set times [dict get $table time_s]
    if {[lindex $times 0] >= 0 || [lindex $times end] <= 0} {
        error "$path must run through its flip at time 0, not from [lindex $times 0] to [lindex $times end] s"
    }
    set points {}
    foreach time $times block [dict get $table transistor_ma] current [dict get $table model_ma] {
        lappend points [list [expr {$time * 1e6}] $block $current]
    }
    return $points
}

proc ::siecar::datasheet::agree {found reported what} {
    if {abs($found - $reported) > 1e-4 * abs($reported) + 1e-6} {
        error "$what: the waveform gives [format %.6g $found] where the run reports $reported"
    }
}

# PLOTS
# Each returns a dict: its caption, its views, and either the data and the
# gnuplot lines that draw it, or the reason it is missing.

proc ::siecar::datasheet::frequency_plot {run config values} {
    variable role_points
    set folder [file join $run spec model]
    set plot [dict create name frequency title "Frequency against code" \
        views "The curve is the model, fitted from block benches on the extracted core. The points are transistor runs of the extracted core with the schematic restorer."]
    if {![file isdirectory $folder]} {
        set benches {}
        foreach bench [dict get $config benches] {
            lappend benches [dict get $bench name]
        }
        set why [expr {"model" in $benches ? "the model bench wrote no results in this run" : "the configuration has no model bench yet"}]
        dict set plot missing [gap "The frequency plot is missing: the run has no spec/model folder, because $why."]
        return $plot
    }
    set order [corner_names $config]
    set present {}
    foreach corner [lsort [glob -nocomplain -tails -type d -directory $folder *]] {
        if {$corner ni $order} {
            error "$folder/$corner is no corner of the configuration"
        }
    }
    set run_corners {}
    foreach value $values {
        set corner [lindex [dict get $value where] 0]
        if {$corner in $order && $corner ni $run_corners} {
            lappend run_corners $corner
        }
    }
    set data {}
    set lines {}
    set index 0
    set absent {}
    foreach corner $order {
        set curve [file join $folder $corner curve.dat]
        set points [file join $folder $corner points.dat]
        if {![file exists $curve] && ![file exists $points]} {
            if {$corner in $run_corners} {
                lappend absent $corner
            }
            continue
        }
        lappend present $corner
        append data "# $corner model\n"
        foreach point [read_curve $curve] {
            append data [format "%d %.6g\n" [lindex $point 0] [expr {[lindex $point 1] / 1e6}]]
        }
        append data "\n\n# $corner transistors\n"
        foreach point [read_points $points] {
            lassign $point code hertz role
            append data [format "%d %.6g %d\n" $code [expr {$hertz / 1e6}] [dict get $role_points $role]]
        }
        append data "\n\n"
        set colour [corner_colour $corner]
        lappend lines "'@DATA@' index $index using 1:2 with lines lw 1.5 lc rgb '$colour' title '$corner'"
        lappend lines "'@DATA@' index [expr {$index + 1}] using 1:2:3 with points pt variable ps 1 lc rgb '$colour' notitle"
        incr index 2
    }
    if {[llength $present] == 0} {
        dict set plot missing [gap "The frequency plot is missing: spec/model holds no curve.dat and points.dat at any corner."]
        return $plot
    }
    foreach {role point} $role_points {
        lappend lines "NaN with points pt $point lc rgb 'black' title '$role'"
    }
    dict set plot data $data
    dict set plot script [list \
        "set xlabel 'Code'" "set ylabel 'Carrier frequency (MHz)'" "set xrange \[0:255\]" \
        "set key top left" "plot [join $lines {, }]"]
    set caption "Carrier frequency against code at [spoken $present]. Lines are the model, and points are the transistor runs that it was fitted to (fit), refitted at (bracket) and compared with (agree)."
    if {[llength $absent]} {
        append caption " " [gap "The model has no results at [spoken $absent], which the run simulated."]
    }
    dict set plot caption $caption
    return $plot
}

proc ::siecar::datasheet::corner_colour {corner} {
    variable corner_colours
    variable spare_colours
    if {[dict exists $corner_colours $corner]} {
        return [dict get $corner_colours $corner]
    }
    set colour [lindex $spare_colours 0]
    set spare_colours [concat [lrange $spare_colours 1 end] [list $colour]]
    dict set corner_colours $corner $colour
    return $colour
}

proc ::siecar::datasheet::settling_plot {run config values} {
    variable steps
    set path [file join $run spec settling tt settling.dat]
    set plot [dict create name settling title "Settling after a full-scale code step" \
        views "Transistors: the extracted core with the schematic restorer."]
    if {![file exists $path]} {
        dict set plot missing [gap "The settling plot is missing: the run has no spec/settling/tt/settling.dat."]
        return $plot
    }
    set level [expr {0.5 * [corner_vdd $config tt]}]
    set table [::siecar::measure::read_table $path]
    set times [::siecar::measure::column $table time]
    set wave [::siecar::measure::column $table v(car)]
    set data {}
    set arrows {}
    set settled {}
    set ends [concat [lrange [dict values $steps] 1 end] [list [lindex $times end]]]
    foreach {direction step} $steps end $ends {
        set result [::siecar::measure::settling $times $wave $level $step $end]
        dict set settled $direction [dict get $result time]
        set final [expr {[dict get $result final] / 1e6}]
        foreach side {0.99 1.01} {
            lappend arrows [format "set arrow from 0,%.6g to 1,%.6g nohead dt 2 lc rgb 'gray'" \
                [expr {$final * $side}] [expr {$final * $side}]]
        }
        append data "# code step $direction, time from the step\n"
        foreach point [cycle_frequencies $times $wave $level [expr {$step - 0.3e-6}] [expr {min($end, $step + 1e-6)}]] {
            lassign $point time hertz
            append data [format "%.6g %.6g\n" [expr {$time - $step * 1e6}] $hertz]
        }
        append data "\n\n"
    }
    set reported [row_values $values settling tt]
    if {[llength $reported] == 1} {
        agree [expr {1e6 * [tcl::mathfunc::max {*}[dict values $settled]]}] [dict get [lindex $reported 0] value] "settling at tt"
    }
    dict set plot data $data
    dict set plot script [list {*}$arrows \
        "set arrow from 0, graph 0 to 0, graph 1 nohead dt 3 lc rgb 'black'" \
        "set xlabel 'Time from the code step (us)'" "set ylabel 'Cycle frequency (MHz)'" "set key center right" \
        "set xrange \[-0.3:1\]" "set offsets 0, 0, 2, 2" \
        "plot '@DATA@' index 0 using 1:2 with linespoints pt 7 ps 0.3 lc rgb '#d62728' title 'code 255 to 0', '@DATA@' index 1 using 1:2 with linespoints pt 7 ps 0.3 lc rgb '#1f77b4' title 'code 0 to 255'"]
    dict set plot caption [format "Carrier frequency cycle by cycle at tt through the code steps of the settling bench (255 to 0 at %.3g us, back at %.3g us), within 1%% of its final value (dashed) %.3g us after the step down and %.3g us after the step up." \
        [expr {[dict get $steps down] * 1e6}] [expr {[dict get $steps up] * 1e6}] \
        [expr {[dict get $settled down] * 1e6}] [expr {[dict get $settled up] * 1e6}]]
    return $plot
}

proc ::siecar::datasheet::coil_plot {run config} {
    variable flip_span
    set folder [file join $run spec pattern tt]
    set plot [dict create name coil title "Coil current through a phase flip" \
        views "Transistors: the whole circuit with the extracted core and the schematic restorer, XOR, driver and tank."]
    set path [file join $folder pattern.dat]
    set deck [file join $folder pattern.sp]
    if {![file exists $path] || ![file exists $deck]} {
        dict set plot missing [gap "The coil current plot is missing: the run has no spec/pattern/tt/pattern.dat and pattern.sp."]
        return $plot
    }
    set flip [first_flip $deck]
    set table [::siecar::measure::read_table $path]
    set points [window [::siecar::measure::column $table time] [::siecar::measure::column $table i(lcoil)] \
        [expr {$flip - $flip_span}] [expr {$flip + $flip_span}] $flip 1e3]
    set data "# whole circuit, time from the DATA edge at $flip s\n"
    foreach point $points {
        append data [format "%.6g %.6g\n" {*}$point]
    }
    set lines [list "'@DATA@' index 0 using 1:2 with lines lw 0.5 lc rgb '#1f77b4' title 'whole circuit'"]
    set caption [format "Coil current at tt through the first phase flip of the pattern, timed from the DATA edge at %.4g us." [expr {$flip * 1e6}]]
    set model [file join $run spec model tt flip.dat]
    if {[file exists $model]} {
        append data "\n\n# block run and model\n"
        foreach point [read_flip $model] {
            append data [format "%.6g %.6g %.6g\n" {*}$point]
        }
        lappend lines "'@DATA@' index 1 using 1:2 with lines lw 0.5 lc rgb '#2ca02c' title 'block run'" \
            "'@DATA@' index 1 using 1:3 with lines lw 0.5 lc rgb '#d62728' title 'model'"
        append caption " The model bench's block run (XOR, driver, tank and coil driven from a source at the searched code's frequency) and the model, run on the same carrier, are drawn over it, each from its own DATA edge; their carrier phase against DATA need not be the whole circuit's."
        dict append plot views " The green curve is the block run, the same schematic blocks driven by a source, and the red curve the model."
    } else {
        append caption " The model's flip (spec/model/tt/flip.dat) is not in this run."
    }
    dict set plot data $data
    dict set plot script [list \
        "set arrow from 0, graph 0 to 0, graph 1 nohead dt 3 lc rgb 'black'" \
        "set xlabel 'Time from the DATA edge (us)'" "set ylabel 'Coil current (mA)'" "set key top right" \
        "set xrange \[[expr {-$flip_span * 1e6}]:[expr {$flip_span * 1e6}]\]" \
        "plot [join $lines {, }]"]
    dict set plot caption $caption
    return $plot
}

proc ::siecar::datasheet::dnl_plot {run config table values} {
    set plot [dict create name dnl title "Differential nonlinearity" \
        views "Transistors: the extracted core with mismatch. Sign-off extracts capacitance only, so this DC sweep sees no wire resistance, which the ladder wiring row holds instead."]
    set where ""
    set limit ""
    foreach entry $table {
        foreach row [dict get $config rows] {
            if {[dict get $row name] eq "linearity" && [dict get $row about] eq [dict get $entry row]} {
                set where [dict get $entry where]
                set limit [dict get $row max]
            }
        }
    }
    if {$where eq ""} {
        dict set plot missing [gap "The DNL plot is missing: the run has no linearity value."]
        return $plot
    }
    set worst [worst_dnl_run $values]
    if {[dict get $worst where] ne $where} {
        error "the linearity row names $where, but the largest DNL value is at [dict get $worst where]"
    }
    set runs [list $worst]
    if {![catch {worst_dnl_run $values tt} typical] && [dict get $typical where] ne $where} {
        lappend runs $typical
    }
    set data {}
    set lines {}
    set names {}
    set seeds {}
    set index 0
    foreach run_entry $runs style {{lw 1 lc rgb '#d62728'} {lw 2.5 lc rgb '#9ecae1'}} {
        if {$run_entry eq ""} {
            continue
        }
        set path [file join $run spec dnl [dict get $run_entry folder] dnl.dat]
        if {![file exists $path]} {
            dict set plot missing [gap "The DNL plot is missing: the run has no spec/dnl/[dict get $run_entry folder]/dnl.dat."]
            return $plot
        }
        lappend seeds [run_seed [file join [file dirname $path] run.sp]]
        set sweep [::siecar::measure::read_table $path]
        if {[llength [dict keys $sweep]] != 2} {
            error "$path must hold code and VRING, not [dict keys $sweep]"
        }
        set result [dnl_steps {*}[dict values $sweep]]
        agree [dict get $result worst] [dict get $run_entry value] "DNL of [dict get $run_entry where]"
        append data "# [dict get $run_entry where]\n"
        foreach step [dict get $result steps] {
            append data [format "%d %.6g\n" {*}$step]
        }
        append data "\n\n"
        set label [format "%s, %.3g LSB" [dict get $run_entry where] [dict get $result worst]]
        lappend names $label
        set lines [linsert $lines 0 "'@DATA@' index $index using 1:2 with lines $style title '$label'"]
        incr index
    }
    set settings {}
    if {$limit ne ""} {
        foreach side [list $limit -$limit] {
            lappend settings "set arrow from 0,$side to 255,$side nohead dt 2 lc rgb 'gray'"
        }
        lappend settings "set yrange \[[expr {-1.2 * $limit}]:[expr {1.2 * $limit}]\]"
    }
    dict set plot data $data
    dict set plot script [list {*}$settings \
        "set xlabel 'Code'" "set ylabel 'DNL (LSB)'" "set xrange \[0:255\]" "set key bottom right" \
        "plot [join $lines {, }]"]
    set caption "DNL against code in endpoint LSB for the worst run ([lindex $names 0])"
    if {[llength $names] > 1} {
        append caption " and the worst run at tt ([lindex $names 1])"
    }
    append caption ", with the specification's limit dashed."
    if {[llength $seeds] == 2 && [lindex $seeds 0] ne "" && [lindex $seeds 0] eq [lindex $seeds 1]} {
        append caption " Both runs have mismatch seed [lindex $seeds 0], so they differ only by corner."
    }
    dict set plot caption $caption
    return $plot
}

# Mismatch seed of a run, from the deck signoff wrote for it.
proc ::siecar::datasheet::run_seed {deck} {
    if {[file exists $deck] && [regexp -nocase -line {^\.option.*\mseed\s*=\s*(\d+)} [::siecar::measure::read_text $deck deck] -> seed]} {
        return $seed
    }
    return ""
}

# GNUPLOT

proc ::siecar::datasheet::draw {plot work} {
    set name [dict get $plot name]
    set data [file join $work $name.dat]
    set script [file join $work $name.gp]
    set image [file join $work $name.png]
    file delete $image
    set stream [open $data w]
    puts -nonewline $stream [dict get $plot data]
    close $stream
    set lines [list "set terminal pngcairo size 640,400 font 'sans,9' noenhanced" "set output '$image'" \
        "set grid lc rgb '#dddddd'"]
    foreach line [dict get $plot script] {
        lappend lines [string map [list @DATA@ $data] $line]
    }
    set stream [open $script w]
    puts $stream [join $lines \n]
    close $stream
    gnuplot $script
    if {![file exists $image] || [file size $image] == 0} {
        error "gnuplot wrote no $name.png"
    }
    return $image
}

proc ::siecar::datasheet::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian's gnuplot-nox)"
    }
    # gnuplot says nothing on a clean run, so any output is a broken plot.
    if {[catch {exec gnuplot $script 2>@1} output] || $output ne ""} {
        error "gnuplot failed on $script: $output"
    }
}

# DOCUMENT

proc ::siecar::datasheet::spoken {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc ::siecar::datasheet::number {value} {
    if {$value eq ""} {
        return ""
    }
    if {$value == 0} {
        return 0
    }
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc ::siecar::datasheet::grouped {value} {
    set digits [format %.0f $value]
    while {[regsub {^(-?\d+)(\d{3})} $digits {\1,\2} digits]} {}
    return $digits
}

proc ::siecar::datasheet::row_table {lines locked} {
    set table [list "| Row | Limit | Typical (tt) | Worst | At | Unit | View | Status |" "|---|---|---|---|---|---|---|---|"]
    foreach line $lines {
        if {[dict get $line locked] != $locked} {
            continue
        }
        set status [dict get $line status]
        if {$status ne "met"} {
            set status "**$status**"
        }
        if {[dict get $line stretch]} {
            append status " (stretch)"
        }
        if {[dict get $line pending] ne ""} {
            append status ", pending"
        }
        lappend table "| [dict get $line about] | [dict get $line limit] | [number [dict get $line tt]] | [number [dict get $line worst]] | [dict get $line where] | [dict get $line unit] | [dict get $line view] | $status |"
    }
    return $table
}

proc ::siecar::datasheet::document {parts lines run_source core_source area_lines plots layout} {
    variable view_notes
    variable gaps
    set text [list "<!-- Generated by scripts/datasheet.tcl (make datasheet) from the last sign-off run. Do not edit it or its plots in datasheet/ by hand. -->" \
        "# SIECAR datasheet" "" [dict get $parts intro] "" [dict get $parts diagram] ""]
    if {[llength $gaps]} {
        lappend text "This datasheet is partial. These parts of it are missing:" ""
        foreach gap $gaps {
            lappend text "- $gap"
        }
        lappend text ""
    }

    # PORTS
    lappend text "## Ports and operating conditions" "" \
        "This section is copied from the README, which holds these facts." "" [dict get $parts ports] ""

    # ROWS
    lappend text "## Electrical characteristics" "" \
        "Each row is held to its limit at every corner of `signoff/corners.toml` unless it says otherwise. The typical value is the one at tt. Where a row has several runs at tt (the stability bench's codes, or mismatch seeds), the worst of them is given. The worst value is taken over every corner and seed, and At names where it falls. Stretch rows are printed and gate nothing." "" \
        {*}[row_table $lines 1] "" "*$run_source*" "" \
        "### Project rows" "" \
        "We hold these budgets of the design so that a change which breaks them shows before a specification row moves." "" \
        {*}[row_table $lines 0] "" "*$run_source*" "" \
        "The View column says what was simulated:" ""
    set views {}
    foreach line $lines {
        if {[dict get $line view] ni $views} {
            lappend views [dict get $line view]
        }
    }
    foreach view $views {
        lappend text "- $view: [dict get $view_notes $view]."
    }
    lappend text ""
    set open {}
    foreach line $lines {
        if {[dict get $line status] ne "met"} {
            set entry "- [dict get $line about]: [dict get $line status]"
            if {[dict get $line pending] ne ""} {
                append entry ", pending, because [dict get $line pending]"
            }
            lappend open "$entry."
        }
    }
    if {[llength $open]} {
        lappend text "These rows are not met in this run:" "" {*}$open ""
    }

    # AREA
    lappend text "## Area" "" "| Block | View | Area |" "|---|---|---|" {*}$area_lines "" "*$core_source*" "" "*$run_source*" ""

    # PLOTS
    lappend text "## Plots" ""
    foreach plot $plots {
        lappend text "### [dict get $plot title]" ""
        if {[dict exists $plot missing]} {
            lappend text [dict get $plot missing] ""
            continue
        }
        lappend text "!\[[dict get $plot name]\](datasheet/[dict get $plot name].png)" "" \
            [dict get $plot caption] "" "*[dict get $plot views] $run_source*" ""
    }
    lappend text "### Layout" ""
    if {[dict exists $layout missing]} {
        lappend text [dict get $layout missing] ""
    } else {
        lappend text "!\[siecar_core\]([dict get $layout path])" "" \
            "The drawn core, siecar_core, with the ladder, the buffer and the ring from left to right." "" \
            "*Drawn layout, made by `make picture` from the core that `make layout` draws, last committed in [dict get $layout commit]. It is not tied to the run above.*" ""
    }
    return [join $text \n]
}

proc ::siecar::datasheet::layout_picture {out} {
    variable root
    set path [file join $root doc layout.png]
    if {![file exists $path]} {
        return [dict create missing [gap "The layout picture is missing: doc/layout.png does not exist (make picture draws it)."]]
    }
    set last [exec git -C $root log -1 --format=%h -- doc/layout.png]
    if {$last eq ""} {
        set last "no commit"
    }
    if {[exec git -C $root status --porcelain -- doc/layout.png] ne ""} {
        append last " and changed since"
    }
    return [dict create path [relative $out $path] commit $last]
}

# MAIN

proc ::siecar::datasheet::main {arguments} {
    variable root
    variable configs
    variable gaps
    variable plots
    set gaps {}
    set options [dict create -run [file join $root build signoff siecar] -core [file join $root build signoff siecar_core] \
        -out [file join $root doc] -work [file join $root build datasheet] -partial 0]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option eq "-partial"} {
            dict set options -partial 1
        } elseif {[dict exists $options $option] && [llength $arguments]} {
            set arguments [lassign $arguments value]
            dict set options $option [file normalize $value]
        } else {
            error "usage: tclsh scripts/datasheet.tcl ?-run DIR? ?-core DIR? ?-out DIR? ?-work DIR? ?-partial?"
        }
    }
    set run [dict get $options -run]
    set core [dict get $options -core]
    set out [dict get $options -out]
    set work [dict get $options -work]

    # INPUTS
    set report [read_report [file join $run report.json]]
    set core_report [read_report [file join $core report.json]]
    set config [read_config [file join $configs [dict get $report name].toml]]
    set table [read_spec_table [file join $run spec table.md]]
    set values [read_values [file join $run spec values.csv]]
    set parts [readme_parts [file join $root README.md]]
    set lines [characteristics $table $values $report $config]

    set commit [commit]
    check_inputs $report main
    check_inputs $core_report core
    set run_source [provenance $run $report $commit]
    set core_source [provenance $core $core_report $commit]

    # AREA
    set figures [dict get $core_report figures]
    if {[dict exists $figures siecar_core.area_um2]} {
        set area [dict get $figures siecar_core.area_um2]
        set area_lines [list [format "| siecar_core (ladder, buffer and ring) | drawn layout | %s um2 (%.3f mm2) |" [grouped $area] [expr {$area / 1e6}]]]
    } else {
        set area_lines [list "| siecar_core (ladder, buffer and ring) | drawn layout | [gap {The core run has no figure siecar_core.area_um2.}] |"]
    }
    set area [flow_area $run]
    if {$area ne ""} {
        lappend area_lines [format "| siecar_search | routed | %s um2 (%.4f mm2) |" [grouped $area] [expr {$area / 1e6}]]
    } else {
        lappend area_lines "| siecar_search | routed | not in this run, which has no flow bench log |"
    }

    # PLOTS
    set drawn [list [frequency_plot $run $config $values] [settling_plot $run $config $values] \
        [coil_plot $run $config] [dnl_plot $run $config $table $values]]
    set layout [layout_picture $out]
    if {[llength $gaps] && ![dict get $options -partial]} {
        error "the datasheet would have gaps, so nothing is written (-partial writes it with them):\n  [join $gaps "\n  "]"
    }
    file mkdir $work
    set images {}
    foreach plot $drawn {
        if {![dict exists $plot missing]} {
            lappend images [draw $plot $work]
        }
    }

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
    set stream [open [file join $out datasheet.md] w]
    puts $stream [document $parts $lines $run_source $core_source $area_lines $drawn $layout]
    close $stream
    set count [llength $gaps]
    puts "[relative $root [file join $out datasheet.md]] written[expr {$count == 0 ? "" : $count == 1 ? " with 1 gap" : " with $count gaps"}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::siecar::datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}

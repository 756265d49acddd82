namespace eval ::siecar::datasheet {
    # Sign-off's tables do not name the bench of a row. The rows of benches
    # that simulate no circuit are listed here, and every value of each is
    # looked up in its bench's log, so that a stale list fails.
    variable bench_rows {
        cal {calibration calibration_stretch}
        model model_agreement
        logic {logic_bench logic_reset}
        flow {flow_setup flow_hold flow_route logic_leakage car_gated}
        wires ladder_wires
    }
    variable bench_views {cal model model model logic RTL flow routed wires layout}
    variable mode_names {standby_ua wake_us wake_0_us wake_128_us wake_255_us wake_coil_us}
    variable drive_names {ion_ma coil_ma idd_ua}
}

# GAPS
# A part that the runs cannot give is written down where it belongs and
# collected here, so that the generator fails unless -partial is given.
proc ::siecar::datasheet::gap {text} {
    variable gaps
    lappend gaps $text
    return $text
}

# An error when the condition holds. The message is substituted only then.
proc ::siecar::datasheet::fail_if {condition message} {
    if {[uplevel 1 [list expr $condition]]} {
        return -code error [uplevel 1 [list subst $message]]
    }
}

# SIGN-OFF TABLES

proc ::siecar::datasheet::finite {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

# spec/table.md: a header, its rule, then one row a line.
proc ::siecar::datasheet::read_spec_table {path} {
    set columns {Row Limit Worst Unit Where Least Greatest Status}
    set rows {}
    set number 0
    set count 0
    foreach line [split [::siecar::measure::read_text $path "results table"] \n] {
        incr number
        if {[set line [string trim $line]] eq ""} {
            continue
        }
        fail_if {![regexp {^\|(.*)\|$} $line -> inside]} {$path line $number is not a table line}
        set cells [lmap cell [split $inside |] {string trim $cell}]
        incr count
        fail_if {$count == 1 && $cells ne $columns} {$path line $number is not the header '| [join $columns { | }] |'}
        fail_if {$count == 2 && [lsearch -not -regexp $cells {^:?-+:?$}] >= 0} {$path line $number is not the header's rule}
        fail_if {[llength $cells] != 8} {$path line $number has [llength $cells] cells, not 8}
        if {$count < 3} {
            continue
        }
        set row [dict create {*}[concat {*}[lmap key {about limit worst unit where least greatest status} cell $cells {list $key $cell}]]]
        foreach key {worst least greatest} {
            fail_if {[dict get $row $key] ne "" && ![finite [dict get $row $key]]} {$path line $number: [string totitle $key] '[dict get $row $key]' is not a number}
        }
        fail_if {[dict get $row about] eq ""} {$path line $number names no row}
        lappend rows $row
    }
    fail_if {[llength $rows] == 0} {$path holds no rows}
    return $rows
}

# spec/values.csv: one line a row and corner or sample.
proc ::siecar::datasheet::read_values {path} {
    set lines [split [string trim [::siecar::measure::read_text $path "values table"]] \n]
    fail_if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {$path begins with '[lindex $lines 0]', not row,where,value,unit,netlist}
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split [string trimright $line \r]]
        lassign $fields row where value unit
        fail_if {[llength $fields] != 5} {$path line $number has [llength $fields] fields, not 5}
        fail_if {$row eq "" || $where eq ""} {$path line $number names no row or no corner}
        fail_if {![finite $value]} {$path line $number: '$value' is not a finite number}
        lappend values [dict create row $row where $where value $value unit $unit]
    }
    fail_if {[llength $values] == 0} {$path holds no values}
    return $values
}

proc ::siecar::datasheet::read_report {path} {
    fail_if {[catch {::json::json2dict [::siecar::measure::read_text $path report]} report]} {$path is not JSON: $report}
    foreach key {name verdict figures} {
        fail_if {![dict exists $report $key]} {$path has no $key}
    }
    return $report
}

# Bounds of a row as its Limit cell words them: {least most}, "" where open.
proc ::siecar::datasheet::bounds {text} {
    lassign {"" ""} low high
    if {$text ne "no limit" && ![regexp {^at least (\S+), at most (\S+)$} $text -> low high]
        && ![regexp {^at least (\S+)$} $text -> low] && ![regexp {^at most (\S+)$} $text -> high]} {
        error "limit '$text' is not sign-off's wording"
    }
    foreach bound [list $low $high] {
        fail_if {$bound ne "" && ![finite $bound]} {limit '$text' holds '$bound', which is no number}
    }
    return [list $low $high]
}

# A row's status: {word on-the-schematic stretch}.
proc ::siecar::datasheet::status_parts {text} {
    fail_if {![regexp {^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$} $text -> word schematic stretch]} {status '$text' is none of sign-off's words}
    return [list $word [expr {$schematic ne ""}] [expr {$stretch ne ""}]]
}

# Names of the table's rows, in its order. The spec check's items name the
# binding rows, and its notes the stretch rows.
proc ::siecar::datasheet::row_names {report table path} {
    fail_if {![dict exists $report checks spec items]} {$path has no spec check}
    set names {binding {} stretch {}}
    foreach item [dict get $report checks spec items] {
        if {![regexp {^corners$|/} [dict get $item name]]} {
            dict lappend names binding [dict get $item name]
        }
    }
    foreach note [expr {[dict exists $report checks spec notes] ? [dict get $report checks spec notes] : ""}] {
        if {[regexp {^stretch row (\S+), } $note -> name]} {
            dict lappend names stretch $name
        }
    }
    set found {}
    foreach row $table {
        set kind [expr {[lindex [status_parts [dict get $row status]] 2] ? "stretch" : "binding"}]
        set left [dict get $names $kind]
        fail_if {[llength $left] == 0} {$path names fewer $kind rows than the results table}
        lappend found [lindex $left 0]
        dict set names $kind [lrange $left 1 end]
    }
    fail_if {[llength [concat {*}[dict values $names]]]} {$path names rows that the results table lacks: [concat {*}[dict values $names]]}
    return $found
}

# Row names of the [[spec]] tables of a locked limits file. Sign-off puts
# these rows first, and nothing in its output says which rows are locked.
proc ::siecar::datasheet::locked_rows {path} {
    set text [regsub -all -line {^\s*\[\[\s*spec\s*\]\].*$} [::siecar::measure::read_text $path "locked limits"] \x01]
    set names {}
    foreach table [lrange [split $text \x01] 1 end] {
        regsub {\n\s*\[.*} $table "" table
        fail_if {[llength [set found [regexp -all -inline -line {^\s*name\s*=\s*"([^"]+)"} $table]]] != 2} {a \[\[spec\]\] table of $path has no name or two}
        lappend names [lindex $found 1]
    }
    fail_if {[llength $names] == 0} {$path has no \[\[spec\]\] table}
    return $names
}

# RUN FOLDERS

# Folder of one corner or sample, as sign-off names it.
proc ::siecar::datasheet::folder_of {where} {
    return [regsub -all {[^\w.+-]} $where _]
}

# Corners of the run, in the order of the values.
proc ::siecar::datasheet::run_corners {values} {
    set corners {}
    foreach value $values {
        regexp {^[^ ,]+} [dict get $value where] corner
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    return $corners
}

# Figures that a bench log prints as "name = value": a dict of the names
# asked for, "" where the log does not print one. ngspice pads the name of
# a measurement and follows its value with the window (from= to= or at=).
proc ::siecar::datasheet::log_figures {path names} {
    set text [::siecar::measure::read_text $path "bench log"]
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name\[ \t\]*= +(\\S+)(?:\[ \t\]+\\w+= *\\S+)*\[ \t\]*\$" $text]
        fail_if {[llength $found] > 2} {$path prints $name [expr {[llength $found] / 2}] times}
        set value [lindex $found 1]
        fail_if {$value ne "" && ![finite $value]} {$path prints $name = $value, which is no finite number}
        dict set figures $name $value
    }
    return $figures
}

# Supply of a run, from the .param vdd that sign-off wrote into its deck.
# The last one holds, as in ngspice.
proc ::siecar::datasheet::deck_vdd {deck} {
    set found [regexp -all -inline -nocase -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} [::siecar::measure::read_text $deck deck]]
    set vdd [lindex $found end]
    fail_if {![finite $vdd] || $vdd <= 0} {$deck sets no .param vdd that is a supply[expr {$vdd eq "" ? "" : " (it sets '$vdd')"}]}
    return $vdd
}

# Mismatch seed of a run, from the deck that sign-off wrote for it.
proc ::siecar::datasheet::run_seed {deck} {
    if {[file exists $deck] && [regexp -nocase -line {^\.option.*\mseed\s*=\s*(\d+)} [::siecar::measure::read_text $deck deck] -> seed]} {
        return $seed
    }
    return ""
}

# Every value of a listed row must be printed by its bench at that point.
proc ::siecar::datasheet::check_benches {run values} {
    variable bench_rows
    dict for {bench names} $bench_rows {
        foreach value $values {
            if {[dict get $value row] ni $names} {
                continue
            }
            set log [file join $run spec $bench [folder_of [dict get $value where]] command.log]
            set found 0
            foreach {line number} [regexp -all -inline -line {^\w+ = (\S+)\s*$} [::siecar::measure::read_text $log "bench log"]] {
                set found [expr {$found || ([finite $number] && abs($number - [dict get $value value]) <= 1e-6 * abs($number) + 1e-12)}]
            }
            fail_if {!$found} {row [dict get $value row] is listed under bench $bench, but $log does not print [dict get $value value]}
        }
    }
}

# Figures of one bench at each corner, from the log that it prints them in.
# A corner without that log or without one of the figures is a gap.
proc ::siecar::datasheet::bench_figures {run bench log names corners what} {
    set figures {}
    foreach corner $corners {
        set path [file join $run spec $bench $corner $log]
        if {![file exists $path]} {
            gap "The $bench bench has no log at $corner (spec/$bench/$corner/$log), so $what there are missing."
            continue
        }
        set found [log_figures $path $names]
        set lacking [dict keys [dict filter $found value ""]]
        if {[llength $lacking]} {
            gap "The $bench bench's log at $corner prints no [join $lacking { or }]."
        } else {
            dict set figures $corner $found
        }
    }
    return $figures
}

# Supply current and TANK's extremes at each corner.
proc ::siecar::datasheet::pattern_figures {run corners} {
    return [bench_figures $run pattern command.log {supply_ma tank_peak_v tank_trough_v} $corners "its supply current and TANK's range"]
}

# Lowest trough and highest peak of TANK: {trough corner peak corner}.
proc ::siecar::datasheet::tank_range {figures} {
    set troughs {}
    set peaks {}
    dict for {corner found} $figures {
        lappend troughs [list [dict get $found tank_trough_v] $corner]
        lappend peaks [list [dict get $found tank_peak_v] $corner]
    }
    return [concat [lindex [lsort -real -index 0 $troughs] 0] [lindex [lsort -real -decreasing -index 0 $peaks] 0]]
}

# Cell area of the routed logic, as the flow bench printed it.
proc ::siecar::datasheet::flow_area {run} {
    set log [file join $run spec flow tt command.log]
    if {![file exists $log]} {
        return [gap "The routed logic's area is missing: the run has no spec/flow/tt/command.log."]
    }
    set area [dict get [log_figures $log area_um2] area_um2]
    if {$area eq ""} {
        return [gap "The routed logic's area is missing: spec/flow/tt/command.log has no area_um2."]
    }
    fail_if {$area <= 0} {$log gives the routed logic an area of $area um2}
    return [format "%s um2 (%.4f mm2)" [grouped $area] [expr {$area / 1e6}]]
}


# MODES AND DRIVE

# Standby current and wake times at each corner, from the modes bench's
# measurement script.
proc ::siecar::datasheet::modes_figures {run corners} {
    variable mode_names
    return [bench_figures $run modes post.log $mode_names $corners "its standby current and wake times"]
}

# On-current, coil amplitude and supply current of each setting, from the
# drive deck's measurements in ngspice's own log. Figure k is setting k.
proc ::siecar::datasheet::drive_figures {run corners} {
    variable drive_names
    set names {}
    foreach prefix $drive_names {
        foreach setting {0 1 2 3} {
            lappend names ${prefix}_$setting
        }
    }
    return [bench_figures $run drive run.log $names $corners "its on-current, coil current and supply current"]
}

# The drive rows as the deck works them out: the smallest rise from one
# setting to the next as a share of setting 11's, and the supply at 00 as a
# share of that at 11.
proc ::siecar::datasheet::drive_steps {found} {
    set steps {}
    foreach {name prefix} {ion_step_pct ion_ma coil_step_pct coil_ma} {
        set rises {}
        foreach setting {1 2 3} {
            lappend rises [expr {[dict get $found ${prefix}_$setting] - [dict get $found ${prefix}_[expr {$setting - 1}]]}]
        }
        dict set steps $name [expr {100.0 * [tcl::mathfunc::min {*}$rises] / [dict get $found ${prefix}_3]}]
    }
    dict set steps supply_ratio_pct [expr {100.0 * [dict get $found idd_ua_0] / [dict get $found idd_ua_3]}]
    return $steps
}

# Rows that sign-off took from these figures must read the same at each
# corner, or the logs are not the run's. Pairs are {row figure}.
proc ::siecar::datasheet::check_rows {values figures pairs} {
    dict for {corner found} $figures {
        foreach {row name} $pairs {
            foreach value [row_values $values $row $corner] {
                if {[dict get $value where] eq $corner} {
                    agree [dict get $found $name] [dict get $value value] "$row at $corner"
                }
            }
        }
    }
}

# ROWS

# Values of one row, optionally at one corner (its samples included).
proc ::siecar::datasheet::row_values {values row {corner ""}} {
    set found {}
    foreach value $values {
        set where [dict get $value where]
        if {[dict get $value row] eq $row && ($corner eq "" || $where eq $corner || [string match "$corner sample *" $where])} {
            lappend found $value
        }
    }
    return $found
}

proc ::siecar::datasheet::numbers {values row {corner ""}} {
    return [lmap value [row_values $values $row $corner] {dict get $value value}]
}

# The value nearest its limit (the least margin), the first of equals, as
# sign-off picks it. A row without a limit gives its first value.
proc ::siecar::datasheet::worst_of {numbers low high} {
    set worst ""
    foreach number $numbers {
        set margin [expr {$low eq "" && $high eq "" ? 0 : Inf}]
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
    fail_if {$worst eq ""} {the run has no linearity value[expr {$corner eq "" ? "" : " at $corner"}]}
    return [dict replace $worst folder [folder_of [dict get $worst where]]]
}

# The view follows the status word, except for benches that simulate no circuit.
proc ::siecar::datasheet::row_view {name word schematic} {
    variable bench_rows
    variable bench_views
    set circuit [expr {$schematic ? "schematic" : "extracted"}]
    dict for {bench names} $bench_rows {
        if {$name in $names} {
            return [dict get $bench_views $bench][expr {$bench eq "model" && $word ne "not measured" ? " and $circuit" : ""}]
        }
    }
    return [expr {$word eq "not measured" ? "" : $circuit}]
}

# One line of the characteristics a row of the run's table. The table's
# worst must be the one that the row's values give, or the names are not
# paired with the rows as sign-off wrote them.
proc ::siecar::datasheet::characteristics {table names values report locked} {
    set pending {}
    foreach item [dict get $report checks spec items] {
        if {[dict exists $item pending]} {
            dict set pending [dict get $item name] [dict get $item pending]
        }
    }
    set lines {}
    foreach entry $table name $names {
        lassign [status_parts [dict get $entry status]] word schematic stretch
        lassign [bounds [dict get $entry limit]] low high
        set worst [dict get $entry worst]
        set all [numbers $values $name]
        fail_if {($worst eq "") != ([llength $all] == 0)} {row $name has [llength $all] values but a worst of '$worst' in the table}
        if {$worst ne ""} {
            agree [worst_of $all $low $high] $worst "row $name"
        }
        lappend lines [dict merge $entry [dict create name $name status $word stretch $stretch low $low high $high \
            tt [worst_of [numbers $values $name tt] $low $high] locked [expr {$name in $locked}] \
            view [row_view $name $word $schematic] pending [expr {[dict exists $pending $name] ? [dict get $pending $name] : ""}]]]
    }
    foreach value $values {
        fail_if {[dict get $value row] ni $names} {values.csv holds row [dict get $value row], which the results table lacks}
    }
    foreach name $locked {
        if {$name ni $names} {
            gap "Row $name of the specification is not in the run."
        }
    }
    return $lines
}

proc ::siecar::datasheet::line_of {lines name} {
    foreach line $lines {
        if {[dict get $line name] eq $name} {
            return $line
        }
    }
    return ""
}

# PROVENANCE

proc ::siecar::datasheet::commit {} {
    variable root
    fail_if {[catch {exec git -C $root rev-parse --short HEAD} head]} {no git commit to name: $head}
    return [commit_words $head [exec git -C $root status --porcelain --untracked-files=no]]
}

# A short hash such as 22e1437 reads as a number, so it never passes through
# expr.
proc ::siecar::datasheet::commit_words {head changes} {
    if {$changes ne ""} {
        return "$head plus uncommitted changes"
    }
    return $head
}

proc ::siecar::datasheet::last_commit {path} {
    variable root
    if {[catch {exec git -C $root log -1 --format=%h -- $path} last] || $last eq ""} {
        return "not committed yet"
    }
    if {![catch {exec git -C $root status --porcelain -- $path} changes] && $changes ne ""} {
        return "last committed in $last and changed since"
    }
    return "last committed in $last"
}

proc ::siecar::datasheet::run_words {folder report} {
    variable configs
    variable root
    set written [clock format [file mtime [file join $folder report.json]] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
    return "`[relative $root [file join $configs [dict get $report name].toml]]`, SIGNOFF [dict get $report verdict], written $written"
}

# Tracked files that a run read must be the ones in this tree, or the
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
        if {$path in $tracked && [lindex [exec sha256sum [file join $root $path]] 0] ne $hash} {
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
    set parts [concat [lrepeat [expr {[llength $from] - $common}] ..] [lrange $path $common end]]
    return [expr {[llength $parts] ? [join $parts /] : "."}]
}

proc ::siecar::datasheet::agree {found reported what} {
    fail_if {abs($found - $reported) > 1e-4 * abs($reported) + 1e-6} {$what: [format %.6g $found] where the run reports $reported}
}

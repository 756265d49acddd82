namespace eval ::siecar::datasheet {
    variable steps {up 2.5e-6 down 4.9e-6}  ;# code steps of the settling deck
    variable flip_span 1e-6             ;# coil plot, either side of the flip
    variable plots {frequency settling coil dnl drive}
    variable corner_colours {tt #1f77b4 ss_cold #2ca02c ss_hot #d62728 ff_cold #9467bd ff_hot #ff7f0e}
    variable spare_colours {#8c564b #e377c2 #7f7f7f #bcbd22 #17becf}
    variable role_points {fit 7 bracket 9 agree 5}
}

# PLOT DATA

# One {time_us frequency_MHz} a cycle, at the cycle's middle.
proc ::siecar::datasheet::cycle_frequencies {times values level from to} {
    set points {}
    foreach cycle [::siecar::measure::cycles $times $values $level $from $to] {
        lassign $cycle end hertz
        lappend points [list [expr {($end - 0.5 / $hertz) * 1e6}] [expr {$hertz / 1e6}]]
    }
    fail_if {[llength $points] < 2} {fewer than two cycles between $from and $to s}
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
    fail_if {![regexp -nocase -line {^\s*Vdata\s+\S+\s+\S+\s+PWL\s*\(([^)]*)\)} $text -> points]} {$deck has no PWL source Vdata}
    fail_if {[llength $points] % 2 || [llength $points] < 4 || [lsearch -not -regexp $points {^[-+0-9.eE]+$}] >= 0} {$deck: Vdata's PWL is not pairs of numbers}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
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

proc ::siecar::datasheet::read_columns {path expected} {
    set table [::siecar::measure::read_table $path]
    fail_if {[dict keys $table] ne $expected} {$path has columns [dict keys $table], not $expected}
    return $table
}

# model/CORNER/curve.dat: the model's frequency at every code.
proc ::siecar::datasheet::read_curve {path} {
    set table [read_columns $path {code model_hz}]
    fail_if {[llength [dict get $table code]] != 256} {$path has [llength [dict get $table code]] codes, not 256}
    set points {}
    foreach code [dict get $table code] hertz [dict get $table model_hz] {
        fail_if {$code != [llength $points] || $hertz <= 0} {$path: code $code at $hertz Hz where code [llength $points] belongs}
        lappend points [list [llength $points] $hertz]
    }
    return $points
}

# model/CORNER/points.dat: one transistor run a line, with its role.
proc ::siecar::datasheet::read_points {path} {
    set lines [split [string trim [::siecar::measure::read_text $path "transistor points"]] \n]
    fail_if {[lindex $lines 0] ne "code transistor_hz role"} {$path begins with '[lindex $lines 0]', not 'code transistor_hz role'}
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lassign $line code hertz role
        if {[llength $line] != 3} {
            error "$path line $number has [llength $line] fields, not 3"
        } elseif {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "$path line $number: '$code' is not a code"
        } elseif {![finite $hertz] || $hertz <= 0} {
            error "$path line $number: '$hertz' is not a frequency"
        } elseif {$role ni {fit bracket agree}} {
            error "$path line $number: role '$role' is not fit, bracket or agree"
        }
        lappend points [list $code $hertz $role]
    }
    fail_if {[llength $points] == 0} {$path holds no points}
    return $points
}

# model/CORNER/flip.dat, timed from the DATA edge that flips the phase:
# {time_us block_run_ma model_ma} rows.
proc ::siecar::datasheet::read_flip {path} {
    set table [read_columns $path {time_s transistor_ma model_ma}]
    set times [dict get $table time_s]
    fail_if {[lindex $times 0] >= 0 || [lindex $times end] <= 0} {$path must run through its flip at time 0, not from [lindex $times 0] to [lindex $times end] s}
    return [lmap time $times block [dict get $table transistor_ma] current [dict get $table model_ma] {
        list [expr {$time * 1e6}] $block $current
    }]
}

# PLOTS
# Each returns a dict: its name, title, the row whose view it shares, its
# caption, and either the data and the gnuplot lines or the reason it is
# missing.

proc ::siecar::datasheet::missing {plot text} {
    return [dict replace $plot missing [gap $text]]
}

proc ::siecar::datasheet::frequency_plot {run corners} {
    variable role_points
    set folder [file join $run spec model]
    set plot [dict create name frequency title "Frequency against code" row model_agreement]
    if {![file isdirectory $folder]} {
        return [missing $plot "The frequency plot is missing: the run has no spec/model folder."]
    }
    foreach corner [glob -nocomplain -tails -type d -directory $folder *] {
        fail_if {$corner ni $corners} {$folder/$corner is no corner of the run}
    }
    set data {}
    set lines {}
    set present {}
    set absent {}
    foreach corner $corners {
        if {![file exists [file join $folder $corner curve.dat]] && ![file exists [file join $folder $corner points.dat]]} {
            lappend absent $corner
            continue
        }
        set index [expr {2 * [llength $present]}]
        lappend present $corner
        append data "# $corner model\n"
        foreach point [read_curve [file join $folder $corner curve.dat]] {
            append data [format "%d %.6g\n" [lindex $point 0] [expr {[lindex $point 1] / 1e6}]]
        }
        append data "\n\n# $corner transistors\n"
        foreach point [read_points [file join $folder $corner points.dat]] {
            lassign $point code hertz role
            append data [format "%d %.6g %d\n" $code [expr {$hertz / 1e6}] [dict get $role_points $role]]
        }
        append data "\n\n"
        set colour [corner_colour $corner]
        lappend lines "'@DATA@' index $index using 1:2 with lines lw 1.5 lc rgb '$colour' title '$corner'" \
            "'@DATA@' index [expr {$index + 1}] using 1:2:3 with points pt variable ps 1 lc rgb '$colour' notitle"
    }
    if {[llength $present] == 0} {
        return [missing $plot "The frequency plot is missing: spec/model holds no curve.dat and points.dat at any corner."]
    }
    foreach {role point} $role_points {
        lappend lines "NaN with points pt $point lc rgb 'black' title '$role'"
    }
    set caption "Carrier frequency against code at [spoken $present]. Lines are the model, and points are the transistor runs that it was fitted to (fit), refitted at (bracket) and compared with (agree)."
    if {[llength $absent]} {
        append caption " " [gap "The model has no results at [spoken $absent], which the run simulated."]
    }
    return [dict replace $plot data $data caption $caption script [list "set xlabel 'Code'" \
        "set ylabel 'Carrier frequency (MHz)'" "set xrange \[0:255\]" "set key top left" "plot [join $lines {, }]"]]
}

proc ::siecar::datasheet::corner_colour {corner} {
    variable corner_colours
    variable spare_colours
    if {![dict exists $corner_colours $corner]} {
        dict set corner_colours $corner [lindex $spare_colours 0]
        set spare_colours [concat [lrange $spare_colours 1 end] [lrange $spare_colours 0 0]]
    }
    return [dict get $corner_colours $corner]
}

proc ::siecar::datasheet::settling_plot {run values} {
    variable steps
    set folder [file join $run spec settling tt]
    set plot [dict create name settling title "Settling after a full-scale code step" row settling]
    if {![file exists [file join $folder settling.dat]]} {
        return [missing $plot "The settling plot is missing: the run has no spec/settling/tt/settling.dat."]
    }
    set level [expr {0.5 * [deck_vdd [file join $folder run.sp]]}]
    set table [::siecar::measure::read_table [file join $folder settling.dat]]
    set times [::siecar::measure::column $table time]
    set wave [::siecar::measure::column $table v(car)]
    set data {}
    set arrows {}
    set settled {}
    foreach {direction step} $steps end [concat [lrange [dict values $steps] 1 end] [lindex $times end]] {
        set result [::siecar::measure::settling $times $wave $level $step $end]
        dict set settled $direction [expr {[dict get $result time] * 1e6}]
        foreach side {0.99 1.01} {
            set line [expr {[dict get $result final] / 1e6 * $side}]
            lappend arrows [format "set arrow from 0,%.6g to 1,%.6g nohead dt 2 lc rgb 'gray'" $line $line]
        }
        append data "# code step $direction, time from the step\n"
        foreach point [cycle_frequencies $times $wave $level [expr {$step - 0.3e-6}] [expr {min($end, $step + 1e-6)}]] {
            append data [format "%.6g %.6g\n" [expr {[lindex $point 0] - $step * 1e6}] [lindex $point 1]]
        }
        append data "\n\n"
    }
    set reported [numbers $values settling tt]
    if {[llength $reported] == 1} {
        agree [tcl::mathfunc::max {*}[dict values $settled]] $reported "settling at tt"
    }
    set caption [format "Carrier frequency cycle by cycle at tt through the code steps of the settling bench (0 to 255 at %.3g us, back at %.3g us), within 1%% of its final value (dashed) %.3g us after the step up and %.3g us after the step down." \
        [expr {[dict get $steps up] * 1e6}] [expr {[dict get $steps down] * 1e6}] [dict get $settled up] [dict get $settled down]]
    return [dict replace $plot data $data caption $caption script [list {*}$arrows \
        "set arrow from 0, graph 0 to 0, graph 1 nohead dt 3 lc rgb 'black'" \
        "set xlabel 'Time from the code step (us)'" "set ylabel 'Cycle frequency (MHz)'" "set key center right" \
        "set xrange \[-0.3:1\]" "set offsets 0, 0, 2, 2" \
        "plot '@DATA@' index 0 using 1:2 with linespoints pt 7 ps 0.3 lc rgb '#d62728' title 'code 0 to 255', '@DATA@' index 1 using 1:2 with linespoints pt 7 ps 0.3 lc rgb '#1f77b4' title 'code 255 to 0'"]]
}

proc ::siecar::datasheet::coil_plot {run} {
    variable flip_span
    set folder [file join $run spec pattern tt]
    set plot [dict create name coil title "Coil current through a phase flip" row pattern]
    if {![file exists [file join $folder pattern.dat]] || ![file exists [file join $folder pattern.sp]]} {
        return [missing $plot "The coil current plot is missing: the run has no spec/pattern/tt/pattern.dat and pattern.sp."]
    }
    set flip [first_flip [file join $folder pattern.sp]]
    set table [::siecar::measure::read_table [file join $folder pattern.dat]]
    set data "# whole circuit, time from the DATA edge at $flip s\n"
    foreach point [window [::siecar::measure::column $table time] [::siecar::measure::column $table i(lcoil)] \
        [expr {$flip - $flip_span}] [expr {$flip + $flip_span}] $flip 1e3] {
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
        append caption " The model bench's block run (green: XOR, driver, tank and coil driven from a source at the searched code's frequency) and the model (red), run on the same carrier, are drawn over it, each from its own DATA edge. Their carrier phase against DATA need not be the whole circuit's."
    } else {
        append caption " The model's flip (spec/model/tt/flip.dat) is not in this run."
    }
    return [dict replace $plot data $data caption $caption script [list \
        "set arrow from 0, graph 0 to 0, graph 1 nohead dt 3 lc rgb 'black'" \
        "set xlabel 'Time from the DATA edge (us)'" "set ylabel 'Coil current (mA)'" "set key top right" \
        "set xrange \[[expr {-$flip_span * 1e6}]:[expr {$flip_span * 1e6}]\]" "plot [join $lines {, }]"]]
}

proc ::siecar::datasheet::dnl_plot {run lines values} {
    set plot [dict create name dnl title "Differential nonlinearity" row linearity]
    set entry [line_of $lines linearity]
    if {$entry eq "" || [dict get $entry where] eq ""} {
        return [missing $plot "The DNL plot is missing: the run has no linearity value."]
    }
    set runs [list [worst_dnl_run $values]]
    fail_if {[dict get $entry where] ne [dict get [lindex $runs 0] where]} {the linearity row names [dict get $entry where], but the largest DNL value is at [dict get [lindex $runs 0] where]}
    if {![catch {worst_dnl_run $values tt} typical] && [dict get $typical where] ne [dict get $entry where]} {
        lappend runs $typical
    }
    set data {}
    set curves {}
    set names {}
    set seeds {}
    foreach sweep_run $runs style {{lw 1 lc rgb '#d62728'} {lw 2.5 lc rgb '#9ecae1'}} {
        set folder [file join $run spec dnl [dict get $sweep_run folder]]
        if {![file exists [file join $folder dnl.dat]]} {
            return [missing $plot "The DNL plot is missing: the run has no spec/dnl/[dict get $sweep_run folder]/dnl.dat."]
        }
        lappend seeds [run_seed [file join $folder run.sp]]
        set sweep [::siecar::measure::read_table [file join $folder dnl.dat]]
        fail_if {[llength [dict keys $sweep]] != 2} {$folder/dnl.dat must hold code and VRING, not [dict keys $sweep]}
        set result [dnl_steps {*}[dict values $sweep]]
        agree [dict get $result worst] [dict get $sweep_run value] "DNL of [dict get $sweep_run where]"
        append data "# [dict get $sweep_run where]\n"
        foreach step [dict get $result steps] {
            append data [format "%d %.6g\n" {*}$step]
        }
        append data "\n\n"
        lappend names [format "%s, %.3g LSB" [dict get $sweep_run where] [dict get $result worst]]
        set curves [linsert $curves 0 "'@DATA@' index [expr {[llength $names] - 1}] using 1:2 with lines $style title '[lindex $names end]'"]
    }
    set settings {}
    if {[set limit [dict get $entry high]] ne ""} {
        foreach side [list $limit -$limit] {
            lappend settings "set arrow from 0,$side to 255,$side nohead dt 2 lc rgb 'gray'"
        }
        lappend settings "set yrange \[[expr {-1.2 * $limit}]:[expr {1.2 * $limit}]\]"
    }
    set caption "DNL against code in endpoint LSB for the worst run ([lindex $names 0])"
    if {[llength $names] > 1} {
        append caption " and the worst run at tt ([lindex $names 1])"
    }
    append caption ", with the specification's limit dashed. Sign-off extracts capacitance only, so this DC sweep sees no wire resistance, which the ladder wiring row holds instead."
    if {[llength $seeds] == 2 && [lindex $seeds 0] ne "" && [lindex $seeds 0] eq [lindex $seeds 1]} {
        append caption " Both runs have mismatch seed [lindex $seeds 0], so they differ only by corner."
    }
    return [dict replace $plot data $data caption $caption script [list {*}$settings \
        "set xlabel 'Code'" "set ylabel 'DNL (LSB)'" "set xrange \[0:255\]" "set key bottom right" "plot [join $curves {, }]"]]
}

proc ::siecar::datasheet::drive_plot {drive} {
    set plot [dict create name drive title "Coil current against the drive setting" row drive_coil_rise]
    if {[dict size $drive] == 0} {
        return [missing $plot "The drive plot is missing: the run has no drive bench log with its figures at any corner."]
    }
    set data {}
    set lines {}
    dict for {corner found} $drive {
        append data "# $corner\n"
        foreach setting {0 1 2 3} {
            append data [format "%d %.6g\n" $setting [dict get $found coil_ma_$setting]]
        }
        append data "\n\n"
        lappend lines "'@DATA@' index [expr {[llength $lines]}] using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb '[corner_colour $corner]' title '$corner'"
    }
    set caption "Steady coil current (peak) on the drive bench at each DRIVE\[1:0\] setting, at [spoken [dict keys $drive]]. The bench drives the XOR from a 28.5 MHz source through 1 kohm at every corner, while the tank's resonance moves with the corner."
    return [dict replace $plot data $data caption $caption script [list "set xlabel 'DRIVE\[1:0\]'" \
        "set ylabel 'Coil current, peak (mA)'" "set xtics ('00' 0, '01' 1, '10' 2, '11' 3)" "set xrange \[-0.2:3.2\]" \
        "set yrange \[0:*\]" "set key top left" "plot [join $lines {, }]"]]
}

# GNUPLOT

proc ::siecar::datasheet::draw {plot work} {
    set name [dict get $plot name]
    set image [file join $work $name.png]
    file delete $image
    set stream [open [file join $work $name.dat] w]
    puts -nonewline $stream [dict get $plot data]
    close $stream
    set lines [list "set terminal pngcairo size 640,400 font 'sans,9' noenhanced" "set output '$image'" "set grid lc rgb '#dddddd'"]
    foreach line [dict get $plot script] {
        lappend lines [string map [list @DATA@ [file join $work $name.dat]] $line]
    }
    set stream [open [file join $work $name.gp] w]
    puts $stream [join $lines \n]
    close $stream
    gnuplot [file join $work $name.gp]
    fail_if {![file exists $image] || [file size $image] == 0} {gnuplot wrote no $name.png}
    return $image
}

proc ::siecar::datasheet::gnuplot {script} {
    fail_if {[auto_execok gnuplot] eq ""} {gnuplot is not installed (Debian's gnuplot-nox)}
    # gnuplot says nothing on a clean run, so any output is a broken plot.
    fail_if {[catch {exec gnuplot $script 2>@1} output] || $output ne ""} {gnuplot failed on $script: $output}
}

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts antenna_read.tcl]
namespace import ::siecar::antenna::*
set cases [file join $root tests cases]
set work [file join $root build tests antenna]

proc ratios {violations} {
    set found {}
    foreach violation $violations {
        lappend found [dict get $violation cell] [dict get $violation plane] \
            [dict get $violation ratio] [dict get $violation limit]
    }
    return $found
}

# READING

test antenna-clean {a finished run without violations reads none} -body {
    read_log [file join $cases antenna_clean.log] siecar_restorer
} -result {}

test antenna-three {every violation is read in order, with planes named in two words} -body {
    ratios [read_log [file join $cases antenna_three.log] tiny]
} -result {gate_0 metal1 1144.92 400 gate_1 locali 10969.2 2671.4 gate_1 {metal1 contact} 476.19 400}

test antenna-other-cell {a log of another cell fails} -body {
    read_log [file join $cases antenna_three.log] siecar_core
} -returnCodes error -result {the check never started (no 'antenna begin siecar_core')}

test antenna-missing {a missing log fails} -body {
    read_log [file join $cases no_such.log] tiny
} -returnCodes error -match glob -result {no antenna log at *}

test antenna-garbled {an unknown line inside the run fails} -body {
    read_log [file join $cases antenna_garbled.log] tiny
} -returnCodes error -result {line 16: unknown line 'Cannot read extract file gate.ext'}

test antenna-nan {a ratio that is not a number fails} -body {
    read_log [file join $cases antenna_nan.log] tiny
} -returnCodes error -result {line 13: unknown line 'Effective antenna ratio nan > limit 400'}

test antenna-truncated {a log that stops inside the run fails} -body {
    read_log [file join $cases antenna_truncated.log] tiny
} -returnCodes error -result {the check did not finish (no 'antenna end tiny')}

test antenna-cut {a violation without its rectangles fails} -body {
    read_log [file join $cases antenna_cut.log] tiny
} -returnCodes error -result {line 20: 'Cell: gate_1' cuts a violation short}

test antenna-below {a violation whose ratio does not exceed its limit fails} -setup {
    file mkdir [file join $work below]
    set stream [open [file join $cases antenna_three.log]]
    set text [string map {{ratio 476.19 > limit 400} {ratio 376.19 > limit 400}} [read $stream]]
    close $stream
    set stream [open [file join $work below antenna.log] w]
    puts -nonewline $stream $text
    close $stream
} -body {
    read_log [file join $work below antenna.log] tiny
} -returnCodes error -result {line 23: ratio 376.19 does not exceed its limit 400}

test antenna-unloaded {a cell that did not load fails with the script's message} -body {
    read_log [file join $cases antenna_unloaded.log] siecar_driver
} -returnCodes error -result {../../layout/siecar_driver.gds holds no cell siecar_driver}

test antenna-gds-error {a GDS that Magic could not read whole fails} -body {
    read_log [file join $cases antenna_gds_error.log] siecar_restorer
} -returnCodes error -result {the GDS did not read whole: Error while reading cell "siecar_restorer" (byte position 40000): Unexpected EOF.}

# REPORT

test antenna-report-clean {a clean cell prints its count and passes} -setup {
    file mkdir [file join $work siecar_restorer]
    file copy -force [file join $cases antenna_clean.log] [file join $work siecar_restorer antenna.log]
} -body {
    report [list [file join $work siecar_restorer antenna.log]]
} -result 1 -output "siecar_restorer: 0 violations\n"

test antenna-report-fails {a violation fails the report, and so does a missing log} -setup {
    file mkdir [file join $work tiny]
    file copy -force [file join $cases antenna_three.log] [file join $work tiny antenna.log]
} -body {
    report [list [file join $work tiny antenna.log] [file join $work siecar_tank antenna.log]]
} -result 0 -match glob -output "tiny: 3 violations
    gate_0 at plane metal1: ratio 1144.92 > 400
    gate_1 at plane locali: ratio 10969.2 > 2671.4
    gate_1 at plane metal1 contact: ratio 476.19 > 400
siecar_tank: check failed: no antenna log at *\n"

# MAGIC
# A minimum gate (0.42/0.15) in a subcell, with a via to a metal2 wire
# 0.14 um wide drawn in the parent. Its sidewall ratio is about 11.4 per um
# of wire against the limit of 400, so 100 um must fail near 1140 and 30 um
# pass. A kit diode on the far end of the 100 um wire must clear it.

# Magic in batch in its own folder, like make antenna
proc magic_in {folder script} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > antenna.log 2>@1} message]
    cd $here
    if {$failed} {
        error "magic failed in $folder: $message"
    }
}

proc draw_and_check {name length diode} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    set lines [list \
        "source [file join $::root scripts antenna.tcl]" \
        "load gate" \
        "box 0um 0um 1.0um 0.42um" "paint ndiffusion" \
        "box 0.425um -0.13um 0.575um 0.9um" "paint poly" \
        "box 0.33um 0.6um 0.67um 0.94um" "paint poly" "paint locali" "paint metal1" \
        "box 0.415um 0.685um 0.585um 0.855um" "paint pc" "paint viali" \
        "box 0.1um 0.1um 0.27um 0.27um" "paint ndiffc" \
        "box 0.73um 0.1um 0.9um 0.27um" "paint ndiffc" \
        "load $name" \
        "box 0 0 0 0" "getcell gate" \
        "box 0.33um 0.7um ${length}um 0.84um" "paint metal2" \
        "box 0.37um 0.64um 0.63um 0.9um" "paint via1"]
    if {$diode} {
        lappend lines \
            "set diode \[magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5\]" \
            "box ${length}um 0.77um ${length}um 0.77um" {getcell $diode child 0 0} \
            "box [expr {$length - 0.13}]um 0.64um [expr {$length + 0.13}]um 0.9um" "paint via1"
    }
    lappend lines "antenna_check $name" "quit -noprompt"
    set stream [open [file join $folder draw.tcl] w]
    puts $stream [join $lines \n]
    close $stream

    magic_in $folder draw.tcl
    return [read_log [file join $folder antenna.log] $name]
}

test antenna-magic-long {Magic flags a 100 um wire on a minimum gate} -body {
    set violations [draw_and_check long 100 0]
    lassign [ratios $violations] cell plane ratio limit
    list [llength $violations] $cell $plane [expr {$ratio > 1100 && $ratio < 1200}] $limit
} -result {1 gate_0 metal2 1 400}

test antenna-magic-short {Magic passes a 30 um wire on the same gate} -body {
    draw_and_check short 30 0
} -result {}

test antenna-magic-diode {a kit diode at the end of the 100 um wire clears it} -body {
    draw_and_check diode 100 1
} -result {}

test antenna-magic-absent {a cell with no GDS stops the script with a message} -setup {
    set folder [file join $work absent]
    file delete -force $folder
    file mkdir $folder
    set ::env(ANTENNA_CELL) siecar_absent
} -body {
    magic_in $folder [file join $root scripts antenna.tcl]
    read_log [file join $folder antenna.log] siecar_absent
} -cleanup {
    unset ::env(ANTENNA_CELL)
} -returnCodes error -match glob -result {no GDS at */build/layout/siecar_absent.gds}

cleanupTests

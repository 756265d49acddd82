namespace eval ::siecar::antenna {
    namespace export read_log report
    variable number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
}

# Violations of one log as a list of dicts (cell, plane, ratio, limit).
# antennacheck's output must run from "Reading extract file." to
# "antennacheck finished." between the script's two markers, and every line
# in it must be one that the check is known to print.
proc ::siecar::antenna::read_log {path cell} {
    variable number
    if {![file exists $path]} {
        error "no antenna log at $path"
    }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream

    foreach line $lines {
        if {[regexp {^antenna error: (.*)$} $line -> message]} {
            error $message
        }
        if {[string match "Error while reading cell*" $line]} {
            error "the GDS did not read whole: $line"
        }
    }
    set begin [lsearch -exact $lines "antenna begin $cell"]
    if {$begin < 0} {
        error "the check never started (no 'antenna begin $cell')"
    }
    set end [lsearch -exact $lines "antenna end $cell"]
    if {$end < $begin} {
        error "the check did not finish (no 'antenna end $cell')"
    }
    if {[lsearch -start [expr {$end + 1}] -glob $lines "antenna begin *"] >= 0} {
        error "the log holds a second check"
    }

    set body [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]]
    set head {{Reading extract file.} {Building flattened netlist.} {Running antenna checks.}}
    if {[lrange $body 0 2] ne $head || [lindex $body end] ne "antennacheck finished."} {
        error "antennacheck's output is not a whole run"
    }

    # One violation is a plane line, a ratio line and the two rectangles,
    # after the name of the cell that holds the gate.
    set rect {\(-?[0-9]+ -?[0-9]+\) to \(-?[0-9]+ -?[0-9]+\)}
    set violations {}
    set holder ""
    set expect plane
    set index [expr {$begin + 4}]
    foreach line [lrange $body 3 end-1] {
        incr index
        set where "line $index"
        switch -regexp -matchvar match -- $line [list \
            {^Cell: (\S+)$} {
                if {$expect ne "plane" || $holder ne ""} {
                    error "$where: '$line' cuts a violation short"
                }
                set holder [lindex $match 1]
            } \
            {^Antenna violation detected at plane (\S.*)$} {
                if {$expect ne "plane"} {
                    error "$where: '$line' cuts a violation short"
                }
                set plane [lindex $match 1]
                set expect ratio
            } \
            "^Effective antenna ratio ($number) > limit ($number)\$" {
                if {$expect ne "ratio"} {
                    error "$where: a ratio with no plane before it"
                }
                lassign $match -> ratio limit
                if {$ratio <= $limit} {
                    error "$where: ratio $ratio does not exceed its limit $limit"
                }
                lappend violations [dict create cell $holder plane $plane ratio $ratio limit $limit]
                set holder ""
                set expect gate
            } \
            "^Gate rect $rect\$" {
                if {$expect ne "gate"} {
                    error "$where: a gate rectangle outside a violation"
                }
                set expect antenna
            } \
            "^Antenna rect $rect\$" {
                if {$expect ne "antenna"} {
                    error "$where: an antenna rectangle outside a violation"
                }
                set expect plane
            } \
            {^ *[0-9]+ gates analyzed\.$} {
                if {$expect ne "plane"} {
                    error "$where: '$line' cuts a violation short"
                }
            } \
            default {
                error "$where: unknown line '$line'"
            } \
        ]
    }
    if {$expect ne "plane" || $holder ne ""} {
        error "the last violation is cut short"
    }
    return $violations
}

# One line a cell, then a line for each violation. A log's cell is the name
# of its folder. Returns 1 when every log read clean.
proc ::siecar::antenna::report {paths} {
    set clean 1
    foreach path $paths {
        set cell [file tail [file dirname $path]]
        if {[catch {read_log $path $cell} violations]} {
            puts "$cell: check failed: $violations"
            set clean 0
            continue
        }
        puts "$cell: [llength $violations] violations"
        foreach violation $violations {
            puts [format "    %s at plane %s: ratio %s > %s" {*}[dict values $violation]]
            set clean 0
        }
    }
    return $clean
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argc == 0} {
        puts stderr "usage: tclsh scripts/antenna_read.tcl LOG ..."
        exit 2
    }
    exit [expr {![::siecar::antenna::report $argv]}]
}

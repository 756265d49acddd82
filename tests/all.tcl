# Runs every tcltest file here and ends with one summary line. Tests named in
# known_misses still run and print, but their failure does not fail the run.
package require tcltest
set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here known_misses]]} {
    set stream [open [file join $here known_misses]]
    foreach line [split [read $stream] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $stream
}

set passed 0
set failed 0
set listed 0
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec [info nameofexecutable] $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    foreach name [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[string match "==== *" $name]} {
            continue
        }
        if {$name in $misses} {
            puts "known miss: $name"
            incr listed
        } else {
            incr failed
        }
    }
    if {$fail != [regexp -all -line {^==== \S+ FAILED$} $output]} {
        puts "[file tail $file]: failure count does not match the failed tests"
        incr failed
    }
}
puts "known misses that failed: $listed"
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]

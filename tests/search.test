package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model search.tcl]
set workdir [file join $root build tests search]

# The map's table from a polynomial, at the fit codes.
proc map {p0 p1 {p2 0.0}} {
    set table {}
    foreach code $::siecar::model::fit_codes {
        lappend table [expr {$p0 + $p1 * $code + $p2 * $code * $code}]
    }
    return [list table $table]
}

# KNOWN ANSWERS
# With 5 MHz at code 0 and 200 kHz a code the gate counts 200 + 8 * code.

test search-1.1 {1144 counts is code 118} -body {
    set result [::siecar::search::run [dict merge [map 5e6 2e5] {target 1144}] $workdir]
    list [dict get $result code] [dict get $result done] [dict get $result miss] \
        [expr {abs([dict get $result count] - 1144) <= 1}]
} -result {118 1 0 1}

test search-1.2 {28.5 MHz is code 117 with 5.1 MHz at code 0 and the default target} -body {
    set result [::siecar::search::run [map 5.1e6 2e5] $workdir]
    list [dict get $result code] [dict get $result miss] \
        [expr {abs([dict get $result count] - 1140) <= 1}]
} -result {117 0 1}

test search-1.3 {quadratic term moves the answer to code 83} -body {
    dict get [::siecar::search::run [dict merge [map 5e6 2e5 1e3] {target 1144}] $workdir] code
} -result 83

# Without the correction codes 117 and 118 count 1136 and 1144, and the tie
# keeps 117; with it they count 1124 and 1142.
test search-1.4 {local correction is applied about code k} -body {
    dict get [::siecar::search::run [dict merge [map 5e6 2e5] {d0 -3e5 d1 2.5e5 k 117 target 1140}] $workdir] code
} -result 118

# Untapered, the same correction about code 60 would give 1.8 MHz plus
# 240 kHz a code, and code 112.
test search-1.5 {a correction 57 codes away leaves the pick alone} -body {
    dict get [::siecar::search::run [dict merge [map 5e6 2e5] {d0 -8e5 d1 4e4 k 60 target 1144}] $workdir] code
} -result 118

# OUTSIDE THE RANGE
# Code 0 counts 200 and code 255 counts 2240.

test search-2.1 {target above the range ends at code 255 with miss} -body {
    set result [::siecar::search::run [dict merge [map 5e6 2e5] {target 2300}] $workdir]
    list [dict get $result code] [dict get $result done] [dict get $result miss]
} -result {255 1 1}

test search-2.2 {target below the range ends at code 0 with miss} -body {
    set result [::siecar::search::run [dict merge [map 5e6 2e5] {target 150}] $workdir]
    list [dict get $result code] [dict get $result done] [dict get $result miss]
} -result {0 1 1}

# BAD INPUT

test search-3.1 {a frequency that is not a number is an error} -body {
    ::siecar::search::run [list table [lreplace [dict get [map 5e6 2e5] table] 2 2 fast]] $workdir
} -returnCodes error -match glob -result {*code 64*fast*}

test search-3.2 {a missing map is an error} -body {
    ::siecar::search::run {d0 0 target 1140} $workdir
} -returnCodes error -match glob -result {*table*missing*}

test search-3.2b {a short table is an error} -body {
    ::siecar::search::run [list table [lrange [dict get [map 5e6 2e5] table] 0 end-1]] $workdir
} -returnCodes error -match glob -result {*holds 8 frequencies*}

test search-3.3 {target beyond the counter is an error} -body {
    ::siecar::search::run [dict merge [map 5e6 2e5] {target 5000}] $workdir
} -returnCodes error -match glob -result {*target*}

test search-3.4 {script prints the four results} -body {
    exec [info nameofexecutable] [file join $root model search.tcl] \
        -table [dict get [map 5e6 2e5] table] -target 1144 -workdir $workdir
} -match regexp -result {^code = 118\ndone = 1\nmiss = 0\ncount = 114[345]$}

cleanupTests

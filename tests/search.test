package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model search.tcl]
set workdir [file join $root build tests search]

# KNOWN ANSWERS
# With p0 = 5 MHz and p1 = 200 kHz the gate counts 200 + 8 * code.

test search-1.1 {1144 counts is code 118} -body {
    set result [::siecar::search::run {p0 5e6 p1 2e5 p2 0 target 1144} $workdir]
    list [dict get $result code] [dict get $result done] [dict get $result miss] \
        [expr {abs([dict get $result count] - 1144) <= 1}]
} -result {118 1 0 1}

test search-1.2 {28.5 MHz is code 117 with p0 of 5.1 MHz and the default target} -body {
    set result [::siecar::search::run {p0 5.1e6 p1 2e5 p2 0} $workdir]
    list [dict get $result code] [dict get $result miss] \
        [expr {abs([dict get $result count] - 1140) <= 1}]
} -result {117 0 1}

test search-1.3 {quadratic term moves the answer to code 83} -body {
    dict get [::siecar::search::run {p0 5e6 p1 2e5 p2 1e3 target 1144} $workdir] code
} -result 83

# Codes 118 and 119 count 1140.8 and 1150.4. Without d1 the answer is 122,
# without d0 it is 115.
test search-1.4 {local correction is applied about code k} -body {
    dict get [::siecar::search::run {p0 5e6 p1 2e5 p2 0 d0 -8e5 d1 4e4 k 100 target 1144} $workdir] code
} -result 118

# OUTSIDE THE RANGE
# Code 0 counts 200 and code 255 counts 2240.

test search-2.1 {target above the range ends at code 255 with miss} -body {
    set result [::siecar::search::run {p0 5e6 p1 2e5 p2 0 target 2300} $workdir]
    list [dict get $result code] [dict get $result done] [dict get $result miss]
} -result {255 1 1}

test search-2.2 {target below the range ends at code 0 with miss} -body {
    set result [::siecar::search::run {p0 5e6 p1 2e5 p2 0 target 150} $workdir]
    list [dict get $result code] [dict get $result done] [dict get $result miss]
} -result {0 1 1}

# BAD INPUT

test search-3.1 {non-numeric p0 is an error} -body {
    ::siecar::search::run {p0 fast p1 2e5 p2 0} $workdir
} -returnCodes error -match glob -result {*p0*}

test search-3.2 {missing p2 is an error} -body {
    ::siecar::search::run {p0 5e6 p1 2e5} $workdir
} -returnCodes error -match glob -result {*p2*missing*}

test search-3.3 {target beyond the counter is an error} -body {
    ::siecar::search::run {p0 5e6 p1 2e5 p2 0 target 5000} $workdir
} -returnCodes error -match glob -result {*target*}

test search-3.4 {script prints the four results} -body {
    exec [info nameofexecutable] [file join $root model search.tcl] \
        -p0 5e6 -p1 2e5 -p2 0 -target 1144 -workdir $workdir
} -match regexp -result {^code = 118\ndone = 1\nmiss = 0\ncount = 114[345]$}

cleanupTests

namespace eval ::siecar::measure {}

# LINEARITY
# Endpoint LSB over codes 0 to 255. Returns the largest |DNL| and its code.
proc ::siecar::measure::dnl {codes volts} {
    if {[llength $codes] != 256 || [llength $volts] != 256} {
        error "DNL needs 256 codes, got [llength $codes]"
    }
    foreach code $codes expected [lsearch -all [lrepeat 256 x] x] {
        if {![string is double -strict $code] || abs($code - $expected) > 1e-6} {
            error "codes must run 0 to 255 in order; found $code where $expected belongs"
        }
    }
    foreach volt $volts {
        if {![string is double -strict $volt]} {
            error "'$volt' is not a voltage"
        }
    }
    set lsb [expr {([lindex $volts 255] - [lindex $volts 0]) / 255.0}]
    if {$lsb <= 0} {
        error "the output does not rise from code 0 to code 255"
    }
    set worst 0.0
    set where 1
    for {set code 1} {$code < 256} {incr code} {
        set step [expr {([lindex $volts $code] - [lindex $volts [expr {$code - 1}]]) / $lsb - 1.0}]
        if {abs($step) > abs($worst)} {
            set worst $step
            set where $code
        }
    }
    return [dict create dnl [expr {abs($worst)}] signed $worst code $where lsb $lsb]
}

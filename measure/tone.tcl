namespace eval ::siecar::measure {}

# CARRIER AMPLITUDE
# Peak amplitude of the component at frequency over the last `count` cycles
# before `end`: one DFT bin, so the DC part drops out.
proc ::siecar::measure::amplitude {times values frequency end {count 5}} {
    if {$frequency <= 0} {
        error "amplitude needs a positive frequency"
    }
    set from [expr {$end - $count / double($frequency)}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real [integral $times $values $from $end [list ::apply {{omega t} {expr {cos($omega * $t)}}} $omega]]
    set imaginary [integral $times $values $from $end [list ::apply {{omega t} {expr {sin($omega * $t)}}} $omega]]
    return [expr {2.0 * hypot($real, $imaginary) / ($end - $from)}]
}


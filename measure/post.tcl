# Shared start of the benches' post scripts: the run folder, the corner's
# supply, and printing figures for signoff.
source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc ::siecar::measure::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this from signoff"
    }
    return $::env($name)
}

proc ::siecar::measure::run_table {file} {
    return [read_table [file join [environment SIGNOFF_DIR] $file]]
}

proc ::siecar::measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc ::siecar::measure::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "measurement failed: $message"
        exit 1
    }
}

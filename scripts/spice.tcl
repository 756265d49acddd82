# ngspice runs for the command benches, inside signoff's run folder and with
# its header (models, temperature, vdd) and cell netlists.
namespace eval ::siecar::spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable failure {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|Too (few|many) parameters|could not find a valid modelname}
}

proc ::siecar::spice::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; this bench runs under signoff"
    }
    return $::env($name)
}

proc ::siecar::spice::folder {} {
    return [setting SIGNOFF_DIR]
}

proc ::siecar::spice::vdd {} {
    set value [setting SIGNOFF_VDD]
    if {![string is double -strict $value]} {
        error "SIGNOFF_VDD is '$value', not a voltage"
    }
    return $value
}

proc ::siecar::spice::include {relative} {
    variable root
    return ".include \"[file join $root $relative]\""
}

proc ::siecar::spice::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The drain current of the driver's output device, as an ngspice vector.
proc ::siecar::spice::drain_current {instance} {
    return "@m.$instance.xdrv.msky130_fd_pr__nfet_g5v0d10v5\[id\]"
}

proc ::siecar::spice::run {name body} {
    variable failure
    set folder [folder]
    set deck [file join $folder $name.sp]
    set stream [open $deck w]
    puts $stream "* SIECAR $name"
    puts $stream ".include \"[setting SIGNOFF_HEADER]\""
    puts $stream ".include \"[setting SIGNOFF_NETLIST]\""
    puts $stream $body
    puts $stream ".end"
    close $stream
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: [string range $message 0 300]; see $log"
    }
    set stream [open $log r]
    set text [read $stream]
    close $stream
    foreach line [split $text \n] {
        if {[regexp $failure $line]} {
            error "ngspice on $name: [string trim $line]; see $log"
        }
    }
    return $text
}

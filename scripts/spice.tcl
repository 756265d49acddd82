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

# The driver's drain current (into TANK) as an ngspice expression and the
# vectors it needs. Drawn, the output device is 88 single fingers in four
# groups whose names and orientation the extraction chooses, so every
# nfet_g5v0d10v5 of the cell with its gate on a group's gate net (gate_a,
# gate_bd, gate_c, or xdrive_gate_a and so on in the flat macro) and one
# diffusion on TANK is summed. The cell is siecar_driver, or siecar_top
# where the macro is extracted flat and instance names the macro.
# The model's id follows the current's own direction whichever terminal is
# named drain, so every finger adds with the same sign. The replica fingers
# (gate on vg) are left out.
proc ::siecar::spice::drain_current {instance {netlist ""} {cell siecar_driver}} {
    if {$netlist eq ""} {
        set netlist [setting SIGNOFF_NETLIST]
    }
    set stream [open $netlist]
    set text [read $stream]
    close $stream
    set inside 0
    set vectors {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [lsearch -exact $fields sky130_fd_pr__nfet_g5v0d10v5] != 5} {
            continue
        }
        lassign $fields name drain gate source
        if {![string match gate_* $gate] && ![string match xdrive_gate_* $gate]} {
            continue
        }
        set vector "@m.$instance.$name.msky130_fd_pr__nfet_g5v0d10v5\[id\]"
        if {"tank" ni [list $drain $source]} {
            continue
        }
        lappend vectors $vector
    }
    if {![llength $vectors]} {
        error "no output finger of $cell in $netlist"
    }
    return [list [join $vectors " + "] $vectors]
}

# A run is started, then finished: started together, two runs share the
# wall time of the longer, one ngspice process (one thread) each.
proc ::siecar::spice::start {name body} {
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
    set failed [catch {open [list | ngspice -b $deck >& $log] w} channel]
    cd $here
    if {$failed} {
        error "ngspice did not start on $name: [string range $channel 0 300]"
    }
    return [list $name $channel $log]
}

# Waits for a started run; fails on its exit code or an error in its log.
proc ::siecar::spice::finish {started} {
    variable failure
    lassign $started name channel log
    if {[catch {close $channel} message]} {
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

proc ::siecar::spice::run {name body} {
    return [finish [start $name $body]]
}

# Several runs at once, each name with its body. Every run is waited for
# before the first failure is raised, so that none is left running.
proc ::siecar::spice::run_together {runs} {
    set started {}
    set failures {}
    foreach {name body} $runs {
        if {[catch {start $name $body} run]} {
            lappend failures $run
            break
        }
        lappend started $run
    }
    set texts {}
    foreach run $started {
        if {[catch {finish $run} text]} {
            lappend failures $text
        } else {
            lappend texts $text
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    return $texts
}

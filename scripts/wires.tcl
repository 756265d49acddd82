# Wire resistance of the drawn ladder, from Magic's resistance extraction of
# the core. Sign-off extracts capacitance only, so its DC sweep of the
# extracted core never sees these resistances.
#   tclsh scripts/wires.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure measure.tcl]

namespace eval ::siecar::wires {
    variable layout build/layout/siecar_core.gds
    # inner nets of each leg and the bit nodes, judged terminal to terminal
    # (Magic names a ladder net XDAC.NAME once the core is flattened)
    variable legs {n0 n1 n2 n3 n4 n5 n6 VDAC m0 m1 m2 m3 m4 m5 m6 m7 mt
        s0 s1 s2 s3 s4 s5 s6 s7 st}
    # buses, judged from the core's pin to each switch
    variable buses {VREF VSS}
}

# A leg's net is judged between its resistor heads and its lumped node.
# Diffusion contacts are skipped for the legs: Magic would put each switch's
# terminal at one point of its contact column and send the whole current
# along the column, which reads up to about 100 ohm inside a 5 um switch
# whose current really spreads over its width. With the skip, Magic joins
# the switches' terminals to the net's lumped node, whose place on the wire
# it chooses itself, so a leg's figure holds the metal between the heads and
# that node rather than to each switch. The buses are extracted without the skip, because
# there every switch would land on the pin's node, so their figures include
# the switches' contact columns and read high. The VSS bus reads about
# 100 ohm that way, almost all inside the 5 um VSS switches, so it is printed
# but left out of worst_ohm; it stays on the pending list.
proc ::siecar::wires::magic_script {gds nets skip} {
    set lines [list "gds read $gds" "load siecar_core" "flatten siecar_core_flat" \
        "load siecar_core_flat" "select top cell" "extract all" "ext2sim labels on" "ext2sim" \
        "extresist threshold 0"]
    foreach layer $skip {
        lappend lines "extresist skip $layer"
    }
    foreach net $nets {
        lappend lines "extresist include $net"
    }
    lappend lines "extresist all" "ext2spice extresist on" "ext2spice" "quit -noprompt"
    return [join $lines \n]
}

proc ::siecar::wires::extract {gds folder nets skip} {
    file mkdir $folder
    set script [file join $folder extract.tcl]
    set stream [open $script w]
    puts $stream [magic_script $gds $nets $skip]
    close $stream
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& extract.log} message]
    cd $here
    if {$failed} {
        error "magic failed in $folder: [string range $message 0 300]; see extract.log"
    }
    return [::siecar::measure::read_wires [file join $folder siecar_core_flat.spice]]
}

# Terminals on a bus that belong to the ladder's switches: the bus end of
# every MOS whose other diffusion is on a leg's switch node.
proc ::siecar::wires::switch_terminals {netlist bus} {
    set text [::siecar::measure::read_text $netlist netlist]
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^X\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet} $line -> drain source]} {
            continue
        }
        foreach {own other} [list $drain $source $source $drain] {
            if {[::siecar::measure::wire_net $own] eq $bus
                    && [regexp {^XDAC\.s[0-7t]$} [::siecar::measure::wire_net $other]]} {
                lappend found $own
            }
        }
    }
    set found [lsort -unique $found]
    set expected [dict get {VREF 8 VSS 9} $bus]
    if {[llength $found] != $expected} {
        error "found [llength $found] switch terminals on $bus, not $expected"
    }
    return $found
}

# Nodes at the heads of the ladder's units, the only poly resistors over
# 300 um long. A leg's DC current flows between these and the switches,
# never into a MOS gate on the same net, and VDAC's run on to the buffer's
# offset resistor only sets the offset ratio.
proc ::siecar::wires::resistor_heads {netlist} {
    set text [::siecar::measure::read_text $netlist netlist]
    set heads {}
    foreach line [split $text \n] {
        if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po\S*\s+l=(\S+)} $line -> a b length]
                && $length > 300} {
            lappend heads $a $b
        }
    }
    return $heads
}

proc ::siecar::wires::main {} {
    variable layout
    variable legs
    variable buses
    set gds [file join $::root $layout]
    if {![file isfile $gds]} {
        error "no layout at $layout; run make layout first"
    }
    set folder $::env(SIGNOFF_DIR)
    set worst 0.0

    # LEGS
    set nets [extract $gds [file join $folder legs] [lmap net $legs {string cat XDAC. $net}] {ndc pdc}]
    set heads [resistor_heads [file join $folder legs siecar_core_flat.spice]]
    foreach net [lmap net $legs {string cat XDAC. $net}] {
        if {![dict exists $nets $net]} {
            error "the extraction holds no wire of net $net"
        }
        set resistors [dict get $nets $net]
        set nodes [lsort -unique [concat {*}[lmap r $resistors {lrange $r 0 1}]]]
        set terminals {}
        foreach node $nodes {
            if {$node in $heads || $node eq $net} {
                lappend terminals $node
            }
        }
        lassign [::siecar::measure::wire_worst $resistors $folder "" $terminals] ohms
        puts [format "%s_ohm = %.4g" [string tolower [string range $net 5 end]] $ohms]
        set worst [expr {max($worst, $ohms)}]
    }

    # BUSES
    set busfolder [file join $folder buses]
    set nets [extract $gds $busfolder $buses {}]
    foreach net $buses {
        set switches [switch_terminals [file join $busfolder siecar_core_flat.spice] $net]
        lassign [::siecar::measure::wire_worst [dict get $nets $net] $folder $net $switches] ohms
        puts [format "%s_bus_ohm = %.4g" [string tolower $net] $ohms]
        if {$net eq "VREF"} {
            set worst [expr {max($worst, $ohms)}]
        }
    }
    puts [format "worst_ohm = %.4g" $worst]
}

if {[catch {::siecar::wires::main} message]} {
    puts stderr "wire bench failed: $message"
    exit 1
}

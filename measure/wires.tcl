namespace eval ::siecar::measure {}

# WIRE RESISTANCE
# Magic's resistance extraction writes each extracted net as resistors
# between nodes named NET, NET.nK (inner points) and NET.tK (device
# terminals). Returns a dict from net name to its list of {from to ohms}.
proc ::siecar::measure::read_wires {file} {
    set text [read_text $file netlist]
    set nets [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^[Rr]\S*\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "line $number is a resistor of [llength $fields] fields, not 4: $line"
        }
        lassign $fields name from to ohms
        if {![string is double -strict $ohms] || $ohms < 0} {
            error "line $number: '$ohms' is not a resistance"
        }
        # A net may itself end in .nK (the ladder's bit nodes), so the net is
        # the name that both ends share once a suffix is taken off either.
        set common {}
        foreach name [list $from [wire_net $from]] {
            if {$name in [list $to [wire_net $to]] && [string length $name] > [string length $common]} {
                set common $name
            }
        }
        if {$common eq ""} {
            error "line $number joins nets [wire_net $from] and [wire_net $to]"
        }
        set net $common
        dict lappend nets $net [list $from $to $ohms]
    }
    if {![dict size $nets]} {
        error "$file holds no extracted wire resistor"
    }
    return $nets
}

proc ::siecar::measure::wire_net {node} {
    if {[regexp {^(.+)\.[nt]\d+$} $node -> net]} {
        return $net
    }
    return $node
}

# Resistance between each pair of nodes of one net, solved by ngspice in
# folder: the second node of a pair is grounded through 1 uohm and 1 A is
# driven into the first. Node names are renumbered for the deck.
proc ::siecar::measure::wire_resistances {resistors pairs folder} {
    set index [dict create]
    set lines [list "* wire resistance"]
    set count 0
    foreach resistor $resistors {
        lassign $resistor a b ohms
        foreach node [list $a $b] {
            if {![dict exists $index $node]} {
                dict set index $node n[dict size $index]
            }
        }
        lappend lines "R$count [dict get $index $a] [dict get $index $b] [expr {max($ohms, 1e-6)}]"
        incr count
    }
    set terminals {}
    foreach pair $pairs {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
            error "a resistance needs two nodes, not '$pair'"
        }
        foreach node $pair {
            if {![dict exists $index $node]} {
                error "node $node is not on the net"
            }
            if {$node ni $terminals} {
                lappend terminals $node
            }
        }
    }
    foreach node $terminals {
        set name [dict get $index $node]
        lappend lines "Rg_$name $name 0 1e12" "Id_$name 0 $name dc 0"
    }
    lappend lines ".control"
    set number 0
    foreach pair $pairs {
        lassign [lmap node $pair {dict get $index $node}] from to
        lappend lines "alter Rg_$to = 1e-6" "alter Id_$from dc = 1" "op" \
            "let ohms = v($from)" "echo \"pair_$number = \$&ohms\"" "alter Rg_$to = 1e12" "alter Id_$from dc = 0"
        incr number
    }
    lappend lines ".endc" ".end"
    set deck [file join $folder wires.cir]
    set stream [open $deck w]
    puts $stream [join $lines \n]
    close $stream
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        error "ngspice failed on $deck: [string range $log 0 300]"
    }
    set found {}
    for {set number 0} {$number < [llength $pairs]} {incr number} {
        if {![regexp -line "^pair_$number = (\\S+)\$" $log -> ohms] || ![string is double -strict $ohms]} {
            error "ngspice printed no resistance for [lindex $pairs $number]"
        }
        if {$ohms > 1e9} {
            error "nodes [join [lindex $pairs $number] { and }] are not joined by wire"
        }
        lappend found $ohms
    }
    return $found
}

# Worst wire resistance of a net: from its port node to each device
# terminal where a port is named, else between any two device terminals.
# Terminals default to every NET.tK node. Returns {ohms from to}.
proc ::siecar::measure::wire_worst {resistors folder {port ""} {terminals ""}} {
    if {$terminals eq ""} {
        foreach resistor $resistors {
            foreach node [lrange $resistor 0 1] {
                if {[regexp {\.t\d+$} $node] && $node ni $terminals} {
                    lappend terminals $node
                }
            }
        }
    }
    set terminals [lsort -dictionary $terminals]
    if {[llength $terminals] < ($port eq "" ? 2 : 1)} {
        error "the net has [llength $terminals] device terminals, too few to judge"
    }
    set pairs {}
    if {$port ne ""} {
        foreach terminal $terminals {
            lappend pairs [list $port $terminal]
        }
    } else {
        foreach a $terminals {
            foreach b $terminals {
                if {[string compare $a $b] < 0} {
                    lappend pairs [list $a $b]
                }
            }
        }
    }
    set worst [list -1.0 "" ""]
    foreach pair $pairs ohms [wire_resistances $resistors $pairs $folder] {
        if {$ohms > [lindex $worst 0]} {
            set worst [list $ohms {*}$pair]
        }
    }
    return $worst
}

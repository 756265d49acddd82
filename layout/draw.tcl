# Drawing helpers shared by every block script. Coordinates are in um.

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

# Paints layer over a rectangle; an empty layer only sets the box
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    if {$layer ne ""} {
        paint $layer
    }
}

# Pin rectangles {layer x1 y1 x2 y2} snapped to the 5 nm grid
proc grid_pins {pins} {
    set snapped {}
    dict for {net pin} $pins {
        set numbers {}
        foreach value [lrange $pin 1 end] {
            lappend numbers [expr {round($value * 200.0) / 200.0}]
        }
        dict set snapped $net [list [lindex $pin 0] {*}$numbers]
    }
    return $snapped
}

# Label on shapes already drawn under the rectangle
proc tag {name layer x1 y1 x2 y2} {
    rect {} $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c $layer
}

proc pin_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c $layer
}

# Kit device with its origin at (x, y). gencell would put the device's
# lower-left corner there instead, so the cell is made first and placed by
# its origin.
proc device {device name x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

# Single cut centred on (x, y), with a square pad of both metals. The cut is
# Magic's contact area, so half a side of 0.13 is the smallest via1.
proc via {via x y {pad 0.6} {cut ""}} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
                          via4 {metal4 metal5}} $via]
    if {$cut eq ""} {
        set cut [expr {$via eq "via1" ? 0.13 : 0.2}]
    }
    set half [expr {$pad / 2.0}]
    foreach metal $metals {
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect $via [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Cut array over a rectangle, with both metals over it
proc via_array {via x1 y1 x2 y2} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
                          via4 {metal4 metal5}} $via]
    foreach metal $metals {
        rect $metal $x1 $y1 $x2 $y2
    }
    rect $via [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# P-tap strip with its contacts and li1
proc ptap {x1 x2 y1 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect psubdiffcont [expr {$x1 + 0.125}] [expr {$y1 + 0.125}] \
        [expr {$x2 - 0.125}] [expr {$y2 - 0.125}]
}

# Places a drawn cell with its lower-left corner at (x, y) and returns its
# width and height
proc place {cell instance x {y 0.0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $instance
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {0.005 * ($x2 - $x1)}] [expr {0.005 * ($y2 - $y1)}]]
}

# One row of single-finger devices whose guard rings abut, so neighbours
# share a tap. Sources, drains and ring sides drop on metal1 to metal2 buses
# below the row, gates rise to buses above. Each finger is {name drain gate
# source}. Returns the row's top, a dict of bus y by net (above-row buses
# as NET+), the devices' centre line and the row's right end.
proc device_row {x1 bottom device w l body fingers below above {widths {}}} {
    set gap 0.4
    set pitch [expr {$l + 1.43}]
    set a [expr {$l / 2.0}]
    set b [expr {$w / 2.0}]
    set pad [expr {$l < 0.3 ? 0.32 : 0.38}]     ;# short channels leave 0.44 um between drops

    set depth [expr {$b + 1.2}]
    foreach net $below {
        set half [expr {[dict exists $widths $net] ? [dict get $widths $net] / 2.0 : 0.2}]
        dict set ybelow $net [expr {$depth + $half}]
        set depth [expr {$depth + 2.0 * $half + $gap}]
    }
    set height [expr {$b + 1.2}]
    foreach net $above {
        set half [expr {[dict exists $widths $net] ? [dict get $widths $net] / 2.0 : 0.2}]
        dict set yabove $net [expr {$height + $half}]
        set height [expr {$height + 2.0 * $half + $gap}]
    }
    set y0 [expr {$bottom + $depth - $gap}]
    set x2 [expr {$x1 + [llength $fingers] * $pitch}]

    set index 0
    foreach finger $fingers {
        lassign $finger name drain gate source
        set c [expr {$x1 + ($index + 0.5) * $pitch}]
        incr index
        device $device $name $c $y0 w $w l $l nf 1 guard 1 viagl 100 viagr 100 topc 1 botc 0

        set drops [list $source [expr {$c - $a - 0.145}] $drain [expr {$c + $a + 0.145}] \
                       $body [expr {$c - $a - 0.715}] $body [expr {$c + $a + 0.715}]]
        foreach {net x} $drops {
            set y [expr {$y0 - [dict get $ybelow $net]}]
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y0
            via via1 $x $y $pad
        }
        set y [expr {$y0 + [dict get $yabove $gate]}]
        rect metal1 [expr {$c - 0.15}] [expr {$y0 + $b + 0.06}] [expr {$c + 0.15}] $y
        via via1 $c $y $pad
    }

    set buses {}
    foreach {net offset} $ybelow {
        dict set buses $net [expr {$y0 - $offset}]
    }
    foreach {net offset} $yabove {
        dict set buses "$net+" [expr {$y0 + $offset}]
    }
    dict for {key y} $buses {
        set net [string trimright $key +]
        set half [expr {[dict exists $widths $net] ? [dict get $widths $net] / 2.0 : 0.2}]
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    return [list [expr {$y0 + $height - $gap}] $buses $y0 $x2]
}

# P-tap rail: a 0.5 um strip under a 1 um metal1 rail
proc ptap_rail {x1 x2 y1} {
    rect metal1 $x1 $y1 $x2 [expr {$y1 + 1.0}]
    ptap $x1 $x2 [expr {$y1 + 0.25}] [expr {$y1 + 0.75}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.4}] [expr {$x2 - 0.3}] [expr {$y1 + 0.6}]
}

# Guard ring of contacted tap, li1 and metal1 on each side, with its outer
# edges at x1 y1 x2 y2. The tap layer names the kind (psubdiff or mvpsubdiff).
proc tap_ring {tap x1 y1 x2 y2 {width 0.5}} {
    set contact [dict get {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont} $tap]
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a1 b1 a2 b2
        rect $tap $a1 $b1 $a2 $b2
        rect locali $a1 $b1 $a2 $b2
        rect metal1 $a1 $b1 $a2 $b2
    }
    foreach side $sides {
        lassign $side a1 b1 a2 b2
        rect $contact [expr {$a1 + 0.125}] [expr {$b1 + 0.125}] [expr {$a2 - 0.125}] [expr {$b2 - 0.125}]
        rect mcon [expr {$a1 + 0.125}] [expr {$b1 + 0.125}] [expr {$a2 - 0.125}] [expr {$b2 - 0.125}]
    }
}

# Via stack centred on (x, y) from one metal up to another, with pads
proc stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    for {set k [lsearch $metals $from]} {$k < [lsearch $metals $to]} {incr k} {
        set cut [lindex $cuts $k]
        via $cut $x $y [expr {$cut eq "via1" ? 0.38 : 0.6}]
    }
}

# Another instance of a cell already made, with its origin at (x, y)
proc copy_at {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

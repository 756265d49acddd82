# ARRAY

# Unit order, left to right. The MSB leg sits either side of XRS7 at the
# centre and each lower leg one column further out, so every 2R leg has its
# centroid on the array's centre.
set dac_order {
    DUMMYL XRS2 XRS4 XRS6 XRT1
    XRA0 XRA1 XRA2 XRA3 XRA4 XRA5 XRA6 XRA7
    XRS7
    XRB7 XRB6 XRB5 XRB4 XRB3 XRB2 XRB1 XRB0
    XRT2 XRS5 XRS3 XRS1 DUMMYR
}

# Drawn unit lengths in um. The B units are short by the 0.66 um that
# stands for their switch's on-resistance.
set dac_length {
    DUMMYL 433
    DUMMYR 433
    XRT1 433
    XRT2 432.34
    XRA0 433
    XRB0 432.34
    XRA1 433
    XRB1 432.34
    XRA2 433
    XRB2 432.34
    XRA3 433
    XRB3 432.34
    XRA4 433
    XRB4 432.34
    XRA5 433
    XRB5 432.34
    XRA6 433
    XRB6 432.34
    XRA7 433
    XRB7 432.34
    XRS1 433
    XRS2 433
    XRS3 433
    XRS4 433
    XRS5 433
    XRS6 433
    XRS7 433
}

# Nets at each unit's bottom and top head
set dac_heads {
    DUMMYL {VSS VSS}
    DUMMYR {VSS VSS}
    XRT1 {n0 mt}
    XRT2 {st mt}
    XRS1 {n0 n1}
    XRS2 {n1 n2}
    XRS3 {n2 n3}
    XRS4 {n3 n4}
    XRS5 {n4 n5}
    XRS6 {n5 n6}
    XRS7 {n6 VDAC}
}
foreach dac_bit {0 1 2 3 4 5 6 7} {
    set dac_node [expr {$dac_bit == 7 ? "VDAC" : "n$dac_bit"}]
    dict set dac_heads XRA$dac_bit [list $dac_node m$dac_bit]
    dict set dac_heads XRB$dac_bit [list s$dac_bit m$dac_bit]
}
unset dac_bit dac_node

# FLOORPLAN
set dac_pitch 3.0           ;# column pitch of the array and of the switch blocks
set dac_x0 3.5              ;# first column, clear of the left tap ring
set dac_array_y 58.5        ;# top of the bottom heads, above the bit node tracks
set dac_ring_gap 1.5        ;# poly head to tap ring, well clear of the RPM rules
set dac_track_width 2.6     ;# bit node tracks, metal2, kept under the 3 um wide-metal rules
set dac_track_pitch 3.2
set dac_track_y 27.0        ;# lowest bit node track
set dac_mtrack_width 1.2    ;# leg midpoint tracks, metal1
set dac_mtrack_pitch 1.7
set dac_run_width 2.4       ;# metal3 and metal4 strap from a series unit's top head
set dac_drop_width 1.0      ;# switch node down to its switch pair
set dac_bus_height 2.5      ;# VSS and VREF buses, metal3
set dac_column_width 4.0    ;# VSS and VREF risers and pins

# Switch block rows (y of the device rows and rails)
set dac_vss_rail {1.0 2.2}
set dac_nmos_y 3.03
set dac_pmos_y 5.23
set dac_vdd_rail {6.3 7.5}
set dac_nwell {4.3 7.6}
set dac_tap_rail {7.9 8.9}
set dac_switch_top 17.9
set dac_top_tap 18.4
set dac_bar {19.2 19.8}
set dac_vss_bus 20.5
set dac_vref_bus 23.5

# HELPERS
proc dac_um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc dac_rect {layer x1 y1 x2 y2} {
    set rect [list $layer]
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend rect [expr {round($value * 200.0) / 200.0}]
    }
    return $rect
}

proc dac_paint {layer x1 y1 x2 y2} {
    box [dac_um $x1] [dac_um $y1] [dac_um $x2] [dac_um $y2]
    if {$layer ne ""} {
        paint $layer
    }
}

proc dac_label {name layer x1 y1 x2 y2} {
    dac_paint {} $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# Minimum via1 with its metal1 pad, centred on (x, y)
proc dac_via1 {x y} {
    dac_paint metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    dac_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# P-tap strip with its contacts and li1
proc dac_ptap {x1 x2 y1 y2} {
    dac_paint psubdiff $x1 $y1 $x2 $y2
    dac_paint locali $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    dac_paint psubdiffcont [expr {$x1 + 0.125}] [expr {$y1 + 0.125}] \
        [expr {$x2 - 0.125}] [expr {$y2 - 0.125}]
}

# Kit device with its origin at (x, y). gencell would put the device's
# lower-left corner there instead, so the cell is made first and placed by
# its origin.
proc dac_device {device name x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    box [dac_um $x] [dac_um $y] [dac_um $x] [dac_um $y]
    getcell $cell child 0 0
    identify $name
}

# LADDER
proc draw_dac {} {
    global dac_order dac_length dac_heads dac_pitch dac_x0 dac_array_y dac_ring_gap
    global dac_track_width dac_track_pitch dac_track_y dac_mtrack_width dac_mtrack_pitch
    global dac_run_width dac_drop_width dac_bus_height dac_column_width
    global dac_vss_rail dac_nmos_y dac_pmos_y dac_vdd_rail dac_nwell dac_tap_rail
    global dac_switch_top dac_top_tap dac_bar dac_vss_bus dac_vref_bus

    load siecar_dac -force
    set pins [dict create]

    # Columns
    set slot 0
    foreach unit $dac_order {
        set column($unit) [expr {$dac_x0 + $slot * $dac_pitch}]
        incr slot
    }
    set last [expr {$dac_x0 + ($slot - 1) * $dac_pitch}]
    set longest 0
    dict for {unit length} $dac_length {
        set longest [expr {max($longest, $length)}]
    }

    # Units, bottom heads aligned
    set y0 $dac_array_y
    foreach unit $dac_order {
        set length [dict get $dac_length $unit]
        dac_device res_high_po_1p41 $unit $column($unit) [expr {$y0 + $length / 2.0}] \
            l $length nx 1 guard 0
    }
    set head_low [expr {$y0 - 2.05}]
    set top_y [expr {$y0 + $longest + 2.05}]

    # Tap ring round the array, contacted to metal1 on its sides
    set ring_x1 0.0
    set ring_x2 [expr {$last + 0.705 + $dac_ring_gap + 0.5}]
    set ring_y1 [expr {$head_low - 0.03 - $dac_ring_gap - 0.5}]
    set ring_y2 [expr {$top_y + 0.03 + $dac_ring_gap + 0.5}]
    dac_ptap $ring_x1 $ring_x2 $ring_y1 [expr {$ring_y1 + 0.5}]
    dac_ptap $ring_x1 $ring_x2 [expr {$ring_y2 - 0.5}] $ring_y2
    foreach {x1 x2} [list $ring_x1 [expr {$ring_x1 + 0.5}] [expr {$ring_x2 - 0.5}] $ring_x2] {
        dac_paint psubdiff $x1 $ring_y1 $x2 $ring_y2
        dac_paint psubdiffcont [expr {$x1 + 0.125}] [expr {$ring_y1 + 0.125}] \
            [expr {$x2 - 0.125}] [expr {$ring_y2 - 0.125}]
    }
    set side_left [list $ring_x1 [expr {$ring_x1 + 1.1}]]
    set side_right [list [expr {$ring_x2 - 1.1}] $ring_x2]
    foreach side [list $side_left $side_right] {
        lassign $side x1 x2
        dac_paint locali $x1 [expr {$ring_y1 - 0.05}] $x2 [expr {$ring_y2 + 0.05}]
    }
    set metal_left [list [expr {$ring_x1 + 0.45}] [expr {$ring_x1 + 1.1}]]
    set metal_right [list [expr {$ring_x2 - 1.1}] [expr {$ring_x2 - 0.45}]]
    foreach side [list $metal_left $metal_right] {
        lassign $side x1 x2
        dac_paint metal1 $x1 $ring_y1 $x2 $ring_y2
        dac_paint mcon [expr {$x1 + 0.2}] [expr {$ring_y1 + 0.6}] [expr {$x2 - 0.2}] [expr {$ring_y2 - 0.6}]
    }
    set cell_x2 $ring_x2

    # Dummies shorted to the ring
    foreach {unit x_side} [list DUMMYL [lindex $metal_left 1] DUMMYR [lindex $metal_right 0]] {
        set x $column($unit)
        set length [dict get $dac_length $unit]
        foreach y [list [expr {$y0 - 1.0}] [expr {$y0 + $length + 1.0}]] {
            dac_paint metal1 [expr {min($x, $x_side)}] [expr {$y - 1.0}] [expr {max($x, $x_side)}] [expr {$y + 1.0}]
        }
    }

    # LEG MIDPOINTS
    # Each pair of top heads gets a metal1 track, the innermost pair lowest,
    # so no stub crosses another net's track.
    set spans {}
    foreach unit $dac_order {
        lassign [dict get $dac_heads $unit] bottom top
        if {[string match m* $top]} {
            dict lappend spans $top $unit
        }
    }
    set by_width {}
    dict for {net units} $spans {
        lassign $units left right
        lappend by_width [list $net [expr {abs($column($right) - $column($left))}] $units]
    }
    set track [expr {$ring_y2 + 1.0}]
    foreach entry [lsort -real -index 1 $by_width] {
        lassign $entry net width units
        lassign $units left right
        set x1 [expr {$column($left) - 0.655}]
        set x2 [expr {$column($right) + 0.655}]
        set y2 [expr {$track + $dac_mtrack_width}]
        dac_paint metal1 $x1 $track $x2 $y2
        foreach unit $units {
            set x $column($unit)
            set head [expr {$y0 + [dict get $dac_length $unit] + 0.5}]
            dac_paint metal1 [expr {$x - 0.655}] $head [expr {$x + 0.655}] $y2
        }
        dac_label $net metal1 $x1 $track $x2 $y2
        set track [expr {$track + $dac_mtrack_pitch}]
    }
    set cell_y2 [expr {$track - $dac_mtrack_pitch + $dac_mtrack_width + 0.5}]

    # BIT NODES
    # One metal2 track a node, VDAC lowest so that it leaves to the right
    # under the others. Bottom heads drop on metal1, and a series unit's top
    # head comes down on a metal3 strap over its own unit.
    set nodes {VDAC n6 n5 n4 n3 n2 n1 n0}
    set landings {}
    foreach unit $dac_order {
        lassign [dict get $dac_heads $unit] bottom top
        if {$bottom in $nodes} {
            dict lappend landings $bottom [list drop $unit]
        }
        if {$top in $nodes} {
            dict lappend landings $top [list run $unit]
        }
    }
    set index 0
    foreach net $nodes {
        set t1 [expr {$dac_track_y + $index * $dac_track_pitch}]
        set t2 [expr {$t1 + $dac_track_width}]
        set track_y($net) [list $t1 $t2]
        set xs {}
        foreach landing [dict get $landings $net] {
            lappend xs $column([lindex $landing 1])
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 1.2}]
        if {$net eq "VDAC"} {
            set vdac_x [expr {$cell_x2 - 2.7}]
            set x2 [expr {$vdac_x + 1.0}]
        }
        dac_paint metal2 $x1 $t1 $x2 $t2
        dac_label $net metal2 $x1 $t1 $x2 $t2
        foreach landing [dict get $landings $net] {
            lassign $landing kind unit
            set x $column($unit)
            if {$kind eq "drop"} {
                dac_paint metal1 [expr {$x - 0.655}] [expr {$t1 + 0.1}] [expr {$x + 0.655}] $y0
                dac_paint via1 [expr {$x - 0.45}] [expr {$t1 + 0.3}] [expr {$x + 0.45}] [expr {$t2 - 0.3}]
            } else {
                set head [expr {$y0 + [dict get $dac_length $unit] + 1.0}]
                dac_paint via1 [expr {$x - 0.4}] [expr {$head - 0.7}] [expr {$x + 0.4}] [expr {$head + 0.7}]
                dac_paint metal2 [expr {$x - 0.55}] [expr {$head - 0.85}] [expr {$x + 0.55}] [expr {$head + 0.85}]
                dac_paint via2 [expr {$x - 0.4}] [expr {$head - 0.7}] [expr {$x + 0.4}] [expr {$head + 0.7}]
                dac_paint via3 [expr {$x - 0.6}] [expr {$head - 0.7}] [expr {$x + 0.6}] [expr {$head + 0.7}]
                foreach metal {metal3 metal4} {
                    dac_paint $metal [expr {$x - $dac_run_width / 2}] $t1 [expr {$x + $dac_run_width / 2}] [expr {$head + 0.85}]
                }
                dac_paint via2 [expr {$x - 0.9}] [expr {$t1 + 0.3}] [expr {$x + 0.9}] [expr {$t2 - 0.3}]
                dac_paint via3 [expr {$x - 0.9}] [expr {$t1 + 0.3}] [expr {$x + 0.9}] [expr {$t2 - 0.3}]
            }
        }
        incr index
    }

    # VDAC riser and pin on the right edge
    lassign $track_y(VDAC) t1 t2
    dac_paint metal2 $vdac_x 8.0 [expr {$vdac_x + 1.0}] $t2
    dac_paint metal2 $vdac_x 8.0 $cell_x2 10.0
    dict set pins VDAC [dac_rect metal2 [expr {$cell_x2 - 1.0}] 8.0 $cell_x2 10.0]

    # SWITCH BLOCKS
    # One block a leg under its B unit (under XRT2 for the termination):
    # XMG and XMR side by side with the switch node between them, and the
    # two inverters below with their outputs rising on metal2 to the gates.
    set blocks {}
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend blocks $bit $column(XRB$bit)
    }
    lappend blocks T $column(XRT2)
    set xs {}
    foreach {bit x} $blocks {
        lappend xs $x
    }
    set block_x1 [expr {[tcl::mathfunc::min {*}$xs] - 2.05}]
    set block_x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.95}]
    set inverter_x2 [expr {$column(XRB0) + 0.95}]

    lassign $dac_vss_rail r1 r2
    lassign $dac_vdd_rail v1 v2
    lassign $dac_tap_rail p1 p2
    lassign $dac_bar b1 b2
    set stub_y [expr {($dac_nmos_y + 0.6 + $dac_pmos_y - 0.81) / 2.0}]
    set vss_stack [expr {$dac_vss_bus + $dac_bus_height / 2.0}]
    set vref_stack [expr {$dac_vref_bus + $dac_bus_height / 2.0}]

    foreach {bit slot_x} $blocks {
        set center [expr {$slot_x - 0.55}]
        set x_vss [expr {$center - 0.2}]        ;# XMG, or XMT
        set x_vref [expr {$center + 1.3}]       ;# XMR
        set s_net [expr {$bit eq "T" ? "st" : "s$bit"}]

        # Switch node drop and bar
        dac_paint metal1 [expr {$slot_x - $dac_drop_width / 2}] $b1 [expr {$slot_x + $dac_drop_width / 2}] $y0
        dac_paint metal1 [expr {$slot_x - 0.655}] [expr {$dac_vref_bus + $dac_bus_height + 0.5}] [expr {$slot_x + 0.655}] $y0
        dac_label $s_net metal1 [expr {$slot_x - $dac_drop_width / 2}] $b1 [expr {$slot_x + $dac_drop_width / 2}] $b2
        set bar_x2 [expr {$bit eq "T" ? $slot_x + $dac_drop_width / 2 : $x_vref - 0.105}]
        dac_paint metal1 [expr {$x_vss + 0.105}] $b1 $bar_x2 $b2

        # VSS switch, source up to the VSS bus, tied to the top tap row
        set name [expr {$bit eq "T" ? "XMT" : "XMG$bit"}]
        dac_device nfet_01v8 $name $x_vss [expr {$dac_switch_top - 2.5}] \
            w 5.0 l 0.15 nf 1 guard 0 topc 0 botc 1
        dac_paint metal1 [expr {$x_vss + 0.105}] $dac_switch_top [expr {$x_vss + 0.5}] $b2
        dac_paint metal1 [expr {$x_vss - 0.505}] $dac_switch_top [expr {$x_vss - 0.105}] [expr {$vss_stack + 0.45}]
        dac_paint mcon [expr {$x_vss - 0.405}] [expr {$dac_top_tap + 0.15}] [expr {$x_vss - 0.205}] [expr {$dac_top_tap + 0.35}]
        dac_paint via1 [expr {$x_vss - 0.505}] [expr {$vss_stack - 0.35}] [expr {$x_vss - 0.105}] [expr {$vss_stack + 0.35}]
        dac_paint metal2 [expr {$x_vss - 0.55}] [expr {$vss_stack - 0.45}] [expr {$x_vss - 0.06}] [expr {$vss_stack + 0.45}]
        dac_paint via2 [expr {$x_vss - 0.49}] [expr {$vss_stack - 0.35}] [expr {$x_vss - 0.12}] [expr {$vss_stack + 0.35}]
        set gate_y [expr {$dac_switch_top - 5.0 - 0.53}]
        dac_paint metal1 [expr {$x_vss - 0.16}] [expr {$gate_y - 0.16}] [expr {$x_vss + 0.16}] [expr {$gate_y + 0.33}]
        dac_via1 $x_vss $gate_y

        if {$bit eq "T"} {
            # Always on: gate straight down to the VDD rail
            dac_paint metal2 [expr {$x_vss - 0.15}] [expr {$v1 + 0.4}] [expr {$x_vss + 0.15}] [expr {$gate_y + 0.17}]
            dac_via1 $x_vss [expr {$v1 + 0.6}]
            continue
        }

        # VREF switch, source up to the VREF bus
        dac_device nfet_01v8 XMR$bit $x_vref [expr {$dac_switch_top - 4.05}] \
            w 8.1 l 0.15 nf 1 guard 0 topc 0 botc 1
        dac_paint metal1 [expr {$x_vref - 0.5}] $dac_switch_top [expr {$x_vref - 0.105}] $b2
        dac_paint metal1 [expr {$x_vref + 0.105}] $dac_switch_top [expr {$x_vref + 0.505}] [expr {$vref_stack + 0.45}]
        dac_paint via1 [expr {$x_vref + 0.105}] [expr {$vref_stack - 0.35}] [expr {$x_vref + 0.505}] [expr {$vref_stack + 0.35}]
        dac_paint metal2 [expr {$x_vref + 0.06}] [expr {$vref_stack - 0.45}] [expr {$x_vref + 0.55}] [expr {$vref_stack + 0.45}]
        dac_paint via2 [expr {$x_vref + 0.12}] [expr {$vref_stack - 0.35}] [expr {$x_vref + 0.49}] [expr {$vref_stack + 0.35}]
        set gate_y [expr {$dac_switch_top - 8.1 - 0.53}]
        dac_paint metal1 [expr {$x_vref - 0.16}] [expr {$gate_y - 0.16}] [expr {$x_vref + 0.16}] [expr {$gate_y + 0.33}]
        dac_via1 $x_vref $gate_y

        # Inverters: A (D to db) under XMG, B (db to dp) under XMR
        set xa [expr {$center - 0.75}]
        set xb [expr {$center + 0.75}]
        foreach {x nname pname} [list $xa XIAN$bit XIAP$bit $xb XIBN$bit XIBP$bit] {
            dac_device nfet_01v8 $nname $x $dac_nmos_y w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
            dac_device pfet_01v8 $pname $x $dac_pmos_y w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
            # source strips to the rails
            dac_paint metal1 [expr {$x - 0.335}] $r2 [expr {$x - 0.105}] [expr {$dac_nmos_y - 0.21}]
            dac_paint metal1 [expr {$x - 0.335}] [expr {$dac_pmos_y + 0.42}] [expr {$x - 0.105}] $v1
            # drains to the output riser
            dac_paint metal1 [expr {$x + 0.105}] [expr {$r2 + 0.2}] [expr {$x + 0.335}] [expr {$dac_nmos_y - 0.21}]
            dac_paint metal1 [expr {$x + 0.105}] [expr {$r2 + 0.2}] [expr {$x + 0.71}] [expr {$r2 + 0.52}]
            dac_via1 [expr {$x + 0.55}] [expr {$r2 + 0.36}]
            dac_paint metal1 [expr {$x + 0.105}] [expr {$dac_pmos_y + 0.42}] [expr {$x + 0.71}] [expr {$dac_pmos_y + 0.84}]
            dac_via1 [expr {$x + 0.55}] [expr {$dac_pmos_y + 0.68}]
            # gate link between the two pads
            dac_paint metal1 [expr {$x - 0.145}] [expr {$dac_nmos_y + 0.37}] [expr {$x + 0.145}] [expr {$dac_pmos_y - 0.58}]
        }
        # outputs up to the switch gates
        dac_paint metal2 [expr {$xa + 0.4}] [expr {$r2 + 0.2}] [expr {$xa + 0.7}] [expr {$dac_switch_top - 5.0 - 0.36}]
        dac_paint metal2 [expr {$xb + 0.4}] [expr {$r2 + 0.2}] [expr {$xb + 0.7}] [expr {$gate_y + 0.17}]
        dac_label db$bit metal2 [expr {$xa + 0.4}] [expr {$r2 + 0.2}] [expr {$xa + 0.7}] [expr {$r2 + 0.5}]
        dac_label dp$bit metal2 [expr {$xb + 0.4}] [expr {$r2 + 0.2}] [expr {$xb + 0.7}] [expr {$r2 + 0.5}]
        # db into inverter B
        dac_paint metal1 [expr {$xa + 0.39}] [expr {$stub_y - 0.16}] $xb [expr {$stub_y + 0.16}]
        dac_via1 [expr {$xa + 0.55}] $stub_y
        # D from the pin into inverter A
        dac_paint metal1 [expr {$xa - 0.61}] [expr {$stub_y - 0.16}] $xa [expr {$stub_y + 0.16}]
        dac_via1 [expr {$xa - 0.45}] $stub_y
        dac_paint metal2 [expr {$xa - 0.6}] 0.0 [expr {$xa - 0.3}] [expr {$stub_y + 0.16}]
        dict set pins D$bit [dac_rect metal2 [expr {$xa - 0.6}] 0.0 [expr {$xa - 0.3}] 1.0]
    }

    # Rails and tap rows
    set power_x [expr {$block_x2 + 0.55}]
    set vss_x1 [expr {$power_x + 1.6}]
    set vss_x2 [expr {$vss_x1 + $dac_column_width}]
    set vref_x1 [expr {$vss_x2 + 0.6}]
    set vref_x2 [expr {$vref_x1 + $dac_column_width}]

    dac_paint metal1 $block_x1 $r1 [lindex $metal_right 1] $r2
    dac_ptap $block_x1 $inverter_x2 [expr {$r1 + 0.35}] [expr {$r1 + 0.85}]
    dac_paint mcon [expr {$block_x1 + 0.3}] [expr {$r1 + 0.5}] [expr {$inverter_x2 - 0.3}] [expr {$r1 + 0.7}]

    dac_paint metal1 $block_x1 $v1 [expr {$power_x + 1.0}] $v2
    dac_paint nwell $block_x1 [lindex $dac_nwell 0] $inverter_x2 [lindex $dac_nwell 1]
    dac_paint nsubdiff [expr {$block_x1 + 0.3}] [expr {$v1 + 0.35}] [expr {$inverter_x2 - 0.3}] [expr {$v1 + 0.85}]
    dac_paint locali [expr {$block_x1 + 0.3}] [expr {$v1 + 0.3}] [expr {$inverter_x2 - 0.3}] [expr {$v1 + 0.9}]
    dac_paint nsubdiffcont [expr {$block_x1 + 0.425}] [expr {$v1 + 0.475}] [expr {$inverter_x2 - 0.425}] [expr {$v1 + 0.725}]
    dac_paint mcon [expr {$block_x1 + 0.6}] [expr {$v1 + 0.5}] [expr {$inverter_x2 - 0.6}] [expr {$v1 + 0.7}]

    dac_paint metal1 $block_x1 $p1 $vss_x2 $p2
    dac_ptap $block_x1 $block_x2 [expr {$p1 + 0.25}] [expr {$p1 + 0.75}]
    dac_paint mcon [expr {$block_x1 + 0.3}] [expr {$p1 + 0.4}] [expr {$block_x2 - 0.3}] [expr {$p1 + 0.6}]

    dac_ptap $block_x1 $block_x2 $dac_top_tap [expr {$dac_top_tap + 0.5}]

    # VDD riser and pin
    dac_paint metal2 $power_x 0.0 [expr {$power_x + 1.0}] $v2
    dac_paint via1 [expr {$power_x + 0.1}] [expr {$v1 + 0.2}] [expr {$power_x + 0.9}] [expr {$v2 - 0.2}]
    dict set pins VDD [dac_rect metal2 $power_x 0.0 [expr {$power_x + 1.0}] 1.0]

    # VSS bus, riser and pin; the riser also takes both rails
    dac_paint metal3 $block_x1 $dac_vss_bus $vss_x2 [expr {$dac_vss_bus + $dac_bus_height}]
    dac_paint metal3 $vss_x1 0.0 $vss_x2 [expr {$dac_vss_bus + $dac_bus_height}]
    dac_paint metal2 $vss_x1 0.0 $vss_x2 $r2
    dac_paint via1 [expr {$vss_x1 + 0.3}] [expr {$r1 + 0.2}] [expr {$vss_x2 - 0.3}] [expr {$r2 - 0.2}]
    dac_paint via2 [expr {$vss_x1 + 0.3}] 0.3 [expr {$vss_x2 - 0.3}] [expr {$r2 - 0.2}]
    dac_paint metal2 $vss_x1 [expr {$p1 + 0.05}] $vss_x2 [expr {$p2 - 0.05}]
    dac_paint via1 [expr {$vss_x1 + 0.3}] [expr {$p1 + 0.2}] [expr {$vss_x2 - 0.3}] [expr {$p2 - 0.2}]
    dac_paint via2 [expr {$vss_x1 + 0.3}] [expr {$p1 + 0.2}] [expr {$vss_x2 - 0.3}] [expr {$p2 - 0.2}]
    dict set pins VSS [dac_rect metal2 $vss_x1 0.0 $vss_x2 1.0]

    # VREF bus, riser and pin
    dac_paint metal3 $block_x1 $dac_vref_bus $vref_x2 [expr {$dac_vref_bus + $dac_bus_height}]
    dac_paint metal3 $vref_x1 0.0 $vref_x2 [expr {$dac_vref_bus + $dac_bus_height}]
    dac_paint metal2 $vref_x1 0.0 $vref_x2 $r2
    dac_paint via2 [expr {$vref_x1 + 0.3}] 0.3 [expr {$vref_x2 - 0.3}] [expr {$r2 - 0.2}]
    dict set pins VREF [dac_rect metal2 $vref_x1 0.0 $vref_x2 1.0]

    # Tap ring down to the VSS rail
    dac_paint metal1 [lindex $metal_right 0] $r1 [lindex $metal_right 1] $ring_y1

    # PORTS
    set order {VDD VSS VREF D7 D6 D5 D4 D3 D2 D1 D0 VDAC}
    set index 1
    foreach port $order {
        lassign [dict get $pins $port] layer x1 y1 x2 y2
        dac_label $port $layer $x1 $y1 $x2 $y2
        port make $index
        incr index
    }

    dac_paint {} 0 0 $cell_x2 $cell_y2
    return $pins
}

source [file join [file dirname [info script]] draw.tcl]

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
set dac_array_y 60.9        ;# top of the bottom heads, above the bit node tracks
set dac_ring_gap 1.5        ;# poly head to tap ring, well clear of the RPM rules
set dac_track_width 2.6     ;# bit node tracks, metal2 and metal3, under the 3 um wide-metal rules
set dac_track_pitch 3.2
set dac_track_y 29.4        ;# lowest bit node track
set dac_mtrack_width 1.2    ;# leg midpoint tracks, metal1
set dac_mtrack_pitch 1.7
set dac_run_width 2.4       ;# metal2 to metal4 strap from a series unit's top head
set dac_node_drop 2.2       ;# bottom head down to its bit node track, metal1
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
set dac_hold_y 9.73         ;# standby pull-downs on the switch gates
set dac_enb_line {10.1 10.45}
set dac_switch_top 20.3
set dac_top_tap 20.8
set dac_bar {21.6 22.2}
set dac_vss_bus 22.9
set dac_vref_bus 25.9

# Metal2 to metal4 strap over a unit's whole body, from below its bottom
# head to its top head, joined to the top head
proc dac_strap {x head1 y_low} {
    global dac_run_width
    set head2 [expr {$head1 + 1.99}]
    set x1 [expr {$x - $dac_run_width / 2}]
    set x2 [expr {$x + $dac_run_width / 2}]
    foreach metal {metal2 metal3 metal4} {
        rect $metal $x1 $y_low $x2 [expr {$head2 + 0.06}]
    }
    foreach via {via1 via2 via3} {
        rect $via [expr {$x - 0.6}] $head1 [expr {$x + 0.6}] $head2
    }
    foreach via {via2 via3} {
        rect $via [expr {$x1 + 0.3}] [expr {$y_low + 0.3}] [expr {$x2 - 0.3}] [expr {$y_low + 2.0}]
    }
}

# Minimum inverter of the switch drivers at x, between the rails r2 and
# v1, output on a metal2 riser at x + 0.4 to x + 0.7
proc dac_inverter {x nname pname r2 v1} {
    global dac_nmos_y dac_pmos_y
    device nfet_01v8 $nname $x $dac_nmos_y w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    device pfet_01v8 $pname $x $dac_pmos_y w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1

    # source strips to the rails
    rect metal1 [expr {$x - 0.335}] $r2 [expr {$x - 0.105}] [expr {$dac_nmos_y - 0.21}]
    rect metal1 [expr {$x - 0.335}] [expr {$dac_pmos_y + 0.42}] [expr {$x - 0.105}] $v1

    # drains to the output riser
    rect metal1 [expr {$x + 0.105}] [expr {$r2 + 0.2}] [expr {$x + 0.335}] [expr {$dac_nmos_y - 0.21}]
    rect metal1 [expr {$x + 0.105}] [expr {$r2 + 0.2}] [expr {$x + 0.71}] [expr {$r2 + 0.52}]
    via via1 [expr {$x + 0.55}] [expr {$r2 + 0.36}] 0.32
    rect metal1 [expr {$x + 0.105}] [expr {$dac_pmos_y + 0.42}] [expr {$x + 0.71}] [expr {$dac_pmos_y + 0.84}]
    via via1 [expr {$x + 0.55}] [expr {$dac_pmos_y + 0.68}] 0.32

    # gate link between the two pads
    rect metal1 [expr {$x - 0.145}] [expr {$dac_nmos_y + 0.37}] [expr {$x + 0.145}] [expr {$dac_pmos_y - 0.58}]
}

# Standby pull-down at x on the tap rail p2, drain jogging right to a
# metal2 riser at x + 0.4 to x + 0.7, gate on the enb line
proc dac_hold {x name p2} {
    global dac_hold_y
    device nfet_01v8 $name $x $dac_hold_y w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    rect metal1 [expr {$x - 0.335}] $p2 [expr {$x - 0.105}] [expr {$dac_hold_y - 0.21}]
    rect metal1 [expr {$x + 0.105}] [expr {$p2 + 0.2}] [expr {$x + 0.335}] [expr {$dac_hold_y - 0.21}]
    rect metal1 [expr {$x + 0.105}] [expr {$p2 + 0.2}] [expr {$x + 0.71}] [expr {$p2 + 0.52}]
    via via1 [expr {$x + 0.55}] [expr {$p2 + 0.36}] 0.32
    rect metal1 [expr {$x - 0.145}] [expr {$dac_hold_y + 0.37}] [expr {$x + 0.145}] [expr {$dac_hold_y + 0.8}]
}

# LADDER
proc draw_dac {} {
    global dac_order dac_length dac_heads dac_pitch dac_x0 dac_array_y dac_ring_gap
    global dac_track_width dac_track_pitch dac_track_y dac_mtrack_width dac_mtrack_pitch
    global dac_run_width dac_node_drop dac_drop_width dac_bus_height dac_column_width
    global dac_vss_rail dac_nmos_y dac_pmos_y dac_vdd_rail dac_nwell dac_tap_rail
    global dac_switch_top dac_top_tap dac_bar dac_vss_bus dac_vref_bus dac_hold_y dac_enb_line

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
        device res_high_po_1p41 $unit $column($unit) [expr {$y0 + $length / 2.0}] \
            l $length nx 1 guard 0
    }
    set head_low [expr {$y0 - 2.05}]
    set top_y [expr {$y0 + $longest + 2.05}]

    # Tap ring round the array, contacted to metal1 on its sides
    set ring_x1 0.0
    set ring_x2 [expr {$last + 0.705 + $dac_ring_gap + 0.5}]
    set ring_y1 [expr {$head_low - 0.03 - $dac_ring_gap - 0.5}]
    set ring_y2 [expr {$top_y + 0.03 + $dac_ring_gap + 0.5}]
    ptap $ring_x1 $ring_x2 $ring_y1 [expr {$ring_y1 + 0.5}]
    ptap $ring_x1 $ring_x2 [expr {$ring_y2 - 0.5}] $ring_y2
    foreach {x1 x2} [list $ring_x1 [expr {$ring_x1 + 0.5}] [expr {$ring_x2 - 0.5}] $ring_x2] {
        rect psubdiff $x1 $ring_y1 $x2 $ring_y2
        rect psubdiffcont [expr {$x1 + 0.125}] [expr {$ring_y1 + 0.125}] \
            [expr {$x2 - 0.125}] [expr {$ring_y2 - 0.125}]
    }
    set side_left [list $ring_x1 [expr {$ring_x1 + 1.1}]]
    set side_right [list [expr {$ring_x2 - 1.1}] $ring_x2]
    foreach side [list $side_left $side_right] {
        lassign $side x1 x2
        rect locali $x1 [expr {$ring_y1 - 0.05}] $x2 [expr {$ring_y2 + 0.05}]
    }
    set metal_left [list [expr {$ring_x1 + 0.45}] [expr {$ring_x1 + 1.1}]]
    set metal_right [list [expr {$ring_x2 - 1.1}] [expr {$ring_x2 - 0.45}]]
    foreach side [list $metal_left $metal_right] {
        lassign $side x1 x2
        rect metal1 $x1 $ring_y1 $x2 $ring_y2
        rect mcon [expr {$x1 + 0.2}] [expr {$ring_y1 + 0.6}] [expr {$x2 - 0.2}] [expr {$ring_y2 - 0.6}]
    }
    set cell_x2 $ring_x2

    # Dummies shorted to the ring
    foreach {unit x_side} [list DUMMYL [lindex $metal_left 1] DUMMYR [lindex $metal_right 0]] {
        set x $column($unit)
        set length [dict get $dac_length $unit]
        foreach y [list [expr {$y0 - 1.0}] [expr {$y0 + $length + 1.0}]] {
            rect metal1 [expr {min($x, $x_side)}] [expr {$y - 1.0}] [expr {max($x, $x_side)}] [expr {$y + 1.0}]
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
        rect metal1 $x1 $track $x2 $y2
        foreach unit $units {
            set x $column($unit)
            set head [expr {$y0 + [dict get $dac_length $unit] + 0.5}]
            rect metal1 [expr {$x - 0.655}] $head [expr {$x + 0.655}] $y2
        }
        tag $net metal1 $x1 $track $x2 $y2
        set track [expr {$track + $dac_mtrack_pitch}]
    }
    set cell_y2 [expr {$track - $dac_mtrack_pitch + $dac_mtrack_width + 0.5}]

    # BIT NODES
    # One metal2 and metal3 track a node, VDAC lowest so that it leaves to
    # the right under the others. Bottom heads drop on metal1, and a series
    # unit's top head comes down on a metal2 to metal4 strap over its own
    # unit, on metal4 alone across the tracks.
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
    set strapped {}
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
        rect metal2 $x1 $t1 $x2 $t2
        rect metal3 $x1 $t1 $x2 $t2
        rect via2 [expr {$x1 + 0.3}] [expr {$t1 + 0.3}] [expr {$x2 - 0.3}] [expr {$t2 - 0.3}]
        tag $net metal2 $x1 $t1 $x2 $t2
        foreach landing [dict get $landings $net] {
            lassign $landing kind unit
            set x $column($unit)
            if {$kind eq "drop"} {
                rect metal1 [expr {$x - $dac_node_drop / 2}] [expr {$t1 + 0.1}] [expr {$x + $dac_node_drop / 2}] $y0
                rect via1 [expr {$x - $dac_node_drop / 2 + 0.2}] [expr {$t1 + 0.3}] \
                    [expr {$x + $dac_node_drop / 2 - 0.2}] [expr {$t2 - 0.3}]
            } else {
                dac_strap $x [expr {$y0 + [dict get $dac_length $unit]}] $ring_y1
                set x1 [expr {$x - $dac_run_width / 2}]
                set x2 [expr {$x + $dac_run_width / 2}]
                rect metal4 $x1 $t1 $x2 $ring_y1
                rect via3 [expr {$x1 + 0.3}] [expr {$t1 + 0.3}] [expr {$x2 - 0.3}] [expr {$t2 - 0.3}]
                lappend strapped $unit
            }
        }
        incr index
    }

    # Every other unit carries the same strap, tied to its own top head,
    # because metal over res_high_po shifts its sheet resistance and the
    # legs must see what the series units see.
    foreach unit $dac_order {
        if {$unit ni $strapped} {
            dac_strap $column($unit) [expr {$y0 + [dict get $dac_length $unit]}] $ring_y1
        }
    }

    # VDAC riser and pin on the right edge
    lassign $track_y(VDAC) t1 t2
    rect metal2 $vdac_x 8.0 [expr {$vdac_x + 1.0}] $t2
    rect metal2 $vdac_x 8.0 $cell_x2 10.0
    dict set pins VDAC [list metal2 [expr {$cell_x2 - 1.0}] 8.0 $cell_x2 10.0]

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
        rect metal1 [expr {$slot_x - $dac_drop_width / 2}] $b1 [expr {$slot_x + $dac_drop_width / 2}] $y0
        rect metal1 [expr {$slot_x - 0.655}] [expr {$dac_vref_bus + $dac_bus_height + 0.5}] [expr {$slot_x + 0.655}] $y0
        tag $s_net metal1 [expr {$slot_x - $dac_drop_width / 2}] $b1 [expr {$slot_x + $dac_drop_width / 2}] $b2
        set bar_x2 [expr {$bit eq "T" ? $slot_x + $dac_drop_width / 2 : $x_vref - 0.105}]
        rect metal1 [expr {$x_vss + 0.105}] $b1 $bar_x2 $b2

        # VSS switch, source up to the VSS bus, tied to the top tap row
        set name [expr {$bit eq "T" ? "XMT" : "XMG$bit"}]
        device nfet_01v8 $name $x_vss [expr {$dac_switch_top - 2.5}] \
            w 5.0 l 0.15 nf 1 guard 0 topc 0 botc 1
        rect metal1 [expr {$x_vss + 0.105}] $dac_switch_top [expr {$x_vss + 0.5}] $b2
        rect metal1 [expr {$x_vss - 0.505}] $dac_switch_top [expr {$x_vss - 0.105}] [expr {$vss_stack + 0.45}]
        rect mcon [expr {$x_vss - 0.405}] [expr {$dac_top_tap + 0.15}] [expr {$x_vss - 0.205}] [expr {$dac_top_tap + 0.35}]
        rect via1 [expr {$x_vss - 0.505}] [expr {$vss_stack - 0.35}] [expr {$x_vss - 0.105}] [expr {$vss_stack + 0.35}]
        rect metal2 [expr {$x_vss - 0.55}] [expr {$vss_stack - 0.45}] [expr {$x_vss - 0.06}] [expr {$vss_stack + 0.45}]
        rect via2 [expr {$x_vss - 0.49}] [expr {$vss_stack - 0.35}] [expr {$x_vss - 0.12}] [expr {$vss_stack + 0.35}]
        set gate_y [expr {$dac_switch_top - 5.0 - 0.53}]
        rect metal1 [expr {$x_vss - 0.16}] [expr {$gate_y - 0.16}] [expr {$x_vss + 0.16}] [expr {$gate_y + 0.33}]
        via via1 $x_vss $gate_y 0.32

        if {$bit eq "T"} {
            # Always on: gate straight down to the VDD rail
            rect metal2 [expr {$x_vss - 0.15}] [expr {$v1 + 0.4}] [expr {$x_vss + 0.15}] [expr {$gate_y + 0.17}]
            via via1 $x_vss [expr {$v1 + 0.6}] 0.32
            continue
        }

        # VREF switch, source up to the VREF bus
        device nfet_01v8 XMR$bit $x_vref [expr {$dac_switch_top - 4.05}] \
            w 8.1 l 0.15 nf 1 guard 0 topc 0 botc 1
        rect metal1 [expr {$x_vref - 0.5}] $dac_switch_top [expr {$x_vref - 0.105}] $b2
        rect metal1 [expr {$x_vref + 0.105}] $dac_switch_top [expr {$x_vref + 0.505}] [expr {$vref_stack + 0.45}]
        rect via1 [expr {$x_vref + 0.105}] [expr {$vref_stack - 0.35}] [expr {$x_vref + 0.505}] [expr {$vref_stack + 0.35}]
        rect metal2 [expr {$x_vref + 0.06}] [expr {$vref_stack - 0.45}] [expr {$x_vref + 0.55}] [expr {$vref_stack + 0.45}]
        rect via2 [expr {$x_vref + 0.12}] [expr {$vref_stack - 0.35}] [expr {$x_vref + 0.49}] [expr {$vref_stack + 0.35}]
        set gate_y [expr {$dac_switch_top - 8.1 - 0.53}]
        rect metal1 [expr {$x_vref - 0.16}] [expr {$gate_y - 0.16}] [expr {$x_vref + 0.16}] [expr {$gate_y + 0.33}]
        via via1 $x_vref $gate_y 0.32

        # Inverters: A (D to db) under XMG, B (db to dp) under XMR, each
        # output with its standby pull-down above the tap rail
        set xa [expr {$center - 0.75}]
        set xb [expr {$center + 0.75}]
        dac_inverter $xa XIAN$bit XIAP$bit $r2 $v1
        dac_inverter $xb XIBN$bit XIBP$bit $r2 $v1
        dac_hold $xa XKA$bit $p2
        dac_hold $xb XKB$bit $p2
        # outputs up to the switch gates
        rect metal2 [expr {$xa + 0.4}] [expr {$r2 + 0.2}] [expr {$xa + 0.7}] [expr {$dac_switch_top - 5.0 - 0.36}]
        rect metal2 [expr {$xb + 0.4}] [expr {$r2 + 0.2}] [expr {$xb + 0.7}] [expr {$gate_y + 0.17}]
        tag db$bit metal2 [expr {$xa + 0.4}] [expr {$r2 + 0.2}] [expr {$xa + 0.7}] [expr {$r2 + 0.5}]
        tag dp$bit metal2 [expr {$xb + 0.4}] [expr {$r2 + 0.2}] [expr {$xb + 0.7}] [expr {$r2 + 0.5}]
        # db into inverter B
        rect metal1 [expr {$xa + 0.39}] [expr {$stub_y - 0.16}] $xb [expr {$stub_y + 0.16}]
        via via1 [expr {$xa + 0.55}] $stub_y 0.32
        # D from the pin into inverter A
        rect metal1 [expr {$xa - 0.61}] [expr {$stub_y - 0.16}] $xa [expr {$stub_y + 0.16}]
        via via1 [expr {$xa - 0.45}] $stub_y 0.32
        rect metal2 [expr {$xa - 0.6}] 0.0 [expr {$xa - 0.3}] [expr {$stub_y + 0.16}]
        dict set pins D$bit [list metal2 [expr {$xa - 0.6}] 0.0 [expr {$xa - 0.3}] 1.0]
    }

    # Rails and tap rows
    set power_x [expr {$block_x2 + 0.55}]
    set vss_x1 [expr {$power_x + 1.6}]
    set vss_x2 [expr {$vss_x1 + $dac_column_width}]
    set vref_x1 [expr {$vss_x2 + 0.6}]
    set vref_x2 [expr {$vref_x1 + $dac_column_width}]

    # EN's two inverters sit left of the blocks in a well of their own on
    # VDD: enb for the pull-downs, and vdde, the drivers' switched supply
    set cluster_x2 [expr {$block_x1 - 1.4}]
    set c3 [expr {$cluster_x2 - 0.8}]
    set c2 [expr {$c3 - 1.5}]
    set c1 [expr {$c2 - 1.5}]
    set cluster_x1 [expr {$c1 - 0.9}]
    set vdd_x1 [expr {$cluster_x1 - 1.4}]
    dac_inverter $c1 XENN XENP $r2 $v1
    dac_inverter $c2 XVENa XVEPa $r2 $v1
    dac_inverter $c3 XVENb XVEPb $r2 $v1

    rect metal1 $vdd_x1 $v1 $cluster_x2 $v2
    rect nwell $cluster_x1 [lindex $dac_nwell 0] $cluster_x2 [lindex $dac_nwell 1]
    rect nsubdiff [expr {$cluster_x1 + 0.3}] [expr {$v1 + 0.35}] [expr {$cluster_x2 - 0.3}] [expr {$v1 + 0.85}]
    rect locali [expr {$cluster_x1 + 0.3}] [expr {$v1 + 0.3}] [expr {$cluster_x2 - 0.3}] [expr {$v1 + 0.9}]
    rect nsubdiffcont [expr {$cluster_x1 + 0.425}] [expr {$v1 + 0.475}] [expr {$cluster_x2 - 0.425}] [expr {$v1 + 0.725}]
    rect mcon [expr {$cluster_x1 + 0.6}] [expr {$v1 + 0.5}] [expr {$cluster_x2 - 0.6}] [expr {$v1 + 0.7}]
    rect metal2 $vdd_x1 0.0 [expr {$vdd_x1 + 1.0}] $v2
    rect via1 [expr {$vdd_x1 + 0.1}] [expr {$v1 + 0.2}] [expr {$vdd_x1 + 0.9}] [expr {$v2 - 0.2}]
    dict set pins VDD [list metal2 $vdd_x1 0.0 [expr {$vdd_x1 + 1.0}] 1.0]

    # EN into the first inverter
    rect metal1 [expr {$c1 - 0.61}] [expr {$stub_y - 0.16}] $c1 [expr {$stub_y + 0.16}]
    via via1 [expr {$c1 - 0.45}] $stub_y 0.32
    rect metal2 [expr {$c1 - 0.6}] 0.0 [expr {$c1 - 0.3}] [expr {$stub_y + 0.16}]
    dict set pins EN [list metal2 [expr {$c1 - 0.6}] 0.0 [expr {$c1 - 0.3}] 1.0]

    # enb into the second inverter and along the pull-down gates
    lassign $dac_enb_line e1 e2
    rect metal1 [expr {$c1 + 0.39}] [expr {$stub_y - 0.16}] [expr {$c3 + 0.145}] [expr {$stub_y + 0.16}]
    via via1 [expr {$c1 + 0.55}] $stub_y 0.32
    rect metal2 [expr {$c1 + 0.4}] [expr {$r2 + 0.2}] [expr {$c1 + 0.7}] $e2
    via via1 [expr {$c1 + 0.55}] [expr {0.5 * ($e1 + $e2)}] 0.32
    rect metal1 [expr {$c1 + 0.39}] $e1 [expr {$inverter_x2 - 0.6}] $e2
    tag enb metal1 [expr {$c1 + 0.39}] $e1 [expr {$c1 + 0.71}] $e2

    # vdde over the gap to the drivers' rail
    set yl [expr {$v1 + 0.6}]
    foreach x [list $c2 $c3] {
        rect metal2 [expr {$x + 0.4}] [expr {$r2 + 0.2}] [expr {$x + 0.7}] [expr {$yl + 0.2}]
    }
    rect metal2 [expr {$c2 + 0.4}] [expr {$yl - 0.2}] [expr {$block_x1 + 0.6}] [expr {$yl + 0.2}]
    via via1 [expr {$block_x1 + 0.35}] $yl 0.32

    rect metal1 $vdd_x1 $r1 [lindex $metal_right 1] $r2
    ptap $cluster_x1 $inverter_x2 [expr {$r1 + 0.35}] [expr {$r1 + 0.85}]
    rect mcon [expr {$cluster_x1 + 0.3}] [expr {$r1 + 0.5}] [expr {$inverter_x2 - 0.3}] [expr {$r1 + 0.7}]

    rect metal1 $block_x1 $v1 $block_x2 $v2
    tag vdde metal1 $block_x1 $v1 [expr {$block_x1 + 1.0}] $v2
    rect nwell $block_x1 [lindex $dac_nwell 0] $inverter_x2 [lindex $dac_nwell 1]
    rect nsubdiff [expr {$block_x1 + 0.3}] [expr {$v1 + 0.35}] [expr {$inverter_x2 - 0.3}] [expr {$v1 + 0.85}]
    rect locali [expr {$block_x1 + 0.3}] [expr {$v1 + 0.3}] [expr {$inverter_x2 - 0.3}] [expr {$v1 + 0.9}]
    rect nsubdiffcont [expr {$block_x1 + 0.425}] [expr {$v1 + 0.475}] [expr {$inverter_x2 - 0.425}] [expr {$v1 + 0.725}]
    rect mcon [expr {$block_x1 + 0.6}] [expr {$v1 + 0.5}] [expr {$inverter_x2 - 0.6}] [expr {$v1 + 0.7}]

    rect metal1 $block_x1 $p1 $vss_x2 $p2
    ptap $block_x1 $block_x2 [expr {$p1 + 0.25}] [expr {$p1 + 0.75}]
    rect mcon [expr {$block_x1 + 0.3}] [expr {$p1 + 0.4}] [expr {$block_x2 - 0.3}] [expr {$p1 + 0.6}]

    ptap $block_x1 $block_x2 $dac_top_tap [expr {$dac_top_tap + 0.5}]

    # VSS bus, riser and pin; the riser also takes both rails
    rect metal3 $block_x1 $dac_vss_bus $vss_x2 [expr {$dac_vss_bus + $dac_bus_height}]
    rect metal3 $vss_x1 0.0 $vss_x2 [expr {$dac_vss_bus + $dac_bus_height}]
    rect metal2 $vss_x1 0.0 $vss_x2 $r2
    rect via1 [expr {$vss_x1 + 0.3}] [expr {$r1 + 0.2}] [expr {$vss_x2 - 0.3}] [expr {$r2 - 0.2}]
    rect via2 [expr {$vss_x1 + 0.3}] 0.3 [expr {$vss_x2 - 0.3}] [expr {$r2 - 0.2}]
    rect metal2 $vss_x1 [expr {$p1 + 0.05}] $vss_x2 [expr {$p2 - 0.05}]
    rect via1 [expr {$vss_x1 + 0.3}] [expr {$p1 + 0.2}] [expr {$vss_x2 - 0.3}] [expr {$p2 - 0.2}]
    rect via2 [expr {$vss_x1 + 0.3}] [expr {$p1 + 0.2}] [expr {$vss_x2 - 0.3}] [expr {$p2 - 0.2}]
    dict set pins VSS [list metal2 $vss_x1 0.0 $vss_x2 1.0]

    # VREF bus, riser and pin
    rect metal3 $block_x1 $dac_vref_bus $vref_x2 [expr {$dac_vref_bus + $dac_bus_height}]
    rect metal3 $vref_x1 0.0 $vref_x2 [expr {$dac_vref_bus + $dac_bus_height}]
    rect metal2 $vref_x1 0.0 $vref_x2 $r2
    rect via2 [expr {$vref_x1 + 0.3}] 0.3 [expr {$vref_x2 - 0.3}] [expr {$r2 - 0.2}]
    dict set pins VREF [list metal2 $vref_x1 0.0 $vref_x2 1.0]

    # Tap ring down to the VSS rail
    rect metal1 [lindex $metal_right 0] $r1 [lindex $metal_right 1] $ring_y1

    # PORTS
    set order {VDD VSS EN VREF D7 D6 D5 D4 D3 D2 D1 D0 VDAC}
    set index 1
    set pins [grid_pins $pins]
    foreach port $order {
        lassign [dict get $pins $port] layer x1 y1 x2 y2
        tag $port $layer $x1 $y1 $x2 $y2
        port make $index
        incr index
    }

    rect {} 0 0 $cell_x2 $cell_y2
    return $pins
}

# BUFFER FLOORPLAN
# Left to right: XROFF, a channel of metal3 trunks (one a net), the
# transistor rows, then the Miller capacitor, XRZ and the VRING strip. The
# divider sits on top of the rows.
set buf_trunk_x {
    VDAC 7.2 VSS 9.4 EN 10.6 enb 11.6 VDD 13.0 IBIAS 15.6 VBN 16.8 VBP 18.0
    tail 19.0 na 20.0 nb 21.0 nc 22.0 out1 23.0 VRING 24.0
}
set buf_row_x 25.2
set buf_row_gap 1.0
set buf_bus_w {VDD 1.6 VRING 1.6 VSS 0.6}   ;# others 0.4; the pass current runs on VDD and VRING
set buf_res_pitch 1.89                       ;# the kit's pitch for high_po 1.41
set buf_roff_l {134.77 134.77 134.76}        ;# XROFF in three series pieces, about +0.6% from the two extra heads
set buf_unit_l 68.2
set buf_rb5_l 65.15
set buf_cap_x 54.0
set buf_rz_x 66.0
set buf_vring_x 68.0
set buf_vring_w 5.5


proc buf_bus_half {net} {
    global buf_bus_w
    if {[dict exists $buf_bus_w $net]} {return [expr {[dict get $buf_bus_w $net] / 2.0}]}
    return 0.2
}

# One transistor row of the buffer on the shared row helper, with its buses
# recorded for the trunks
proc buf_row {bottom device w l body fingers below above} {
    global buf_row_x buf_bus_w buf_taps
    lassign [device_row $buf_row_x $bottom $device $w $l $body $fingers $below $above $buf_bus_w] \
        top buses y0 x2
    dict for {key y} $buses {
        set net [string trimright $key +]
        lappend buf_taps [list $net $y [buf_bus_half $net] $buf_row_x]
    }
    return [list $y0 $top $x2 $buses]
}

proc draw_buf {} {
    global buf_trunk_x buf_row_x buf_row_gap buf_res_pitch buf_roff_l buf_unit_l buf_rb5_l
    global buf_cap_x buf_rz_x buf_vring_x buf_vring_w buf_taps
    set buf_taps {}
    set pins {}

    load siecar_buf -force
    box 0um 0um 0um 0um

    # ROWS
    # The standby switches take the two lowest rows.
    set rows {
        S1 nfet_01v8 0.42 0.15 VSS {
            {XENN enb EN VSS} {XSBN VBN enb VSS} {XSVR VRING enb VSS}
        } {VSS enb VBN VRING} {EN enb}
        S2 pfet_01v8 0.42 0.15 VDD {
            {XENP enb EN VDD} {XSBP VBP EN VDD} {XSO1 out1 EN VDD}
        } {VDD enb VBP out1} {EN}
        R1 nfet_01v8 1 2 VSS {
            {XDN1a VSS VSS VSS} {XMB0a IBIAS VBN VSS} {XML1a VRING VBN VSS} {XML2a VRING VBN VSS}
            {XMB1 VBP VBN VSS}
            {XML2b VRING VBN VSS} {XML1b VRING VBN VSS} {XMB0b IBIAS VBN VSS} {XDN1b VSS VSS VSS}
        } {VSS IBIAS VBP VRING} {VBN VSS}
        R2 nfet_01v8_lvt 8 2 VSS {
            {XDN2a VSS VSS VSS} {XMD1a na na VSS} {XMD2a nb nb VSS} {XMM1a nc na VSS} {XMM2a out1 nb VSS}
            {XMM2b out1 nb VSS} {XMM1b nc na VSS} {XMD2b nb nb VSS} {XMD1b na na VSS} {XDN2b VSS VSS VSS}
        } {VSS na nb nc out1} {na nb VSS}
        R4 pfet_01v8_lvt 8 2 VDD {
            {XDP4a VDD VDD VDD} {XMP1a nc nc VDD} {XMP2a out1 nc VDD} {XMP2b out1 nc VDD} {XMP1b nc nc VDD}
            {XMT1a tail VBP VDD} {XMT2a tail VBP VDD} {XMB2a VBP VBP VDD}
            {XMB2b VBP VBP VDD} {XMT2b tail VBP VDD} {XMT1b tail VBP VDD} {XDP4b VDD VDD VDD}
        } {VDD nc out1 tail VBP} {nc VBP VDD}
        R5 pfet_01v8 5 0.35 VDD {
            {XMPSa VRING out1 VDD} {XMPSb VRING out1 VDD} {XMPSc VRING out1 VDD} {XMPSd VRING out1 VDD}
            {XMPSe VRING out1 VDD} {XMPSf VRING out1 VDD} {XMPSg VRING out1 VDD} {XMPSh VRING out1 VDD}
        } {VDD VRING} {out1}
        R3 pfet_01v8_lvt 16 1 tail {
            {XDP3a tail tail tail} {XMI1a na VDAC tail} {XMI2a nb FB tail}
            {XMI2b nb FB tail} {XMI1b na VDAC tail} {XDP3b tail tail tail}
        } {tail na nb} {tail VDAC FB}
    }
    set cursor 3.0
    foreach {row device w l body fingers below above} $rows {
        set result [buf_row $cursor $device $w $l $body $fingers $below $above]
        dict set placed $row $result
        set cursor [expr {[lindex $result 1] + $buf_row_gap}]
    }

    # BIAS LINK
    lassign [dict get $placed R1] y1 top1 end1 buses1
    set xb [expr {[lindex [dict get $placed R2] 2] + 1.5}]
    device res_high_po_1p41 XRBN $xb $y1 l 4 guard 0
    set yi [dict get $buses1 IBIAS]
    set yv [dict get $buses1 VBN+]
    rect metal2 $end1 [expr {$yi - 0.2}] [expr {$xb + 0.3}] [expr {$yi + 0.2}]
    rect metal2 $end1 [expr {$yv - 0.2}] [expr {$xb + 0.3}] [expr {$yv + 0.2}]
    via via1 $xb $yi
    via via1 $xb [expr {$y1 + 2.6}]
    rect metal2 [expr {$xb - 0.3}] $yv [expr {$xb + 0.3}] [expr {$y1 + 2.6}]

    # PASS DEVICE, MILLER CAPACITOR AND XRZ
    lassign [dict get $placed R5] y5 top5 end5 buses5
    lassign [dict get $placed R3] y3 top3 end3 buses3
    set bottom5 [expr {[lindex [dict get $placed R4] 1] + $buf_row_gap}]
    set yc [expr {0.5 * ($bottom5 + $top3)}]
    device cap_mim_m3_1 XCC $buf_cap_x $yc w 19 l 19

    # out1 reaches the top plate from the left, clear of capm by 1.34 um
    set yo [dict get $buses5 out1+]
    set xo [expr {$buf_cap_x - 12.0}]
    rect metal2 $end5 [expr {$yo - 0.2}] $xo [expr {$yo + 0.2}]
    foreach via {via2 via3} {via $via $xo $yo}
    rect metal4 [expr {$xo - 0.3}] [expr {$yo - 0.5}] [expr {$buf_cap_x - 9.0}] [expr {$yo + 0.5}]

    set yz [expr {$bottom5 + 17.6}]
    device res_high_po_1p41 XRZ $buf_rz_x $yz l 30 guard 0
    set ycz [expr {$yz - 15.4}]
    rect metal3 [expr {$buf_cap_x + 9.5}] [expr {$ycz - 0.3}] [expr {$buf_rz_x + 0.3}] [expr {$yc - 7.0}]
    via via2 $buf_rz_x $ycz
    via via1 $buf_rz_x $ycz

    # VRING strip on the right edge
    set yr [dict get $buses5 VRING]
    set yztop [expr {$yz + 16.0}]
    set xe [expr {$buf_vring_x + $buf_vring_w}]
    set hr [buf_bus_half VRING]
    rect metal2 $end5 [expr {$yr - $hr}] $xe [expr {$yr + $hr}]
    via via1 $buf_rz_x $yztop
    rect metal2 $buf_rz_x [expr {$yztop - 0.5}] $xe [expr {$yztop + 0.5}]
    set ys1 [expr {$yr - $hr}]
    set ys2 [expr {$yztop + 0.5}]
    rect metal3 $buf_vring_x $ys1 $xe $ys2
    rect via2 [expr {$buf_vring_x + 0.2}] [expr {$yr - $hr + 0.2}] [expr {$xe - 0.2}] [expr {$yr + $hr - 0.2}]
    rect via2 [expr {$buf_vring_x + 0.2}] [expr {$yztop - 0.3}] [expr {$xe - 0.2}] [expr {$yztop + 0.3}]
    pin_label VRING metal3 $buf_vring_x $ys1 $xe $ys2
    dict set pins VRING [list metal3 $buf_vring_x $ys1 $xe $ys2]

    # FEEDBACK DIVIDER
    # Positions 0 and 15 are dummies on VSS. The chain folds at alternate
    # ends, so FB (between XRA9 and XRB1) lands at the bottom, next to R3.
    set units {DUM XRA1 XRA2 XRA3 XRA4 XRA5 XRA6 XRA7 XRA8 XRA9 XRB1 XRB2 XRB3 XRB4 XRB5 DUM}
    set yd [expr {$top3 + 1.5 + $buf_unit_l / 2.0 + 2.05}]
    set position 0
    foreach unit $units {
        set x [expr {$buf_row_x + ($position + 0.5) * $buf_res_pitch}]
        set l [expr {$unit eq "XRB5" ? $buf_rb5_l : $buf_unit_l}]
        set name [expr {$unit eq "DUM" ? "XDR$position" : $unit}]
        device res_high_po_1p41 $name $x $yd l $l guard 0
        dict set heads $position [list $x [expr {$yd - $l / 2.0 - 2.05}] [expr {$yd - $l / 2.0 + 0.055}] \
                                      [expr {$yd + $l / 2.0 - 0.055}] [expr {$yd + $l / 2.0 + 2.05}]]
        incr position
    }
    set junctions {}
    for {set k 1} {$k < 14} {incr k} {
        lassign [dict get $heads $k] xa a1 a2 a3 a4
        lassign [dict get $heads [expr {$k + 1}]] xb b1 b2 b3 b4
        if {$k % 2} {
            set box [list metal1 [expr {$xa - 0.655}] [expr {min($a1, $b1)}] [expr {$xb + 0.655}] [expr {max($a2, $b2)}]]
        } else {
            set box [list metal1 [expr {$xa - 0.655}] [expr {min($a3, $b3)}] [expr {$xb + 0.655}] [expr {max($a4, $b4)}]]
        }
        rect {*}$box
        dict set junctions $k $box
    }
    dict set pins fa8 [dict get $junctions 8]
    dict set pins FB [dict get $junctions 9]

    # FB down to the gates of the input pair
    lassign [dict get $junctions 9] layer fx1 fy1 fx2 fy2
    set xf [expr {0.5 * ($fx1 + $fx2)}]
    set yf [dict get $buses3 FB+]
    via via1 $xf [expr {$fy1 + 0.6}]
    rect metal2 $end3 [expr {$yf - 0.2}] [expr {$xf + 0.3}] [expr {$yf + 0.2}]
    rect metal2 [expr {$xf - 0.3}] $yf [expr {$xf + 0.3}] [expr {$fy1 + 0.6}]

    # VRING into XRA1, VSS into XRB5 and both dummies
    lassign [dict get $heads 1] x h1 h2 h3 h4
    set yv [expr {0.5 * ($h3 + $h4)}]
    via via1 $x $yv
    rect metal2 [dict get $buf_trunk_x VRING] [expr {$yv - 0.3}] $x [expr {$yv + 0.3}]
    lappend buf_taps [list VRING $yv 0.3 0]
    set ys [expr {$h4 + 1.2}]
    foreach position {0 14 15} {
        lassign [dict get $heads $position] x h1 h2 h3 h4
        rect metal1 [expr {$x - 0.3}] $h3 [expr {$x + 0.3}] $ys
        via via1 $x $ys
        if {$position != 14} {
            rect metal1 [expr {$x - 0.3}] $h1 [expr {$x + 0.3}] $h4
        }
    }
    rect metal2 [dict get $buf_trunk_x VSS] [expr {$ys - 0.3}] $x [expr {$ys + 0.3}]
    lappend buf_taps [list VSS $ys 0.3 0]

    # OFFSET RESISTOR
    # XROFF runs VDAC (piece A, bottom) up to A-B, down to B-C, up to VREF.
    set count 0
    set xs {5.28 3.39 1.5}
    set yr0 [expr {2.5 + [lindex $buf_roff_l 0] / 2.0 + 2.05}]
    foreach l $buf_roff_l x $xs piece {a b c} {
        device res_high_po_1p41 XROFF$piece $x $yr0 l $l guard 0
        dict set ends $piece [list $x [expr {$yr0 - $l / 2.0 - 2.05}] [expr {$yr0 - $l / 2.0 + 0.055}] \
                                   [expr {$yr0 + $l / 2.0 - 0.055}] [expr {$yr0 + $l / 2.0 + 2.05}]]
    }
    lassign [dict get $ends a] xa a1 a2 a3 a4
    lassign [dict get $ends b] xb b1 b2 b3 b4
    lassign [dict get $ends c] xc c1 c2 c3 c4
    rect metal1 [expr {$xb - 0.655}] [expr {max($a3, $b3)}] [expr {$xa + 0.655}] [expr {min($a4, $b4)}]
    rect metal1 [expr {$xc - 0.655}] [expr {max($b1, $c1)}] [expr {$xb + 0.655}] [expr {min($b2, $c2)}]

    # VDAC leaves from the bottom of piece A, VREF from the top of piece C
    set yv 3.3
    via via1 $xa $yv
    rect metal2 0 [expr {$yv - 0.3}] [dict get $buf_trunk_x VDAC] [expr {$yv + 0.3}]
    lappend buf_taps [list VDAC $yv 0.3 0]
    pin_label VDAC metal2 0 [expr {$yv - 0.3}] 1.0 [expr {$yv + 0.3}]
    dict set pins VDAC [list metal2 0 [expr {$yv - 0.3}] 1.0 [expr {$yv + 0.3}]]

    set yt [expr {0.5 * ($c3 + $c4)}]
    set yp 9.0
    via via1 $xc $yt
    via via2 $xc $yt
    rect metal3 0 [expr {$yt - 0.3}] $xc [expr {$yt + 0.3}]
    rect metal3 0 $yp 0.6 [expr {$yt + 0.3}]
    via via2 0.4 $yp
    pin_label VREF metal2 0 [expr {$yp - 0.3}] 1.0 [expr {$yp + 0.3}]
    dict set pins VREF [list metal2 0 [expr {$yp - 0.3}] 1.0 [expr {$yp + 0.3}]]

    # TRUNKS AND BOTTOM PINS
    set pin_nets {VSS {7.9 9.9} EN {10.2 11.0} VDD {11.5 14.5} IBIAS {15.2 16.0} VBN {16.4 17.2}}
    dict for {net x} $buf_trunk_x {
        set ys {}
        foreach tap $buf_taps {
            lassign $tap tap_net y half start
            if {$tap_net ne $net} continue
            lappend ys $y
            if {$start > $x} {
                rect metal2 [expr {$x - 0.3}] [expr {$y - $half}] $start [expr {$y + $half}]
            }
            via via2 $x $y
        }
        if {[dict exists $pin_nets $net]} {
            lassign [dict get $pin_nets $net] px1 px2
            via via2 $x 0.75
            lappend ys 0.75
            pin_label $net metal2 $px1 0 $px2 1.5
            dict set pins $net [list metal2 $px1 0 $px2 1.5]
        }
        set half [expr {$net eq "VDD" ? 0.6 : 0.25}]
        rect metal3 [expr {$x - $half}] [tcl::mathfunc::min {*}$ys] [expr {$x + $half}] [tcl::mathfunc::max {*}$ys]
    }

    return [grid_pins $pins]
}

# RING FLOORPLAN
# Stages sit in columns in the folded order 3 4 2 5 1, so each link spans one
# or two columns instead of the four of the link from stage 5 back to stage 1.
set ring_order {3 4 2 5 1}
set ring_pitch 10.0         ;# column pitch
set ring_left 6.0           ;# first column, clear of the VRING strip
set ring_track_y0 4.5       ;# lowest node track
set ring_track_pitch 0.9
set ring_track_w 0.4
set ring_nfet_y 11.0
set ring_pfet_y 15.0
set ring_cap_y 21.0
set ring_cap_side {1 3.9 2 4.5 3 4.5 4 4.5 5 3.9}   ;# stage loads, as in the netlist (RO and RO_B lighter for the macro's wiring)
set ring_res_y 112.0        ;# puts the lower head of the 200 um pull-up beside the nfet
set ring_res_l 200
set ring_vring_w 4.5        ;# left strip, carries the whole ring current
set ring_vss_h 3.5          ;# bottom bus

# Tracks from the bottom up. The ports RO and RO_B drop from the lowest two.
set ring_tracks {RO RO_B n3 n4 n5}

proc draw_ring {} {
    global ring_order ring_pitch ring_left ring_track_y0 ring_track_pitch ring_track_w
    global ring_nfet_y ring_pfet_y ring_cap_y ring_cap_side ring_res_y ring_res_l ring_vring_w ring_vss_h
    global ring_tracks

    load siecar_ring -force
    box 0um 0um 0um 0um

    # Stage k drives node out(k) and is driven by out(k-1)
    set out {1 RO_B 2 n3 3 n4 4 n5 5 RO}
    set in {1 RO 2 RO_B 3 n3 4 n4 5 n5}

    set count [llength $ring_order]
    set right_end [expr {$ring_left + $count * $ring_pitch}]
    set top [expr {$ring_res_y + $ring_res_l / 2.0 + 6.5}]
    set track_y {}
    foreach net $ring_tracks {
        dict set track_y $net [expr {$ring_track_y0 + [llength [dict keys $track_y]] * $ring_track_pitch}]
    }

    # STAGES
    set column 0
    foreach stage $ring_order {
        set x0 [expr {$ring_left + $column * $ring_pitch}]
        set xc [expr {$x0 + 2.3}]
        set xo [expr {$x0 + 4.15}]
        set xr [expr {$x0 + 8.3}]
        dict set pos $stage $column
        incr column

        device nfet_01v8_lvt XN$stage $xc $ring_nfet_y w 1 l 0.5 nf 1 guard 1 viagl 100
        device pfet_01v8 XP$stage $xc $ring_pfet_y w 2 l 0.5 nf 1 guard 1 viagl 100
        device res_high_po_0p35 XR$stage $xr $ring_res_y l $ring_res_l guard 0
        set side [dict get $ring_cap_side $stage]
        set cap_x [expr {$x0 + 3.8 - (4.5 - $side) / 2.0}]   ;# left plate edge where the VSS strip meets it
        device cap_mim_m3_1 XC$stage $cap_x $ring_cap_y w $side l $side

        # VSS strip, nfet source and tap, capacitor bottom plate
        set cap_half [expr {$side / 2.0}]
        set cap_low [expr {$ring_cap_y - $cap_half - 0.2}]
        rect metal1 [expr {$x0 + 0.3}] 0 [expr {$x0 + 0.9}] [expr {$cap_low - 0.4}]
        rect metal1 [expr {$x0 + 0.3}] [expr {$ring_nfet_y - 0.25}] [expr {$xc - 0.28}] [expr {$ring_nfet_y + 0.25}]
        rect metal3 [expr {$x0 + 0.37}] [expr {$cap_low - 1.3}] [expr {$x0 + 1.1}] $cap_low
        via via1 [expr {$x0 + 0.7}] [expr {$cap_low - 0.7}] 0.6 0.2
        via via2 [expr {$x0 + 0.7}] [expr {$cap_low - 0.7}]

        # pfet source and n-well tap onto the VRING strip of the row
        rect metal1 [expr {$xc - 1.08}] [expr {$ring_pfet_y - 0.3}] [expr {$xc - 0.28}] [expr {$ring_pfet_y + 0.3}]
        via via1 [expr {$xc - 0.9}] $ring_pfet_y 0.6 0.2

        # Gates
        rect metal1 [expr {$xc - 0.15}] [expr {$ring_nfet_y + 0.66}] [expr {$xc + 0.15}] [expr {$ring_pfet_y - 1.205}]
        set yin [dict get $track_y [dict get $in $stage]]
        rect metal1 [expr {$xc - 0.15}] $yin [expr {$xc + 0.15}] [expr {$ring_nfet_y - 0.66}]
        via via1 $xc $yin 0.6 0.2

        # Output strip from its track up past the capacitor
        set yout [dict get $track_y [dict get $out $stage]]
        # Plate via clear of capm by its 1.34 um to other metal3
        set ytop [expr {$ring_cap_y + $cap_half + 1.8}]
        rect metal1 [expr {$xo - 0.25}] $yout [expr {$xo + 0.25}] [expr {$ytop + 0.3}]
        via via1 $xo $yout 0.6 0.2
        rect metal1 [expr {$xc + 0.28}] [expr {$ring_nfet_y - 0.25}] $xo [expr {$ring_nfet_y + 0.25}]
        rect metal1 [expr {$xc + 0.28}] [expr {$ring_pfet_y - 0.25}] $xo [expr {$ring_pfet_y + 0.25}]
        rect metal1 $xo [expr {$ring_nfet_y - 0.25}] [expr {$xr + 0.125}] [expr {$ring_nfet_y + 0.25}]
        rect metal4 [expr {$xo - 0.5}] [expr {$ring_cap_y + $cap_half - 0.5}] [expr {$xo + 0.5}] [expr {$ytop + 0.3}]
        foreach via {via1 via2 via3} {via $via $xo $ytop 0.6 0.2}

        # Upper resistor head to the VRING bus
        set yhead [expr {$ring_res_y + $ring_res_l / 2.0 + 1.0}]
        via via1 $xr $yhead 0.6 0.2
        rect metal2 [expr {$xr - 0.3}] $yhead [expr {$xr + 0.3}] [expr {$top - 4.0}]
    }

    # NODE TRACKS
    # Every node gets the same wire length, the longest link setting it. A
    # short link is padded with a dead-end stretch of its track to the right.
    set longest 0
    foreach stage {1 2 3 4 5} {
        set next [expr {$stage % 5 + 1}]
        set net [dict get $out $stage]
        set x1 [expr {$ring_left + [dict get $pos $stage] * $ring_pitch + 4.15}]
        set x2 [expr {$ring_left + [dict get $pos $next] * $ring_pitch + 2.3}]
        set y [dict get $track_y $net]
        set length [expr {abs($x2 - $x1) + 2.0 * ($ring_nfet_y - $y)}]
        dict set link $net [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $length]
        set longest [expr {max($longest, $length)}]
    }
    set pins {}
    set right_edge $right_end
    foreach net $ring_tracks {
        lassign [dict get $link $net] x1 x2 length
        set x2 [expr {$x2 + $longest - $length}]
        set y [dict get $track_y $net]
        set half [expr {$ring_track_w / 2.0}]
        rect metal2 [expr {$x1 - 0.3}] [expr {$y - $half}] [expr {$x2 + 0.3}] [expr {$y + $half}]

        # RO and RO_B leave at the far end of their tracks
        if {$net in {RO RO_B}} {
            via via2 $x2 $y
            rect metal3 [expr {$x2 - 0.3}] 0.6 [expr {$x2 + 0.3}] $y
            via via2 $x2 0.6
            set pin [list metal2 [expr {$x2 - 0.4}] 0 [expr {$x2 + 0.4}] 1.0]
            rect {*}$pin
            tag $net {*}$pin
            dict set pins $net $pin
        }
        set right_edge [expr {max($right_edge, $x2 + 1.0)}]
    }
    set width $right_edge

    # VSS
    rect metal1 0 0 $width $ring_vss_h
    set vss_x1 [expr {$ring_left + 1.0}]
    set vss_x2 [expr {$vss_x1 + 4.0}]
    rect metal2 $vss_x1 0 $vss_x2 $ring_vss_h
    rect via1 [expr {$vss_x1 + 0.2}] 0.2 [expr {$vss_x2 - 0.2}] [expr {$ring_vss_h - 0.2}]
    tag VSS metal2 $vss_x1 0 $vss_x2 $ring_vss_h
    dict set pins VSS [list metal2 $vss_x1 0 $vss_x2 $ring_vss_h]

    # VRING
    set y1 [expr {$ring_pfet_y - 3.0}]
    rect metal3 0 $y1 $ring_vring_w $top
    rect metal2 0 [expr {$ring_pfet_y - 0.6}] $right_end [expr {$ring_pfet_y + 0.6}]
    rect metal2 0 [expr {$ring_pfet_y - 1.0}] $ring_vring_w [expr {$ring_pfet_y + 1.0}]
    rect via2 0.2 [expr {$ring_pfet_y - 0.8}] [expr {$ring_vring_w - 0.2}] [expr {$ring_pfet_y + 0.8}]
    rect metal2 0 [expr {$top - 4.0}] $right_end $top
    rect via2 0.2 [expr {$top - 3.8}] [expr {$ring_vring_w - 0.2}] [expr {$top - 0.2}]
    tag VRING metal3 0 $y1 $ring_vring_w $top
    dict set pins VRING [list metal3 0 $y1 $ring_vring_w $top]

    return [grid_pins $pins]
}

# CORE FLOORPLAN
# Ladder on the left, buffer in the middle, ring on the far right, bottom
# edges aligned. Supply rails and the port stubs run below the blocks.
set core_gap_dac 12.0       ;# ladder to buffer: VDAC, its shield and the VREF riser
set core_gap_ring 10.0      ;# buffer to ring: VRING strap, and the VRING well clear of VDD wells
set core_vss_rail {-8.0 -4.0}
set core_vdd_rail {-14.0 -10.0}
set core_vref_track {-19.0 -17.0}
set core_port_y -23.0       ;# bottom of every signal stub, where its label sits

# Moves a block's pin rectangle by dx
proc core_pin {pins name dx} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}

# Metal2 stub from a bottom-edge pin down to y, with its cut to a metal3 rail
# when rail is given
proc core_drop {pin y {rail ""}} {
    lassign $pin layer x1 y1 x2 y2
    rect metal2 $x1 $y $x2 $y2
    if {$rail ne ""} {
        lassign $rail r1 r2
        via_array via2 $x1 $r1 $x2 $r2
    }
}

proc draw_core {} {
    global core_gap_dac core_gap_ring core_vss_rail core_vdd_rail core_vref_track core_port_y

    set dac [draw_dac]
    set buf [draw_buf]
    set ring [draw_ring]

    load siecar_core -force
    set dac_width [lindex [place siecar_dac XDAC 0.0] 0]
    set buf_x [expr {$dac_width + $core_gap_dac}]
    set buf_width [lindex [place siecar_buf XBUF $buf_x] 0]
    set ring_x [expr {$buf_x + $buf_width + $core_gap_ring}]
    set ring_width [lindex [place siecar_ring XRING $ring_x] 0]
    set right [expr {$ring_x + $ring_width}]

    # SUPPLY RAILS
    pin_label VSS metal3 0.0 [lindex $core_vss_rail 0] $right [lindex $core_vss_rail 1]
    pin_label VDD metal3 0.0 [lindex $core_vdd_rail 0] $right [lindex $core_vdd_rail 1]
    core_drop [core_pin $dac VSS 0.0] [lindex $core_vss_rail 0] $core_vss_rail
    core_drop [core_pin $buf VSS $buf_x] [lindex $core_vss_rail 0] $core_vss_rail
    core_drop [core_pin $ring VSS $ring_x] [lindex $core_vss_rail 0] $core_vss_rail
    core_drop [core_pin $dac VDD 0.0] [lindex $core_vdd_rail 0] $core_vdd_rail
    core_drop [core_pin $buf VDD $buf_x] [lindex $core_vdd_rail 0] $core_vdd_rail

    # VDAC AND ITS SHIELD
    # VDAC (about 48 kohm, the ladder's R beside XROFF) is the most sensitive
    # node, so it crosses the gap once on metal2 with a grounded strip beside
    # it, away from the ring.
    lassign [core_pin $dac VDAC 0.0] layer dx1 dy1 dx2 dy2
    lassign [core_pin $buf VDAC $buf_x] layer bx1 by1 bx2 by2
    set jog [expr {$dac_width + 3.0}]
    rect metal2 $dx1 $dy1 [expr {$jog + 0.6}] $dy2
    rect metal2 $jog [expr {min($dy1, $by1)}] [expr {$jog + 0.6}] [expr {max($dy2, $by2)}]
    rect metal2 $jog $by1 $bx2 $by2
    set shield_y [expr {min($dy1, $by1) - 1.4}]
    set drop [expr {$dac_width + 1.0}]
    rect metal2 $drop [expr {$shield_y - 0.5}] [expr {$buf_x - 0.3}] $shield_y
    rect metal2 $drop [lindex $core_vss_rail 0] [expr {$drop + 0.8}] $shield_y
    via_array via2 $drop [lindex $core_vss_rail 0] [expr {$drop + 0.8}] [lindex $core_vss_rail 1]

    # VREF
    # The ladder's pin drops to a metal3 track under the rails; a metal1
    # riser at the buffer's side of the gap takes it up to the buffer.
    set vref [core_pin $dac VREF 0.0]
    lassign $vref layer vx1 vy1 vx2 vy2
    lassign $core_vref_track t1 t2
    core_drop $vref $t1 $core_vref_track
    set riser [expr {$buf_x - 2.5}]
    pin_label VREF metal3 $vx1 $t1 [expr {$riser + 1.0}] $t2
    via_array via2 $riser $t1 [expr {$riser + 1.0}] $t2
    via_array via1 $riser $t1 [expr {$riser + 1.0}] $t2
    lassign [core_pin $buf VREF $buf_x] layer rx1 ry1 rx2 ry2
    rect metal1 $riser $t1 [expr {$riser + 1.0}] $ry2
    via_array via1 $riser [expr {$ry1 - 0.2}] [expr {$riser + 1.0}] [expr {$ry2 + 0.2}]
    rect metal2 $riser $ry1 $rx2 $ry2

    # EN
    # The ladder's EN pin is the core's port, and a metal3 track under the
    # blocks takes it to the buffer's.
    set en_track {-2.6 -1.6}
    set en_dac [core_pin $dac EN 0.0]
    set en_buf [core_pin $buf EN $buf_x]
    core_drop $en_dac $core_port_y
    core_drop $en_buf [lindex $en_track 0] $en_track
    lassign $en_dac layer x1 y1 x2 y2
    via via2 [expr {0.5 * ($x1 + $x2)}] [expr {0.5 * ([lindex $en_track 0] + [lindex $en_track 1])}]
    rect metal3 [expr {$x1 - 0.15}] [lindex $en_track 0] [lindex $en_buf 3] [lindex $en_track 1]
    pin_label EN metal2 $x1 $core_port_y $x2 [expr {$core_port_y + 1.0}]

    # VRING STRAP
    lassign [core_pin $buf VRING $buf_x] layer ax1 ay1 ax2 ay2
    lassign [core_pin $ring VRING $ring_x] layer cx1 cy1 cx2 cy2
    pin_label VRING metal3 $ax1 [expr {max($ay1, $cy1)}] $cx2 [expr {min($ay2, $cy2)}]

    # SIGNAL PORTS
    foreach {block dx names} [list $dac 0.0 {D7 D6 D5 D4 D3 D2 D1 D0} $buf $buf_x {IBIAS VBN} \
            $ring $ring_x {RO RO_B}] {
        foreach name $names {
            set pin [core_pin $block $name $dx]
            core_drop $pin $core_port_y
            lassign $pin layer x1 y1 x2 y2
            pin_label $name metal2 $x1 $core_port_y $x2 [expr {$core_port_y + 1.0}]
        }
    }

    # PROBED NETS
    # The stability bench breaks the buffer's loop between fa8 and FB, so both
    # are labelled in this cell to keep their names through extraction.
    foreach name {fa8 FB} {
        lassign [core_pin $buf $name $buf_x] layer x1 y1 x2 y2
        pin_label xbuf_[string tolower $name] $layer $x1 $y1 $x2 $y2
    }

    select top cell
    return [list width $right]
}

# MAIN
draw_core
gds write siecar_core.gds
quit -noprompt

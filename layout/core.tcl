# CORE FLOORPLAN
# Ladder on the left, buffer in the middle, ring on the far right, bottom
# edges aligned. Supply rails and the port stubs run below the blocks.
set core_gap_dac 12.0       ;# ladder to buffer: VDAC, its shield and the VREF riser
set core_gap_ring 10.0      ;# buffer to ring: VRING strap, and the VRING well clear of VDD wells
set core_vss_rail {-8.0 -4.0}
set core_vdd_rail {-14.0 -10.0}
set core_vref_track {-19.0 -17.0}
set core_port_y -23.0       ;# bottom of every signal stub, where its label sits

proc core_um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc core_rect {layer x1 y1 x2 y2} {
    box [core_um $x1] [core_um $y1] [core_um $x2] [core_um $y2]
    paint $layer
}

proc core_label {name layer x1 y1 x2 y2} {
    core_rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c $layer
}

# Cut array between two metals over a rectangle, with the metals around it
proc core_via {via x1 y1 x2 y2} {
    foreach metal [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $via] {
        core_rect $metal $x1 $y1 $x2 $y2
    }
    core_rect $via [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Places a drawn block with its lower-left corner at x and returns its width
proc core_place {cell instance x} {
    box [core_um $x] 0um [core_um $x] 0um
    getcell $cell
    identify $instance
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    select clear
    return [expr {0.005 * ($x2 - $x1)}]
}

# Moves a block's pin rectangle by dx
proc core_pin {pins name dx} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}

# Metal2 stub from a bottom-edge pin down to y, with its cut to a metal3 rail
# when rail is given
proc core_drop {pin y {rail ""}} {
    lassign $pin layer x1 y1 x2 y2
    core_rect metal2 $x1 $y $x2 $y2
    if {$rail ne ""} {
        lassign $rail r1 r2
        core_via via2 $x1 $r1 $x2 $r2
    }
}

proc draw_core {} {
    global core_gap_dac core_gap_ring core_vss_rail core_vdd_rail core_vref_track core_port_y

    set dac [draw_dac]
    set buf [draw_buf]
    set ring [draw_ring]

    load siecar_core -force
    set dac_width [core_place siecar_dac XDAC 0.0]
    set buf_x [expr {$dac_width + $core_gap_dac}]
    set buf_width [core_place siecar_buf XBUF $buf_x]
    set ring_x [expr {$buf_x + $buf_width + $core_gap_ring}]
    set ring_width [core_place siecar_ring XRING $ring_x]
    set right [expr {$ring_x + $ring_width}]

    # SUPPLY RAILS
    core_label VSS metal3 0.0 [lindex $core_vss_rail 0] $right [lindex $core_vss_rail 1]
    core_label VDD metal3 0.0 [lindex $core_vdd_rail 0] $right [lindex $core_vdd_rail 1]
    core_drop [core_pin $dac VSS 0.0] [lindex $core_vss_rail 0] $core_vss_rail
    core_drop [core_pin $buf VSS $buf_x] [lindex $core_vss_rail 0] $core_vss_rail
    core_drop [core_pin $ring VSS $ring_x] [lindex $core_vss_rail 0] $core_vss_rail
    core_drop [core_pin $dac VDD 0.0] [lindex $core_vdd_rail 0] $core_vdd_rail
    core_drop [core_pin $buf VDD $buf_x] [lindex $core_vdd_rail 0] $core_vdd_rail

    # VDAC AND ITS SHIELD
    # VDAC (about 44 kohm) is the most sensitive node, so it crosses the gap
    # once on metal2 with a grounded strip beside it, away from the ring.
    lassign [core_pin $dac VDAC 0.0] layer dx1 dy1 dx2 dy2
    lassign [core_pin $buf VDAC $buf_x] layer bx1 by1 bx2 by2
    set jog [expr {$dac_width + 3.0}]
    core_rect metal2 $dx1 $dy1 [expr {$jog + 0.6}] $dy2
    core_rect metal2 $jog [expr {min($dy1, $by1)}] [expr {$jog + 0.6}] [expr {max($dy2, $by2)}]
    core_rect metal2 $jog $by1 $bx2 $by2
    set shield_y [expr {min($dy1, $by1) - 1.4}]
    set drop [expr {$dac_width + 1.0}]
    core_rect metal2 $drop [expr {$shield_y - 0.5}] [expr {$buf_x - 0.3}] $shield_y
    core_rect metal2 $drop [lindex $core_vss_rail 0] [expr {$drop + 0.8}] $shield_y
    core_via via2 $drop [lindex $core_vss_rail 0] [expr {$drop + 0.8}] [lindex $core_vss_rail 1]

    # VREF
    # The ladder's pin drops to a metal3 track under the rails; a metal1
    # riser at the buffer's side of the gap takes it up to the buffer.
    set vref [core_pin $dac VREF 0.0]
    lassign $vref layer vx1 vy1 vx2 vy2
    lassign $core_vref_track t1 t2
    core_drop $vref $t1 $core_vref_track
    set riser [expr {$buf_x - 2.5}]
    core_label VREF metal3 $vx1 $t1 [expr {$riser + 1.0}] $t2
    core_via via2 $riser $t1 [expr {$riser + 1.0}] $t2
    core_via via1 $riser $t1 [expr {$riser + 1.0}] $t2
    lassign [core_pin $buf VREF $buf_x] layer rx1 ry1 rx2 ry2
    core_rect metal1 $riser $t1 [expr {$riser + 1.0}] $ry2
    core_via via1 $riser [expr {$ry1 - 0.2}] [expr {$riser + 1.0}] [expr {$ry2 + 0.2}]
    core_rect metal2 $riser $ry1 $rx2 $ry2

    # VRING STRAP
    lassign [core_pin $buf VRING $buf_x] layer ax1 ay1 ax2 ay2
    lassign [core_pin $ring VRING $ring_x] layer cx1 cy1 cx2 cy2
    core_label VRING metal3 $ax1 [expr {max($ay1, $cy1)}] $cx2 [expr {min($ay2, $cy2)}]

    # SIGNAL PORTS
    foreach {block dx names} [list $dac 0.0 {D7 D6 D5 D4 D3 D2 D1 D0} $buf $buf_x {IBIAS VBN} \
            $ring $ring_x {RO RO_B}] {
        foreach name $names {
            set pin [core_pin $block $name $dx]
            core_drop $pin $core_port_y
            lassign $pin layer x1 y1 x2 y2
            core_label $name metal2 $x1 $core_port_y $x2 [expr {$core_port_y + 1.0}]
        }
    }

    # PROBED NETS
    # The stability bench breaks the buffer's loop between fa8 and FB, so both
    # are labelled in this cell to keep their names through extraction.
    foreach name {fa8 FB} {
        lassign [core_pin $buf $name $buf_x] layer x1 y1 x2 y2
        core_label xbuf_[string tolower $name] $layer $x1 $y1 $x2 $y2
    }

    select top cell
    return [list width $right]
}

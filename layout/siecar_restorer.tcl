source [file join [file dirname [info script]] draw.tcl]

# FLOORPLAN
# Left to right: a channel of metal3 trunks (one a net), the transistor rows
# with XCD above them, the VSS strip, the divider array and the VRING strip.
# vth sits between the supplies, away from RO and CAR, and cmp between EN
# and enb, which are static while the carrier runs.
set rst_trunk_x {
    VSS 1.0 vth 2.5 VDD 3.8 VBN 5.2 RO 6.2 tailp 7.2 pb 8.2
    mirn 9.2 sq 10.2 CAR 11.2 EN 12.2 cmp 13.2 enb 14.2
}
set rst_wide {VSS 1.2 VDD 1.2}      ;# trunk widths; others 0.5
set rst_bus_w {VSS 0.6 VDD 0.6}     ;# row bus widths; others 0.4
set rst_row_x 15.5
set rst_row_y 4.5
set rst_row_gap 1.0
set rst_vss_link 1.9                ;# bottom links, metal2
set rst_vth_link 3.1
set rst_ro_b_x 17.0                 ;# unconnected RO_B pin
set rst_res_pitch 1.2               ;# rpm of neighbours merges
set rst_res_l 150
set rst_res_head 2.08               ;# poly head beyond the body
set rst_rail_gap 1.6                ;# head to tap rail

# Divider units left to right, with the net at each unit's bottom and top
# head. The chain folds at alternate ends, so vth lands at the bottom.
set rst_units {
    XRDL {VSS VSS}
    XRD4 {vth VSS}
    XRD3 {vth td2}
    XRD2 {td1 td2}
    XRD1 {td1 VRING}
    XRDR {VSS VSS}
}

proc draw_restorer {} {
    global rst_trunk_x rst_wide rst_bus_w rst_row_x rst_row_y rst_row_gap
    global rst_vss_link rst_vth_link rst_ro_b_x rst_res_pitch rst_res_l rst_res_head
    global rst_rail_gap rst_units

    load siecar_restorer -force
    box 0um 0um 0um 0um
    set taps {}

    # ROWS
    # Matched rows hold both halves of each device as a b b a with a dummy at
    # each end. The bias units, output inverters and standby switches have
    # rows of their own. The mirror row sits beside the pair and the output
    # rows, so mirn and cmp stay short.
    set rows {
        nfet_01v8 1 2 VSS {
            {XMB pb VBN VSS}
        } {VSS pb} {VBN}
        nfet_01v8 0.42 0.15 VSS {
            {XNE enb EN VSS} {XSC cmp enb VSS}
        } {VSS enb cmp} {EN enb}
        pfet_01v8 0.42 0.15 VDD {
            {XPE enb EN VDD} {XSPB pb EN VDD}
        } {VDD enb pb} {EN}
        pfet_01v8 1 0.15 VDD {
            {XP5a sq cmp VDD} {XP5b sq cmp VDD} {XP6 CAR sq VDD}
        } {VDD sq CAR} {cmp sq}
        nfet_01v8 0.5 0.15 VSS {
            {XN5a sq cmp VSS} {XN5b sq cmp VSS} {XN6 CAR sq VSS}
        } {VSS sq CAR} {cmp sq}
        nfet_01v8 1 1 VSS {
            {XDN2a VSS VSS VSS} {XN3a mirn mirn VSS} {XN4a cmp mirn VSS}
            {XN4b cmp mirn VSS} {XN3b mirn mirn VSS} {XDN2b VSS VSS VSS}
        } {VSS mirn cmp} {mirn VSS}
        nfet_01v8 0.42 0.15 VSS {
            {XSMN mirn enb VSS} {XSTP tailp enb VSS}
        } {VSS mirn tailp} {enb}
        pfet_01v8 4 0.5 tailp {
            {XDP2a tailp tailp tailp} {XP1a mirn RO tailp} {XP2a cmp vth tailp}
            {XP2b cmp vth tailp} {XP1b mirn RO tailp} {XDP2b tailp tailp tailp}
        } {tailp mirn cmp} {RO tailp vth}
        pfet_01v8 1 2 VDD {
            {XPTa tailp pb VDD} {XPTb tailp pb VDD} {XPB pb pb VDD}
            {XPTc tailp pb VDD} {XPTd tailp pb VDD}
        } {VDD pb tailp} {pb}
    }
    set cursor $rst_row_y
    set rows_x2 $rst_row_x
    foreach {device w l body fingers below above} $rows {
        lassign [device_row $rst_row_x $cursor $device $w $l $body $fingers $below $above $rst_bus_w] \
            top buses
        dict for {key y} $buses {
            lappend taps [list [string trimright $key +] $y bus]
        }
        set cursor [expr {$top + $rst_row_gap}]
        set rows_x2 [expr {max($rows_x2, $rst_row_x + [llength $fingers] * ($l + 1.43))}]
    }
    set rows_top $cursor

    # DIVIDER ARRAY
    set vss_x1 [expr {$rows_x2 + 1.0}]
    set vss_x2 [expr {$vss_x1 + 1.5}]
    set first [expr {$vss_x2 + 2.0}]
    set count [expr {[llength $rst_units] / 2}]
    set last [expr {$first + ($count - 1) * $rst_res_pitch}]
    set half_body [expr {$rst_res_l / 2.0}]
    set bottom_rail [expr {$rst_row_y + 0.2}]
    set yc [expr {$bottom_rail + 1.0 + $rst_rail_gap + $rst_res_head + $half_body}]
    set hb [expr {$yc - $half_body - $rst_res_head}]     ;# bottom of the lower heads
    set ht [expr {$yc + $half_body + $rst_res_head}]     ;# top of the upper heads
    set top_rail [expr {$ht + $rst_rail_gap}]

    set slot 0
    foreach {unit heads} $rst_units {
        set x [expr {$first + $slot * $rst_res_pitch}]
        dict set column $unit $x
        device res_high_po_0p35 $unit $x $yc l $rst_res_l guard 0
        incr slot
    }

    # Tap rails above and below the array, tied to the VSS strip
    set rail_x2 [expr {$last + 1.0}]
    foreach y [list $bottom_rail $top_rail] {
        ptap_rail $vss_x1 $rail_x2 $y
        via_array via1 $vss_x1 $y $vss_x2 [expr {$y + 1.0}]
        via_array via2 $vss_x1 $y $vss_x2 [expr {$y + 1.0}]
    }

    # Head links: a junction bar between neighbours on one net, a strap to
    # the rail for VSS heads
    set units [dict keys $rst_units]
    foreach end {0 1} {
        set y1 [expr {$end ? $ht - 2.13 : $hb + 0.03}]
        set y2 [expr {$end ? $ht - 0.03 : $hb + 2.13}]
        for {set k 0} {$k < $count} {incr k} {
            set unit [lindex $units $k]
            set net [lindex [dict get $rst_units $unit] $end]
            set x [dict get $column $unit]
            if {$net eq "VSS"} {
                if {$end} {
                    rect metal1 [expr {$x - 0.125}] $y1 [expr {$x + 0.125}] [expr {$top_rail + 0.5}]
                } else {
                    rect metal1 [expr {$x - 0.125}] [expr {$bottom_rail + 0.5}] [expr {$x + 0.125}] $y2
                }
            }
            if {$k + 1 < $count} {
                set next [lindex $units [expr {$k + 1}]]
                if {$net ne "VSS" && $net eq [lindex [dict get $rst_units $next] $end]} {
                    rect metal1 [expr {$x - 0.125}] $y1 [expr {[dict get $column $next] + 0.125}] $y2
                    dict set junction $net [list [expr {$x + 0.5 * $rst_res_pitch}] \
                                                 [expr {0.5 * ($y1 + $y2)}]]
                }
            }
        }
    }

    # vth leaves the bottom junction on metal2 for its trunk
    lassign [dict get $junction vth] xv yv
    via via1 $xv $yv
    rect metal2 [expr {$xv - 0.3}] [expr {$rst_vth_link - 0.3}] [expr {$xv + 0.3}] $yv
    rect metal2 [dict get $rst_trunk_x vth] [expr {$rst_vth_link - 0.3}] $xv [expr {$rst_vth_link + 0.3}]
    lappend taps [list vth $rst_vth_link link]

    # VRING rises from XRD1's upper head and runs right to its strip
    set x [dict get $column XRD1]
    set yr [expr {$ht + 0.55}]
    rect metal1 [expr {$x - 0.15}] [expr {$ht - 1.0}] [expr {$x + 0.15}] $yr
    via via1 $x $yr
    set vring_x1 [expr {$rail_x2 + 1.0}]
    set vring_x2 [expr {$vring_x1 + 1.5}]
    rect metal2 $x [expr {$yr - 0.3}] $vring_x2 [expr {$yr + 0.3}]
    via_array via2 $vring_x1 [expr {$yr - 0.5}] $vring_x2 [expr {$yr + 0.5}]
    rect metal3 $vring_x1 0.0 $vring_x2 [expr {$yr + 0.5}]
    pin_label VRING metal3 $vring_x1 0.0 $vring_x2 1.0
    set width [expr {$vring_x2 + 0.5}]
    set height [expr {$top_rail + 1.5}]

    # VSS strip, from the top rail down to its link
    rect metal3 $vss_x1 [expr {$rst_vss_link - 0.4}] $vss_x2 [expr {$top_rail + 1.0}]
    via_array via2 $vss_x1 [expr {$rst_vss_link - 0.4}] $vss_x2 [expr {$rst_vss_link + 0.4}]
    rect metal2 [dict get $rst_trunk_x VSS] [expr {$rst_vss_link - 0.4}] $vss_x1 [expr {$rst_vss_link + 0.4}]
    lappend taps [list VSS $rst_vss_link link]

    # XCD
    # The bottom plate joins the VSS strip on metal3. The top plate reaches
    # the vth trunk on metal4, because metal3 is the trunks' layer.
    set xcap [expr {0.5 * ($rst_row_x + $vss_x2 + 0.3)}]
    set ycap [expr {$rows_top + 1.5 + 5.2}]
    device cap_mim_m3_1 XCD $xcap $ycap w 10 l 10
    rect metal3 [expr {$xcap + 5.5}] [expr {$ycap - 2.0}] $vss_x1 [expr {$ycap + 2.0}]
    set xv [dict get $rst_trunk_x vth]
    rect metal4 [expr {$xv - 0.3}] [expr {$ycap - 0.5}] [expr {$xcap - 5.0}] [expr {$ycap + 0.5}]
    via via3 $xv $ycap
    lappend taps [list vth $ycap plate]

    # TRUNKS
    # Every bus runs left to its net's trunk. Port trunks continue to the
    # bottom edge, where their pins sit.
    set ports {VSS VDD EN VBN RO CAR}
    dict for {net x} $rst_trunk_x {
        set half [expr {[dict exists $rst_wide $net] ? [dict get $rst_wide $net] / 2.0 : 0.25}]
        set ys {}
        foreach tap $taps {
            lassign $tap tap_net y kind
            if {$tap_net ne $net} continue
            lappend ys $y
            if {$kind eq "bus"} {
                set bus [expr {[dict exists $rst_bus_w $net] ? [dict get $rst_bus_w $net] / 2.0 : 0.2}]
                rect metal2 [expr {$x - 0.3}] [expr {$y - $bus}] $rst_row_x [expr {$y + $bus}]
            }
            if {$kind ne "plate"} {
                via via2 $x $y
            }
        }
        if {$net in $ports} {
            lappend ys 0.0
            pin_label $net metal3 [expr {$x - $half}] 0.0 [expr {$x + $half}] 1.0
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2

        # Inner nets keep their names through extraction
        if {$net in {vth cmp sq}} {
            set y [expr {0.5 * ($y1 + $y2)}]
            tag $net metal3 [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {$x + 0.25}] [expr {$y + 0.5}]
        }
    }
    pin_label RO_B metal3 $rst_ro_b_x 0.0 [expr {$rst_ro_b_x + 0.5}] 1.0

    rect {} 0 0 $width $height
    select top cell
    return [list $width $height]
}

# MAIN
lassign [draw_restorer] width height
puts [format "siecar_restorer %.2f x %.2f um" $width $height]
gds write siecar_restorer.gds
quit -noprompt

# BUFFER FLOORPLAN
# Left to right: XROFF, a channel of metal3 trunks (one a net), the
# transistor rows, then the Miller capacitor, XRZ and the VRING strip. The
# divider sits on top of the rows.
set buf_trunk_x {
    VDAC 7.2 VSS 9.4 VDD 13.0 IBIAS 15.6 VBN 16.8 VBP 18.0
    tail 19.0 na 20.0 nb 21.0 nc 22.0 out1 23.0 VRING 24.0
}
set buf_row_x 25.2
set buf_row_gap 1.0
set buf_bus_gap 0.4
set buf_bus_w {VDD 1.6 VRING 1.6 VSS 0.6}   ;# others 0.4; the pass current runs on VDD and VRING
set buf_res_pitch 1.89                       ;# the kit's pitch for high_po 1.41
set buf_roff_l {134.77 134.77 134.76}        ;# XROFF in three series pieces, about +0.6% from the two extra heads
set buf_unit_l 68.2
set buf_rb5_l 65.15
set buf_cap_x 54.0
set buf_rz_x 66.0
set buf_vring_x 68.0
set buf_vring_w 5.5

proc buf_um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc buf_rect {layer x1 y1 x2 y2} {
    box [buf_um [expr {min($x1, $x2)}]] [buf_um [expr {min($y1, $y2)}]] \
        [buf_um [expr {max($x1, $x2)}]] [buf_um [expr {max($y1, $y2)}]]
    paint $layer
}

proc buf_via {via x y {pad 0.6}} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $via]
    set half [expr {$pad / 2.0}]
    foreach metal $metals {
        buf_rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set cut [expr {$via eq "via1" ? 0.13 : 0.2}]
    buf_rect $via [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc buf_label {name layer x1 y1 x2 y2} {
    buf_rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c $layer
}

proc buf_device {name device x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    # Resistors carry no fixed box and are drawn symmetric about their origin
    if {[string match res_* $device]} {
        lassign [box values] x1 y1 x2 y2
        set ox [expr {0.0025 * ($x1 + $x2)}]
        set oy [expr {0.0025 * ($y1 + $y2)}]
    } else {
        set abutment [instance list abutment]
        set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
        set ox [expr {0.005 * ([lindex $abutment 0] - [lindex $fixed 0])}]
        set oy [expr {0.005 * ([lindex $abutment 1] - [lindex $fixed 1])}]
    }
    set dx [expr {$x - $ox}]
    set dy [expr {$y - $oy}]
    if {$dx > 0} {move e [buf_um $dx]} elseif {$dx < 0} {move w [buf_um [expr {-$dx}]]}
    if {$dy > 0} {move n [buf_um $dy]} elseif {$dy < 0} {move s [buf_um [expr {-$dy}]]}
    select clear
}

proc buf_bus_half {net} {
    global buf_bus_w
    if {[dict exists $buf_bus_w $net]} {return [expr {[dict get $buf_bus_w $net] / 2.0}]}
    return 0.2
}

# One row of single-finger devices whose guard rings abut, so neighbours
# share a tap. Sources, drains and ring sides drop on metal1 to buses below
# the row, gates rise to buses above. Buses are recorded for the trunks.
proc buf_row {bottom device w l body fingers below above} {
    global buf_row_x buf_bus_gap buf_taps
    set pitch [expr {$l + 1.43}]
    set a [expr {$l / 2.0}]
    set b [expr {$w / 2.0}]

    set depth [expr {$b + 1.2}]
    foreach net $below {
        set half [buf_bus_half $net]
        dict set ybelow $net [expr {$depth + $half}]
        set depth [expr {$depth + 2.0 * $half + $buf_bus_gap}]
    }
    set height [expr {$b + 1.2}]
    foreach net $above {
        set half [buf_bus_half $net]
        dict set yabove $net [expr {$height + $half}]
        set height [expr {$height + 2.0 * $half + $buf_bus_gap}]
    }
    set y0 [expr {$bottom + $depth - $buf_bus_gap}]
    set x1 $buf_row_x
    set x2 [expr {$x1 + [llength $fingers] * $pitch}]

    set index 0
    foreach finger $fingers {
        lassign $finger name drain gate source
        set c [expr {$x1 + ($index + 0.5) * $pitch}]
        incr index
        buf_device $name $device $c $y0 w $w l $l nf 1 guard 1 viagl 100 viagr 100 topc 1 botc 0

        set drops [list $source [expr {$c - $a - 0.145}] $drain [expr {$c + $a + 0.145}] \
                       $body [expr {$c - $a - 0.715}] $body [expr {$c + $a + 0.715}]]
        foreach {net x} $drops {
            set y [expr {$y0 - [dict get $ybelow $net]}]
            buf_rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y0
            buf_via via1 $x $y 0.38
        }
        set y [expr {$y0 + [dict get $yabove $gate]}]
        buf_rect metal1 [expr {$c - 0.15}] [expr {$y0 + $b + 0.06}] [expr {$c + 0.15}] $y
        buf_via via1 $c $y 0.38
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
        set half [buf_bus_half $net]
        buf_rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        lappend buf_taps [list $net $y $half $x1]
    }
    return [list $y0 [expr {$y0 + $height - $buf_bus_gap}] $x2 $buses]
}

proc draw_buf {} {
    global buf_trunk_x buf_row_x buf_row_gap buf_res_pitch buf_roff_l buf_unit_l buf_rb5_l
    global buf_cap_x buf_rz_x buf_vring_x buf_vring_w buf_taps
    set buf_taps {}
    set pins {}

    load siecar_buf -force
    box 0um 0um 0um 0um

    # ROWS
    set rows {
        R1 nfet_01v8 1 2 VSS {
            {XDN1a VSS VSS VSS} {XMB0a IBIAS VBN VSS} {XML1a VRING VBN VSS} {XML2a VRING VBN VSS}
            {XMB1 VBP VBN VSS}
            {XML2b VRING VBN VSS} {XML1b VRING VBN VSS} {XMB0b IBIAS VBN VSS} {XDN1b VSS VSS VSS}
        } {VSS IBIAS VBP VRING} {VBN VSS}
        R2 nfet_01v8_lvt 2 2 VSS {
            {XDN2a VSS VSS VSS} {XMD1a na na VSS} {XMD2a nb nb VSS} {XMM1a nc na VSS} {XMM2a out1 nb VSS}
            {XMM2b out1 nb VSS} {XMM1b nc na VSS} {XMD2b nb nb VSS} {XMD1b na na VSS} {XDN2b VSS VSS VSS}
        } {VSS na nb nc out1} {na nb VSS}
        R4 pfet_01v8_lvt 2 2 VDD {
            {XDP4a VDD VDD VDD} {XMP1a nc nc VDD} {XMP2a out1 nc VDD} {XMP2b out1 nc VDD} {XMP1b nc nc VDD}
            {XMT1a tail VBP VDD} {XMT2a tail VBP VDD} {XMB2a VBP VBP VDD}
            {XMB2b VBP VBP VDD} {XMT2b tail VBP VDD} {XMT1b tail VBP VDD} {XDP4b VDD VDD VDD}
        } {VDD nc out1 tail VBP} {nc VBP VDD}
        R5 pfet_01v8 5 0.35 VDD {
            {XMPSa VRING out1 VDD} {XMPSb VRING out1 VDD} {XMPSc VRING out1 VDD} {XMPSd VRING out1 VDD}
            {XMPSe VRING out1 VDD} {XMPSf VRING out1 VDD} {XMPSg VRING out1 VDD} {XMPSh VRING out1 VDD}
        } {VDD VRING} {out1}
        R3 pfet_01v8_lvt 4 1 tail {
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
    buf_device XRBN res_high_po_1p41 $xb $y1 l 4 guard 0
    set yi [dict get $buses1 IBIAS]
    set yv [dict get $buses1 VBN+]
    buf_rect metal2 $end1 [expr {$yi - 0.2}] [expr {$xb + 0.3}] [expr {$yi + 0.2}]
    buf_rect metal2 $end1 [expr {$yv - 0.2}] [expr {$xb + 0.3}] [expr {$yv + 0.2}]
    buf_via via1 $xb $yi
    buf_via via1 $xb [expr {$y1 + 2.6}]
    buf_rect metal2 [expr {$xb - 0.3}] $yv [expr {$xb + 0.3}] [expr {$y1 + 2.6}]

    # PASS DEVICE, MILLER CAPACITOR AND XRZ
    lassign [dict get $placed R5] y5 top5 end5 buses5
    lassign [dict get $placed R3] y3 top3 end3 buses3
    set bottom5 [expr {[lindex [dict get $placed R4] 1] + $buf_row_gap}]
    set yc [expr {0.5 * ($bottom5 + $top3)}]
    buf_device XCC cap_mim_m3_1 $buf_cap_x $yc w 16 l 16

    # out1 reaches the top plate from the left, clear of capm by 1.34 um
    set yo [dict get $buses5 out1+]
    set xo [expr {$buf_cap_x - 10.5}]
    buf_rect metal2 $end5 [expr {$yo - 0.2}] $xo [expr {$yo + 0.2}]
    foreach via {via2 via3} {buf_via $via $xo $yo}
    buf_rect metal4 [expr {$xo - 0.3}] [expr {$yo - 0.5}] [expr {$buf_cap_x - 7.5}] [expr {$yo + 0.5}]

    set yz [expr {$bottom5 + 17.6}]
    buf_device XRZ res_high_po_1p41 $buf_rz_x $yz l 30 guard 0
    set ycz [expr {$yz - 15.4}]
    buf_rect metal3 [expr {$buf_cap_x + 8.0}] [expr {$ycz - 0.3}] [expr {$buf_rz_x + 0.3}] [expr {$yc - 7.0}]
    buf_via via2 $buf_rz_x $ycz
    buf_via via1 $buf_rz_x $ycz

    # VRING strip on the right edge
    set yr [dict get $buses5 VRING]
    set yztop [expr {$yz + 16.0}]
    set xe [expr {$buf_vring_x + $buf_vring_w}]
    set hr [buf_bus_half VRING]
    buf_rect metal2 $end5 [expr {$yr - $hr}] $xe [expr {$yr + $hr}]
    buf_via via1 $buf_rz_x $yztop
    buf_rect metal2 $buf_rz_x [expr {$yztop - 0.5}] $xe [expr {$yztop + 0.5}]
    set ys1 [expr {$yr - $hr}]
    set ys2 [expr {$yztop + 0.5}]
    buf_rect metal3 $buf_vring_x $ys1 $xe $ys2
    buf_rect via2 [expr {$buf_vring_x + 0.2}] [expr {$yr - $hr + 0.2}] [expr {$xe - 0.2}] [expr {$yr + $hr - 0.2}]
    buf_rect via2 [expr {$buf_vring_x + 0.2}] [expr {$yztop - 0.3}] [expr {$xe - 0.2}] [expr {$yztop + 0.3}]
    buf_label VRING metal3 $buf_vring_x $ys1 $xe $ys2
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
        buf_device $name res_high_po_1p41 $x $yd l $l guard 0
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
        buf_rect {*}$box
        dict set junctions $k $box
    }
    dict set pins fa8 [dict get $junctions 8]
    dict set pins FB [dict get $junctions 9]

    # FB down to the gates of the input pair
    lassign [dict get $junctions 9] layer fx1 fy1 fx2 fy2
    set xf [expr {0.5 * ($fx1 + $fx2)}]
    set yf [dict get $buses3 FB+]
    buf_via via1 $xf [expr {$fy1 + 0.6}]
    buf_rect metal2 $end3 [expr {$yf - 0.2}] [expr {$xf + 0.3}] [expr {$yf + 0.2}]
    buf_rect metal2 [expr {$xf - 0.3}] $yf [expr {$xf + 0.3}] [expr {$fy1 + 0.6}]

    # VRING into XRA1, VSS into XRB5 and both dummies
    lassign [dict get $heads 1] x h1 h2 h3 h4
    set yv [expr {0.5 * ($h3 + $h4)}]
    buf_via via1 $x $yv
    buf_rect metal2 [dict get $buf_trunk_x VRING] [expr {$yv - 0.3}] $x [expr {$yv + 0.3}]
    lappend buf_taps [list VRING $yv 0.3 0]
    set ys [expr {$h4 + 1.2}]
    foreach position {0 14 15} {
        lassign [dict get $heads $position] x h1 h2 h3 h4
        buf_rect metal1 [expr {$x - 0.3}] $h3 [expr {$x + 0.3}] $ys
        buf_via via1 $x $ys
        if {$position != 14} {
            buf_rect metal1 [expr {$x - 0.3}] $h1 [expr {$x + 0.3}] $h4
        }
    }
    buf_rect metal2 [dict get $buf_trunk_x VSS] [expr {$ys - 0.3}] $x [expr {$ys + 0.3}]
    lappend buf_taps [list VSS $ys 0.3 0]

    # OFFSET RESISTOR
    # XROFF runs VDAC (piece A, bottom) up to A-B, down to B-C, up to VREF.
    set count 0
    set xs {5.28 3.39 1.5}
    set yr0 [expr {2.5 + [lindex $buf_roff_l 0] / 2.0 + 2.05}]
    foreach l $buf_roff_l x $xs piece {a b c} {
        buf_device XROFF$piece res_high_po_1p41 $x $yr0 l $l guard 0
        dict set ends $piece [list $x [expr {$yr0 - $l / 2.0 - 2.05}] [expr {$yr0 - $l / 2.0 + 0.055}] \
                                   [expr {$yr0 + $l / 2.0 - 0.055}] [expr {$yr0 + $l / 2.0 + 2.05}]]
    }
    lassign [dict get $ends a] xa a1 a2 a3 a4
    lassign [dict get $ends b] xb b1 b2 b3 b4
    lassign [dict get $ends c] xc c1 c2 c3 c4
    buf_rect metal1 [expr {$xb - 0.655}] [expr {max($a3, $b3)}] [expr {$xa + 0.655}] [expr {min($a4, $b4)}]
    buf_rect metal1 [expr {$xc - 0.655}] [expr {max($b1, $c1)}] [expr {$xb + 0.655}] [expr {min($b2, $c2)}]

    # VDAC leaves from the bottom of piece A, VREF from the top of piece C
    set yv 3.3
    buf_via via1 $xa $yv
    buf_rect metal2 0 [expr {$yv - 0.3}] [dict get $buf_trunk_x VDAC] [expr {$yv + 0.3}]
    lappend buf_taps [list VDAC $yv 0.3 0]
    buf_label VDAC metal2 0 [expr {$yv - 0.3}] 1.0 [expr {$yv + 0.3}]
    dict set pins VDAC [list metal2 0 [expr {$yv - 0.3}] 1.0 [expr {$yv + 0.3}]]

    set yt [expr {0.5 * ($c3 + $c4)}]
    set yp 9.0
    buf_via via1 $xc $yt
    buf_via via2 $xc $yt
    buf_rect metal3 0 [expr {$yt - 0.3}] $xc [expr {$yt + 0.3}]
    buf_rect metal3 0 $yp 0.6 [expr {$yt + 0.3}]
    buf_via via2 0.4 $yp
    buf_label VREF metal2 0 [expr {$yp - 0.3}] 1.0 [expr {$yp + 0.3}]
    dict set pins VREF [list metal2 0 [expr {$yp - 0.3}] 1.0 [expr {$yp + 0.3}]]

    # TRUNKS AND BOTTOM PINS
    set pin_nets {VSS {7.9 10.9} VDD {11.5 14.5} IBIAS {15.2 16.0} VBN {16.4 17.2}}
    dict for {net x} $buf_trunk_x {
        set ys {}
        foreach tap $buf_taps {
            lassign $tap tap_net y half start
            if {$tap_net ne $net} continue
            lappend ys $y
            if {$start > $x} {
                buf_rect metal2 [expr {$x - 0.3}] [expr {$y - $half}] $start [expr {$y + $half}]
            }
            buf_via via2 $x $y
        }
        if {[dict exists $pin_nets $net]} {
            lassign [dict get $pin_nets $net] px1 px2
            buf_via via2 $x 0.75
            lappend ys 0.75
            buf_label $net metal2 $px1 0 $px2 1.5
            dict set pins $net [list metal2 $px1 0 $px2 1.5]
        }
        set half [expr {$net eq "VDD" ? 0.6 : 0.25}]
        buf_rect metal3 [expr {$x - $half}] [tcl::mathfunc::min {*}$ys] [expr {$x + $half}] [tcl::mathfunc::max {*}$ys]
    }

    set rounded {}
    dict for {net pin} $pins {
        set numbers {}
        foreach value [lrange $pin 1 end] {lappend numbers [expr {round($value * 200.0) / 200.0}]}
        dict set rounded $net [list [lindex $pin 0] {*}$numbers]
    }
    return $rounded
}

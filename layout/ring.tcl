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
set ring_res_y 112.0        ;# puts the lower head of the 200 um pull-up beside the nfet
set ring_res_l 200
set ring_vring_w 4.5        ;# left strip, carries the whole ring current
set ring_vss_h 3.5          ;# bottom bus

# Tracks from the bottom up. The ports RO and RO_B drop from the lowest two.
set ring_tracks {RO RO_B n3 n4 n5}

proc ring_um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc ring_rect {layer x1 y1 x2 y2} {
    box [ring_um $x1] [ring_um $y1] [ring_um $x2] [ring_um $y2]
    paint $layer
}

# Single cut between two metals, centred on x y
proc ring_via {via x y} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $via]
    foreach metal $metals {
        ring_rect $metal [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    ring_rect $via [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Generates a device and moves it so that its own origin lands on x y
proc ring_device {name device x y args} {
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
    if {$dx > 0} {move e [ring_um $dx]} elseif {$dx < 0} {move w [ring_um [expr {-$dx}]]}
    if {$dy > 0} {move n [ring_um $dy]} elseif {$dy < 0} {move s [ring_um [expr {-$dy}]]}
    select clear
}

proc ring_label {name layer x1 y1 x2 y2} {
    box [ring_um $x1] [ring_um $y1] [ring_um $x2] [ring_um $y2]
    label $name FreeSans 0.4um 0 0 0 c $layer
}

proc draw_ring {} {
    global ring_order ring_pitch ring_left ring_track_y0 ring_track_pitch ring_track_w
    global ring_nfet_y ring_pfet_y ring_cap_y ring_res_y ring_res_l ring_vring_w ring_vss_h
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

        ring_device XN$stage nfet_01v8_lvt $xc $ring_nfet_y w 1 l 0.5 nf 1 guard 1 viagl 100
        ring_device XP$stage pfet_01v8 $xc $ring_pfet_y w 2 l 0.5 nf 1 guard 1 viagl 100
        ring_device XR$stage res_high_po_0p35 $xr $ring_res_y l $ring_res_l guard 0
        ring_device XC$stage cap_mim_m3_1 [expr {$x0 + 3.8}] $ring_cap_y w 5 l 5

        # VSS strip, nfet source and tap, capacitor bottom plate
        set cap_low [expr {$ring_cap_y - 2.7}]
        ring_rect metal1 [expr {$x0 + 0.3}] 0 [expr {$x0 + 0.9}] [expr {$cap_low - 0.4}]
        ring_rect metal1 [expr {$x0 + 0.3}] [expr {$ring_nfet_y - 0.25}] [expr {$xc - 0.28}] [expr {$ring_nfet_y + 0.25}]
        ring_rect metal3 [expr {$x0 + 0.37}] [expr {$cap_low - 1.3}] [expr {$x0 + 1.1}] $cap_low
        ring_via via1 [expr {$x0 + 0.7}] [expr {$cap_low - 0.7}]
        ring_via via2 [expr {$x0 + 0.7}] [expr {$cap_low - 0.7}]

        # pfet source and n-well tap onto the VRING strip of the row
        ring_rect metal1 [expr {$xc - 1.08}] [expr {$ring_pfet_y - 0.3}] [expr {$xc - 0.28}] [expr {$ring_pfet_y + 0.3}]
        ring_via via1 [expr {$xc - 0.9}] $ring_pfet_y

        # Gates
        ring_rect metal1 [expr {$xc - 0.15}] [expr {$ring_nfet_y + 0.66}] [expr {$xc + 0.15}] [expr {$ring_pfet_y - 1.205}]
        set yin [dict get $track_y [dict get $in $stage]]
        ring_rect metal1 [expr {$xc - 0.15}] $yin [expr {$xc + 0.15}] [expr {$ring_nfet_y - 0.66}]
        ring_via via1 $xc $yin

        # Output strip from its track up past the capacitor
        set yout [dict get $track_y [dict get $out $stage]]
        # Plate via clear of capm by its 1.34 um to other metal3
        set ytop [expr {$ring_cap_y + 4.3}]
        ring_rect metal1 [expr {$xo - 0.25}] $yout [expr {$xo + 0.25}] [expr {$ytop + 0.3}]
        ring_via via1 $xo $yout
        ring_rect metal1 [expr {$xc + 0.28}] [expr {$ring_nfet_y - 0.25}] $xo [expr {$ring_nfet_y + 0.25}]
        ring_rect metal1 [expr {$xc + 0.28}] [expr {$ring_pfet_y - 0.25}] $xo [expr {$ring_pfet_y + 0.25}]
        ring_rect metal1 $xo [expr {$ring_nfet_y - 0.25}] [expr {$xr + 0.125}] [expr {$ring_nfet_y + 0.25}]
        ring_rect metal4 [expr {$xo - 0.5}] [expr {$ring_cap_y + 2.0}] [expr {$xo + 0.5}] [expr {$ytop + 0.3}]
        foreach via {via1 via2 via3} {ring_via $via $xo $ytop}

        # Upper resistor head to the VRING bus
        set yhead [expr {$ring_res_y + $ring_res_l / 2.0 + 1.0}]
        ring_via via1 $xr $yhead
        ring_rect metal2 [expr {$xr - 0.3}] $yhead [expr {$xr + 0.3}] [expr {$top - 4.0}]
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
        ring_rect metal2 [expr {$x1 - 0.3}] [expr {$y - $half}] [expr {$x2 + 0.3}] [expr {$y + $half}]

        # RO and RO_B leave at the far end of their tracks
        if {$net in {RO RO_B}} {
            ring_via via2 $x2 $y
            ring_rect metal3 [expr {$x2 - 0.3}] 0.6 [expr {$x2 + 0.3}] $y
            ring_via via2 $x2 0.6
            set pin [list metal2 [expr {$x2 - 0.4}] 0 [expr {$x2 + 0.4}] 1.0]
            ring_rect {*}$pin
            ring_label $net {*}$pin
            dict set pins $net $pin
        }
        set right_edge [expr {max($right_edge, $x2 + 1.0)}]
    }
    set width $right_edge

    # VSS
    ring_rect metal1 0 0 $width $ring_vss_h
    set vss_x1 [expr {$ring_left + 1.0}]
    set vss_x2 [expr {$vss_x1 + 4.0}]
    ring_rect metal2 $vss_x1 0 $vss_x2 $ring_vss_h
    ring_rect via1 [expr {$vss_x1 + 0.2}] 0.2 [expr {$vss_x2 - 0.2}] [expr {$ring_vss_h - 0.2}]
    ring_label VSS metal2 $vss_x1 0 $vss_x2 $ring_vss_h
    dict set pins VSS [list metal2 $vss_x1 0 $vss_x2 $ring_vss_h]

    # VRING
    set y1 [expr {$ring_pfet_y - 3.0}]
    ring_rect metal3 0 $y1 $ring_vring_w $top
    ring_rect metal2 0 [expr {$ring_pfet_y - 0.6}] $right_end [expr {$ring_pfet_y + 0.6}]
    ring_rect metal2 0 [expr {$ring_pfet_y - 1.0}] $ring_vring_w [expr {$ring_pfet_y + 1.0}]
    ring_rect via2 0.2 [expr {$ring_pfet_y - 0.8}] [expr {$ring_vring_w - 0.2}] [expr {$ring_pfet_y + 0.8}]
    ring_rect metal2 0 [expr {$top - 4.0}] $right_end $top
    ring_rect via2 0.2 [expr {$top - 3.8}] [expr {$ring_vring_w - 0.2}] [expr {$top - 0.2}]
    ring_label VRING metal3 0 $y1 $ring_vring_w $top
    dict set pins VRING [list metal3 0 $y1 $ring_vring_w $top]

    set rounded {}
    dict for {net pin} $pins {
        set numbers {}
        foreach value [lrange $pin 1 end] {lappend numbers [expr {round($value * 200.0) / 200.0}]}
        dict set rounded $net [list [lindex $pin 0] {*}$numbers]
    }
    return $rounded
}

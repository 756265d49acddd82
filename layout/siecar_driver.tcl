source [file join [file dirname [info script]] draw.tcl]

# ARRAY FLOORPLAN
# One row of nfet_g5v0d10v5 fingers (W = 1, L = 0.6) on a 0.89 um pitch. Each
# island is its own diffusion, one empty poly slot apart. Group a is split
# across both ends, the two bd groups stand either side of c, and a replica
# finger sits on either side of c, so the row and the replica are
# mirror-symmetric about the same centre at every drive setting. Strip nets
# run left to right.
set drv_pitch 0.89
set drv_islands {
    XDUML   1 VSS     {VSS VSS}
    XDRVa1 11 gate_a  {VSS TANK}
    XDRVb  22 gate_bd {VSS TANK}
    XREP1   1 vg      {VSS vd}
    XDRVc  22 gate_c  {VSS TANK}
    XREP2   1 vg      {vd VSS}
    XDRVd  22 gate_bd {VSS TANK}
    XDRVa2 11 gate_a  {TANK VSS}
    XDUMR   1 VSS     {VSS VSS}
}
set drv_ring_gap 0.5        ;# diffusion to guard ring, over the 0.37 um MV rule
set drv_first_gate 1.54     ;# puts the guard ring's outer edge at x = 0
set drv_origin_y 3.855      ;# device origin; the VSS strap below starts at y = 0

# Straps for the pulse current. The drain's peak is 2.37 mA (ff_cold, from
# the driver bench). The kit's average limits at 90 C are 2.8 mA/um for
# metal1 and 6.8 mA/um for metal3, so the 3 um VSS strap on metal1 carries
# 8.4 mA and the 2 um TANK strap on metal3 13.6 mA, over 3.5 times the peak.
set drv_vss_strap 3.0
set drv_tank_strap {0.3 2.3}

# Top-side tracks above the ring, relative to the device origin
set drv_vd_track {2.2 2.6}
set drv_vg_track {3.0 3.4}
set drv_gate_bus {gate_c {3.8 4.3} gate_bd {4.7 5.2} gate_a {5.6 6.1}}

proc draw_array {trunks} {
    global drv_pitch drv_islands drv_ring_gap drv_first_gate drv_origin_y
    global drv_vss_strap drv_tank_strap drv_vd_track drv_vg_track drv_gate_bus
    set yd $drv_origin_y
    set half [expr {$drv_pitch / 2.0}]

    # Diffusion and pad heights of the generator's device with its gate
    # contacted on top only
    set diff_y1 [expr {$yd - 0.655}]
    set diff_y2 [expr {$yd + 0.345}]
    set bar_y1 [expr {$yd + 0.505}]
    set bar_y2 [expr {$yd + 0.865}]
    set bar_via [expr {$yd + 0.685}]

    # ISLANDS
    set slot 0
    set strips {}
    set gates {}
    foreach {name fingers gate ends} $drv_islands {
        set center [expr {$drv_first_gate + ($slot + ($fingers - 1) / 2.0) * $drv_pitch}]
        device nfet_g5v0d10v5 $name $center $yd w 1 l 0.6 nf $fingers guard 0 topc 1 botc 0
        set first [expr {$drv_first_gate + $slot * $drv_pitch}]
        set last [expr {$first + ($fingers - 1) * $drv_pitch}]
        lassign $ends left right
        for {set j 0} {$j <= $fingers} {incr j} {
            set net [expr {$j % 2 ? $right : $left}]
            lappend strips [list $name [expr {$first - $half + $j * $drv_pitch}] $net]
        }
        dict set gates $name [list $first $last $gate $ends]
        incr slot [expr {$fingers + 1}]
    }
    set last_gate [expr {$drv_first_gate + ($slot - 2) * $drv_pitch}]

    # GUARD RING AND VSS STRAP
    set ring_x1 [expr {$drv_first_gate - 0.54 - $drv_ring_gap - 0.5}]
    set ring_x2 [expr {$last_gate + 0.54 + $drv_ring_gap + 0.5}]
    set ring_y1 [expr {$diff_y1 - $drv_ring_gap - 0.5}]
    set ring_y2 [expr {$yd + 0.785 + 0.45 + 0.5}]
    tap_ring mvpsubdiff $ring_x1 $ring_y1 $ring_x2 $ring_y2
    set strap_y2 [expr {$diff_y1 - 0.2}]
    set strap_y1 [expr {$strap_y2 - $drv_vss_strap}]
    rect metal1 $ring_x1 $strap_y1 $ring_x2 $strap_y2

    # SOURCES, DRAINS AND REPLICA DRAINS
    lassign $drv_tank_strap tank_y1 tank_y2
    set vd_y [expr {$yd + 0.5 * ([lindex $drv_vd_track 0] + [lindex $drv_vd_track 1])}]
    set vd_x {}
    foreach strip $strips {
        lassign $strip name x net
        switch $net {
            VSS {
                rect metal1 [expr {$x - 0.115}] $strap_y2 [expr {$x + 0.115}] $diff_y1
            }
            TANK {
                rect metal1 [expr {$x - 0.16}] $diff_y1 [expr {$x + 0.16}] $diff_y2
                rect via1 [expr {$x - 0.13}] [expr {$diff_y1 + 0.07}] [expr {$x + 0.13}] [expr {$diff_y2 - 0.07}]
                rect metal2 [expr {$x - 0.2}] $tank_y1 [expr {$x + 0.2}] $diff_y2
                rect metal2 [expr {$x - 0.3}] $tank_y1 [expr {$x + 0.3}] $tank_y2
                rect via2 [expr {$x - 0.2}] [expr {$tank_y1 + 0.1}] [expr {$x + 0.2}] [expr {$tank_y2 - 0.1}]
            }
            vd {
                rect metal1 [expr {$x - 0.16}] $diff_y1 [expr {$x + 0.16}] $diff_y2
                rect via1 [expr {$x - 0.13}] [expr {$diff_y1 + 0.07}] [expr {$x + 0.13}] [expr {$diff_y2 - 0.07}]
                rect metal2 [expr {$x - 0.2}] $diff_y1 [expr {$x + 0.2}] [expr {$vd_y + 0.19}]
                via via1 $x $vd_y 0.38
                lappend vd_x $x
            }
        }
    }
    rect metal3 $ring_x1 $tank_y1 $ring_x2 $tank_y2

    # GATES
    # Every group's gate bar rises to its own bus at every other finger. The
    # buses are stacked by reach, c lowest and a highest, so no riser crosses
    # another group's bus. The replica's pad reaches away from its drain, so
    # its vg riser clears the vd riser. The dummies' pads run out to the ring.
    set vg_y [expr {$yd + 0.5 * ([lindex $drv_vg_track 0] + [lindex $drv_vg_track 1])}]
    set gate_x {}
    set vg_x {}
    set bus_x {}
    dict for {name island} $gates {
        lassign $island first last gate ends
        switch -glob $gate {
            gate_* {
                set bus_y2 [expr {$yd + [lindex [dict get $drv_gate_bus $gate] 1]}]
                rect metal1 [expr {$first - 0.23}] $bar_y1 [expr {$last + 0.23}] $bar_y2
                for {set x [expr {$first + $drv_pitch}]} {$x < $last} {set x [expr {$x + 2 * $drv_pitch}]} {
                    via via1 $x $bar_via 0.32
                    rect metal2 [expr {$x - 0.19}] $bar_via [expr {$x + 0.19}] $bus_y2
                    lappend gate_x $x
                    dict lappend bus_x $gate $x
                }
            }
            vg {
                set away [expr {[lindex $ends 1] eq "vd" ? -1 : 1}]
                set x [expr {$first + $away * 0.42}]
                rect metal1 [expr {min($first - 0.23, $x - 0.2)}] $bar_y1 [expr {max($first + 0.23, $x + 0.2)}] $bar_y2
                via via1 $x $bar_via 0.32
                rect metal2 [expr {$x - 0.19}] $bar_via [expr {$x + 0.19}] [expr {$vg_y + 0.19}]
                via via1 $x $vg_y 0.38
                lappend vg_x $x
            }
            VSS {
                set edge [expr {$first < 0.5 * ($ring_x1 + $ring_x2) ? $ring_x1 + 0.25 : $ring_x2 - 0.25}]
                rect metal1 [expr {min($first - 0.23, $edge)}] $bar_y1 [expr {max($first + 0.23, $edge)}] $bar_y2
            }
        }
    }

    # TRACKS AND GATE BUSES
    # Bus a runs left to its trunk on metal2. Buses c and bd leave from their
    # first riser on metal3, over group a's risers, to their own trunks.
    set vd_x2 [expr {[tcl::mathfunc::max {*}$vd_x] + 0.3}]
    set vg_x2 [expr {[tcl::mathfunc::max {*}$vg_x] + 0.3}]
    set vd1 [expr {$yd + [lindex $drv_vd_track 0]}]
    set vd2 [expr {$yd + [lindex $drv_vd_track 1]}]
    set vg1 [expr {$yd + [lindex $drv_vg_track 0]}]
    set vg2 [expr {$yd + [lindex $drv_vg_track 1]}]
    set x_vd [dict get $trunks vd]
    set x_vg [dict get $trunks vg]
    rect metal1 [expr {$x_vd - 0.3}] $vd1 $vd_x2 $vd2
    rect metal1 [expr {$x_vg - 0.3}] $vg1 $vg_x2 $vg2
    tag vd metal1 [expr {$x_vd - 0.3}] $vd1 $vd_x2 $vd2
    tag vg metal1 [expr {$x_vg - 0.3}] $vg1 $vg_x2 $vg2
    set bus_mid {}
    dict for {net xs} $bus_x {
        lassign [dict get $drv_gate_bus $net] b1 b2
        set y1 [expr {$yd + $b1}]
        set y2 [expr {$yd + $b2}]
        set y [expr {0.5 * ($y1 + $y2)}]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set x_trunk [dict get $trunks $net]
        if {$net eq "gate_a"} {
            rect metal2 [expr {$x_trunk - 0.3}] $y1 $x2 $y2
        } else {
            rect metal2 [expr {$x1 - 0.3}] $y1 $x2 $y2
            via via2 $x1 $y
            rect metal3 [expr {$x_trunk - 0.25}] [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        }
        tag $net metal2 [expr {$x1 - 0.3}] $y1 $x2 $y2
        dict set bus_mid $net $y
    }

    return [dict create x1 $ring_x1 x2 $ring_x2 top [expr {$yd + 6.1}] \
                risers [lsort -real [concat $gate_x $vg_x $vd_x]] \
                vd $vd_y vg $vg_y vg_end $vg_x2 gates $bus_mid \
                vss [expr {$ring_y2 - 0.25}] tank $drv_tank_strap strap [list $strap_y1 $strap_y2]]
}

# SUPPORT FLOORPLAN
# Trunks on metal3 in a channel at the left join the metal2 buses of the
# device rows above the array to each other and to the array's tracks. The
# trunks that reach down into the array come first, gate_c and gate_bd in
# the order of their buses, so that the metal3 exits of those buses cross no
# other trunk.
set sup_trunks {
    VSS 0.6 vd 1.6 vg 2.6 gate_c 3.6 gate_bd 4.6 gate_a 5.6 VDD 6.6 VBN 7.6 pg 8.6
    vdg 9.6 modin 10.6 xa 11.6 fd 12.6 enb 13.6 dis_c 14.6 dis_bd 15.6
}
set sup_row_x 16.8          ;# first device of every row
set sup_bus_pitch 0.9
set sup_bus_width 0.4
set sup_gap 0.6             ;# bus to device, and between rows
set sup_res_pitch 0.83      ;# the kit's pitch for res_high_po_0p35

# Geometry of a kit MOS drawn with its gate contacted on top and a guard ring
# with metal1 on both sides, centred at x, its ring's bottom edge at yb
proc mos_shape {device x yb nf w l} {
    set pitch [expr {$l + 0.29}]
    set hv [expr {[string match *g5v0* $device] || [string match *03v3* $device]}]
    set ptype [string match pfet* $device]
    set side [expr {$nf * $pitch / 2.0 + ($hv ? 0.67 : 0.57)}]
    set half_x [expr {$side + ($hv ? 0.145 : 0.085)}]
    set half_y [expr {$w / 2.0 + ($hv ? 0.955 : ($ptype ? 0.74 : 0.715))}]
    set y0 [expr {$yb + $half_y}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    return [dict create x $x y0 $y0 side $side half_x $half_x half_y $half_y \
                strips $strips gates $gates \
                bar [list [expr {$y0 + $w / 2.0 + 0.06}] [expr {$y0 + $w / 2.0 + 0.2}]] \
                well [list [expr {$side + 0.265}] [expr {$w / 2.0 + 0.92}]]]
}

# One row of devices with their bottoms at yb, left to right from x0. Items:
#   mos NAME DEVICE NF W L {STRIP NETS} GATE BODY GAP
#   res NAME L {BOTTOM TOP} GAP          (res_high_po_0p35)
#   chain NAME UNITS L {FIRST LAST} GAP  (series units joined at alternate ends)
# Sources, drains, bodies and bottom heads drop on metal1 to the buses below
# (below lists their nets from the bottom up); gates and top heads rise to the
# buses above. Returns the buses, the row's top and its right end.
proc sup_row {x0 yb items below above} {
    global sup_bus_pitch sup_gap sup_res_pitch

    set bus_y {}
    set index 0
    foreach net $below {
        dict set bus_y $net [expr {$yb - $sup_gap - ([llength $below] - 1 - $index) * $sup_bus_pitch}]
        incr index
    }

    # Heights first, so the buses above clear the tallest device
    set top $yb
    foreach item $items {
        switch [lindex $item 0] {
            mos {
                lassign $item kind name device nf w l
                set shape [mos_shape $device 0 $yb $nf $w $l]
                set top [expr {max($top, $yb + 2 * [dict get $shape half_y])}]
            }
            res - chain {
                set l [lindex $item [expr {[lindex $item 0] eq "res" ? 2 : 3}]]
                set top [expr {max($top, $yb + $l + 4.16)}]
            }
        }
    }
    set index 0
    foreach net $above {
        dict set bus_y "$net+" [expr {$top + $sup_gap + 0.2 + $index * $sup_bus_pitch}]
        incr index
    }

    set ends {}
    set cursor $x0
    set placed {}
    foreach item $items {
        switch [lindex $item 0] {
            mos {
                lassign $item kind name device nf w l strips gate body gap
                set probe [mos_shape $device 0 $yb $nf $w $l]
                set x [expr {$cursor + [dict get $probe half_x]}]
                set shape [mos_shape $device $x $yb $nf $w $l]
                set y0 [dict get $shape y0]
                device $device $name $x $y0 w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100 viagr 100
                foreach sx [dict get $shape strips] net $strips {
                    sup_drop $sx $y0 [dict get $bus_y $net] 0.115
                    dict lappend ends $net $sx
                }
                set bx [expr {$x - [dict get $shape side]}]
                sup_drop $bx $y0 [dict get $bus_y $body] 0.115
                dict lappend ends $body $bx
                lassign [dict get $shape bar] b1 b2
                set gx [dict get $shape gates]
                rect metal1 [expr {[lindex $gx 0] - 0.15}] $b1 [expr {[lindex $gx end] + 0.15}] $b2
                set rise [lindex $gx [expr {[llength $gx] / 2}]]
                sup_rise $rise $b1 [dict get $bus_y "$gate+"] 0.15
                dict lappend ends "$gate+" $rise
                dict set placed $name $shape
                set cursor [expr {$x + [dict get $probe half_x] + $gap}]
            }
            res {
                lassign $item kind name l nets gap
                lassign $nets bottom top_net
                set x [expr {$cursor + 0.175}]
                set y0 [expr {$yb + $l / 2.0 + 2.08}]
                device res_high_po_0p35 $name $x $y0 l $l guard 0
                sup_drop $x [expr {$y0 - $l / 2.0 - 1.0}] [dict get $bus_y $bottom] 0.125
                sup_rise $x [expr {$y0 + $l / 2.0 + 1.0}] [dict get $bus_y "$top_net+"] 0.125
                dict lappend ends $bottom $x
                dict lappend ends "$top_net+" $x
                set cursor [expr {$x + 0.175 + $gap}]
            }
            chain {
                lassign $item kind name units l nets gap
                lassign $nets first last
                set y0 [expr {$yb + $l / 2.0 + 2.08}]
                set low [expr {$y0 - $l / 2.0 - 1.0}]
                set high [expr {$y0 + $l / 2.0 + 1.0}]
                for {set k 0} {$k < $units} {incr k} {
                    set x [expr {$cursor + 0.175 + $k * $sup_res_pitch}]
                    device res_high_po_0p35 $name$k $x $y0 l $l guard 0
                    if {$k > 0} {
                        set join [expr {$k % 2 ? $high : $low}]
                        rect metal1 [expr {$x - $sup_res_pitch - 0.125}] [expr {$join - 0.2}] \
                            [expr {$x + 0.125}] [expr {$join + 0.2}]
                    }
                }
                set x1 [expr {$cursor + 0.175}]
                set x2 [expr {$x1 + ($units - 1) * $sup_res_pitch}]
                sup_drop $x1 $low [dict get $bus_y $first] 0.125
                dict lappend ends $first $x1
                if {$units % 2} {
                    sup_rise $x2 $high [dict get $bus_y "$last+"] 0.125
                    dict lappend ends "$last+" $x2
                } else {
                    sup_drop $x2 $low [dict get $bus_y $last] 0.125
                    dict lappend ends $last $x2
                }
                set cursor [expr {$x2 + 0.175 + $gap}]
            }
        }
    }

    set buses {}
    dict for {key y} $bus_y {
        if {[dict exists $ends $key]} {
            set xs [dict get $ends $key]
            dict set buses $key [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    set bus_top [expr {[llength $above] ? [dict get $bus_y "[lindex $above end]+"] + 0.2 : $top}]
    return [dict create buses $buses top $bus_top right $cursor placed $placed]
}

# Metal1 drop from a terminal at y down to a bus at y_bus, with its via
proc sup_drop {x y y_bus half} {
    rect metal1 [expr {$x - $half}] [expr {$y_bus - 0.16}] [expr {$x + $half}] $y
    via via1 $x $y_bus 0.32
}

proc sup_rise {x y y_bus half} {
    rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y_bus + 0.16}]
    via via1 $x $y_bus 0.32
}

# Centre of the gap between the array's metal2 risers nearest to x, where a
# via stack can land on the ring or a track
proc free_x {risers x} {
    set best ""
    foreach a [lrange $risers 0 end-1] b [lrange $risers 1 end] {
        if {$b - $a < 1.5} continue
        set middle [expr {0.5 * ($a + $b)}]
        if {$best eq "" || abs($middle - $x) < abs($best - $x)} {
            set best $middle
        }
    }
    return $best
}

# MIM capacitor centred on (x, y). Its bottom plate (metal3) runs down to the
# array's guard ring and lands on VSS between the risers.
proc sup_mim {name x y size array} {
    device cap_mim_m3_1 $name $x $y w $size l $size
    set half [expr {$size / 2.0}]
    set drop [free_x [dict get $array risers] [expr {$x + $half - 1.0}]]
    set ring [dict get $array vss]
    rect metal3 [expr {$drop - 0.3}] [expr {$ring - 0.3}] [expr {$drop + 0.3}] [expr {$y - $half}]
    stack $drop $ring metal1 metal3
}

proc draw_support {array} {
    global sup_trunks sup_row_x sup_bus_pitch sup_bus_width sup_gap

    # ROW A: bias, gate-drive and hold nfets, the follower
    # Devices of L = 0.15 with two fingers are drawn as two single-finger
    # devices, since mos_shape's strip pitch holds for the longer channels only.
    set below {VSS pg vg xa gate_a gate_c gate_bd fd vd}
    set yb [expr {[dict get $array top] + 1.0 + ([llength $below] - 1) * $sup_bus_pitch + $sup_gap}]
    set row_a [sup_row $sup_row_x $yb {
        {mos XMB nfet_01v8 1 2 2 {VSS pg} VBN VSS 0.5}
        {mos XSNK nfet_01v8 1 1 2 {VSS vg} VBN VSS 0.5}
        {mos XNA nfet_01v8_lvt 1 2 0.15 {VSS xa} modin VSS 0.5}
        {mos XNBA nfet_01v8 1 1 0.15 {VSS gate_a} xa VSS 0.5}
        {mos XNBC nfet_01v8 1 1 0.15 {VSS gate_c} xa VSS 0.5}
        {mos XNBBDa nfet_01v8 1 1 0.15 {VSS gate_bd} xa VSS 0.5}
        {mos XNBBDb nfet_01v8 1 1 0.15 {gate_bd VSS} xa VSS 1.5}
        {mos XFOL nfet_03v3_nvt 2 5 0.5 {vg fd vg} vdg VSS 1.5}
        {mos XVDD nfet_01v8 1 1 0.15 {VSS vd} enb VSS 0.5}
        {mos XVGD nfet_01v8 1 1 0.15 {VSS vg} enb VSS 0.5}
        {mos XXAD nfet_01v8 1 0.5 0.15 {VSS xa} enb VSS 0.5}
        {mos XGAD nfet_01v8 1 0.5 0.15 {VSS gate_a} enb VSS 0.5}
        {mos XGCD nfet_01v8 1 0.5 0.15 {VSS gate_c} dis_c VSS 0.5}
        {mos XGBDD nfet_01v8 1 0.5 0.15 {VSS gate_bd} dis_bd VSS 0.5}
    } $below {VBN modin xa vdg enb dis_c dis_bd}]
    set buses [list [dict get $row_a buses]]

    # XCIN beside the row, its top plate up to modin
    set cin_x [expr {[dict get $row_a right] + 3.43}]
    set cin_y [expr {$yb + 2.7}]
    sup_mim XCIN $cin_x $cin_y 5 $array
    set modin_y [lindex [dict get $row_a buses modin+] 0]
    set arm [expr {$cin_x - 0.7}]
    rect metal4 [expr {$arm - 0.3}] [expr {$cin_y + 1.5}] [expr {$arm + 0.3}] $modin_y
    stack $arm $modin_y metal2 metal4
    lappend buses [list modin+ [list $modin_y $arm $arm]]

    # ROW B: vg-well pfets with the group headers, their holds, the resistors
    set below {VSS vg xa gate_a gate_c gate_bd vga vgc vgbd vd MOD modin}
    set yb [expr {[dict get $row_a top] + 0.8 + ([llength $below] - 1) * $sup_bus_pitch + $sup_gap}]
    set row_b [sup_row $sup_row_x $yb {
        {mos XPA pfet_01v8_lvt 1 2 0.35 {vg xa} modin vg 0.6}
        {mos XPGA pfet_01v8 1 2.5 0.15 {vga gate_a} xa vg 0.4}
        {mos XPGC pfet_01v8 1 2.5 0.15 {vgc gate_c} xa vg 0.4}
        {mos XPGBDa pfet_01v8 1 2.5 0.15 {vgbd gate_bd} xa vg 0.4}
        {mos XPGBDb pfet_01v8 1 2.5 0.15 {gate_bd vgbd} xa vg 0.4}
        {mos XHA pfet_01v8 1 5 0.15 {vg vga} enb vg 0.4}
        {mos XHC pfet_01v8 1 5 0.15 {vg vgc} dis_c vg 0.4}
        {mos XHBDa pfet_01v8 1 5 0.15 {vg vgbd} dis_bd vg 0.4}
        {mos XHBDb pfet_01v8 1 5 0.15 {vgbd vg} dis_bd vg 1.5}
        {mos XHAD nfet_01v8 1 0.5 0.15 {VSS vga} enb VSS 0.5}
        {mos XHCD nfet_01v8 1 0.5 0.15 {VSS vgc} dis_c VSS 0.5}
        {mos XHBDD nfet_01v8 1 0.5 0.15 {VSS vgbd} dis_bd VSS 1.5}
        {res XRZ 5 {vd vz} 0.48}
        {res XRG 2 {vd vdg} 1.5}
        {chain XRIN 8 5 {MOD modin} 1.0}
    } $below {modin xa enb dis_c dis_bd vz vdg}]
    lappend buses [dict get $row_b buses]
    sup_well [dict get $row_b placed] {XPA XPGA XPGC XPGBDa XPGBDb XHA XHC XHBDa XHBDb}

    # ROW C: the PMOS mirror, XPM at the centre of XPB's two halves
    set below {VDD pg vd}
    set yb [expr {[dict get $row_b top] + 0.8 + ([llength $below] - 1) * $sup_bus_pitch + $sup_gap}]
    set row_c [sup_row $sup_row_x $yb {
        {mos XPBa pfet_01v8 2 2 2 {VDD pg VDD} pg VDD -0.17}
        {mos XPM pfet_01v8 11 2 2 {VDD vd VDD vd VDD vd VDD vd VDD vd VDD vd} pg VDD -0.17}
        {mos XPBb pfet_01v8 2 2 2 {VDD pg VDD} pg VDD 0}
    } $below {pg}]
    lappend buses [dict get $row_c buses]
    sup_well [dict get $row_c placed] {XPBa XPM XPBb}

    # ROW D: standby switches on VDD and the decode
    set below {VSS VDD pg fd enb dis_c dis_bd nc nbd}
    set yb [expr {[dict get $row_c top] + 0.8 + ([llength $below] - 1) * $sup_bus_pitch + $sup_gap}]
    set row_d [sup_row $sup_row_x $yb {
        {mos XPGU pfet_01v8 1 1 0.15 {VDD pg} EN VDD 0.4}
        {mos XFSWa pfet_01v8 1 5 0.35 {VDD fd} enb VDD 0.4}
        {mos XFSWb pfet_01v8 1 5 0.35 {fd VDD} enb VDD 0.4}
        {mos XFSWc pfet_01v8 1 5 0.35 {VDD fd} enb VDD 0.4}
        {mos XFSWd pfet_01v8 1 5 0.35 {fd VDD} enb VDD 0.4}
        {mos XENP pfet_01v8 1 1 0.15 {VDD enb} EN VDD 0.4}
        {mos XCPE pfet_01v8 1 1 0.15 {VDD dis_c} EN VDD 0.4}
        {mos XCPD pfet_01v8 1 1 0.15 {dis_c VDD} DRIVE0 VDD 0.4}
        {mos XBPE pfet_01v8 1 1 0.15 {VDD dis_bd} EN VDD 0.4}
        {mos XBPD pfet_01v8 1 1 0.15 {dis_bd VDD} DRIVE1 VDD 1.5}
        {mos XENN nfet_01v8 1 0.5 0.15 {VSS enb} EN VSS 0.5}
        {mos XCNE nfet_01v8 1 1 0.15 {nc dis_c} EN VSS 0.5}
        {mos XCND nfet_01v8 1 1 0.15 {VSS nc} DRIVE0 VSS 0.5}
        {mos XCNH nfet_01v8 1 0.5 0.15 {VSS nc} enb VSS 0.5}
        {mos XBNE nfet_01v8 1 1 0.15 {nbd dis_bd} EN VSS 0.5}
        {mos XBND nfet_01v8 1 1 0.15 {VSS nbd} DRIVE1 VSS 0.5}
        {mos XBNH nfet_01v8 1 0.5 0.15 {VSS nbd} enb VSS 0}
    } $below {EN DRIVE0 DRIVE1 enb}]
    lappend buses [dict get $row_d buses]
    sup_well [dict get $row_d placed] {XPGU XFSWa XFSWb XFSWc XFSWd XENP XCPE XCPD XBPE XBPD}

    # XCG AND XCZ
    # Above the rows, far enough apart that each plate clears the other's capm
    # by 1.34 um. Their bottom plates drop to a VSS strip below them. XCG's top
    # plate reaches the vg trunk on metal4 under the capacitors, and XCZ's runs
    # down on metal4 to vz beside row B.
    set vss_y [expr {[dict get $row_d top] + 0.8}]
    set vg_y [expr {$vss_y + 1.2}]
    set mim_y [expr {$vg_y + 1.2 + 11.0}]
    set cg_x [expr {$sup_row_x + 13.0}]
    set cz_x [expr {$cg_x + 25.2}]
    set strip_x2 $sup_row_x
    foreach {name x} [list XCG $cg_x XCZ $cz_x] {
        device cap_mim_m3_1 $name $x $mim_y w 22 l 22
        set drop [expr {$x + 10.0}]
        rect metal3 [expr {$drop - 0.3}] [expr {$vss_y - 0.3}] [expr {$drop + 0.3}] [expr {$mim_y - 11.0}]
        via via2 $drop $vss_y
        set strip_x2 $drop
    }
    rect metal2 [expr {[dict get $sup_trunks VSS] - 0.3}] [expr {$vss_y - 0.2}] [expr {$strip_x2 + 0.3}] [expr {$vss_y + 0.2}]
    lappend buses [list VSS [list $vss_y $strip_x2 $strip_x2]]

    set vg_x [dict get $sup_trunks vg]
    set arm [expr {$cg_x - 9.0}]
    rect metal4 [expr {$vg_x - 0.3}] [expr {$vg_y - 0.3}] [expr {$arm + 0.3}] [expr {$vg_y + 0.3}]
    rect metal4 [expr {$arm - 0.3}] [expr {$vg_y - 0.3}] [expr {$arm + 0.3}] [expr {$mim_y - 9.0}]
    via via3 $vg_x $vg_y
    set vg_top $vg_y

    set vz_y [lindex [dict get $row_b buses vz+] 0]
    set arm [expr {$cz_x - 9.0}]
    rect metal4 [expr {$arm - 0.3}] $vz_y [expr {$arm + 0.3}] [expr {$mim_y - 9.0}]
    stack $arm $vz_y metal2 metal4
    lappend buses [list vz+ [list $vz_y [lindex [dict get $row_b buses vz+] 1] $arm]]
    set top [expr {$mim_y + 11.0 + 1.0}]

    # BUSES AND TRUNKS
    set taps {}
    foreach row $buses {
        dict for {key bus} $row {
            lassign $bus y x1 x2
            set net [string trimright $key +]
            if {$net in {MOD EN DRIVE0 DRIVE1}} {
                set x1 0.2
            } elseif {[dict exists $sup_trunks $net]} {
                set x1 [expr {[dict get $sup_trunks $net] - 0.3}]
            }
            set half [expr {$sup_bus_width / 2.0}]
            rect metal2 [expr {$x1 - 0.2}] [expr {$y - $half}] [expr {$x2 + 0.2}] [expr {$y + $half}]
            if {[dict exists $sup_trunks $net]} {
                dict lappend taps $net $y
            }
        }
    }
    dict for {net x} $sup_trunks {
        set ys [dict get $taps $net]
        foreach y $ys {
            via via2 $x $y
        }
        switch -glob $net {
            VSS {lappend ys [dict get $array vss]; stack $x [dict get $array vss] metal1 metal3}
            vd {lappend ys [dict get $array vd]; stack $x [dict get $array vd] metal1 metal3}
            vg {lappend ys [dict get $array vg] $vg_top; stack $x [dict get $array vg] metal1 metal3}
            gate_a {lappend ys [dict get $array gates gate_a]; stack $x [dict get $array gates gate_a] metal2 metal3}
            gate_* {lappend ys [dict get $array gates $net]}
            VDD - VBN {lappend ys $top}
        }
        rect metal3 [expr {$x - 0.25}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.25}] [tcl::mathfunc::max {*}$ys]
    }

    return [dict create top $top buses $buses]
}

# One n-well over a row's pfets, so that they share it
proc sup_well {placed names} {
    set x1 {}
    set x2 {}
    set y1 {}
    set y2 {}
    foreach name $names {
        set shape [dict get $placed $name]
        lassign [dict get $shape well] half_x half_y
        set x [dict get $shape x]
        set y [dict get $shape y0]
        lappend x1 [expr {$x - $half_x}]
        lappend x2 [expr {$x + $half_x}]
        lappend y1 [expr {$y - $half_y}]
        lappend y2 [expr {$y + $half_y}]
    }
    rect nwell [tcl::mathfunc::min {*}$x1] [tcl::mathfunc::min {*}$y1] \
        [tcl::mathfunc::max {*}$x2] [tcl::mathfunc::max {*}$y2]
}

# MAIN
load siecar_driver -force
box 0um 0um 0um 0um
set array [draw_array [dict filter $sup_trunks key vd vg gate_*]]
set support [draw_support $array]

# PORTS AND PROBED NETS
# The benches probe the bias, gate-level and gate-drive nets by name, and the
# loop-gain bench opens the loop across XRG between vd and vdg.
set top [dict get $support top]
lassign [dict get $array strap] strap_y1 strap_y2
tag VSS metal1 [dict get $array x1] $strap_y1 [dict get $array x2] $strap_y2
lassign [dict get $array tank] tank_y1 tank_y2
tag TANK metal3 [dict get $array x1] $tank_y1 [dict get $array x2] $tank_y2
foreach net {VDD VBN} {
    set x [dict get $sup_trunks $net]
    pin_label $net metal3 [expr {$x - 0.25}] [expr {$top - 1.0}] [expr {$x + 0.25}] $top
}
foreach row [dict get $support buses] {
    dict for {key bus} $row {
        set net [string trimright $key +]
        lassign $bus y x1 x2
        if {$net in {MOD EN DRIVE0 DRIVE1}} {
            pin_label $net metal2 0.0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
        } elseif {$net in {pg vdg modin xa vz fd enb dis_c dis_bd vga vgc vgbd nc nbd}} {
            tag $net metal2 [expr {$x2 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        }
    }
}

select top cell
gds write siecar_driver.gds
quit -noprompt

source [file join [file dirname [info script]] draw.tcl]

# FLOORPLAN
# The core stands at the left above a channel whose pins face the search
# logic on the bottom edge (EN, D7..D0, CAR). A column right of the core holds,
# from the bottom, the restorer (mirrored, so VRING faces the core) with the
# modulator beside it, the driver (turned half round, so TANK and VSS face the
# tank and the control pins face the right edge) and the tank (turned a
# quarter, TANK bus on the right edge). The supply trunks run in the gap
# between the core and the column.
set edge_margin 1.0         ;# left edge to the core
set channel 16.0            ;# bottom edge to the core
set trunk_gap 12.0          ;# core to the column
set restorer_lift 2.0       ;# restorer above the core's VSS rail
set gap_below_driver 16.0
set gap_above_driver 12.0
set right_margin 14.0       ;# driver to the right edge
set track_y0 3.0
set track_pitch 1.6
set track_width 0.5
set tracks {CAR EN IBIAS VBN RO_B RO VREF}

# Straps for the pulse current. The driver's drain peaks at 2.37 mA, and the
# coil's current at 10 mA (5.7 mA rms at the specification's drive). The
# kit's average limits at 90 C are 6.8 mA/um on metal3 and metal4, so each
# 4 um strap or trunk carries 27 mA, 11 times the drain's peak and 2.7 times
# the coil's, which reverses every cycle. The coil's current runs up the 5 um
# TANK riser into the tank's bus, and from the tank's VDD pin down the VDD
# trunk to the strap and VDD pin above the driver.
set strap 4.0
set tank_riser 5.0
set tank_via_reach 8.0      ;# via4 array along the tank's bus either side of its pin

set layout_dir [file join [file dirname [info script]] .. build layout]
set kit_mag [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]

# BLOCK PINS
# Each block's size and pin rectangles are read from its GDS when the macro
# is drawn, so the wiring follows a block that moves.
proc block_pins {cell names} {
    load $cell
    select top cell
    set bbox [lmap value [box values] {expr {$value * 0.005}}]
    set pins {}
    foreach name $names {
        if {[catch {findlabel $name}]} {
            error "$cell has no pin $name"
        }
        dict set pins $name [lmap value [box values] {expr {$value * 0.005}}]
    }
    select clear
    return [dict create bbox $bbox pins $pins]
}

proc turn {orient x y} {
    switch $orient {
        0 {return [list $x $y]}
        90 {return [list $y [expr {-$x}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list [expr {-$y}] $x]}
        h {return [list [expr {-$x}] $y]}
        v {return [list $x [expr {-$y}]]}
    }
}

proc turn_rect {orient rect dx dy} {
    lassign $rect x1 y1 x2 y2
    lassign [turn $orient $x1 $y1] a1 b1
    lassign [turn $orient $x2 $y2] a2 b2
    return [list [expr {min($a1, $a2) + $dx}] [expr {min($b1, $b2) + $dy}] \
                 [expr {max($a1, $a2) + $dx}] [expr {max($b1, $b2) + $dy}]]
}

# Places a block turned by orient with its bounding box's lower-left corner
# at (x, y), and returns its placed box and pin rectangles
proc put {block cell instance orient x y} {
    lassign [turn_rect $orient [dict get $block bbox] 0 0] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    box 0um 0um 0um 0um
    getcell $cell child ll $orient
    identify $instance
    select cell $instance
    move to [um $x] [um $y]
    select clear
    set pins {}
    dict for {name rect} [dict get $block pins] {
        dict set pins $name [turn_rect $orient $rect $dx $dy]
    }
    return [dict create box [turn_rect $orient [dict get $block bbox] $dx $dy] pins $pins]
}

proc pin {placed name} {
    return [dict get $placed pins $name]
}

proc middle {a b} {
    return [expr {($a + $b) / 2.0}]
}

# WIRES
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Contact and via1 on a kit cell's li1 pin. The pads are taller than wide,
# so the kit's A and B pins, 0.46 um apart, keep their metal 0.2 um apart.
proc li_pin {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Pin on the macro's edge, a port numbered in the schematic's order
set port_order {VDD VSS EN DRIVE1 DRIVE0 VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 DATA CAR TANK}
set port_kind {VDD {inout power} VSS {inout ground} VREF {input analog} IBIAS {input analog}
               CAR {output signal} TANK {output analog}}

proc edge_pin {name layer x1 y1 x2 y2} {
    global port_order port_kind
    pin_label $name $layer $x1 $y1 $x2 $y2
    port make [expr {[lsearch $port_order $name] + 1}]
    set kind [expr {[dict exists $port_kind $name] ? [dict get $port_kind $name] : {input signal}}]
    port class [lindex $kind 0]
    port use [lindex $kind 1]
}

# READ BLOCKS
foreach block {siecar_core siecar_restorer siecar_driver siecar_tank} {
    gds read [file join $layout_dir $block.gds]
}
load [file join $kit_mag sky130_fd_sc_hd__xor2_1.mag]
load [file join $kit_mag sky130_fd_sc_hd__tapvpwrvgnd_1.mag]

set core_block [block_pins siecar_core {VDD VSS EN VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 VRING VBN RO RO_B}]
set restorer_block [block_pins siecar_restorer {VDD VSS EN VRING VBN RO RO_B CAR}]
set driver_block [block_pins siecar_driver {VDD VSS EN DRIVE1 DRIVE0 VBN MOD TANK}]
set tank_block [block_pins siecar_tank {VDD TANK}]
set xor_block [block_pins sky130_fd_sc_hd__xor2_1 {A B X}]

load siecar_top

# PLACEMENT
set core [put $core_block siecar_core XCORE 0 $edge_margin $channel]
lassign [dict get $core box] core_x1 core_y1 core_x2 core_y2
lassign [pin $core VDD] vdd_x1 vdd_y1 vdd_x2 vdd_y2
lassign [pin $core VSS] vss_x1 vss_y1 vss_x2 vss_y2

set column_x [expr {$core_x2 + $trunk_gap}]
set restorer [put $restorer_block siecar_restorer XRESTORE h $column_x [expr {$vss_y2 + $restorer_lift}]]
lassign [dict get $restorer box] rest_x1 rest_y1 rest_x2 rest_y2

lassign [dict get $tank_block bbox] x1 y1 x2 y2
set right_x [expr {$column_x + $y2 - $y1}]
lassign [dict get $driver_block bbox] x1 y1 x2 y2
set driver [put $driver_block siecar_driver XDRIVE 180 [expr {$right_x - $right_margin - ($x2 - $x1)}] \
    [expr {$rest_y2 + $gap_below_driver}]]
lassign [dict get $driver box] drv_x1 drv_y1 drv_x2 drv_y2
set tank [put $tank_block siecar_tank XTANK 90 $column_x [expr {$drv_y2 + $gap_above_driver}]]
lassign [dict get $tank box] tank_x1 tank_y1 tank_x2 tank_y2

# Modulator row: tap, XOR, tap, below the supply straps right of the restorer
set row_x [expr {$rest_x2 + 9.0}]
set row_y [expr {$channel + 2.0}]
copy_at sky130_fd_sc_hd__tapvpwrvgnd_1 XTAP1 $row_x $row_y
copy_at sky130_fd_sc_hd__xor2_1 XMOD [expr {$row_x + 0.46}] $row_y
copy_at sky130_fd_sc_hd__tapvpwrvgnd_1 XTAP2 [expr {$row_x + 3.68}] $row_y
set row_x2 [expr {$row_x + 4.14}]
set xor_pins {}
dict for {name rect} [dict get $xor_block pins] {
    lassign $rect x1 y1 x2 y2
    dict set xor_pins $name [list [expr {$row_x + 0.46 + ($x1 + $x2) / 2.0}] [expr {$row_y + ($y1 + $y2) / 2.0}]]
}

# Channel tracks and verticals
set vbn_x [expr {$rest_x2 + 2.0}]
set mod_x [expr {$right_x - 11.0}]
set en_x [expr {$right_x - 8.0}]
set data_y [expr {$row_y + 4.0}]
set mod_y [expr {$row_y + 5.0}]
set index 0
foreach net $tracks {
    dict set track $net [expr {$track_y0 + $index * $track_pitch}]
    incr index
}
set vdd_trunk [list [expr {$core_x2 + 1.5}] [expr {$core_x2 + 1.5 + $strap}]]
set vss_trunk [list [expr {$core_x2 + 6.5}] [expr {$core_x2 + 6.5 + $strap}]]
set vring_x [expr {$core_x2 + 0.75}]
set drop_y [expr {$rest_y1 - 0.6}]

# CORE PINS
# D7..D0 and EN drop straight to the bottom edge
foreach net {EN D7 D6 D5 D4 D3 D2 D1 D0} {
    lassign [pin $core $net] x1 y1 x2 y2
    set x [middle $x1 $x2]
    vwire metal2 $x [expr {$y1 + 0.5}] 0.8 [expr {$x2 - $x1}]
    via via2 $x 0.8
    edge_pin $net metal3 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] 1.1
}
lassign [pin $core EN] x1 y1 x2 y2
via via2 [middle $x1 $x2] [dict get $track EN]

# The EN track's metal3 reaches EN's gates in every block with an antenna
# ratio of 481 in Magic's check, over the kit's 400. A diode on the core's
# EN drop ties the net down.
set x [expr {[middle $x1 $x2] - 2.5}]
set y [expr {$channel - 2.0}]
device diode_pw2nd_05v5 XDEN $x $y w 0.45 l 0.45
via via1 $x $y 0.38
hwire metal2 $x [middle $x1 $x2] $y 0.4
hwire metal3 [middle $x1 $x2] $en_x [dict get $track EN] $track_width
via via2 $en_x [dict get $track EN]

# IBIAS and VREF leave on the left edge
lassign [pin $core IBIAS] x1 y1 x2 y2
set y [dict get $track IBIAS]
vwire metal2 [middle $x1 $x2] [expr {$y1 + 0.5}] $y [expr {$x2 - $x1}]
via via2 [middle $x1 $x2] $y
hwire metal3 [expr {$track_width / 2.0}] [middle $x1 $x2] $y $track_width
edge_pin IBIAS metal3 0.0 [expr {$y - 0.25}] 1.5 [expr {$y + 0.25}]

lassign [pin $core VREF] x1 y1 x2 y2
set y [dict get $track VREF]
vwire metal3 [middle $x1 $x2] [expr {$y1 + 0.5}] $y 1.0
hwire metal3 [expr {$track_width / 2.0}] [middle $x1 $x2] $y $track_width
edge_pin VREF metal3 0.0 [expr {$y - 0.25}] 1.5 [expr {$y + 0.25}]

# Core outputs down to their tracks
foreach net {VBN RO_B RO} {
    lassign [pin $core $net] x1 y1 x2 y2
    set y [dict get $track $net]
    vwire metal2 [middle $x1 $x2] [expr {$y1 + 0.5}] $y [expr {$x2 - $x1}]
    via via2 [middle $x1 $x2] $y
    dict set track_from $net [middle $x1 $x2]
}

# RESTORER PINS
# Each metal3 pin steps down below the restorer to metal2, then to its track
foreach net {VRING RO_B EN CAR RO VBN} {
    lassign [pin $restorer $net] x1 y1 x2 y2
    set x [middle $x1 $x2]
    rect metal3 $x1 [expr {$y1 - 1.0}] $x2 [expr {$y1 + 0.5}]
    via via2 $x $drop_y
    if {$net eq "VRING"} {
        continue
    }
    set y [dict get $track $net]
    vwire metal2 $x $drop_y $y 0.4
    via via2 $x $y
    if {$net eq "CAR"} {
        vwire metal2 $x $y 0.8 0.4
        via via2 $x 0.8
        edge_pin CAR metal3 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] 1.1
        hwire metal3 $x [lindex [dict get $xor_pins A] 0] $y $track_width
    } elseif {$net ne "EN"} {
        hwire metal3 [dict get $track_from $net] $x $y $track_width
    }
}
hwire metal3 [dict get $track_from VBN] $vbn_x [dict get $track VBN] $track_width
via via2 $vbn_x [dict get $track VBN]

# VRING leaves the core's strap on metal3 and passes under the trunks on metal2
lassign [pin $core VRING] x1 y1 x2 y2
set y [middle $y1 $y2]
hwire metal3 [expr {$x2 - 0.5}] $vring_x $y 1.0
via via2 $vring_x $y
vwire metal2 $vring_x $y $drop_y 0.4
lassign [pin $restorer VRING] x1 y1 x2 y2
hwire metal2 $vring_x [middle $x1 $x2] $drop_y 0.4

# MODULATOR PINS
lassign [dict get $xor_pins A] x y
li_pin $x $y
vwire metal2 $x $y [dict get $track CAR] 0.26
via via2 $x [dict get $track CAR]

lassign [dict get $xor_pins B] x y
li_pin $x $y
vwire metal2 $x $y $data_y 0.26
via via2 $x $data_y
hwire metal3 $x [expr {$right_x - $track_width / 2.0}] $data_y $track_width
edge_pin DATA metal3 [expr {$right_x - 1.5}] [expr {$data_y - 0.25}] $right_x [expr {$data_y + 0.25}]

lassign [dict get $xor_pins X] x y
li_pin $x $y
vwire metal2 $x $y $mod_y 0.26
hwire metal2 $x $mod_x $mod_y 0.4

# DRIVER CONTROL PINS
# MOD and EN rise on metal2 and cross the DRIVE pins' metal2 on metal3
lassign [pin $driver DRIVE1] x1 y1 x2 y2
set switch_y [expr {$y1 - 2.0}]
foreach {net x} [list MOD $mod_x EN $en_x] {
    set from [expr {$net eq "MOD" ? $mod_y : [dict get $track EN]}]
    lassign [pin $driver $net] x1 y1 x2 y2
    set y [middle $y1 $y2]
    vwire metal2 $x $from $switch_y 0.4
    via via2 $x $switch_y
    vwire metal3 $x $switch_y $y 0.4
    via via2 $x $y
    hwire metal2 $x [expr {$x1 + 0.5}] $y 0.4
}
foreach {net x} [list DRIVE1 [expr {$right_x - 1.2}] DRIVE0 [expr {$right_x - 2.6}]] {
    lassign [pin $driver $net] x1 y1 x2 y2
    set y [middle $y1 $y2]
    hwire metal2 [expr {$x1 + 0.5}] $x $y 0.4
    via via2 $x $y
    edge_pin $net metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] $right_x [expr {$y + 0.3}]
}

# Driver's VBN down to the vertical from the channel
lassign [pin $driver VBN] x1 y1 x2 y2
set y [expr {$rest_y2 + 1.0}]
rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y1 + 0.5}]
via via2 [middle $x1 $x2] $y
hwire metal2 [middle $x1 $x2] $vbn_x $y 0.4
vwire metal2 $vbn_x [dict get $track VBN] $y 0.4

# SUPPLY
# The core's VDD and VSS rails run on to both edges: VSS on metal3 and VDD on
# a metal4 strap over its rail. In the gap right of the core the VDD trunk is
# metal4 and the VSS trunk metal3, so every strap crosses the other net's
# trunk on another metal.
lassign $vdd_trunk vdd_t1 vdd_t2
lassign $vss_trunk vss_t1 vss_t2
set strap_end [expr {$row_x2 + 2.0}]
via_array via3 $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2
rect metal4 0.0 $vdd_y1 $strap_end $vdd_y2
edge_pin VDD metal4 0.0 $vdd_y1 2.0 $vdd_y2
rect metal3 0.0 $vss_y1 $vss_t2 $vss_y2
edge_pin VSS metal3 0.0 $vss_y1 2.0 $vss_y2
via_array via3 $vss_t1 $vss_y1 $vss_t2 $vss_y2
rect metal4 $vss_t1 $vss_y1 $strap_end $vss_y2

# Restorer's supply pins down to the straps
foreach {net y1 y2} [list VDD $vdd_y1 $vdd_y2 VSS $vss_y1 $vss_y2] {
    lassign [pin $restorer $net] x1 pin_y1 x2
    rect metal3 $x1 $y1 $x2 [expr {$pin_y1 + 0.5}]
    via_array via3 [expr {$x1 - 0.1}] [expr {$y1 + 0.2}] [expr {$x2 + 0.1}] [expr {$y2 - 0.2}]
}

# Modulator rails to the straps
set x [expr {$row_x - 0.9}]
rect metal1 [expr {$x - 0.3}] [expr {$row_y + 2.48}] [expr {$row_x + 0.3}] [expr {$row_y + 2.96}]
vwire metal1 $x [expr {$row_y + 2.72}] [middle $vdd_y1 $vdd_y2] 0.6
stack $x [middle $vdd_y1 $vdd_y2] metal1 metal4
set x [expr {$row_x2 + 0.9}]
rect metal1 [expr {$row_x2 - 0.3}] [expr {$row_y - 0.24}] [expr {$x + 0.3}] [expr {$row_y + 0.24}]
vwire metal1 $x $row_y [middle $vss_y1 $vss_y2] 0.6
stack $x [middle $vss_y1 $vss_y2] metal1 metal4

# Straps below the driver, with pins on the right edge
set vss_a [list [expr {$rest_y2 + 2.5}] [expr {$rest_y2 + 2.5 + $strap}]]
set vdd_a [list [expr {$rest_y2 + 8.5}] [expr {$rest_y2 + 8.5 + $strap}]]
rect metal4 $vss_t1 [lindex $vss_a 0] $right_x [lindex $vss_a 1]
via_array via3 $vss_t1 [lindex $vss_a 0] $vss_t2 [lindex $vss_a 1]
rect metal4 $vdd_t1 [lindex $vdd_a 0] $right_x [lindex $vdd_a 1]
edge_pin VSS metal4 [expr {$right_x - 2.0}] [lindex $vss_a 0] $right_x [lindex $vss_a 1]
edge_pin VDD metal4 [expr {$right_x - 2.0}] [lindex $vdd_a 0] $right_x [lindex $vdd_a 1]

# Driver's VDD pin down to its strap
lassign [pin $driver VDD] x1 y1 x2 y2
rect metal3 $x1 [lindex $vdd_a 0] $x2 [expr {$y1 + 0.5}]
set x2 [expr {$x1 + 1.2}]
rect metal3 $x1 [lindex $vdd_a 0] $x2 [expr {$y1 - 0.5}]
via_array via3 $x1 [lindex $vdd_a 0] $x2 [lindex $vdd_a 1]

# Straps above the driver. The driver's VSS strap rises on stacked via
# arrays along its length, short of the TANK riser at the right edge. It is
# joined by 1 um tabs, because a solid join would make the driver's 3 um
# strap wide metal, 0.2 um from its drain contacts (met1.3b).
set vss_b [list [expr {$drv_y2 + 1.0}] [expr {$drv_y2 + 1.0 + $strap}]]
set vdd_b [list [expr {$drv_y2 + 5.6}] [expr {$drv_y2 + 5.6 + $strap}]]
lassign [pin $driver VSS] x1 y1 x2 y2
set x2 [expr {min($x2, $right_x - $tank_riser - 1.0)}]
set bar [list [expr {$y2 + 1.0}] [expr {$y2 + 3.5}]]
for {set x [expr {$x1 + 0.5}]} {$x + 1.0 <= $x2} {set x [expr {$x + 3.0}]} {
    rect metal1 $x [expr {$y2 - 0.3}] [expr {$x + 1.0}] [lindex $bar 0]
}
foreach cut {via1 via2 via3} {
    via_array $cut $x1 [lindex $bar 0] $x2 [lindex $bar 1]
}
rect metal4 $vss_t1 [lindex $vss_b 0] $right_x [lindex $vss_b 1]
via_array via3 $vss_t1 [lindex $vss_b 0] $vss_t2 [lindex $vss_b 1]
rect metal4 $vdd_t1 [lindex $vdd_b 0] $right_x [lindex $vdd_b 1]
edge_pin VSS metal4 [expr {$right_x - 2.0}] [lindex $vss_b 0] $right_x [lindex $vss_b 1]
edge_pin VDD metal4 [expr {$right_x - 2.0}] [lindex $vdd_b 0] $right_x [lindex $vdd_b 1]

# Trunks
lassign [pin $tank VDD] x1 y1 x2 y2
rect metal4 $vdd_t1 $vdd_y1 $vdd_t2 $y2
rect metal4 $vdd_t1 $y1 $x2 $y2
rect metal3 $vss_t1 $vss_y1 $vss_t2 [lindex $vss_b 1]

# TANK
# The driver's TANK strap runs on to a riser at the right edge, which meets
# the tank's metal5 bus through a via3 array (154 cuts, 0.48 mA each) and a
# via4 array on the bus, which runs along the tank's edge past its pin.
lassign [pin $driver TANK] x1 y1 x2 y2
rect metal3 [expr {$x2 - 0.5}] $y1 $right_x $y2
lassign [pin $tank TANK] x1 tank_pin_y1 x2 tank_pin_y2
set via4_y1 [expr {$tank_pin_y1 - $tank_via_reach}]
set via4_y2 [expr {$tank_pin_y2 + $tank_via_reach}]
set riser_x [expr {$right_x - $tank_riser}]
rect metal3 $riser_x $y1 $right_x [expr {$via4_y1 - 1.0}]
via_array via3 $riser_x [expr {$via4_y1 - 7.0}] $right_x [expr {$via4_y1 - 1.0}]
rect metal4 $x1 [expr {$via4_y1 - 7.0}] $right_x $via4_y2
via_array via4 $x1 $via4_y1 $x2 $via4_y2
edge_pin TANK metal3 $riser_x [expr {$tank_y1 + 10.0}] $right_x [expr {$tank_y1 + 20.0}]

# VIEWS
select top cell
lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
puts [format "siecar_top: %.3f x %.3f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]
gds write siecar_top.gds
lef write siecar_top.lef -hide -pinonly
quit -noprompt

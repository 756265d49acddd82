source [file join [file dirname [info script]] draw.tcl]

# FLOORPLAN
# The kit's unit puts its capacitor left of its origin and its bottom-plate
# contact (via3 up to a metal4 strip) on its right edge.
set tank_columns 6
set tank_rows 4
set tank_side 24.9          ;# as in the netlist
set tank_cover 20           ;# top-plate contact, percent of the plate
set tank_cap_x -0.73        ;# capacitor centre from the unit's origin
set tank_contact_x [expr {$tank_side / 2.0 + 0.43}]   ;# bottom-plate contact strip, left edge
set tank_metal3_top [expr {$tank_side / 2.0 + 0.2}]   ;# bottom plate's half height
set tank_pitch_x [expr {$tank_side + 7.7}]  ;# VDD strap in the gap, 0.7 um clear of the next top plate
set tank_pitch_y [expr {$tank_side + 3.1}]  ;# plates 2.7 um apart, over capm.2b and capm.11
set tank_x0 [expr {$tank_side / 2.0 + 1.0}]
set tank_bus 6.0            ;# both buses
set tank_bus_gap 2.0

# Straps run one per column, TANK on metal5 over the capacitors and VDD on
# metal4 in the gaps, fed from opposite ends of the array. The widths are in
# the ratio of the sheet resistances (29 and 47 mohm/sq), so every unit of a
# column sees the same strap resistance between the two buses.
# The coil current is 8 mA peak at most (5.7 mA rms). The kit's limits at
# 90 C are 6.8 mA/um average on metal4, 10.2 mA/um on metal5 and 0.48 mA a
# via3, so the 6 um buses carry 40 mA and each strap, with a sixth of the
# current, has more than 20 times margin.
set tank_vdd_strap 6.0
set tank_tank_strap 3.7
set tank_via_half 2.5       ;# via4 patch on each top plate, half height

# TANK ARRAY
proc draw_tank {} {
    global tank_columns tank_rows tank_side tank_cap_x tank_contact_x
    global tank_metal3_top tank_pitch_x tank_pitch_y tank_x0 tank_bus tank_bus_gap
    global tank_vdd_strap tank_tank_strap tank_via_half tank_cover

    # The kit's first terminal of cap_mim_m3_1 (c0) is the capm top plate,
    # reached by via3 from metal4, and the second (c1) is the metal3 bottom
    # plate, so XCn TANK VDD puts TANK on top.
    # Magic's extraction counts metal over a capm plate as coupling to the
    # metal3 plate below, which capm shields in silicon. A full contact cover
    # adds 1.3 pF that the part does not have, so the top-plate contact and
    # its via4 patch cover only part of each plate.
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $tank_side l $tank_side ccov $tank_cover]
    load siecar_tank -force

    set y0 [expr {$tank_bus + $tank_bus_gap + $tank_metal3_top}]
    set top_y [expr {$y0 + ($tank_rows - 1) * $tank_pitch_y}]
    set bus_y [expr {$top_y + $tank_metal3_top + $tank_bus_gap}]
    set strap_half [expr {$tank_tank_strap / 2.0}]

    # Units, row by row from the bottom left, all in one orientation
    set index 1
    for {set row 0} {$row < $tank_rows} {incr row} {
        for {set column 0} {$column < $tank_columns} {incr column} {
            set x [expr {$tank_x0 + $column * $tank_pitch_x}]
            set y [expr {$y0 + $row * $tank_pitch_y}]
            copy_at $unit XC$index $x $y
            set cap_x [expr {$x + $tank_cap_x}]
            via_array via4 [expr {$cap_x - $strap_half}] [expr {$y - $tank_via_half}] \
                [expr {$cap_x + $strap_half}] [expr {$y + $tank_via_half}]
            incr index
        }
    }

    # Straps
    for {set column 0} {$column < $tank_columns} {incr column} {
        set x [expr {$tank_x0 + $column * $tank_pitch_x}]
        set cap_x [expr {$x + $tank_cap_x}]
        rect metal5 [expr {$cap_x - $strap_half}] [expr {$y0 - $tank_via_half}] \
            [expr {$cap_x + $strap_half}] [expr {$bus_y + $tank_bus}]
        rect metal4 [expr {$x + $tank_contact_x}] 0.0 \
            [expr {$x + $tank_contact_x + $tank_vdd_strap}] [expr {$top_y + $tank_metal3_top}]
    }

    # Buses and ports
    set last [expr {$tank_x0 + ($tank_columns - 1) * $tank_pitch_x}]
    set vdd_x1 [expr {$tank_x0 + $tank_contact_x}]
    set vdd_x2 [expr {$last + $tank_contact_x + $tank_vdd_strap}]
    set tank_x1 [expr {$tank_x0 + $tank_cap_x - $strap_half}]
    set tank_x2 [expr {$last + $tank_cap_x + $strap_half}]
    rect metal4 $vdd_x1 0.0 $vdd_x2 $tank_bus
    rect metal5 $tank_x1 $bus_y $tank_x2 [expr {$bus_y + $tank_bus}]
    set middle [expr {($vdd_x1 + $vdd_x2) / 2.0}]
    pin_label VDD metal4 [expr {$middle - 2.0}] 0.0 [expr {$middle + 2.0}] $tank_bus
    set middle [expr {($tank_x1 + $tank_x2) / 2.0}]
    pin_label TANK metal5 [expr {$middle - 2.0}] $bus_y [expr {$middle + 2.0}] [expr {$bus_y + $tank_bus}]

    select top cell
}

# MAIN
draw_tank
gds write siecar_tank.gds
quit -noprompt

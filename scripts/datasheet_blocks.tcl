namespace eval ::siecar::datasheet {
    variable blocks {
        siecar_core {ladder, buffer and ring}
        siecar_restorer {level restorer}
        siecar_driver {coil driver and its bias replica}
        siecar_tank {tank capacitor}
    }
    variable macro siecar_top
    variable lef [file join $root build layout siecar_top.lef]

    # Pins of the macro in its port order: the pins of one row, the row's
    # name, direction, level or range, load or drive, and absolute rating.
    # Every pin but TANK reaches the kit's 1.8 V devices and takes their
    # 1.98 V rating. TANK reaches only thick-oxide drains, the tank and the pad.
    variable pins {
        VDD VDD supply {1.62 to 1.98 V} {at most 0.9 mA running with VREF and IBIAS, the search logic's clock gate included, with any data (rows power and power_flips), at most 1 uA in standby (row standby_current)} {1.98 V, the kit's thin-oxide rating}
        VSS VSS ground {0 V} {returns every current, the driver's pulses included} {reference}
        EN EN in {VDD logic levels, high runs, low is standby} {CMOS gates only: the standby inverters and switches of every block} {1.98 V}
        {DRIVE1 DRIVE0} {DRIVE1, DRIVE0} in {VDD logic levels, static, changed in standby or between packets} {one NMOS and one PMOS gate (1 um) each, in the driver's decode} {1.98 V}
        VREF VREF in {0.5 V through 100 ohm} {the ladder's VREF switches and the buffer's offset divider} {1.98 V}
        IBIAS IBIAS in {10 uA sunk by the macro, source off while EN is low} {the buffer's bias diode (NMOS 2/2 um) through a poly link} {1.98 V}
        {D7 D6 D5 D4 D3 D2 D1 D0} {D7 to D0} in {VDD logic levels, the code from the search logic} {one inverter (0.42/0.84 um) a bit, on the ladder's switched supply} {1.98 V}
        DATA DATA in {VDD logic levels, 2.85 Mb/s NRZ} {one input of the kit's XOR (sky130_fd_sc_hd__xor2_1)} {1.98 V}
        CAR CAR out {VDD logic levels, the 28.5 MHz carrier} {drives the XOR input inside and the clock pin of the search logic's clock gate} {1.98 V}
        TANK TANK out {the driver's drain, swinging to about twice VDD} {88 thick-oxide NMOS fingers into the coil (1 uH, 8.95 ohm, Q = 20) to VDD off chip and the 31 pF tank inside, through an analog pad with ESD devices to VSS only} {5.5 V, the pad's limit (row tank_peak)}
    }
}

# AREAS

# Area of a drawn cell from its own run: {cell run}, a gap in the cell where
# the run or its figure is missing. Sign-off gives the area as a figure of
# the run and of its LVS check.
proc ::siecar::datasheet::block_area {folder block} {
    set path [file join $folder $block report.json]
    if {![file exists $path]} {
        return [list [gap "The $block run is missing: there is no $block/report.json."] ""]
    }
    set report [read_report $path]
    fail_if {[dict get $report name] ne $block} {$path is the run of [dict get $report name], not of $block}
    check_inputs $report $block
    set area ""
    if {[dict exists $report figures $block.area_um2]} {
        set area [dict get $report figures $block.area_um2]
    } elseif {[dict exists $report checks lvs figures $block.area_um2 value]} {
        set area [dict get $report checks lvs figures $block.area_um2 value]
    }
    fail_if {$area ne "" && (![finite $area] || $area <= 0)} {$path gives $block an area of $area um2}
    set cell [expr {$area eq "" ? [gap "The $block run has no figure $block.area_um2."] \
        : [format "%s um2 (%.3f mm2)" [grouped $area] [expr {$area / 1e6}]]}]
    return [list $cell [run_words [file dirname $path] $report]]
}

# One line of the area table a drawn block.
proc ::siecar::datasheet::block_areas {folder} {
    variable blocks
    set lines {}
    foreach {block what} $blocks {
        lassign [block_area $folder $block] cell run
        lappend lines "[string trimright "| $block ($what) | $cell | $run"] |"
    }
    return $lines
}

# PICTURES

proc ::siecar::datasheet::block_picture {block what out} {
    variable pictures
    set path [file join $pictures $block.png]
    if {[file exists $path]} {
        return [dict create block $block what $what path [relative $out $path] commit [last_commit $path]]
    }
    return [dict create missing [gap "The layout picture of $block is missing: there is no doc/layout/$block.png (make picture draws it)."]]
}

# Each drawn block's picture, or a gap where it has none.
proc ::siecar::datasheet::layout_pictures {out} {
    variable blocks
    return [lmap {block what} $blocks {block_picture $block $what $out}]
}

# LEF

# One macro of a LEF file: its SIZE and, for each PIN in order, its
# DIRECTION and USE ("" where not given) and the layers of its ports.
proc ::siecar::datasheet::read_lef {path name} {
    set text [regsub -all -line {#.*$} [::siecar::measure::read_text $path LEF] ""]
    set tokens [regexp -all -inline {[^\s;]+|;} $text]
    set index -1
    foreach start [lsearch -all -exact $tokens MACRO] {
        if {[lindex $tokens $start+1] eq $name} {
            fail_if {$index >= 0} {$path holds MACRO $name twice}
            set index [expr {$start + 2}]
        }
    }
    fail_if {$index < 0} {$path holds no MACRO $name}
    set macro [dict create size "" pins {}]
    set pin ""
    set block ""   ;# PORT or OBS, which a bare END closes
    while {1} {
        fail_if {$index >= [llength $tokens]} {$path ends inside MACRO $name}
        set keyword [lindex $tokens $index]
        if {$keyword eq "END" && $block ne ""} {
            set block ""
            incr index
        } elseif {$keyword eq "END"} {
            set value [lindex $tokens $index+1]
            incr index 2
            if {$pin eq "" && $value eq $name} {
                break
            }
            fail_if {$pin eq "" || $value ne $pin} {$path: END $value where [expr {$pin eq "" ? "MACRO $name" : "PIN $pin"}] ends}
            fail_if {[llength [dict get $macro pins $pin layers]] == 0} {$path: PIN $pin has no port on a layer}
            set pin ""
        } elseif {$keyword eq "PIN"} {
            set value [lindex $tokens $index+1]
            incr index 2
            fail_if {$pin ne "" || $block ne ""} {$path: PIN $value begins inside [expr {$pin eq "" ? $block : "PIN $pin"}]}
            fail_if {[dict exists $macro pins $value]} {$path holds PIN $value twice}
            set pin $value
            dict set macro pins $pin [dict create direction "" use "" layers {}]
        } elseif {$keyword in {PORT OBS}} {
            fail_if {$block ne "" || ($keyword eq "PORT") != ($pin ne "")} {$path: $keyword [expr {$block ne "" ? "inside $block" : $pin eq "" ? "outside a PIN" : "inside PIN $pin"}]}
            set block $keyword
            incr index
        } else {
            set end [lsearch -exact -start $index $tokens ";"]
            fail_if {$end < 0} {$path ends inside MACRO $name}
            set statement [lrange $tokens $index $end-1]
            set index [expr {$end + 1}]
            set value [lindex $statement 1]
            if {$keyword eq "SIZE" && $pin eq "" && $block eq ""} {
                fail_if {[llength $statement] != 4 || [lindex $statement 2] ne "BY" || ![finite $value] || ![finite [lindex $statement 3]]} {$path: '[join $statement]' is not SIZE width BY height}
                dict set macro size [list $value [lindex $statement 3]]
            } elseif {$keyword in {DIRECTION USE} && $pin ne "" && $block eq ""} {
                dict set macro pins $pin [string tolower $keyword] $value
            } elseif {$keyword eq "LAYER" && $block eq "PORT" && $value ni [dict get $macro pins $pin layers]} {
                dict set macro pins $pin layers [concat [dict get $macro pins $pin layers] [list $value]]
            }
        }
    }
    fail_if {[dict get $macro size] eq ""} {$path gives MACRO $name no SIZE}
    fail_if {[dict size [dict get $macro pins]] == 0} {$path gives MACRO $name no PIN}
    return $macro
}

# MACRO

# Layers of each row of the pin table, from the macro's LEF. The LEF must
# hold exactly the macro's pins, and a direction that it gives must be the
# table's.
proc ::siecar::datasheet::pin_layers {read path} {
    variable pins
    set lef_pins [dict get $read pins]
    set layers {}
    set typed {}
    foreach {names label direction level load rating} $pins {
        set found {}
        foreach pin $names {
            fail_if {![dict exists $lef_pins $pin]} {$path has no PIN $pin}
            set given [string tolower [dict get $lef_pins $pin direction]]
            set allowed [dict get {in {"" input inout} out {"" output inout} supply {"" inout} ground {"" inout}} $direction]
            fail_if {$given ni $allowed} {$path gives $pin DIRECTION [string toupper $given], where the pin table has $direction}
            foreach layer [dict get $lef_pins $pin layers] {
                if {$layer ni $found} {
                    lappend found $layer
                }
            }
        }
        lappend typed {*}$names
        dict set layers $label [join $found {, }]
    }
    foreach pin [dict keys $lef_pins] {
        fail_if {$pin ni $typed} {$path has PIN $pin, which siecar_top does not have}
    }
    return $layers
}

# The macro's area from its own run, its picture, and its LEF's outline,
# size and pin layers. Each part is a gap until the macro has it.
proc ::siecar::datasheet::macro_parts {folder out} {
    variable root
    variable macro
    variable lef
    set parts [dict create area [block_area $folder $macro] picture [block_picture $macro "analog macro" $out] layers {}]
    if {![file exists $lef]} {
        dict set parts lef_missing [gap "The macro's LEF is missing: there is no [relative $root $lef] (make layout writes it), so its outline, size and pin layers are missing."]
        return $parts
    }
    set read [read_lef $lef $macro]
    dict set parts lef [dict create path [relative $root $lef] size [dict get $read size] bytes [file size $lef] \
        pins [dict size [dict get $read pins]] written [clock format [file mtime $lef] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]]
    dict set parts layers [pin_layers $read $lef]
    return $parts
}

# Rows of the pin table: {pins direction layer level load rating}, the layer
# "missing" without a LEF.
proc ::siecar::datasheet::pin_rows {layers} {
    variable pins
    return [lmap {names label direction level load rating} $pins {
        list $label $direction [expr {[dict exists $layers $label] ? [dict get $layers $label] : "missing"}] $level $load $rating
    }]
}

include = "tests/cases/datasheet_config/siecar.limits.toml"

[library]
cells = ["siecar_core", "siecar_restorer"]
schematic = "netlists/{cell}.sp"

[[cell]]
name = "siecar_core"
layout = "build/layout/{cell}.gds"

[[bench]]
name = "tuning"
deck = "benches/tuning.sp"

[[bench]]
name = "cal"
command = "tclsh scripts/carrier.tcl cal # kept"
cell = ["siecar_core", "siecar_restorer",   # two lines
        "sky130_fd_sc_hd__xor2_1"]

[[spec]]
name = "tuning_floor"
figure = "tuning.f_code0_mhz"
min = 3
unit = "MHz"
about = "Code 0 keeps the ring running"

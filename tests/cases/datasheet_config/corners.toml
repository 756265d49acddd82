[[corner]]
name = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
vdd = 1.62
temp = 0

[[corner]]
name = "ss_hot"
vdd = 1.62
temp = 70

[[corner]]
name = "ff_cold"
vdd = 1.98
temp = 0

[[corner]]
name = "ff_hot"
vdd = 1.98
temp = 70

kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.8
temp = -40

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.8
temp = 85

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.8
temp = -40

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.8
temp = 85

# SPECIFICATION
[[spec]]
name = "gain"
figure = "transfer.gain_error_pct"
min = -5.0
max = 5.0
unit = "%"
about = "dt gain against equation (4) with extracted C and R"


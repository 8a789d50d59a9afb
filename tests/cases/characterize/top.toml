include = "corners.toml"

[[corner]]
name = "typical"
lib = ["build/lib/typical.lib"]

[[corner]]
name = "hot"
process = "ss"
vdd = 1.08
temp = 125

[library]
cells = ["culvert_inv_2", "culvert_mux2_1"]

[[spec]]
name = "off_current"
cell = "culvert_inv_2"
figure = "probe.current_na"
max = 50
unit = "nA"
about = "current with the input high"

[[spec]]
name = "ratio"
figure = "probe.ratio"
min = 0.5
stretch = true

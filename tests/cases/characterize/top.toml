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

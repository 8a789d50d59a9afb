include = "corners.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = 125

[library]
cells = ["culvert_inv_2"]

include = "corners.toml"

[[corner]]
name = "typical_hot"
process = "tt"
vdd = 1.2
temp = 125

[library]
cells = ["culvert_inv_2"]

include = "corners.toml"

[library]
cells = ["culvert_inv_2"

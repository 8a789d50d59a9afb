include = "absent.toml"

[library]
cells = ["culvert_inv_2"]

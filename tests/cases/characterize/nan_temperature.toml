[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = nan

[library]
cells = ["culvert_inv_2"]

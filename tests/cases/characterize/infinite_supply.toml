[[corner]]
name = "typical"
process = "tt"
vdd = inf
temp = 27

[library]
cells = ["culvert_inv_2"]

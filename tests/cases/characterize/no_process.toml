[[corner]]
name = "typical"
vdd = 1.2
temp = 27

[library]
cells = ["culvert_inv_2"]

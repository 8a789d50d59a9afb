[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[library]
cells = ["culvert_inv_2"]

[[spec]]
name = "off_current"
figure = "probe.current_na"
max = -inf

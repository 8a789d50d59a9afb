kind = "cells"
kit = "nokit"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40

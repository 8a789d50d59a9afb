* culvert_fill_4: rails, NWell and pSD only

.SUBCKT culvert_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

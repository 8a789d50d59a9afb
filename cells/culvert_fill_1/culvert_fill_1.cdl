* culvert_fill_1: rails, NWell and pSD only

.SUBCKT culvert_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

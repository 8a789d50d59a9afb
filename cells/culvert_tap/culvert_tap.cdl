* culvert_tap: ntap under VDD and ptap under VSS; also the row endcap

.SUBCKT culvert_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

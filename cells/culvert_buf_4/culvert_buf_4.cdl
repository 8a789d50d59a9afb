* culvert_buf_4: X = A. A one-finger inverter drives the three-finger output inverter.

.SUBCKT culvert_buf_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* input inverter
MN0 X_N A VSS VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
MP0 X_N A VDD VDD sg13_lv_pmos m=1 w=1.82u l=130.00n ng=1
* output inverter
MN1 X X_N VSS VSS sg13_lv_nmos m=1 w=2.94u l=130.00n ng=3
MP1 X X_N VDD VDD sg13_lv_pmos m=1 w=5.46u l=130.00n ng=3
.ENDS

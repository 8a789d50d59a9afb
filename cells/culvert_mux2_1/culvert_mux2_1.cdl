* culvert_mux2_1: X = S ? A1 : A0. Two gated stacks pull X_N, the output inverter drives X.
* The select devices sit next to X_N, so that S and S_N share the two middle gate columns.

.SUBCKT culvert_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MN0 S_N S VSS VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1
MP0 S_N S VDD VDD sg13_lv_pmos m=1 w=0.80u l=130.00n ng=1
* A0 branch, on while S = 0
MP1 stack_p0 A0 VDD VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MP2 X_N S stack_p0 VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MN1 stack_n0 A0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN2 X_N S_N stack_n0 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
* A1 branch, on while S = 1
MP3 X_N S_N stack_p1 VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MP4 stack_p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MN3 X_N S stack_n1 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN4 stack_n1 A1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
* output inverter
MN5 X X_N VSS VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
MP5 X X_N VDD VDD sg13_lv_pmos m=1 w=1.82u l=130.00n ng=1
.ENDS

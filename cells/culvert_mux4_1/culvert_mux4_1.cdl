* culvert_mux4_1: X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0). Two gated stacks pull LOW and HIGH,
* a transmission gate pair on S1 passes one of them to XB, the output inverter drives X.

.SUBCKT culvert_mux4_1 A0 A1 A2 A3 S0 S1 X VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I X:O VDD:B VSS:B
* select inverters
MN0 S1_N S1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=130.00n ng=1
MP0 S1_N S1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN1 S0_N S0 VSS VSS sg13_lv_nmos m=1 w=0.64u l=130.00n ng=1
MP1 S0_N S0 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* A0 and A1 stack onto LOW
MN2 LOW S0_N stack_n0 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN3 stack_n0 A0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN4 stack_n1 A1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN5 LOW S0 stack_n1 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP2 LOW S0 stack_p0 VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MP3 stack_p0 A0 VDD VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MP4 stack_p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MP5 LOW S0_N stack_p1 VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
* transmission gates on S1
MN6 XB S1_N LOW VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP6 XB S1 LOW VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MN7 XB S1 HIGH VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP7 XB S1_N HIGH VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
* A2 and A3 stack onto HIGH
MN8 HIGH S0_N stack_n2 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN9 stack_n2 A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN10 stack_n3 A3 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN11 HIGH S0 stack_n3 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP8 HIGH S0 stack_p2 VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MP9 stack_p2 A2 VDD VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MP10 stack_p3 A3 VDD VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
MP11 HIGH S0_N stack_p3 VDD sg13_lv_pmos m=1 w=1.30u l=130.00n ng=1
* output inverter
MN12 X XB VSS VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
MP12 X XB VDD VDD sg13_lv_pmos m=1 w=1.82u l=130.00n ng=1
.ENDS

* culvert_tiehi: L_HI = 1. MN0 holds net1 low, so MP0 lifts net2, MN1 pulls net3 down
* and MP1 drives L_HI from VDD without a gate tied straight to a rail.

.SUBCKT culvert_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 net1 net1 VSS VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1
MP0 net2 net1 VDD VDD sg13_lv_pmos m=1 w=0.80u l=130.00n ng=1
MN1 net3 net2 VSS VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
MP1 L_HI net3 VDD VDD sg13_lv_pmos m=1 w=1.82u l=130.00n ng=1
.ENDS

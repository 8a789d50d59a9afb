* culvert_tielo: L_LO = 0. MP0 holds net2 high, so MN0 pulls net3 down, MP1 lifts net1
* and MN1 drives L_LO to VSS without a gate tied straight to a rail.

.SUBCKT culvert_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MP0 net2 net2 VDD VDD sg13_lv_pmos m=1 w=0.50u l=130.00n ng=1
MN0 net3 net2 VSS VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1
MP1 net1 net3 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN1 L_LO net1 VSS VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
.ENDS

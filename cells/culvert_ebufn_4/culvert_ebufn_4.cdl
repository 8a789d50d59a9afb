* culvert_ebufn_4: Z = A while TE_B = 0, high-Z while TE_B = 1. The data inverter drives the gates
* of two output stacks on either side of Z, each with its enable device at the rail end.
* Each stack has its own enable inverter, because once TE_B crosses the Z column under the
* split data gates, no Metal1 or poly path is left there for TE.

.SUBCKT culvert_ebufn_4 A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
* data inverter
MN0 D_N A VSS VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
MP0 D_N A VDD VDD sg13_lv_pmos m=1 w=1.82u l=130.00n ng=1
* enable inverter, left stack
MN1 TE_L TE_B VSS VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1
MP1 TE_L TE_B VDD VDD sg13_lv_pmos m=1 w=0.80u l=130.00n ng=1
* left stack
MN2 stack_n0 TE_L VSS VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
MN3 Z D_N stack_n0 VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
MP2 stack_p0 TE_B VDD VDD sg13_lv_pmos m=1 w=1.82u l=130.00n ng=1
MP3 Z D_N stack_p0 VDD sg13_lv_pmos m=1 w=1.82u l=130.00n ng=1
* right stack
MN4 Z D_N stack_n1 VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
MN5 stack_n1 TE_R VSS VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
MP4 Z D_N stack_p1 VDD sg13_lv_pmos m=1 w=1.82u l=130.00n ng=1
MP5 stack_p1 TE_B VDD VDD sg13_lv_pmos m=1 w=1.82u l=130.00n ng=1
* enable inverter, right stack
MN6 TE_R TE_B VSS VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1
MP6 TE_R TE_B VDD VDD sg13_lv_pmos m=1 w=0.80u l=130.00n ng=1
.ENDS

* Two-input NAND with a doubled pull-down

.SUBCKT nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A mid VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 mid B VSS VSS sg13_lv_nmos W=1.48u L=0.13u
* two fingers, two in parallel
+ ng=2 m=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
mp1 Y B VDD VDD sg13_lv_pmos w = 1.12e-6 l=130n
.ends nand2

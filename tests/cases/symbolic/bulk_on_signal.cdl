* Two-input NAND that every placement case starts from

.SUBCKT nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A mid A sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 mid B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

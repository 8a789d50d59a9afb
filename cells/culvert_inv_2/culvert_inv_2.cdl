* culvert_inv_2: Y = !A, two fingers in each band at the template's full finger widths

.SUBCKT culvert_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.96u l=130.00n ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=3.64u l=130.00n ng=2
.ENDS

.SUBCKT inv Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
MN0 a b
.ENDS

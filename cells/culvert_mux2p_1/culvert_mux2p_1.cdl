* culvert_mux2p_1: X = S ? A1 : A0. NMOS pass devices steer A0 and A1 onto N, the restoring inverter
* drives NB, the PMOS restorer pulls a passed high on N up to VDD, and the output inverter drives X.

.SUBCKT culvert_mux2p_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MN0 S_N S VSS VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1
MP0 S_N S VDD VDD sg13_lv_pmos m=1 w=0.80u l=130.00n ng=1
* pass devices
MN1 N S_N A0 VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
MN2 N S A1 VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
* restoring inverter and restorer
MN3 NB N VSS VSS sg13_lv_nmos m=1 w=0.98u l=130.00n ng=1
MP3 NB N VDD VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MP4 N NB VDD VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
* output inverter
MN5 X NB VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP5 X NB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

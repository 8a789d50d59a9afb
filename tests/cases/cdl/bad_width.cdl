.SUBCKT inv Y A VDD VSS
* pull-down
MN0 Y A VSS VSS sg13_lv_nmos w=abc l=130n
.ENDS

* two_inverters: outputs that a sensitive pair keeps apart
.SUBCKT two_inverters A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Z B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

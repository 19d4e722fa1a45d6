* undriven_output: a fault, output Y reaches only gates
.SUBCKT undriven_output A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 n2 Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 n2 Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

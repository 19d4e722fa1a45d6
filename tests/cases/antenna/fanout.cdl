* fanout: A drives two inverters, the second of two fingers in each row
.SUBCKT fanout A Y Z VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Z A VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2
MP1 Z A VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=2
.ENDS

* nor2: Y on one n-channel junction of a wide and a narrow finger, and on one p-channel end
.SUBCKT nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 Y B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 mid A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B mid VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

* nand2: four devices for order, flip and diffusion sharing
.SUBCKT nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 VDD B Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

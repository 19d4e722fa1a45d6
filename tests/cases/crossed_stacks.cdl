* crossed_stacks: series stacks whose gate orders differ between the rows, so the rows cannot share all three gate lines at their least width
.SUBCKT crossed_stacks A B C Y Z VDD VSS
*.PININFO A:I B:I C:I Y:O Z:O VDD:B VSS:B
MNA n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNB n2 B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNC Y C n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MPB p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPA p2 A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MPC Z C p2 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

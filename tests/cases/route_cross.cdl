* route_cross: nets P and Q cross between the rows, so one of them needs Metal2
.SUBCKT route_cross G H VDD VSS
*.PININFO G:I H:I VDD:B VSS:B
MN0 P G VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Q G VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Q H VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 P H VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

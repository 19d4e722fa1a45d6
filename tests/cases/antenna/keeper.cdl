* keeper: an inout pin SH on the gates of one inverter and the drains of the inverter that feeds it back
.SUBCKT keeper SH VDD VSS
*.PININFO SH:B VDD:B VSS:B
MN0 n1 SH VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 n1 SH VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 SH n1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 SH n1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS

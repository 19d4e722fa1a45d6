* ectal_buf_2: X = A, drive 2
.SUBCKT ectal_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 XB A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 XB A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 X XB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP1 X XB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS

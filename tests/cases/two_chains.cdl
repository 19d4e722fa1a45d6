* two_chains: two series stacks of n-channel devices from VSS, 13 gate columns
.SUBCKT two_chains G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 YA YB VDD VSS
*.PININFO G1:I G2:I G3:I G4:I G5:I G6:I G7:I G8:I G9:I G10:I G11:I G12:I G13:I YA:O YB:O VDD:B VSS:B
MA1 a1 G1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MA2 a2 G2 a1 VSS sg13_lv_nmos w=0.50u l=0.13u
MA3 a3 G3 a2 VSS sg13_lv_nmos w=0.50u l=0.13u
MA4 a4 G4 a3 VSS sg13_lv_nmos w=0.50u l=0.13u
MA5 a5 G5 a4 VSS sg13_lv_nmos w=0.50u l=0.13u
MA6 YA G6 a5 VSS sg13_lv_nmos w=0.50u l=0.13u
MB1 b1 G7 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MB2 b2 G8 b1 VSS sg13_lv_nmos w=0.50u l=0.13u
MB3 b3 G9 b2 VSS sg13_lv_nmos w=0.50u l=0.13u
MB4 b4 G10 b3 VSS sg13_lv_nmos w=0.50u l=0.13u
MB5 b5 G11 b4 VSS sg13_lv_nmos w=0.50u l=0.13u
MB6 b6 G12 b5 VSS sg13_lv_nmos w=0.50u l=0.13u
MB7 YB G13 b6 VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS

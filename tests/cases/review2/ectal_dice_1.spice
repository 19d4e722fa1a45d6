* ectal_dice_1 schematic after "Ectal architecture", The DICE latch, every device at one plain size
.subckt ectal_dice_1 D GATE Q VDD VSS
* clock buffer
Xmp_clkb CLKB GATE VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn_clkb CLKB GATE VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Xmp_clk CLK CLKB VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn_clk CLK CLKB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* input clocked inverter
Xmp0 ip D VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmp1 q0 CLKB ip VDD sg13_lv_pmos w=0.74u l=0.13u
Xmp2 q2 CLKB ip VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn1 in D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Xmn0 q0 CLK in VSS sg13_lv_nmos w=0.50u l=0.13u
Xmn2 q2 CLK in VSS sg13_lv_nmos w=0.50u l=0.13u
* clocked feedback of q0 and q2
Xmp4 f0p q3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmp5 q0 CLK f0p VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn4 q0 CLKB f0n VSS sg13_lv_nmos w=0.50u l=0.13u
Xmn5 f0n q1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Xmp7 f2p q1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmp6 q2 CLK f2p VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn7 q2 CLKB f2n VSS sg13_lv_nmos w=0.50u l=0.13u
Xmn6 f2n q3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* q1 and q3
Xmp3 q1 q0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn3 q1 q2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Xmp8 q3 q2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn8 q3 q0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* output buffer
Xmp_qb QB q1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn_qb QB q1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Xmp_q Q QB VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn_q Q QB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends ectal_dice_1

* ectal_isodice_1 schematic, our reading of Section 3 of "A low power-delay-product and robust Isolated-DICE based SEU-tolerant latch circuit design" without its Fig. 8
.subckt ectal_isodice_1 D GATE Q VDD VSS
* clock chain, early pair then late pair
Xmp_clkb CLKB GATE VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn_clkb CLKB GATE VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Xmp_clk CLK CLKB VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn_clk CLK CLKB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Xmp_clkbd CLKBd CLK VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn_clkbd CLKBd CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Xmp_clkd CLKd CLKBd VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn_clkd CLKd CLKBd VSS VSS sg13_lv_nmos w=0.50u l=0.13u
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
Xmp8 q3 q2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn8 q3 q0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* part 1 on the late rails
Xmp3 w3 q0 CLKd VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn3 w4 q2 CLKBd VSS sg13_lv_nmos w=0.50u l=0.13u
* isolation of q1
Xmpck q1 CLKB w3 VDD sg13_lv_pmos w=0.74u l=0.13u
Xmnck q1 CLK w4 VSS sg13_lv_nmos w=0.50u l=0.13u
* w3 and w4 feedback
Xmpc2 w5 q1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmnc2 w6 q1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Xmpc1 w3 CLKd w5 VDD sg13_lv_pmos w=0.74u l=0.13u
Xmnc1 w3 CLKBd w6 VSS sg13_lv_nmos w=0.50u l=0.13u
Xmpc3 w4 CLKd w5 VDD sg13_lv_pmos w=0.74u l=0.13u
Xmnc3 w4 CLKBd w6 VSS sg13_lv_nmos w=0.50u l=0.13u
* output buffer
Xmp_qb QB q1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn_qb QB q1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Xmp_q Q QB VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Xmn_q Q QB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends ectal_isodice_1

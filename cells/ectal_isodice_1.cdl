* ectal_isodice_1: our reading of Section 3 of "A low power-delay-product and robust Isolated-DICE based SEU-tolerant latch circuit design" without its Fig. 8, with a static q1 keeper added
.SUBCKT ectal_isodice_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* clock chain, early pair then late pair
mp_clkb CLKB GATE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mn_clkb CLKB GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
mp_clk CLK CLKB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mn_clk CLK CLKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
mp_clkbd CLKBd CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mn_clkbd CLKBd CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
mp_clkd CLKd CLKBd VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mn_clkd CLKd CLKBd VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* input clocked inverter
mp0 ip D VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mp1 q0 CLKB ip VDD sg13_lv_pmos w=0.30u l=0.13u
mp2 q2 CLKB ip VDD sg13_lv_pmos w=0.30u l=0.13u
mn1 in D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
mn0 q0 CLK in VSS sg13_lv_nmos w=0.30u l=0.13u
mn2 q2 CLK in VSS sg13_lv_nmos w=0.30u l=0.13u
* clocked feedback of q0 and q2
mp4 f0p q3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mp5 q0 CLK f0p VDD sg13_lv_pmos w=0.30u l=0.13u
mn4 q0 CLKB f0n VSS sg13_lv_nmos w=0.30u l=0.13u
mn5 f0n q1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
mp7 f2p q1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mp6 q2 CLK f2p VDD sg13_lv_pmos w=0.30u l=0.13u
mn7 q2 CLKB f2n VSS sg13_lv_nmos w=0.30u l=0.13u
mn6 f2n q3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
mp8 q3 q2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mn8 q3 q0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* part 1 on the late rails
mp3 w3 q0 CLKd VDD sg13_lv_pmos w=0.30u l=0.13u
mn3 w4 q2 CLKBd VSS sg13_lv_nmos w=0.30u l=0.13u
* isolation of q1
mpck q1 CLKB w3 VDD sg13_lv_pmos w=0.30u l=0.13u
mnck q1 CLK w4 VSS sg13_lv_nmos w=0.30u l=0.13u
* w3 and w4 feedback
mpc2 w5 q1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mnc2 w6 q1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
mpc1 w3 CLKd w5 VDD sg13_lv_pmos w=0.30u l=0.13u
mnc1 w3 CLKBd w6 VSS sg13_lv_nmos w=0.30u l=0.13u
mpc3 w4 CLKd w5 VDD sg13_lv_pmos w=0.30u l=0.13u
mnc3 w4 CLKBd w6 VSS sg13_lv_nmos w=0.30u l=0.13u
* q1 keeper
mpk1 k1 q0 VDD VDD sg13_lv_pmos w=1.70u l=0.13u
mpk2 q1 q2 k1 VDD sg13_lv_pmos w=1.70u l=0.13u
mnk1 k2 q0 VSS VSS sg13_lv_nmos w=0.93u l=0.13u
mnk2 q1 q2 k2 VSS sg13_lv_nmos w=0.94u l=0.13u
* output buffer
mp_qb QB q1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mn_qb QB q1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
mp_q Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mn_q Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS

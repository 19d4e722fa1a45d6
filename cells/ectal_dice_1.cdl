* ectal_dice_1: the DICE latch of Calin et al. as cited in the Iso-DICE paper, positive-level, Q = D while GATE is high
.SUBCKT ectal_dice_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* clock buffer
mp_clkb CLKB GATE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mn_clkb CLKB GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
mp_clk CLK CLKB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mn_clk CLK CLKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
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
mn7 q2 CLKB f2n VSS sg13_lv_nmos w=0.57u l=0.13u
mn6 f2n q3 VSS VSS sg13_lv_nmos w=0.57u l=0.13u
* q1 and q3
mp3 q1 q0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
mn3 q1 q2 VSS VSS sg13_lv_nmos w=0.69u l=0.13u
mp8 q3 q2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mn8 q3 q0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* output buffer
mp_qb QB q1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
mn_qb QB q1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
mp_q Q QB VDD VDD sg13_lv_pmos w=0.78u l=0.13u
mn_q Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS

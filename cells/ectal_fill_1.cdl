* ectal_fill_1: filler, one site
.SUBCKT ectal_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

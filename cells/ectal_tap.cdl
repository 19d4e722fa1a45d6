* ectal_tap: well and substrate ties
.SUBCKT ectal_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

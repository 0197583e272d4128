.SUBCKT fill_x2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

.SUBCKT fill_x1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

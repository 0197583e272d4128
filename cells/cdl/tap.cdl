.SUBCKT tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

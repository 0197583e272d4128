.SUBCKT inv_x1 A Y VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS

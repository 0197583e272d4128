.SUBCKT two_nets A VSS
*.PININFO A:I VSS:B
.ENDS

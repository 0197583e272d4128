.SUBCKT hidly_prog4 A S0 S1 X VDD VSS
*.PININFO A:I S0:I S1:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.50u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=0.30u l=0.15u ng=1 m=1
MV0 S0 n1 S0 VDD sg13_lv_pmos w=0.60u l=0.50u ng=1 m=1
MV1 S1 n1 S1 VDD sg13_lv_pmos w=1.20u l=0.50u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

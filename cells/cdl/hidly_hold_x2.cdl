.SUBCKT hidly_hold_x2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=0.80u l=0.20u ng=1 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=0.80u l=0.20u ng=1 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=1.20u l=0.20u ng=1 m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=1.20u l=0.20u ng=1 m=1
.ENDS

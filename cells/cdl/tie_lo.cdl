.SUBCKT tie_lo Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 Y G VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 G G VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

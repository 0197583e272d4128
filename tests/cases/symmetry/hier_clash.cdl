* M1 and Q1 of one half both flatten to the number 1 of that half.
.SUBCKT half D G S C B E SUB
M1 D G S SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
Q1 C B E SUB npn13G2 Nx=2 le=0.9u we=0.07u
.ENDS
.SUBCKT hier_clash DL GL SL CL BL EL DR GR SR CR BR ER
XLEFT DL GL SL CL BL EL SUB half
XRIGHT DR GR SR CR BR ER SUB half
.ENDS

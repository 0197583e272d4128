* The pair sits inside one subcircuit, and its sources are inner nets there.
.SUBCKT both DL GL DR GR SUB
MN1 DL GL SL SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MN2 DR GR SR SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ENDS
.SUBCKT hier_inner DL GL DR GR
XB DL GL DR GR SUB both
.ENDS

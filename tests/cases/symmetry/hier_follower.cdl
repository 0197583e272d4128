* The follower and the core device it drives sit in subcircuits of their own.
.SUBCKT fol D G S SUB
MN1 D G S SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ENDS
.SUBCKT core D G S SUB
MN1 D G S SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ENDS
.SUBCKT hier_follower DL GL DR SR
XF DL GL F SUB fol
XC DR F SR SUB core
.ENDS

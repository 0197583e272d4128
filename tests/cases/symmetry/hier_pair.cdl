* Both devices of the pair come from one subcircuit, called twice; G is a port.
.SUBCKT half D G S SUB
MN1 D G S SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ENDS
.SUBCKT hier_pair DL GL SL DR GR SR
XLEFT DL GL SL SUB half
XRIGHT DR GR SR SUB half
.ENDS

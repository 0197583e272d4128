.SUBCKT axis_y_equal DB GB SB DA GA SA
MN1 DB GB SB SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MN2 DA GA SA SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ENDS

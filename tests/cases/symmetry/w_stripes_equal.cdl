.SUBCKT w_stripes_equal DL GL SL DR GR SR
MN1 DL GL SL SUB sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1
MN2 DR GR SR SUB sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1
.ENDS

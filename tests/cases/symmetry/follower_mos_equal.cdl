.SUBCKT follower_mos_equal DL GL DR SR
MN1 DL GL F SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MN2 DR F SR SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ENDS

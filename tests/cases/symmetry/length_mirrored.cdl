.SUBCKT length_mirrored A B
MA DA A SA SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MB DB B SB SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ENDS

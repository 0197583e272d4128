.SUBCKT joined_rail_step DL GL DR GR VSS
MN1 DL GL VSS SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MN2 DR GR VSS SUB sg13_lv_nmos w=1.005u l=0.13u ng=1 m=1
.ENDS

* Two followers, each driving a core device; nothing inside is labelled.
.SUBCKT unlabelled_followers
MN1 DA GA FA SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MN2 DCA FA SCA SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MN3 DB GB FB SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MN4 DCB FB SCB SUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ENDS

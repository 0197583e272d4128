* inv_x1 with a device of a model that the kit does not have
.subckt inv_x1 A Y VDD VSS
X0 Y A VSS VSS sg13_nokit_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends inv_x1

* hidly_prog4 from cells/cdl/hidly_prog4.cdl, each device as an instance of the kit's model subcircuit
* Pre-layout junctions and no wiring, for the benches until the layout is extracted.
.subckt hidly_prog4 A S0 S1 X VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.50u ng=1 m=1
X1 n1 A VDD VDD sg13_lv_pmos w=0.30u l=0.15u ng=1 m=1
X2 S0 n1 S0 VDD sg13_lv_pmos w=0.60u l=0.50u ng=1 m=1
X3 S1 n1 S1 VDD sg13_lv_pmos w=1.20u l=0.50u ng=1 m=1
X4 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
X5 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends hidly_prog4

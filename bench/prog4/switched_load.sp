* Four-step delay with a switched load: NMOS switches put PMOS gate capacitors on n1.
* Schematic of the prog4 study's alternative; it is simulated, not drawn.
.subckt switched_load A S0 S1 X VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X1 n1 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X2 n1 S0 c0 VSS sg13_lv_nmos w=0.30u l=0.13u
X3 VDD c0 VDD VDD sg13_lv_pmos w=0.45u l=0.50u
X4 n1 S1 c1 VSS sg13_lv_nmos w=0.60u l=0.13u
X5 VDD c1 VDD VDD sg13_lv_pmos w=0.90u l=0.50u
X6 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X7 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends switched_load

* Four-step delay from a tapped chain: three buffers give taps T1 to T3 after A, and a
* two-level transmission-gate selector picks one. Schematic of the prog4 study's
* alternative; it is simulated, not drawn.
.subckt tapped_chain A S0 S1 X VDD VSS
* chain
X0 a1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X1 a1 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X2 t1 a1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X3 t1 a1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X4 a2 t1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X5 a2 t1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X6 t2 a2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X7 t2 a2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X8 a3 t2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X9 a3 t2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X10 t3 a3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X11 t3 a3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* select complements
X12 s0b S0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X13 s0b S0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X14 s1b S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X15 s1b S1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* first level: m0 from A or t1, m1 from t2 or t3
X16 A s0b m0 VSS sg13_lv_nmos w=0.30u l=0.13u
X17 A S0 m0 VDD sg13_lv_pmos w=0.45u l=0.13u
X18 t1 S0 m0 VSS sg13_lv_nmos w=0.30u l=0.13u
X19 t1 s0b m0 VDD sg13_lv_pmos w=0.45u l=0.13u
X20 t2 s0b m1 VSS sg13_lv_nmos w=0.30u l=0.13u
X21 t2 S0 m1 VDD sg13_lv_pmos w=0.45u l=0.13u
X22 t3 S0 m1 VSS sg13_lv_nmos w=0.30u l=0.13u
X23 t3 s0b m1 VDD sg13_lv_pmos w=0.45u l=0.13u
* second level
X24 m0 s1b y VSS sg13_lv_nmos w=0.30u l=0.13u
X25 m0 S1 y VDD sg13_lv_pmos w=0.45u l=0.13u
X26 m1 S1 y VSS sg13_lv_nmos w=0.30u l=0.13u
X27 m1 s1b y VDD sg13_lv_pmos w=0.45u l=0.13u
* output buffer
X28 yb y VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X29 yb y VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X30 X yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X31 X yb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tapped_chain

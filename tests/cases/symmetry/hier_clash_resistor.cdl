* Q1 and R1 of one half both flatten to the number 1 of that half.
.SUBCKT half C B E RA RB SUB
Q1 C B E SUB npn13G2 Nx=2 le=0.9u we=0.07u
R1 RA RB SUB rppd w=1u l=2u m=1
.ENDS
.SUBCKT hier_clash_resistor CL BL EL RAL RBL CR BR ER RAR RBR SUB
XLEFT CL BL EL RAL RBL SUB half
XRIGHT CR BR ER RAR RBR SUB half
.ENDS

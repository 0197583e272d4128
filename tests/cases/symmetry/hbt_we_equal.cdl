.SUBCKT hbt_we_equal CL BL EL CR BR ER
Q1 CL BL EL SUB npn13G2 Nx=2 le=0.9u we=0.07u
Q2 CR BR ER SUB npn13G2 Nx=2 le=0.9u we=0.07u
.ENDS

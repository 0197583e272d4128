.SUBCKT hbt_le_step CL BL EL CR BR ER
Q1 CL BL EL SUB npn13G2V Nx=1 le=1.0u we=0.12u
Q2 CR BR ER SUB npn13G2V Nx=1 le=1.005u we=0.12u
.ENDS

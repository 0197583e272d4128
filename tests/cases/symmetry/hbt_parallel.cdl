.SUBCKT hbt_parallel CL BL EL CR BR ER
QL1 CL BL EL SUB npn13G2 Nx=2 le=0.9u we=0.07u
QL2 CL BL EL SUB npn13G2 Nx=2 le=0.9u we=0.07u
QR1 CR BR ER SUB npn13G2 Nx=2 le=0.9u we=0.07u
QR2 CR BR ER SUB npn13G2 Nx=2 le=0.9u we=0.07u
.ENDS

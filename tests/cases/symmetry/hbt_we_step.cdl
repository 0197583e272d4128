* Q2's second emitter is drawn 0.075 um wide; one we stands for every emitter of a device.
.SUBCKT hbt_we_step CL BL EL CR BR ER
Q1 CL BL EL SUB npn13G2 Nx=2 le=0.9u we=0.07u
Q2 CR BR ER SUB npn13G2 Nx=2 le=0.9u we=0.07u
.ENDS

.SUBCKT tail_axis_step C B E
Q1 C B E SUB npn13G2V Nx=2 le=1.0u we=0.12u
.ENDS

.SUBCKT follower_hbt_one_short CL BL CR ER
QF CL BL F SUB npn13G2 Nx=1 le=0.9u we=0.07u
QC CR F ER SUB npn13G2 Nx=2 le=0.9u we=0.07u
.ENDS

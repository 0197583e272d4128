* Two levels under the top, as sign-off writes a schematic
.subckt unit a b tail gnd
xq1 a b tail gnd npn13G2 nx=1
xr1 a gnd gnd rppd w=1u l=1u m=1
.ends unit
.subckt top vcc vddl gnd inp inn c0 c1 c2 outp outn
xu outp inp mid gnd unit
xs mid vcc e gnd npn13G2V nx=2 le=2.5u we=0.12u
+ m=1
.ends top

* A pair with an npn13G2V tail and a pair with an npn13G2 tail. The tails'
* bases sit at about 0.55 V, so they carry well under a microamp. A
* diode-connected device of each type carries about 1 mA from VCC.
.subckt pair inp inn outp outn vcc vb gnd
xq1 outn inp e gnd npn13g2 nx=1
xq2 outp inn e gnd npn13g2 nx=1
xr1 vcc outn gnd rppd w=1u l=20u
xr2 vcc outp gnd rppd w=1u l=20u
xqt e vb et gnd npn13g2v nx=1 le=2.5u
xrt et gnd gnd rppd w=1u l=20u
.ends pair
.subckt segment inp inn outp outn vb gnd
xq1 outn inp e gnd npn13g2 nx=1
xq2 outp inn e gnd npn13g2 nx=1
xqt e vb et gnd npn13g2 nx=1
xrt et gnd gnd rppd w=1u l=20u
.ends segment
.subckt cml_delay vcc vddl gnd inp inn c0 c1 c2 outp outn
xp inp inn outp outn vcc vb gnd pair
xg inp inn outp outn vb gnd segment
xrtop vcc vb gnd rppd w=1u l=100u
xrbottom vb gnd gnd rppd w=1u l=20u
xqd1 d1 d1 gnd gnd npn13g2 nx=1
xrd1 vcc d1 gnd rppd w=1u l=10u
xqd2 d2 d2 gnd gnd npn13g2v nx=1 le=2.5u
xrd2 vcc d2 gnd rppd w=1u l=10u
.ends cml_delay

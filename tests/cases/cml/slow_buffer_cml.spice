* The buffer of buffer_cml.spice with 60 fF on each collector, so that its eye
* closes partly at tens of Gb/s.
.subckt cml_delay vcc vddl gnd inp inn c0 c1 c2 outp outn
xq1 on inp e gnd npn13g2 nx=2
xq2 op inn e gnd npn13g2 nx=2
xr1 vcc on gnd rppd w=2u l=0.5u
xr2 vcc op gnd rppd w=2u l=0.7u
xqt e vb et gnd npn13g2v nx=2 le=4u
xrt et gnd gnd rppd w=2u l=1.79u
xrtop vcc vb gnd rppd w=1u l=20u
xrbottom vb gnd gnd rppd w=1u l=12u
xfp vcc op outp gnd npn13g2 nx=2
xfn vcc on outn gnd npn13g2 nx=2
xsp outp gnd gnd rppd w=1u l=4u
xsn outn gnd gnd rppd w=1u l=4u
con on gnd 60f
cop op gnd 60f
.ends cml_delay

# CML programmable delay

The CML delay is the proof block of the library, a differential delay built from npn13G2 whose
delay follows a static 3-bit code. An input stage drives a short path of one CML stage and a
long path of three. Each path ends in a pair of emitter followers that drive one upper pair of a
Gilbert cell. The two upper pairs share one pair of load resistors, and the lower pair, cut into
segments of 1, 2 and 4 units, steers the tail current from the short path (code 0) to the long
one (code 7). Emitter followers drive the outputs. The schematic is cells/cdl/cml_delay.cdl, a
netlist written apart from any layout and not generated. The layout is drawn by
cells/cml_delay.py, klayout-pex extracts it, and sign-off runs every bench on that netlist.

| port | direction | level |
| --- | --- | --- |
| VCC | supply | 3.3 V (3.135 V slow, 3.465 V fast) |
| VDDL | supply | 1.2 V for the code logic (1.08 V slow, 1.32 V fast) |
| GND | supply | 0 V, also the substrate |
| INP, INN | input | CML, VCC to VCC - 0.3 V |
| C0, C1, C2 | input | static CMOS on VDDL, C2 the most significant |
| OUTP, OUTN | output | CML from the output followers, 10 fF per side (swing in doc/reports/cml_delay.md) |

## Circuit

| subcircuit | instances | devices | current |
| --- | --- | --- | --- |
| cml_stage | XIN, XS1, XL1 to XL3 | npn13G2 pair (Nx=2), 100 ohm loads, npn13G2V tail (Nx=2, le=4u), 267 ohm | 3 mA |
| cml_follower | XFSP, XFSN, XFLP, XFLN | npn13G2 (Nx=2), npn13G2V sink (Nx=2, le=2.5u), 400 ohm | 2 mA |
| cml_gilbert | XG | two npn13G2 upper pairs (Nx=2), 75 ohm loads, seven cml_segment units | 4 mA |
| cml_segment | XU0, XU1A, XU1B, XU2A to XU2D | npn13G2 pair and tail (Nx=1), 350 ohm | 4/7 mA |
| cml_outfollower | XOP, XON | npn13G2 (Nx=2), npn13G2V sink (Nx=2, le=2.5u), 150 ohm | 2 mA |
| cml_code | XC0 to XC2 | inverter on VDDL, two sg13_hv_nmos switches, two dividers | 0.4 mA per divider |
| cml_bias | XB | three diode-connected references | 1 mA, 1 mA, 0.57 mA |

Every resistor is rppd. The followers ahead of the Gilbert cell have the emitter area of the
upper devices that they drive (two emitters, for up to 4 mA against an ICMAX of 3.5 mA per
emitter). Each npn13G2V is sized for about 0.4 mA per um of emitter, under its ICMAX of 0.5 mA
per um.

The path stages are direct-coupled, so each stage's bases sit at the previous stage's collectors,
VCC to VCC - 0.3 V. Three nodes below VCC hold the VCE of every device under its limit:

| node | drop under VCC | feeds |
| --- | --- | --- |
| VCFS, VCFL | 0.15 V | collectors of the core followers, one node for each path |
| CM | 0.85 V | the Gilbert loads |
| VCO | 1.0 V | collectors of the output followers |

An output follower's VCE is its VBE plus the swing below its collector node. With the collector on
CM, as in the plan, the delay bench put the output followers within a few millivolts of the 1.3 V
limit at the fast corner, in a run on the schematic before VCO was added that no commit holds. On
VCO the base sits up to 0.15 V above the collector at the high level, which is still far from
saturation, and the vce_npn13g2_tran row is in doc/reports/cml_delay_schematic.md.

## Bias and code

The path tails and the core-follower sinks mirror one reference with 0.8 V over its emitter
resistor (VBT), the output sinks one with 0.3 V (VBO) and the Gilbert segments one with 0.2 V
(VBG). Each reference is fed from VCC through an rppd resistor, so the currents follow VCC and the
resistor corner. In the CI run of 631ba09 a path tail carries 2.47 mA at the slow corner and
3.51 mA at the fast one, against 2.98 mA at tt. The swing is the tail current times a load of the
same material, so it moves less, from 258 mV (slow) to 325 mV (fast) in that run.

Each segment's two bases have their own dividers from VCC, 1.6 V with the switch open and 1.35 V
with it closed (at 3.3 V, and in proportion to VCC). The bit closes the short side's switch and
its complement, from the inverter on VDDL, the long side's, so the conducting base is always at
the high level and the segment's emitter stays near 0.7 V for either value of the bit. With VDDL
and the code at 0 V both switches are open, both bases are high and each segment splits its
current. The weight of the long path is k/7 for code k.

## Length of the long path

The long path is two stages longer than the short one. The delay bench ran both choices at every
corner (doc/reports/cml_path_length.md, `make cml-paths` at 3d87fad). Both give one crossing per edge at
every code. With one extra stage the least step is 0.091 ps and the range 1.63 ps at the fast
corner, against 0.261 ps and 3.26 ps with two, so two extra stages keep every step five times over
its 0.05 ps floor and the range three times over 1 ps. A third extra stage was not tried, because
the review's four extra stages gave a plateau and three crossings at code 4.

## Benches

The benches are `command =` scripts of sign-off (`python -m hilint.cml_bench dc|delay|rate`,
through `make cml-bench`). Each writes its ngspice decks from bench/cml_delay/ into sign-off's run
folder, runs them with one thread each and prints its figures. The HBTs are read from the netlist
that sign-off hands over, through every level of subcircuit, and a bench fails when it finds no
npn13G2 or no npn13G2V, or an npn or pnp of another type. Tails are found by connection, as the
lowest device of a stack whose collector takes the emitters of two npn13G2.

| bench | runs | prints |
| --- | --- | --- |
| dc | operating points at codes 0 and 7, each input state, and with VDDL and the code at 0 V; sign-off runs it at -40, 25 and 125 C for the VCE rows | highest VCE of each type, lowest VCE of each type over the devices that carry at least 0.1 mA, least and greatest swing, path tail and Gilbert tail, supply current |
| delay | one transient per code, a 10 ps differential input edge each way, 10 fF per output | delay per code and edge, step1 to step7, range, most crossings, highest VCE of each type over every time point |
| rate | PRBS7 (x^7 + x^6 + 1) after 8 lead bits at every code, a ramp of a quarter bit at the input, a largest time step of a twentieth of a bit | DC differential swing of each code, eye opening at each rate tried, each code's highest rate, max_gbps, the least over the codes, and max_code, the lowest code at it |

Each delay is the last crossing of the differential output between one input edge and the next,
less the input's crossing, and every crossing in that window is counted. A step is the lesser of
the rising and the falling edge's steps. The eye opening is the least sampled one less the
greatest sampled zero at the best sampling phase, over phases up to one bit time plus 50 ps after each bit
starts, so the block's delay need not be known. A code's eye opens when its opening is at least
half that code's DC differential swing. Each code has its own search, which tries 40 Gb/s and
then bisects four times, between 40 and 160 Gb/s when 40 opens and between 10 and 40 Gb/s when it
does not, so each code's figure is within 7.5 Gb/s and never above 152.5 Gb/s. The eight codes of
one step run in parallel, and the first step also takes each code's DC levels. At the middle
codes the output sums the short path's and the long path's edges, so those codes close first.

The lowest VCE is printed beside the highest, with no limit, so that a tail near saturation shows
in doc/reports/cml_delay.md. It is taken over the devices that carry at least 0.1 mA, because a
pair of the Gilbert cell without tail current has its emitters drawn up to its bases and reads
a low VCE while it carries next to no current. The states with VDDL and the code at 0 V are the
last point of a DC sweep of VDDL down from its corner value. A cold start there failed to
converge on one extraction of the block at the fast corner and 125 C. klayout-pex numbers the
unnamed nets differently from run to run, even on one thread, so the order of ngspice's matrix
and with it such a failure can change from one CI run to the next. tests/test_cml_bench.py
compares the sweep with a cold start on a small case.

The rate bench's largest time step is a twentieth of a bit, chosen to keep CI short.
`make cml-layout-report` runs the code that sets the least rate at each corner
again with a fiftieth of a bit and gives both eyes in doc/reports/cml_delay.md, and
tests/test_cml_bench.py compares the two steps on a small buffer at 100 Gb/s, within 0.5 % of
its swing.

## Layout

![cml_delay, rendered by hilint/cml_report.py (`make cml-layout-report`) from the GDS that cells/cml_delay.py draws](cml_delay.png)

The block is 70.0 um wide and 376.12 um tall (26,328 um2). It is a stack of 15 rows of devices from the input
stage at the bottom to the code inverters and bias references at the top, with a routing channel
between each two rows and at both ends. Signals go upward, so a stage's collectors and the next
stage's bases meet in the channel between them.

| rows, bottom to top | contents |
| --- | --- |
| 0 to 4 | XIN, XL1, XL2, XL3, XS1 |
| 5, 6 | core followers of the short path and of the long path, with RFS and RFL on the axis |
| 7 | Gilbert upper pairs, short inside and long outside, RCM on the axis |
| 8 | output followers, RCO on the axis |
| 9 | XU2A and XU2B, the tail of XU0 on the axis |
| 10 | XU1A and XU1B, Q1 of XU0 on the axis |
| 11 | XU2C and XU2D, Q2 of XU0 on the axis |
| 12 | thick-oxide switches |
| 13 | dividers |
| 14 | code inverters and bias references |

Rows 0 to 13 are mirrored about the vertical axis at x = 35 um. The left half carries INP and the
nets that it drives (AN, SP, L1P, L2N, LP, FSP, FLP, GN, OUTN), the right half their partners.
Each stage's pair sits on both sides of its tail, and the tails, their resistors and the
top-level resistors sit on the axis. Because a stage's left device takes the left net of the
stage below as its base, the devices that carry the Q1 name alternate sides from stage to stage
and no net crosses the axis. The dividers and switches of the short side are the mirror image of
the long side's. Row 14 has no partner for either its inverters or its references and lies
outside the symmetry window.

The segment rows cannot follow the same rule. QSP and QSN are mirror images and share ES, so ES
must be its own mirror image, while a segment's Q1 (collector ES) and Q2 (collector EL) would be
each other's. Each segment row therefore holds two units of one bit as mirror images of each
other, in the order Q2, Q1, tail from the left edge to the axis and back out on the right. A
device's mirror partner then has its own collector, base and kind of emitter net: ES, EL, VBG
and the base nets BS0 to BL2 each map onto themselves, and the two emitter nodes of a row form a
mirror pair. XU0 has no second unit, so its tail, Q1 and Q2 each sit on the axis of one row. A
single-emitter npn13G2 is its own mirror image, and its emitter node (EU0) joins rows 9 to 11
through a trunk on the axis.

The devices are the kit's own PCells for the npn13G2V, rppd and sg13_hv_nmos, our generator
(hilint/hbt.py) for every npn13G2, and the library's inv_x1 for the code inverters. The npn13G2V
PCell draws a substrate ring without contacts, so the generator contacts its two side legs and
ties them to GND. R3 of each divider is drawn as two series halves of 19.79 um, which LVS merges.

A Metal2 stub takes each terminal to its net's Metal3 track in the channel above or below, and a
net that is in several channels joins its tracks through Metal4 trunks. Nets of a mirror pair take
one track slot, so their wiring is mirrored as well. A net that is its own mirror image has its
tracks centred on the axis and a trunk on each side (ES 24 um from the axis, EL 21.5 um, VBG
1.05 um), or one on the axis (EU0). Each divider base node is on one side, and each segment base net is on
both, so a base net has two parts that are not joined inside the window. The divider part climbs
on one trunk (BS on the left, BL on the right) and the segment part on a pair of trunks, and
both meet on one track in the channel under row 14. Every top-level
net that is not a port carries a label on its track. KLayout's netlist compare (0.30.8) stopped on
an internal error (dbNetlistCompareCore.cc, bt_count != failed_match) on this block while only the
ports were labelled, in the kit's LVS deck and in our symmetry deck alike. With the labels the
kit's LVS deck (run_lvs.py, run once outside CI on the GDS of commit b9b9e15, sha256
417f02552e74) gives "netlists match".

On a Metal1 terminal a stub's Metal2 ends 0.005 um past its Via1 cuts (M2.c, with M2.c1's 0.05
um on the two sides), not at the terminal's far edge. An npn13G2's emitter bar lies 0.22 um
beyond its collector and 0.23 um beyond its base, so a stub that ended at the edge broke M2.e
(0.24 um beside a line wider than 0.39 um over a run of more than 1 um). The kit's deck measures
the wide-line rules (M1.e, M1.f, M2.e to M5.f) as the space between a layer and its own wide
part, which KLayout 0.30.8 pairs nowhere that both lines are wide. Run once outside CI on the GDS
of bdf9848 (run_drc.py with its default tables), it reported none of the 38 places where stubs
ended so. The generator therefore checks these rules on its own layout
(hilint.channels.crowded) and refuses to draw a block that breaks one.

| port | layer | place |
| --- | --- | --- |
| VCC, GND | TopMetal1 | full-height straps, 3 um wide, one of each on either side |
| INP, INN | Metal4 | bottom edge, 9 um left and right of the axis |
| OUTN, OUTP | Metal3 | left and right edge |
| C0, C1, C2 | Metal4 | top edge |
| VDDL | Metal4 | top edge |

lef/cml_delay.lef is written from the layout by hilint.lef (`make cml`). It is a macro of CLASS
BLOCK with these pins, one obstruction over the whole outline on Metal1 and Metal2, and the rest
of the metal above as obstructions.

VCC and GND must be fed at both ends of their straps, at the top edge (y = 376.12 um) and at the
bottom edge, and the LEF says so in a comment under its first line. The three bias references
(VBG, VBO, VBT) sit in the top row, and every tail takes its current from the VBE of a reference,
so the strap resistance between a reference and its tails moves the tail currents. A strap has
125 squares (376.12 um by 3 um); at the 18 mOhm per square that the kit's Magic extraction deck
gives TopMetal1 (libs.tech/magic/ihp-sg13g2-extract.tech, metal6), that is 2.26 ohm end to end,
or 1.13 ohm for a net's two straps together. For a strap loaded evenly along its length, a feed at
both ends leaves a quarter of the largest drop of a feed at one end (I R / 8 against I R / 2), and
it holds the top row, where the references are, at the feed potential. The benches run on
klayout-pex's netlist without wire resistance, so no feed has been simulated.

### Current density

The block draws 30.2 mA (slow) to 42.4 mA (fast) from VCC in the CI run of 631ba09. Every wire that the generator draws is
sized by the kit's DC current density, as the kit's technology LEF gives it (sg13g2_tech.lef,
DCCURRENTDENSITY): 2 mA per um of Metal2 to Metal5, 15 mA per um of TopMetal1, 0.4 mA per Via1 to
Via4 cut and 1.4 mA per TopVia1 cut.

| wire | width or cuts | holds | carries |
| --- | --- | --- | --- |
| VCC and GND straps, TopMetal1 | 3.0 um each, one each side | 45 mA each | 42.4 mA in all at the fast corner |
| VCC and GND tracks, Metal3 | 2.0 um, fed from both sides | 4 mA each side | at most 4.7 mA a channel (a follower row's RFS or RFL, 4 mA by design, times 3.51 over 2.98 mA, the path tail at the fast corner against tt) |
| track end to strap | 24 Via3, 24 Via4, 3 TopVia1 | 9.6 mA, 4.2 mA | half of a channel's current |
| signal wires (stubs, tracks, trunks) | 0.5 to 2.0 um, by the net's current | 2 mA per um, and a square junction of two such wires holds the cuts that the current needs | 4 mA on the Gilbert outputs and emitters, CM, VCFS, VCFL and VCO, 3 mA on path collectors and emitters, 2 mA on follower outputs |
| Via1 onto device terminals | Metal1 grown by up to 1.2 um toward the stub | 0.4 mA per cut | the terminal's current |

The generator counts the cuts at every junction and fails when one holds fewer than its current
needs, and there is no such junction in the block. The metal inside the devices (the kit's PCells,
our npn13G2 and inv_x1) is the devices' own and is not sized here.

## Symmetry

cells/cml_delay.symmetry.json names the axis (x = 35 um) and the window (rows 0 to 13 and the
channels between them, x from 0.5 to 69.5 um, y up to 332.19 um, where the channel below row 14
begins). It lists the 26 layers that are drawn in the window, every one of them for the mirror
XOR: Activ, Activ.mask, GatPoly, Cont, nSD.block, pSD, TRANS, SalBlock, PolyRes, HeatTrans,
HeatRes, ThickGateOx, EmWind, EmWiHV, EXTBlock, Metal1 to Metal5, TopMetal1, Via1 to Via4 and
TopVia1. It also names 32 device pairs (each stage pair, the core and output followers and their
sinks, both Gilbert pairs, Q1, Q2 and the tail of each pair of segments against their mirror
images, Q1 against Q2 of each of the seven segments, and the three switch pairs), the four core
followers against the Gilbert devices that they drive, and ten net pairs from INP and INN to OUTN
and OUTP with a tolerance of 0.5 um or 2 %. The devices of XU0 lie on the axis and have no
mirror image, so the XOR judges them on their own and the pair rules compare its Q1 with its Q2. `make cml-check` runs the symmetry deck on the block (`hilint check
--deck symmetry`).

The deck's first run, on ten layers (`make cml-check` during the work that became b9b9e15), found
6 XOR differences on Metal3 and Metal4 and then 14 on Metal2, where ES and EL reached their trunks
and the segment collectors their tracks at different places. Both were mended by routing alone.
With the vias in the XOR as well (in the work that became 9704104), 64 Via3 cuts differed where ES
landed on its left trunk and EL on its right one, which no routing can mend while a segment's Q1
and Q2 are mirror images. The segment rows were placed again as above. In `make cml-check` at
5cd027b the deck reports no violation of any of its rules on the block, and every paired net has
exactly its partner's length, from 22.6 um (INP) to 147.3 um (AN). The generator refuses
to draw the block when the sidecar's window no longer ends where the channel below row 14 begins.

Two faults are planted by sign-off in copies of the project. tests/faults/follower_nx.patch draws
XFSP.Q1 with three emitters, and the deck must print sym.device.Nx for the block.
tests/faults/branch_length.patch moves AN's trunk 4 um further from the axis than AP's, and the
deck must print sym.net.length.

## Extraction

Sign-off judges the block on the netlist of klayout-pex 0.6.12 (`make pex`, which runs `python
-m hilint.pex extract`). kpex runs its own KLayout LVS of the block against the schematic and
then its 2.5D engine with the kit's technology (`--pdk ihp-sg13g2 --2.5D --mode CC`), which
extracts capacitance to the substrate and between nets and no wire resistance. Its netlist makes
every labelled net a port, so hilint.pex keeps only the schematic's ports, in the schematic's
order, and renames kpex's unnamed nets and elements (\$11 to kpex_11), because ngspice reads a
dollar sign as a variable. signoff/cml_delay.toml sets `extracted = "build/pex/cml_delay.spice"`.
Sign-off's pex check takes it when it matches the schematic and holds at least half of Magic's
capacitance. At 5cd027b (GDS sha256 e5e901a6ee24) it held 1,110 fF in sign-off's pex check
against 1,472 fF in Magic's netlist from `signoff extract`. klayout-pex numbers the unnamed
nets of its netlist differently from one run to the next, even on one thread, while the totals
stay the same.

`python -m hilint.pex compare` gives the total capacitance of eight named nets, counting each
capacitor at both of its ends. Magic's figure comes from `signoff extract` on a configuration
without `extracted =`. The last column is an estimate from a formula: the plate and fringe
capacitance to the substrate of the net's own routed wires, from the area and perimeter that the
generator writes for each net and layer (build/cml/wires.json) and the kit's technology LEF
(CPERSQDIST and EDGECAPACITANCE).

The table is `python -m hilint.pex compare` at 5cd027b.

| net | klayout-pex (fF) | Magic (fF) | routed wires to substrate, LEF estimate (fF) |
| --- | --- | --- | --- |
| OUTN, OUTP | 9.6 | 11.2 | 5.2 |
| AN, AP | 19.0 | 20.1 | 15.8 |
| GN, GP | 14.9 | 17.5 | 8.9 |
| CM | 14.7 | 17.2 | 10.8 |
| VBT | 181.7 | 263.8 | 109.9 |

For OUTN the estimate is 1.469 um2 and 4.86 um of edge on Metal1 (0.05 + 0.15 fF), 18.79
um2 and 34.11 um on Metal2 (0.34 + 1.53 fF) and 37.45 um2 and 60.22 um on Metal3 (0.45 + 2.70
fF), 5.2 fF in all. The two extractors agree within 16 % on every signal net, and both lie above
the estimate, which leaves out coupling to the neighbouring tracks and the metal inside the
devices. On VBT, a long net of many trunks beside other trunks, kpex finds a third less than
Magic.

## Results on the schematic

Every row is met on the schematic at every corner. The table per corner is
doc/reports/cml_delay_schematic.md, written by `make cml-report` at 788fd96 from the benches run
on the schematic alone. The closest rows are the path tail at the slow corner (2.472 mA against
2.4 mA), the Gilbert tail at the fast corner (4.634 mA against 4.8 mA) and the npn13G2 VCE at the
fast corner and 125 C (1.212 V against 1.3 V). Over every code the least rate is 145 Gb/s at tt
and 100 Gb/s at the slow corner, both set by code 3, and 152.5 Gb/s, the top of the search, at
the fast corner. At the slow corner code 0 reaches 122.5 Gb/s and code 7 115 Gb/s, so the two
end codes alone, which the rate bench searched before, would have given 115. Mismatch was not
simulated.

## Results after extraction

`signoff run signoff/cml_delay.toml` in the CI run of 631ba09, on two cores, gave SIGNOFF PASS:
drc, lvs (125 devices), lef, pex (klayout-pex's netlist, 1,110 fF of wiring) and every row at
every corner on that netlist, and both faults were caught. Its spec check took 562 s, most of it
in the rate bench's 120 transient runs. doc/reports/cml_delay.md, written by `make
cml-layout-report` from the sign-off run that its first lines name, has every row at every
corner, the delay of each code at each corner with its step marked met or missed, the highest VCE
and the lowest VCE of a conducting device of each type at -40, 25 and 125 C, each code's highest
rate at each corner, the eyes at tt and the check of the rate bench's time step.

The figures below are those of the CI run of 631ba09. Every step is met at every corner. The
least is 0.460 ps (code 7, fast) and the largest 1.343 ps (code 4, slow), and the range is
5.58 ps at tt, 7.46 ps at slow and 4.33 ps at fast. Code 0 takes 12.12 ps (rise) and 11.38 ps
(fall) at tt and code 7 takes 18.10 and 16.96 ps.

| corner | least rate over the codes | code that sets it | code 0 | code 7 |
| --- | --- | --- | --- | --- |
| tt | 100 Gb/s | 3 | 122.5 Gb/s | 115 Gb/s |
| slow | 70 Gb/s | 3 | 92.5 Gb/s | 85 Gb/s |
| fast | 122.5 Gb/s | 3 | 152.5 Gb/s | 145 Gb/s |

The middle codes close first, because there the output sums the short path's and the long path's
edges. The slow corner meets the 40 Gb/s row but misses the 100 Gb/s stretch row
(signoff/pending). The end codes alone, which the rate bench searched before, would have given
115, 85 and 145 Gb/s.

The highest VCE is 1.213 V for npn13G2, in the delay bench at the fast corner (-40 C), and
1.787 V for npn13G2V, in the dc bench at the fast corner and 125 C. The lowest VCE of a
conducting npn13G2 is 0.429 V at the slow corner and -40 C, and 0.344 V at the fast corner and
125 C. Read from the dc bench's printout in that run, the first is at the segment tails
(0.47 mA each) and the second at the Gilbert upper devices, which carry 2.4 mA each with the
logic off and sit at 0.40 V while carrying 4.7 mA at codes 0 and 7. No limit applies, and the
transient benches run the fast corner at -40 C only, so the delay and rate of the block at the
fast corner and 125 C have not been simulated.

With one segment a row (the sign-off run of commit 8724714, 1,035 fF of wiring) the least step
was 0.417 ps, at code 1 at the fast corner. The step to code 1, which switches XU0 alone, is now
0.661 ps at tt against 0.514 ps then. The range moved by less than 0.3 %, and the DC rows and the
rates of codes 0 and 7 did not move.

Against the schematic (doc/reports/cml_delay_schematic.md, at 788fd96), the wiring slows the
block: the least rate at the slow corner falls from 100 to 70 Gb/s and code 0 at tt from 8.91 to
12.12 ps (rise). The DC rows do not move. The closest rows after extraction in the CI run of
631ba09 are the path tail at the slow corner (2.472 mA against 2.4 mA), the Gilbert tail at the
fast corner (4.634 mA against 4.8 mA), the npn13G2 VCE in the delay bench at the fast corner
(1.213 V against 1.3 V) and the supply current at the fast corner (42.43 mA against 45 mA).

On Magic's netlist of the layout with one segment a row, which sign-off extracted itself before
`extracted =` was set (run on commit b9b9e15, 1,359 fF of wiring), the steps, range and rates were
within 4 % of that layout's figures and every row was met as well. The benches have not been run
on Magic's netlist of the present layout. Mismatch was not simulated.

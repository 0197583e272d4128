# Cells

Every cell is drawn by its generator in cells/ on the template of doc/template.md, and has a CDL
schematic in cells/cdl/ written apart from the layout. Each area is the lvs figure of `signoff run
signoff/hilint.toml` on the commit in the last column.

| cell | function | sites | area (um2) | devices | area from the run of |
| --- | --- | --- | --- | --- | --- |
| inv_x1 | Y = !A | 4 | 8.8704 | NMOS 0.74/0.13, PMOS 1.12/0.13 | f2bd397 |
| buf_x4 | X = A | 9 | 19.9584 | input stage as inv_x1, output stage 4 x (0.74 and 1.12)/0.13 | 939d382 |
| hidly_hold_x1 | X = A | 6 | 13.3056 | input stage NMOS 0.15/0.30, PMOS 0.15/0.25; output stage 0.80 and 1.20/0.40 | 75bc209 |
| hidly_hold_x2 | X = A | 7 | 15.5232 | input stage NMOS 0.15/0.40, PMOS 0.15/0.25; output stage 2 x (0.80 and 1.20)/0.20 | 75bc209 |
| hidly_prog4 | X = A, four delays by S1, S0 | 13 | 28.8288 | input stage NMOS 0.30/0.50, PMOS 0.30/0.15; PMOS varactors 0.60/0.50 on S0 and 1.20/0.50 on S1; output stage as inv_x1 | 436cc37 |
| tie_hi | Y = 1 | 4 | 8.8704 | NMOS 0.74/0.13 diode-connected, PMOS 1.12/0.13 drives Y | 95a6d57 |
| tie_lo | Y = 0 | 4 | 8.8704 | PMOS 1.12/0.13 diode-connected, NMOS 0.74/0.13 drives Y | 95a6d57 |
| tap | none | 1 | 2.2176 | contacted ring columns | f2bd397 |
| fill_x1 | none | 1 | 2.2176 | rings only | f2bd397 |
| fill_x2 | none | 2 | 4.4352 | rings only, with a hole | 95a6d57 |

## buf_x4

buf_x4 is an inv_x1-sized input stage driving a four-finger output stage, so X has four times the
drive of inv_x1 at an internal fan-out of four. The two stages have their own Activ, 0.21 um
apart (Act.b). The output stage's gates are joined by one poly bar above the NMOS row and one
below the PMOS row, each contacted between the two stages, where the input stage's drain strap
(net n1) reaches them on Metal1. A is a Metal1 pin over the crossing at x = 0.72 um, as in inv_x1.

X is on Metal2, 0.20 um wide and centred on the vertical track at x = 2.16 um, from y = 0.695 to
3.925 um. It sits over the first output drain, with a Via1 on each of the eight horizontal tracks
that the drain strap holds. The second drain is joined to the first by a Metal1 bar between the
rows at y = 2.10 um.

Nine sites is the least width for these devices. The input stage, the Act.b gap and the output
stage take 0.81 + 0.21 + 2.34 = 3.36 um, and the 0.48 um of ring and spacing on each side makes
4.32 um, exactly nine sites. Eight sites (3.84 um) would leave 2.88 um, which only one shared
Activ of 2.85 um fits. There the input gate's pad and the strap of n1 would both need the single
column left of the input gate, 0.13 um apart where M1.b asks for 0.18 um, so n1 would have to
leave the cell's Metal1 for Metal2. We did not draw that variant. The nine-site cell passes the
kit's DRC alone and abutted in sign-off's drc and abutment checks.

Sign-off's LEF check passes X as a Metal2-only pin. The Metal1 under it is written as OBS, so a
router reaches X on Metal2 or above.

## hidly_hold_x1 and hidly_hold_x2

The hold cells are two inverters. A weak input stage of narrow long gates drives net n1, and an
output stage of long-channel gates drives X. The generator, cells/hold.py, is shared by both cells
and by the hold study, and the two cell files give only their sites and device sizes. Their
datasheets in doc/datasheets/ give the delay per area beside sg13g2_dlygate4sd3_1 and the
candidates that the study tried.

A hold cell must stand in for the kit's on any net, so its input capacitance is held to 3.0 fF at
tt, twice sg13g2_dlygate4sd3_1's 1.50 fF. The bench bench/hold/input_cap.sp measures it as the
charge into A over the swing, on sign-off's extracted netlist, and two [[spec]] rows of
signoff/hilint.toml bound it. The hold study takes the same limit from those rows.

The delay therefore sits behind the input. The input devices are 0.15 um wide, the least the kit
allows, with the NMOS longer than the PMOS, so A sees about 0.08 um2 of gate. They charge and
discharge the output stage's gates, 0.8 um2 of them in hidly_hold_x1 at L = 0.40 um, which is
where most of the delay comes from. The NMOS length sets the rise at X and the PMOS length the
fall. The cells of the previous study put one long gate at the input instead (NMOS 0.30/1.05 and
PMOS 1.10/1.05 um in seven sites), and its gate-to-drain coupling gave 15.5 fF at A. A sg13g2_buf_1
driving that is 41 ps slower than driving the kit cell (the kit's tt Liberty at 96.6 ps). The
narrow input stage gives 2.10 fF and more delay per area, in one site fewer. The 15.5 fF is
candidate x1_l105_p110 of the hold study that `make hold-study` ran at 75bc209
(bench/hold/candidates.json), and the 2.10 fF is pin A in the tt Liberty that `make update-views`
wrote at 75bc209.

The long output gates cost output slew. At the datasheet point hidly_hold_x1's X rises in 286 ps
and falls in 178 ps (20 % to 80 %, the same Liberty of 75bc209), against 113 ps and 100 ps for
sg13g2_dlygate4sd3_1 in the kit's tt Liberty, so the cell that it drives is slower than after the
kit cell. Nothing in the study bounds the output slew.

The study of 75bc209 tried 48 sizes, of which 30 meet the input limit. Two stages still give the
most delay per area. A least inverter ahead of a long stage, or four stages of narrow gates, take
ten or eleven sites for the same delay. hidly_hold_x1 cannot drop to five sites (2.40 um). The pad,
both drains, the shared column and the rings take 2.16 um before any gate is drawn, and two gates of
the least length (0.13 um) bring it to 2.42 um.

From left to right, a cell holds the A pad, the input stage's drain, its gates, a source column
shared with the output stage, the output gate and the output drain. The A pad sits between the
ring stripe and the input drain, so that A and n1 never cross. n1 runs on Metal1 along the
horizontal track at y = 2.10 um from the input drain to the output stage's pad strap. A 0.15 um
device holds no contact (0.30 um of Activ does), so its Activ widens to 0.30 um at each contact
column. The step keeps 0.07 um from the gate (Gat.d) and the contact keeps 0.07 um from the step
(Cnt.c), which puts the drain contact 0.14 um from the gate where 0.11 um (Cnt.f) would do. In the
shared column the Activ steps again to the output stage's width, so that column is 0.41 um wide
and not 0.38 um.

A and X are Metal1 straps 0.16 um wide with a bump over one track crossing on y = 2.10 um. Only the
bump is wider than 0.16 um, and it is 0.29 um tall, so no strap is over 0.3 um wide along the
drains beside it (M1.e). The A bump ends 0.135 um from the left boundary.

hidly_hold_x2 has a two-finger output stage. At twice the load it gives about the delay that
hidly_hold_x1 gives at the datasheet load. Its second finger costs a site, so its output gates are
shorter (0.20 um) and its input NMOS longer (0.40 um).

## hidly_prog4

hidly_prog4 is a delay of four steps. An input inverter drives net n1, and an output inverter of
inv_x1's sizes drives X from n1, so X is A in every code. Two PMOS varactors load n1. Each has its
gate on n1 and its source and drain on a select pin, one unit of 0.60/0.50 um on S0 and two units
(1.20/0.50 um) on S1. With its select high, a varactor's channel fills with holes from the select
while n1 is below about VDD - |Vth|, so its gate capacitance is added to n1. With its select low
the channel stays empty and only its overlap remains. The code is 2 S1 + S0, and S1's varactor is
twice S0's, so the four delays are evenly spaced.

The selects are meant to be static. A select that changes alone does not move X, because n1 sits
at a rail, so S0 and S1 have no delay arc to X. They carry the varactors' channel charge, which
their Liberty pin capacitance and internal power give. n1 is the only inner net, and no node is
left floating in any code.

The input inverter sets how far n1 is slowed by each unit. Its NMOS (0.30/0.50 um) is weaker than
its PMOS (0.30/0.15 um), because a varactor loads n1 only while n1 is below VDD - |Vth|. On a
falling n1 (X rising) that covers less of the swing to the 50 % point than on a rising n1. The
weaker NMOS lifts the rise steps at the datasheet point to between 21.0 and 23.5 ps, where the fall
steps are 40.0 to 41.3 ps, in the tt Liberty that `make update-views` wrote at 436cc37.

### Choice of structure

The specification names no step size. We took a least step of 20 ps, on both edges at tt, 96.6 ps
and 23.4 fF, and least area for it. `make prog-study` (hilint.prog_study) draws every varactor
candidate with the cell's generator, cells/prog4.py, has `signoff extract` match it to a schematic
written from its sizes, and runs each code once in ngspice at that point. Two other structures are
simulated as schematics only, with the same decks (bench/prog4/):

- switched_load: NMOS switches put PMOS gate capacitors on n1. It has eight transistors against
  six, and steps of about the same size. When a switch is off, its capacitor's node floats, and each
  capacitor net has to cross n1 between the rows, where this template has one track between the
  rings. We did not draw it, so its area is not known.
- tapped_chain: three buffers give four taps and a two-level transmission-gate selector picks one.
  It has 32 transistors against six, and its least step is one buffer's delay.

The table is bench/prog4/candidates.json, written by `python -m hilint.prog_study --jobs 6` (the
command of `make prog-study`) at ea18c44, as `python -m hilint.prog_study --table` prints it.
Delays are rise/fall at X for codes 0 to 3, and energy is each code's supply energy for one rise
and one fall, less the final state's leakage and the load's C VDD^2.

| candidate | sites | area (um2) | devices, W/L (um) | delay per code, rise/fall (ps) | least step (ps) | energy per code (fJ) | input (fF) | chosen |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| v_n025_p025_w060_l040 | 13 | 28.8288 | N 0.30/0.25 P 0.30/0.25; varactors 0.60/0.40 on S0, 1.20/0.40 on S1; N 0.74/0.13 P 1.12/0.13 | 196.7/328.4, 210.1/374.4, 223.5/421.2, 236.0/466.6 | 12.5 | 14.7, 16.6, 18.5, 20.4 | 2.72 |  |
| v_n025_p025_w060_l060 | 13 | 28.8288 | N 0.30/0.25 P 0.30/0.25; varactors 0.60/0.60 on S0, 1.20/0.60 on S1; N 0.74/0.13 P 1.12/0.13 | 206.4/352.0, 228.1/427.6, 249.1/504.3, 268.6/578.5 | 19.5 | 15.9, 19.1, 22.3, 25.5 | 2.72 |  |
| v_n025_p025_w045_l060 | 13 | 28.8288 | N 0.30/0.25 P 0.30/0.25; varactors 0.45/0.60 on S0, 0.90/0.60 on S1; N 0.74/0.13 P 1.12/0.13 | 197.5/329.9, 213.9/386.5, 230.3/444.6, 245.4/500.4 | 15.1 | 14.8, 17.1, 19.5, 21.9 | 2.72 |  |
| v_n030_p030_w060_l040 | 13 | 28.8288 | N 0.30/0.30 P 0.30/0.30; varactors 0.60/0.40 on S0, 1.20/0.40 on S1; N 0.74/0.13 P 1.12/0.13 | 204.4/362.6, 218.7/415.5, 232.9/469.4, 246.1/521.5 | 13.2 | 14.8, 16.7, 18.7, 20.6 | 3.02 |  |
| v_n030_p030_w060_l060 | 13 | 28.8288 | N 0.30/0.30 P 0.30/0.30; varactors 0.60/0.60 on S0, 1.20/0.60 on S1; N 0.74/0.13 P 1.12/0.13 | 214.9/389.2, 237.9/476.2, 260.1/564.1, 280.6/649.1 | 20.5 | 16.1, 19.3, 22.5, 25.7 | 3.02 |  |
| v_n030_p030_w045_l060 | 13 | 28.8288 | N 0.30/0.30 P 0.30/0.30; varactors 0.45/0.60 on S0, 0.90/0.60 on S1; N 0.74/0.13 P 1.12/0.13 | 205.3/364.1, 222.8/429.4, 240.1/496.1, 256.1/560.2 | 16.0 | 14.9, 17.3, 19.7, 22.1 | 3.02 |  |
| v_n040_p015_w060_l040 | 13 | 28.8288 | N 0.30/0.40 P 0.30/0.15; varactors 0.60/0.40 on S0, 1.20/0.40 on S1; N 0.74/0.13 P 1.12/0.13 | 218.6/258.2, 234.7/288.8, 250.7/320.0, 265.5/350.2 | 14.8 | 14.8, 16.6, 18.6, 20.4 | 2.91 |  |
| v_n040_p015_w060_l060 | 14 | 31.0464 | N 0.30/0.40 P 0.30/0.15; varactors 0.60/0.60 on S0, 1.20/0.60 on S1; N 0.74/0.13 P 1.12/0.13 | 230.6/274.9, 256.5/325.2, 281.3/376.3, 304.2/425.8 | 22.9 | 16.0, 19.1, 22.3, 25.4 | 2.91 |  |
| v_n040_p015_w045_l060 | 14 | 31.0464 | N 0.30/0.40 P 0.30/0.15; varactors 0.45/0.60 on S0, 0.90/0.60 on S1; N 0.74/0.13 P 1.12/0.13 | 219.6/259.3, 239.4/297.0, 258.8/335.6, 276.6/372.8 | 17.8 | 14.9, 17.2, 19.6, 21.9 | 2.91 |  |
| v_n050_p015_w060_l040 | 13 | 28.8288 | N 0.30/0.50 P 0.30/0.15; varactors 0.60/0.40 on S0, 1.20/0.40 on S1; N 0.74/0.13 P 1.12/0.13 | 236.6/260.8, 254.7/291.6, 272.4/322.9, 288.8/353.2 | 16.4 | 14.9, 16.8, 18.7, 20.6 | 3.24 |  |
| v_n050_p015_w060_l060 | 14 | 31.0464 | N 0.30/0.50 P 0.30/0.15; varactors 0.60/0.60 on S0, 1.20/0.60 on S1; N 0.74/0.13 P 1.12/0.13 | 250.3/277.6, 279.1/328.2, 306.6/379.3, 331.8/428.9 | 25.2 | 16.2, 19.3, 22.5, 25.6 | 3.24 |  |
| v_n050_p015_w045_l060 | 14 | 31.0464 | N 0.30/0.50 P 0.30/0.15; varactors 0.45/0.60 on S0, 0.90/0.60 on S1; N 0.74/0.13 P 1.12/0.13 | 237.8/261.9, 259.9/299.8, 281.4/338.6, 301.2/375.8 | 19.8 | 15.0, 17.3, 19.7, 22.1 | 3.24 |  |
| v_n060_p015_w060_l040 | 13 | 28.8288 | N 0.30/0.60 P 0.30/0.15; varactors 0.60/0.40 on S0, 1.20/0.40 on S1; N 0.74/0.13 P 1.12/0.13 | 255.7/263.8, 275.5/294.7, 294.9/326.1, 312.9/356.4 | 18.0 | 15.1, 17.0, 19.0, 20.9 | 3.56 |  |
| v_n060_p015_w060_l060 | 14 | 31.0464 | N 0.30/0.60 P 0.30/0.15; varactors 0.60/0.60 on S0, 1.20/0.60 on S1; N 0.74/0.13 P 1.12/0.13 | 270.7/280.5, 302.4/331.2, 332.4/382.5, 360.0/432.2 | 27.6 | 16.3, 19.5, 22.7, 25.8 | 3.56 |  |
| v_n060_p015_w045_l060 | 14 | 31.0464 | N 0.30/0.60 P 0.30/0.15; varactors 0.45/0.60 on S0, 0.90/0.60 on S1; N 0.74/0.13 P 1.12/0.13 | 256.9/264.7, 281.1/302.8, 304.7/341.7, 326.3/379.0 | 21.6 | 15.2, 17.5, 19.9, 22.2 | 3.56 |  |
| v_n070_p015_w060_l040 | 13 | 28.8288 | N 0.30/0.70 P 0.30/0.15; varactors 0.60/0.40 on S0, 1.20/0.40 on S1; N 0.74/0.13 P 1.12/0.13 | 275.1/266.7, 296.7/297.7, 317.7/329.2, 337.2/359.6 | 19.5 | 15.3, 17.2, 19.2, 21.1 | 3.89 |  |
| v_n080_p015_w060_l040 | 14 | 31.0464 | N 0.30/0.80 P 0.30/0.15; varactors 0.60/0.40 on S0, 1.20/0.40 on S1; N 0.74/0.13 P 1.12/0.13 | 294.9/269.6, 318.1/300.8, 340.7/332.4, 361.6/362.8 | 20.9 | 15.5, 17.4, 19.4, 21.3 | 4.22 |  |
| v_n050_p015_w060_l050 | 13 | 28.8288 | N 0.30/0.50 P 0.30/0.15; varactors 0.60/0.50 on S0, 1.20/0.50 on S1; N 0.74/0.13 P 1.12/0.13 | 243.6/269.4, 267.1/310.1, 289.8/351.4, 310.8/391.4 | 21.0 | 15.6, 18.1, 20.6, 23.2 | 3.24 | yes |
| v_n060_p020_w060_l045 | 13 | 28.8288 | N 0.30/0.60 P 0.30/0.20; varactors 0.60/0.45 on S0, 1.20/0.45 on S1; N 0.74/0.13 P 1.12/0.13 | 260.7/311.6, 283.6/357.7, 305.7/404.2, 326.2/449.2 | 20.5 | 15.5, 17.7, 20.0, 22.2 | 3.71 |  |
| switched_load | not drawn |  | 8 transistors, see bench/prog4/switched_load.sp | 165.7/166.8, 184.3/187.8, 204.0/209.9, 222.9/231.9 | 18.6 | 11.6, 15.1, 18.8, 22.3 | 1.51 |  |
| tapped_chain | not drawn |  | 32 transistors, see bench/prog4/tapped_chain.sp | 224.4/214.7, 345.9/315.9, 406.3/377.9, 471.1/437.9 | 60.0 | 35.2, 43.0, 39.6, 43.1 | 7.56 |  |

Every drawn candidate takes 13 or 14 sites. The study picks the least area whose least step is at
least 20 ps and, of equal areas, the largest least step.

From left to right, the cell holds the A pad, the input inverter with its drains on the pad side,
the S0 varactor, the S1 varactor and the output inverter with its pad on the left. The varactors
are in the PMOS row only. n1 runs along track 5 from the input drains to the output pad strap,
with a stub up to each varactor's gate pad. Each select pin is a Metal1 bar on track 8 over its
varactor, which joins the varactor's two columns. A and X are straps with a bump on track 5, as in
the hold cells.

## tie_hi and tie_lo

A tie cell drives its output through a device, so that no gate of the design connects straight
to a rail. We use the usual pair on inv_x1's two device rows (cells/tie.py). In tie_hi the NMOS
is diode-connected (gate and drain on one node, source on VSS), which holds that node near VSS
and turns on the PMOS that pulls Y to VDD. tie_lo is the mirror case, with the PMOS as the diode
and the NMOS pulling Y to VSS. The gate strap joins both gates and the diode's drain, and it has
no pin. Y covers the output device's drain only, with its label on track 8 (tie_hi, y = 3.36
um) or track 2 (tie_lo, y = 0.84 um) at x = 1.2 um, where a Via1 fits.

The cells are four sites wide (1.92 um), like inv_x1. Across the cell we need half a ring
stripe (0.15 um), the ring-to-device space (0.33 um), the device's Activ (0.34 + 0.13 + 0.34 =
0.81 um for one contacted source, one gate and one contacted drain), the space again and the
other half-stripe, 1.77 um in all. Three sites give 1.44 um.

## fill_x2

fill_x2 is two sites wide, which leaves room for the rings' two half-stripes with a hole between
them, so it is drawn like every wider cell and not as fill_x1's solid column. It is clean in the
kit's DRC alone and abutted in every flip (sign-off's drc and abutment checks in the run of
95a6d57). The routed block's filler_placement takes fill_x2 wherever two sites are free and fill_x1
in the single sites left.

## npn13G2 generator

hilint/hbt.py draws the kit's npn13G2 with Nx emitters 1.85 um apart, for the symmetry deck's
HBT cases now and for the CML block later. The kit keeps its bipolar rules inside TRANS to itself
(SG13G2 layout rules, section 6.1), so the emitter, base and collector stack keeps the kit
device's dimensions. The generator adds a contacted ptap ring around TRANS, which the kit's LVS
needs to find the device. `mirror=True` draws the exact mirror image about the first emitter's
vertical line, and the function returns the C, B, E and substrate metal for wiring.

In runs at 410cce7 the kit's LVS deck read Nx = 1, 2 and 4 as npn13G2 with we = 0.07 um, le = 0.9 um
and the drawn Nx, mirrored or not. The kit's DRC, run through `signoff run --only drc,lvs` on a
scratch configuration of these seven test cells at 410cce7, found nothing. The CDL form is
`Q1 C B E SUB npn13G2 Nx=2 le=0.9u we=0.07u`.

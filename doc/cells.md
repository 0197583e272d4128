# Cells

Every cell is drawn by its generator in cells/ on the template of doc/template.md, and has a CDL
schematic in cells/cdl/ written apart from the layout. Areas come from sign-off's lvs figures.

| cell | function | sites | area (um2) | devices |
| --- | --- | --- | --- | --- |
| inv_x1 | Y = !A | 4 | 8.8704 | NMOS 0.74/0.13, PMOS 1.12/0.13 |
| buf_x4 | X = A | 9 | 19.9584 | input stage as inv_x1, output stage 4 x (0.74 and 1.12)/0.13 |
| hidly_hold_x1 | X = A | 6 | 13.3056 | input stage NMOS 0.15/0.30, PMOS 0.15/0.25; output stage 0.80 and 1.20/0.40 |
| hidly_hold_x2 | X = A | 7 | 15.5232 | input stage NMOS 0.15/0.40, PMOS 0.15/0.25; output stage 2 x (0.80 and 1.20)/0.20 |
| tie_hi | Y = 1 | 4 | 8.8704 | NMOS 0.74/0.13 diode-connected, PMOS 1.12/0.13 drives Y |
| tie_lo | Y = 0 | 4 | 8.8704 | PMOS 1.12/0.13 diode-connected, NMOS 0.74/0.13 drives Y |
| tap | none | 1 | 2.2176 | contacted ring columns |
| fill_x1 | none | 1 | 2.2176 | rings only |
| fill_x2 | none | 2 | 4.4352 | rings only, with a hole |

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
narrow input stage gives 2.10 fF and more delay per area, in one site fewer.

The study tried 48 sizes, of which 30 meet the input limit (bench/hold/candidates.json, `make
hold-study`). Two stages still give the most delay per area. A least inverter ahead of a long
stage, or four stages of narrow gates, take ten or eleven sites for the same delay. hidly_hold_x1
cannot drop to five sites (2.40 um). The pad, both drains, the shared column and the rings take
2.16 um before any gate is drawn, and two gates of the least length (0.13 um) bring it to 2.42 um.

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
kit's DRC alone and abutted in every flip (sign-off's drc and abutment checks). The routed block's
filler_placement takes fill_x2 wherever two sites are free and fill_x1 in the single sites left.

## npn13G2 generator

hilint/hbt.py draws the kit's npn13G2 with Nx emitters 1.85 um apart, for the symmetry deck's
HBT cases now and for the CML block later. The kit keeps its bipolar rules inside TRANS to itself
(SG13G2 layout rules, section 6.1), so the emitter, base and collector stack keeps the kit
device's dimensions. The generator adds a contacted ptap ring around TRANS, which the kit's LVS
needs to find the device. `mirror=True` draws the exact mirror image about the first emitter's
vertical line, and the function returns the C, B, E and substrate metal for wiring.

The kit's LVS deck reads Nx = 1, 2 and 4 as npn13G2 with we = 0.07 um, le = 0.9 um and the drawn
Nx, mirrored or not. The kit's DRC, run through `signoff run --only drc,lvs` on a scratch
configuration of these seven test cells, found nothing. The CDL form is
`Q1 C B E SUB npn13G2 Nx=2 le=0.9u we=0.07u`.

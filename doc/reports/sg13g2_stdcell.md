# The decks on sg13g2_stdcell

We ran the template and guard-ring decks on every cell of the kit's sg13g2_stdcell GDS (84 cells), read where the kit installs it, with template/sg13g2_stdcell.yaml. That spec states the kit's own 9-track template and no guard ring, so the ring width and spacing rules have nothing to hold the kit's cells to and are reported as not applicable. The other ring rules still look for a closed ring around each cell's devices. The kit's cells have plain tap stripes under their rails, so ring.*.closed and ring.device.enclosed mark nearly every cell.

Made by `python -m hilint.stdcell_report` at commit 56169c6, KLayout 0.30.8, 8 cores, 2026-12-21.

## Counts by rule

A rule is not applicable to a cell where the spec gives it nothing to judge (ring width and spacing) or where no ring was found in that half of the cell, which ring.*.closed reports.

| rule | violations | cells with violations | cells judged |
| --- | --- | --- | --- |
| template.boundary | 0 | 0 | 84 |
| template.site | 0 | 0 | 84 |
| template.height | 0 | 0 | 84 |
| template.rail.width | 1 | 1 | 84 |
| template.rail.position | 0 | 0 | 84 |
| template.nwell.edge | 14 | 14 | 84 |
| template.psd.edge | 43 | 14 | 84 |
| template.pin.m1_track | 41 | 19 | 84 |
| template.pin.m2_track | 1 | 1 | 84 |
| template.pin.label | 0 | 0 | 84 |
| ring.ptap.closed | 79 | 79 | 84 |
| ring.ntap.closed | 79 | 79 | 84 |
| ring.ptap.width | not applicable | | 0 |
| ring.ntap.width | not applicable | | 0 |
| ring.ptap.space | not applicable | | 0 |
| ring.ntap.space | not applicable | | 0 |
| ring.ptap.tap | 4 | 4 | 68 |
| ring.ntap.tap | 0 | 0 | 65 |
| ring.ptap.contact | 0 | 0 | 68 |
| ring.ntap.contact | 0 | 0 | 65 |
| ring.device.enclosed | 1199 | 79 | 84 |

## One finding of each rule, opened

Each rule that fired has one finding opened in the layout. It is true where the layout differs from the kit's template as template/sg13g2_stdcell.yaml states it, and not asked for where the deck reads the layout right but the kit's template has no guard ring to hold it to. The box is the first marker of the rule in that cell in this run, in um.

| rule | cell | marker | finding | what the layout shows |
| --- | --- | --- | --- | --- |
| template.rail.width | sg13g2_inv_16 | 7.725 3.555 8.535 3.560 | true | Between the straps that end at x = 7.725 and 8.535 um, the VDD rail's lower edge lies one grid step low (3.555 against 3.56 um), so the rail is 0.445 um wide over 0.81 um. It does no harm, but it is not the stated 0.44 um. |
| template.nwell.edge | sg13g2_dfrbp_1 | 0.935 1.740 10.655 1.755 | true | NWell's lower edge rises to 1.85 and 2.215 um over x = 0.935 to 5.22 um and to 1.835 um over 7.315 to 10.655 um, and drops to 1.74 um between them, where the spec states 1.75 um across the cell. |
| template.psd.edge | sg13g2_dfrbp_1 | 5.230 1.750 7.245 1.750 | true | pSD has horizontal edges at 1.66, 1.75, 1.835 and 2.225 um, where the spec lists -0.18, 0.18, 1.76 and 3.6 um. |
| template.pin.m1_track | sg13g2_a21o_1 | 2.760 0.405 3.110 0.965 | true | Pin A2 is a Metal1 box of 0.35 by 0.56 um. Its nearest track crossing (2.88, 0.84 um) lies 0.125 um below its top edge, short of the 0.145 um that half a Via1 room takes, and no other crossing fits either way round. |
| template.pin.m2_track | sg13g2_sdfbbp_1 | 1.645 1.580 2.205 1.860 | true | Pin D on Metal2 spans x = 1.645 to 2.205 um, so its centre lies at 1.925 um, one grid step right of the track at 1.92 um. |
| ring.ptap.closed | sg13g2_a21o_1 | 0.000 -0.150 3.360 0.150 | not asked for: the kit's template has no guard ring | The VSS tap is a plain stripe under the rail with the NMOS devices above it. The marker is the stripe, a ring with no hole in a cell that has NMOS gates. |
| ring.ntap.closed | sg13g2_a21o_1 | 0.000 3.630 3.360 3.930 | not asked for: the kit's template has no guard ring | The VDD tap is a plain stripe under the rail with the PMOS devices below it, marked as the VSS stripe is. |
| ring.ptap.tap | sg13g2_fill_1 | 0.160 0.180 0.320 1.030 | true | An Activ finger 0.16 um wide rises from the VSS stripe to 1.03 um, past the stripe's pSD, which ends at 0.18 um. That part is n-type and the kit's LVS derives no tap there. It is joined to the stripe, so it sits at VSS and does no harm. |
| ring.device.enclosed | sg13g2_a21o_1 | 1.265 0.700 1.395 1.440 | not asked for: the kit's template has no guard ring | The NMOS gate at x = 1.265 um stands above the VSS stripe with no ring around it, as every gate of the kit's cells does. |

## Worst cells

| cell | template deck | guard-ring deck | total |
| --- | --- | --- | --- |
| sg13g2_sdfbbp_1 | 7 | 50 | 57 |
| sg13g2_sdfrbp_2 | 5 | 52 | 57 |
| sg13g2_sdfrbp_1 | 5 | 48 | 53 |
| sg13g2_sdfrbpq_2 | 4 | 46 | 50 |
| sg13g2_sdfrbpq_1 | 4 | 44 | 48 |
| sg13g2_buf_16 | 0 | 46 | 46 |
| sg13g2_dfrbp_2 | 5 | 40 | 45 |
| sg13g2_dfrbp_1 | 5 | 36 | 41 |
| sg13g2_dfrbpq_2 | 5 | 36 | 41 |
| sg13g2_ebufn_8 | 0 | 40 | 40 |

## Time against the kit's DRC

Both sides did the same work on the same machine in this one run, one process each. Each deck ran once over all the cells (`hilint check --jobs 1`). The kit's run_drc.py ran once, with `--no_density --mp=1`, on one top cell that places every cell 10 um from the next, which the report builds in its run folder. Density and antenna rules were not run. CPU time is that of the child processes, KLayout's start included.

| run | wall (s) | CPU (s) |
| --- | --- | --- |
| template deck | 3.7 | 3.7 |
| guard-ring deck | 4.7 | 4.6 |
| both decks | 8.4 | 8.3 |
| kit run_drc.py | 87.6 | 95.1 |
| both decks over the kit's DRC | 0.096 | 0.088 |

Markers from the kit's DRC: 1, in 1 of the 84 cells (sg13g2_fill_1 1).

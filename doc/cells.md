# Cells

Every cell is drawn by its generator in cells/ on the template of doc/template.md, and has a CDL
schematic in cells/cdl/ written apart from the layout. Areas come from sign-off's lvs figures.

| cell | function | sites | area (um2) | devices |
| --- | --- | --- | --- | --- |
| inv_x1 | Y = !A | 4 | 8.8704 | NMOS 0.74/0.13, PMOS 1.12/0.13 |
| buf_x4 | X = A | 9 | 19.9584 | input stage as inv_x1, output stage 4 x (0.74 and 1.12)/0.13 |
| tap | none | 1 | 2.2176 | contacted ring columns |
| fill_x1 | none | 1 | 2.2176 | rings only |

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

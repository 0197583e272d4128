# Row template hilint11t

Every cell of the library sits in one row template, fixed by template/hilint11t.yaml. The row is
11 horizontal tracks of 0.42 um, 4.62 um high, on a site (HilintSite) of 0.48 um. Each cell
carries two closed guard rings, a ptap1 ring around the NMOS row and an ntap1 ring around the
PMOS row, so it is taller than the kit's 9-track CoreSite.

## Vertical stack

The stack below is read from the spec. Every y is from the cell's lower boundary, in um.

| y | item | rule behind it |
| --- | --- | --- |
| -0.22 to 0.22 | VSS rail, Metal1 0.44 wide | shared with the flipped row below |
| -0.15 to 0.15 | ptap1 ring, outer edge, contacted to VSS | Cnt.c: 0.07 around a 0.16 contact |
| -0.18 to 0.18 | pSD over that edge | pSD.c1 (0.03) |
| 0.48 to 1.28 | NMOS row, Wn up to 0.80 | 0.33 from the ring: pSD.c1 (0.03) plus pSD.j (0.30) |
| 1.28 to 1.72 | NMOS gate pads | Cnt.e (0.14) from Activ, a 0.30 pad, Gat.d (0.07) to the ring |
| 1.72 to 1.87 | ptap1 ring, inner edge, 0.15 wide, no contact | Act.a |
| 1.69 to 2.00 | pSD over the inner edge | pSD.a (0.31) |
| 2.11 | NWell lower edge | NW.f (0.24) from the ptap ring |
| 2.35 to 2.50 | ntap1 ring, inner edge, 0.15 wide, no contact | NW.e (0.24) inside NWell |
| 2.50 to 2.94 | PMOS gate pads | as on the NMOS side |
| 2.53 to 4.44 | pSD over the PMOS row | pSD.d1 (0.03) from the ntap ring, pSD.i (0.30) past the gate |
| 2.94 to 4.14 | PMOS row, Wp up to 1.20 | 0.33 from the ring |
| 4.47 to 4.77 | ntap1 ring, outer edge, contacted to VDD | as the ptap edge |
| 4.40 to 4.84 | VDD rail, Metal1 0.44 wide | shared with the flipped row above |

Metal1 leaves a rail only as a strap that runs on for at least 0.16 um (M1.a), which the spec
states as rails.strap_run. A shorter step off the rail edge would make the rail wider there than
its neighbour's, and the template deck reports it as template.rail.width.

Gates never cross the rings on poly, because poly over a ring would form a device and break the
tap. Each gate ends in a contacted pad inside its own ring, and the NMOS and PMOS pads are joined
on Metal1 across the inner ring edges. The fixed part of the stack is therefore 2.62 um, 0.22 um
more than the plan's 2.4 um, which had no room for the pads.

In x, the vertical ring edges are centred on the cell's side boundaries. Each cell draws its
0.15 um half, so abutted cells share one 0.30 um stripe and a lone cell still has a closed ring.
pSD passes the side boundary by 0.03 um and reaches 0.28 um inside it beside the ptap stripe
(pSD.a), and NWell passes it by 0.24 um (NW.e). These extensions are the same on both sides, so
every flip overlaps exactly. A one-site cell cannot hold two half-stripes, because the 0.18 um
slot between them breaks Act.b and pSD.b, so tap and fill_x1 draw each ring as one solid tap
column across the site. Device diffusion keeps 0.33 um from the stripes, which puts the first
device Activ at x = 0.48 um.

## Height

The height is the least whole number of tracks at which inv_x1 closes the kit's DRC alone and
abutted. inv_x1 uses the drive of the kit's x1 inverter, Wn = 0.74 um and Wp = 1.12 um, 1.86 um
in all.

| tracks | height (um) | room for Wn + Wp (um) | inv_x1 |
| --- | --- | --- | --- |
| 10 | 4.20 | 1.58 | does not fit |
| 11 | 4.62 | 2.00 | fits, with the rows split 0.80 and 1.20 |
| 12 | 5.04 | 2.42 | fits, 0.42 um taller than needed |

At 10 tracks inv_x1 would need a smaller drive than x1, which we do not want for the cell that
OpenROAD buffers with. The 10-track row follows from the stack above by calculation and was not
drawn. The 11-track row was run through `signoff run signoff/hilint.toml -v` by `make test` in the
CI run of f2bd397, whose drc check found no violation on inv_x1, tap and fill_x1 alone and whose
abutment check found none on 21 side-by-side junctions in 7 rows in every flip. The same run gave
these areas:

| cell | sites | area (um2) |
| --- | --- | --- |
| inv_x1 | 4 | 8.8704 |
| tap | 1 | 2.2176 |
| fill_x1 | 1 | 2.2176 |

The device sizes that the cells use (NMOS 0.74/0.13 and PMOS 1.12/0.13, each with its gate pad)
are judged by sign-off's drc check on inv_x1, alone and abutted, in the same CI run. A new device
size is tried with `signoff run signoff/hilint.toml --only drc` on the cell under work.

## Pins

Horizontal tracks lie at y = 0.42 k and vertical tracks at x = 0.24 + 0.48 k. A Metal1 pin covers
at least one crossing of the two with room for a Via1 (0.19 um, 0.01 um enclosure, 0.05 um
endcap). A Metal2 pin is centred on a vertical track. Every pin carries a label in the top cell.
In inv_x1, A covers the crossing at x = 0.72 um and Y at x = 1.20 um, both at y = 2.10 um.

The block flow (flow/block.tcl) makes OpenROAD's tracks on these lines. The kit's technology LEF
gives Metal2 an offset of 0, which would put every vertical track on a site edge, so the flow
sets the offset from the template. In the routed block every access point that the router chose
lies on a track crossing (doc/reports/routed_block.md).

## Outline

The outline is one rectangle at the origin on prBoundary (189/4), the layer on which the kit's
own cells draw it.

# Routed block

<!-- Written by hilint.block_report from build/block of the run named below; `make block-report` writes it again. -->

hilint_block is the block that OpenROAD places and routes from the library's row cells. hilint.block writes its
netlist (chains that mix every logic cell, the first 2 fed by the tie cells, fan-out trees from
the strongest buffer, and each cell of more than one input twice, once with its other inputs on the
tie cells and once where a signal splits into two chains that join again at its first two inputs)
and runs flow/block.tcl on HilintSite rows, with tracks at the template's pitches and
vertical offset. tapcell puts a tap at each row end and between, filler_placement fills the gaps with fill_x1 and fill_x2, the widest that fits, and hilint.merge (KLayout) puts
our cell GDS in place of the LEF abstracts. The power grid is Metal1 follow-pins on the rails, joined to
Metal4 and Metal5 stripes. Metal2 and Metal3 are left to signals, because a Metal2 stripe would run over
buf_x4's Metal2 pin. Placement and routing are not timing-driven.

## Size

| cell | instances |
| --- | --- |
| buf_x4 | 86 |
| fill_x1 | 123 |
| fill_x2 | 399 |
| hidly_hold_x1 | 75 |
| hidly_hold_x2 | 73 |
| hidly_prog4 | 2 |
| inv_x1 | 74 |
| tap | 56 |
| tie_hi | 1 |
| tie_lo | 1 |
| all | 890 |

The core is 81.12 x 83.16 um (6745.9 um2) and starts at (4.8, 9.24) um. Every cell but the fillers covers 69.7% of it. The flow sized the core for 68 % from the netlist's cells alone, and the taps add the rest.

## Routing

| detailed-routing iteration | violations after it |
| --- | --- |
| 0 | 3 |
| 1 | 0 |

The router's wire length is 2754 um, and no net is left unrouted.

## Pin access

Pins reached on routed nets, by the layer of the cell's pin: 540 on Metal1, 86 on Metal2.

| cell | pin | layer | pins reached | access points used (cell um) | uses |
| --- | --- | --- | --- | --- | --- |
| buf_x4 | A | Metal1 | 86 | (0.72, 1.68) (0.72, 2.1) | 86 |
| buf_x4 | X | Metal2 | 86 | (2.16, 0.84) | 86 |
| hidly_hold_x1 | A | Metal1 | 75 | (0.24, 2.1) (0.24, 2.52) | 75 |
| hidly_hold_x1 | X | Metal1 | 75 | (2.16, 0.84) | 75 |
| hidly_hold_x2 | A | Metal1 | 73 | (0.24, 2.1) (0.24, 2.52) | 73 |
| hidly_hold_x2 | X | Metal1 | 73 | (2.16, 0.84) | 73 |
| hidly_prog4 | A | Metal1 | 2 | (0.24, 2.1) (0.24, 2.52) | 2 |
| hidly_prog4 | S0 | Metal1 | 2 | (2.16, 1.26) (2.16, 3.36) | 2 |
| hidly_prog4 | S1 | Metal1 | 2 | (3.6, 1.26) (3.6, 3.36) | 2 |
| hidly_prog4 | X | Metal1 | 2 | (5.52, 0.84) | 2 |
| inv_x1 | A | Metal1 | 74 | (0.72, 1.68) (0.72, 2.1) | 74 |
| inv_x1 | Y | Metal1 | 74 | (1.2, 0.84) | 74 |
| tie_hi | Y | Metal1 | 1 | (1.2, 0.84) | 1 |
| tie_lo | Y | Metal1 | 1 | (1.2, 0.84) | 1 |

Every access point lies on a crossing of the template's tracks.
The router gave no warning about our cells. The kit's technology LEF gives DRT-0349, on LEF58 enclosures that the router skips, and the report leaves those out.
No cell's pins were hard to reach, so no cell is named here.

## Sign-off

Sign-off's routed check has not been run on this GDS.

## Picture

![hilint_block as routed](routed_block.png)

KLayout renders the picture from the run's GDS with the kit's layer properties and texts hidden (`make block-report`, hilint.block_report).

## Run

Every figure above comes from one run of `make` (commit 436cc37 with uncommitted changes, OpenROAD 26Q2, 2026-12-20). The flow took 7.7 s, of which OpenROAD took 7.7 s.

# Routed block

<!-- Written by hilint.block_report from build/block of the run named below; `make block-report` writes it again. -->

hilint_block is the block that OpenROAD places and routes from the library's row cells. hilint.block writes its
netlist (chains that mix every logic cell, the first 2 fed by the tie cells, and fan-out trees from
the strongest buffer) and runs flow/block.tcl on HilintSite rows, with tracks at the template's pitches and
vertical offset. tapcell puts a tap at each row end and between, filler_placement fills the gaps with fill_x1 and fill_x2, the widest that fits, and hilint.merge (KLayout) puts
our cell GDS in place of the LEF abstracts. The power grid is Metal1 follow-pins on the rails, joined to
Metal4 and Metal5 stripes. Metal2 and Metal3 are left to signals, because a Metal2 stripe would run over
buf_x4's Metal2 pin. Placement and routing are not timing-driven.

## Size

| cell | instances |
| --- | --- |
| buf_x4 | 82 |
| fill_x1 | 118 |
| fill_x2 | 383 |
| hidly_hold_x1 | 72 |
| hidly_hold_x2 | 72 |
| inv_x1 | 72 |
| tap | 53 |
| tie_hi | 1 |
| tie_lo | 1 |
| all | 854 |

The core is 82.08 x 78.54 um (6446.6 um2) and starts at (4.8, 9.24) um. Every cell but the fillers covers 69.6% of it. The flow sized the core for 68 % from the netlist's cells alone, and the taps add the rest.

## Routing

| detailed-routing iteration | violations after it |
| --- | --- |
| 0 | 7 |
| 1 | 0 |

The router's wire length is 2562 um, and no net is left unrouted.

## Pin access

Pins reached on routed nets, by the layer of the cell's pin: 516 on Metal1, 82 on Metal2.

| cell | pin | layer | pins reached | access points used (cell um) | uses |
| --- | --- | --- | --- | --- | --- |
| buf_x4 | A | Metal1 | 82 | (0.72, 1.68) (0.72, 2.1) | 82 |
| buf_x4 | X | Metal2 | 82 | (2.16, 0.84) | 82 |
| hidly_hold_x1 | A | Metal1 | 72 | (0.24, 2.1) (0.24, 2.52) | 72 |
| hidly_hold_x1 | X | Metal1 | 72 | (2.16, 0.84) | 72 |
| hidly_hold_x2 | A | Metal1 | 72 | (0.24, 2.1) (0.24, 2.52) | 72 |
| hidly_hold_x2 | X | Metal1 | 72 | (2.16, 0.84) | 72 |
| inv_x1 | A | Metal1 | 72 | (0.72, 1.68) (0.72, 2.1) | 72 |
| inv_x1 | Y | Metal1 | 72 | (1.2, 0.84) | 72 |
| tie_hi | Y | Metal1 | 1 | (1.2, 0.84) | 1 |
| tie_lo | Y | Metal1 | 1 | (1.2, 3.78) | 1 |

Every access point lies on a crossing of the template's tracks.
The router gave no warning about our cells. The kit's technology LEF gives DRT-0349, on LEF58 enclosures that the router skips, and the report leaves those out.
No cell's pins were hard to reach, so no cell is named here.

## Sign-off

Sign-off's routed check has not been run on this GDS.

## Picture

![hilint_block as routed](routed_block.png)

KLayout renders the picture from the run's GDS with the kit's layer properties and texts hidden (`make block-report`, hilint.block_report).

## Run

Every figure above comes from one run of `make` (commit 75bc209, OpenROAD 26Q2, 2026-12-20). The flow took 5.6 s, of which OpenROAD took 5.6 s.

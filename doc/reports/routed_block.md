# Routed block

<!-- Written by hilint.block_report from build/block of the run named below; `make block-report` writes it again. -->

hilint_block is the block that OpenROAD places and routes from the library's row cells. hilint.block writes its
netlist (chains that mix every logic cell, and fan-out trees from the strongest buffer) and runs
flow/block.tcl on HilintSite rows, with tracks at the template's pitches and vertical offset. tapcell puts a
tap at each row end and between, filler_placement fills the gaps with fill_x1, and hilint.merge (KLayout) puts
our cell GDS in place of the LEF abstracts. The power grid is Metal1 follow-pins on the rails, joined to
Metal4 and Metal5 stripes. Metal2 and Metal3 are left to signals, because a Metal2 stripe would run over
buf_x4's Metal2 pin. Placement and routing are not timing-driven.

## Size

| cell | instances |
| --- | --- |
| buf_x4 | 154 |
| fill_x1 | 875 |
| inv_x1 | 144 |
| tap | 53 |
| all | 1226 |

The core is 81.60 x 78.54 um (6408.9 um2) and starts at (4.8, 9.24) um. Every cell but the fillers covers 69.7% of it. The flow sized the core for 68 % from the netlist's cells alone, and the taps add the rest.

## Routing

| detailed-routing iteration | violations after it |
| --- | --- |
| 0 | 11 |
| 1 | 0 |

The router's wire length is 2699 um, and no net is left unrouted.

## Pin access

Pins reached on routed nets, by the layer of the cell's pin: 442 on Metal1, 154 on Metal2.

| cell | pin | layer | pins reached | access points used (cell um) | uses |
| --- | --- | --- | --- | --- | --- |
| buf_x4 | A | Metal1 | 154 | (0.72, 1.68) (0.72, 2.1) | 154 |
| buf_x4 | X | Metal2 | 154 | (2.16, 0.84) | 154 |
| inv_x1 | A | Metal1 | 144 | (0.72, 1.68) (0.72, 2.1) | 144 |
| inv_x1 | Y | Metal1 | 144 | (1.2, 0.84) | 144 |

Every access point lies on a crossing of the template's tracks.
The router gave no warning about our cells. The kit's technology LEF gives DRT-0349, on LEF58 enclosures that the router skips, and the report leaves those out.
No cell's pins were hard to reach, so no cell is named here.

## Sign-off

Sign-off's routed check judged this GDS in a run that left out the other checks, with the result pass (build/signoff/hilint/report.json, verdict PARTIAL).

- uses/buf_x4: pass, as now drawn
- uses/fill_x1: pass, as now drawn
- uses/inv_x1: pass, as now drawn
- uses/tap: pass, as now drawn
- lvs: pass, 1828 devices match
- drc/KLayout: pass, no violation

## Picture

![hilint_block as routed](routed_block.png)

KLayout renders the picture from the run's GDS with the kit's layer properties and texts hidden (`make block-report`, hilint.block_report).

## Run

Every figure above comes from one run of `make` (commit 9c2fa1b, OpenROAD 26Q2, 2026-12-19). The flow took 6.4 s, of which OpenROAD took 6.4 s.

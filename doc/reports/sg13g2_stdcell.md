# The decks on sg13g2_stdcell

We ran the template and guard-ring decks on every cell of the kit's sg13g2_stdcell GDS (84 cells), read where the kit installs it, with template/sg13g2_stdcell.yaml. That spec states the kit's own 9-track template and no guard ring, so the ring width and spacing rules have nothing to hold the kit's cells to and are reported as not applicable. The other ring rules still look for a closed ring around each cell's devices. The kit's cells have plain tap stripes under their rails, so ring.*.closed and ring.device.enclosed mark nearly every cell.

Made by `python -m hilint.stdcell_report` at commit 28c6b84, KLayout 0.30.8, 8 cores, 2026-12-20.

## Counts by rule

| rule | violations | cells with violations |
| --- | --- | --- |
| template.boundary | 0 | 0 |
| template.site | 0 | 0 |
| template.height | 0 | 0 |
| template.rail.width | 0 | 0 |
| template.rail.position | 0 | 0 |
| template.nwell.edge | 14 | 14 |
| template.psd.edge | 43 | 14 |
| template.pin.m1_track | 41 | 19 |
| template.pin.m2_track | 1 | 1 |
| template.pin.label | 0 | 0 |
| ring.ptap.closed | 81 | 80 |
| ring.ntap.closed | 79 | 78 |
| ring.ptap.width | not applicable | |
| ring.ntap.width | not applicable | |
| ring.ptap.space | not applicable | |
| ring.ntap.space | not applicable | |
| ring.ptap.tap | 5 | 5 |
| ring.ntap.tap | 5 | 3 |
| ring.ptap.contact | 17 | 17 |
| ring.ntap.contact | 18 | 18 |
| ring.device.enclosed | 1199 | 79 |

## Worst cells

| cell | template deck | guard-ring deck | total |
| --- | --- | --- | --- |
| sg13g2_sdfrbp_2 | 5 | 54 | 59 |
| sg13g2_sdfbbp_1 | 7 | 51 | 58 |
| sg13g2_sdfrbp_1 | 5 | 50 | 55 |
| sg13g2_sdfrbpq_2 | 4 | 48 | 52 |
| sg13g2_sdfrbpq_1 | 4 | 46 | 50 |
| sg13g2_dfrbp_2 | 5 | 42 | 47 |
| sg13g2_buf_16 | 0 | 46 | 46 |
| sg13g2_dfrbp_1 | 5 | 38 | 43 |
| sg13g2_dfrbpq_2 | 5 | 38 | 43 |
| sg13g2_dfrbpq_1 | 5 | 36 | 41 |

## Time against the kit's DRC

Both sides did the same work on the same machine in this one run, one process each. Each deck ran once over all the cells (`hilint check --jobs 1`). The kit's run_drc.py ran once, with `--no_density --mp=1`, on one top cell that places every cell 10 um from the next, which the report builds in its run folder. Density and antenna rules were not run. CPU time is that of the child processes, KLayout's start included.

| run | wall (s) | CPU (s) |
| --- | --- | --- |
| template deck | 5.4 | 5.3 |
| guard-ring deck | 6.4 | 6.3 |
| both decks | 11.7 | 11.7 |
| kit run_drc.py | 105.9 | 113.6 |
| both decks over the kit's DRC | 0.111 | 0.103 |

Markers from the kit's DRC: 1, in 1 of the 84 cells (sg13g2_fill_1 1).

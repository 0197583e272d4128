# Length of the long path

Written by `python -m hilint.cml_report paths`, which runs the delay bench
(`signoff sim ... delay --schematic`) on cells/cdl/cml_delay.cdl and on a copy without
XL3 (commit 3d87fad, 2026-12-20). Delays are the mean of the rising and falling edge; a step is the
lesser of the two edges' steps and the range the lesser of their ranges.

| long path | corner | code 0 (ps) | code 7 (ps) | range (ps) | least step (ps) | most crossings |
|---|---|---|---|---|---|---|
| one extra stage | tt | 8.75 | 11.00 | 2.18 | 0.125 | 1 |
| one extra stage | slow | 11.90 | 15.03 | 3.00 | 0.197 | 1 |
| one extra stage | fast | 6.66 | 8.35 | 1.63 | 0.091 | 1 |
| two extra stages | tt | 8.60 | 13.13 | 4.37 | 0.343 | 1 |
| two extra stages | slow | 11.74 | 18.08 | 6.08 | 0.507 | 1 |
| two extra stages | fast | 6.54 | 9.91 | 3.26 | 0.261 | 1 |

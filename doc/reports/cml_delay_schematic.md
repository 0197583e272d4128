# CML delay on its schematic

Written by `python -m hilint.cml_report results`, which runs each bench on the schematic
alone (`signoff sim signoff/cml_delay.toml BENCH --schematic`), sha256 db7235e2a124, at
commit 788fd96, 2026-12-21. A DC row that asks for three
temperatures gives its worst one in brackets. Two values are the least and the greatest that
the bench printed at that corner.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| vce_npn13g2_dc | at most 1.3 V | 1.045 to 1.111 (125 C) | 1.002 to 1.156 (-40 C) | 1.111 to 1.212 (125 C) |
| vce_npn13g2v_dc | at most 2 V | 1.582 to 1.695 (125 C) | 1.476 to 1.605 (125 C) | 1.688 to 1.787 (125 C) |
| vce_npn13g2_tran | at most 1.3 V | 1.083 | 1.029 | 1.166 |
| vce_npn13g2v_tran | at most 2 V | 1.673 | 1.637 | 1.751 |
| swing | at least 240, at most 360 mV | 292.2 | 258.2 | 324.6 |
| tail_path | at least 2.4, at most 3.6 mA | 2.98 | 2.472 | 3.509 |
| tail_gilbert | at least 3.2, at most 4.8 mA | 3.943 to 3.945 | 3.351 to 3.354 | 4.632 to 4.634 |
| supply_current | at most 45 mA | 36.04 | 30.2 | 42.43 |
| step1 | at least 0.05 ps | 0.343 | 0.5065 | 0.2605 |
| step2 | at least 0.05 ps | 0.4057 | 0.6237 | 0.2956 |
| step3 | at least 0.05 ps | 0.6329 | 0.9343 | 0.4579 |
| step4 | at least 0.05 ps | 0.9095 | 1.212 | 0.6614 |
| step5 | at least 0.05 ps | 0.871 | 1.131 | 0.6583 |
| step6 | at least 0.05 ps | 0.6286 | 0.8786 | 0.4751 |
| step7 | at least 0.05 ps | 0.5103 | 0.7334 | 0.3951 |
| range | at least 1 ps | 4.365 | 6.077 | 3.263 |
| single_crossing | at most 1 | 1 | 1 | 1 |
| max_rate | at least 40 Gb/s | 145 | 100 | 152.5 |
| max_rate_stretch (stretch) | at least 100 Gb/s | 145 | 100 | 152.5 |

## Delay per code (ps)

| code | tt rise | tt fall | slow rise | slow fall | fast rise | fast fall |
|---|---|---|---|---|---|---|
| 0 | 8.91 | 8.30 | 12.08 | 11.40 | 6.83 | 6.25 |
| 1 | 9.25 | 8.67 | 12.59 | 11.94 | 7.10 | 6.54 |
| 2 | 9.66 | 9.11 | 13.21 | 12.59 | 7.39 | 6.86 |
| 3 | 10.29 | 9.74 | 14.15 | 13.52 | 7.85 | 7.32 |
| 4 | 11.28 | 10.65 | 15.51 | 14.73 | 8.56 | 7.98 |
| 5 | 12.32 | 11.53 | 16.84 | 15.86 | 9.35 | 8.64 |
| 6 | 13.02 | 12.15 | 17.85 | 16.74 | 9.87 | 9.12 |
| 7 | 13.59 | 12.66 | 18.69 | 17.48 | 10.31 | 9.51 |

## Rate per code

The highest PRBS7 rate at which each code's eye opens to half its DC differential swing.

| code | tt (Gb/s) | slow (Gb/s) | fast (Gb/s) |
|---|---|---|---|
| 0 | 152.5 | 122.5 | 152.5 |
| 1 | 152.5 | 115 | 152.5 |
| 2 | 152.5 | 107.5 | 152.5 |
| 3 | 145 | 100 | 152.5 |
| 4 | 145 | 100 | 152.5 |
| 5 | 152.5 | 100 | 152.5 |
| 6 | 152.5 | 107.5 | 152.5 |
| 7 | 152.5 | 115 | 152.5 |
| least | 145 (code 3) | 100 (code 3) | 152.5 (code 0) |

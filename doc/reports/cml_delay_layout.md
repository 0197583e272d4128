# CML delay after extraction

Written by `python -m hilint.cml_report layout` from the bench logs of the last
`signoff run signoff/cml_delay.toml` (commit b9b9e15, 2026-12-20). That run judged build/cml/cml_delay.gds
(sha256 417f02552e74) against the schematic (sha256 db7235e2a124), and the benches ran on
the netlist that sign-off extracted from it, with 1359 fF of wiring
capacitance and no wire resistance. A DC row that asks for three temperatures gives its worst
one in brackets. Two values are the least and the greatest that the bench printed at that corner.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| vce_npn13g2_dc | at most 1.3 V | 1.044 to 1.11 (125 C) | 1.002 to 1.156 (-40 C) | 1.11 to 1.21 (125 C) |
| vce_npn13g2v_dc | at most 2 V | 1.582 to 1.695 (125 C) | 1.476 to 1.605 (125 C) | 1.688 to 1.787 (125 C) |
| vce_npn13g2_tran | at most 1.3 V | 1.104 | 1.017 | 1.193 |
| vce_npn13g2v_tran | at most 2 V | 1.65 | 1.622 | 1.719 |
| swing | at least 240, at most 360 mV | 292.2 | 258.2 | 324.6 |
| tail_path | at least 2.4, at most 3.6 mA | 2.98 | 2.472 | 3.509 |
| tail_gilbert | at least 3.2, at most 4.8 mA | 3.943 to 3.945 | 3.351 to 3.354 | 4.632 to 4.634 |
| supply_current | at most 45 mA | 36.04 | 30.2 | 42.43 |
| step1 | at least 0.05 ps | 0.5294 | 0.704 | 0.4291 |
| step2 | at least 0.05 ps | 0.6679 | 0.8946 | 0.5199 |
| step3 | at least 0.05 ps | 0.8859 | 1.189 | 0.6672 |
| step4 | at least 0.05 ps | 1.053 | 1.38 | 0.7906 |
| step5 | at least 0.05 ps | 1.04 | 1.356 | 0.8264 |
| step6 | at least 0.05 ps | 0.8403 | 1.132 | 0.6693 |
| step7 | at least 0.05 ps | 0.6127 | 0.8408 | 0.4913 |
| range | at least 1 ps | 5.654 | 7.53 | 4.416 |
| single_crossing | at most 1 | 1 | 1 | 1 |
| max_rate | at least 40 Gb/s | 115 | 85 | 145 |
| max_rate_stretch (stretch) | at least 100 Gb/s | 115 | 85 | 145 |

## Delay per code (ps)

| code | tt rise | tt fall | slow rise | slow fall | fast rise | fast fall |
|---|---|---|---|---|---|---|
| 0 | 12.39 | 11.65 | 16.21 | 15.37 | 9.87 | 9.19 |
| 1 | 12.92 | 12.21 | 16.91 | 16.10 | 10.30 | 9.64 |
| 2 | 13.59 | 12.88 | 17.80 | 17.00 | 10.82 | 10.16 |
| 3 | 14.50 | 13.76 | 19.04 | 18.19 | 11.51 | 10.83 |
| 4 | 15.63 | 14.82 | 20.55 | 19.57 | 12.34 | 11.62 |
| 5 | 16.80 | 15.86 | 22.10 | 20.93 | 13.25 | 12.45 |
| 6 | 17.74 | 16.70 | 23.39 | 22.06 | 14.00 | 13.11 |
| 7 | 18.47 | 17.31 | 24.39 | 22.90 | 14.60 | 13.61 |

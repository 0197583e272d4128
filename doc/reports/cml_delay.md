# CML delay after extraction

Written by `python -m hilint.cml_report layout` (`make cml-layout-report`) from the bench logs
of the last `signoff run signoff/cml_delay.toml` (commit 8724714, 2026-12-20). That run judged
build/cml/cml_delay.gds (sha256 417f02552e74) against the schematic (sha256 db7235e2a124),
and its benches ran on the netlist of klayout-pex (sha256 4cb9525d2934), with
1035 fF of wiring capacitance, coupling included, and no wire
resistance. The extraction took 48 s (`make pex`). A DC row that asks for three
temperatures gives its worst one in brackets. Two values are the least and the greatest that
the bench printed at that corner.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| vce_npn13g2_dc | at most 1.3 V | 1.044 to 1.11 (125 C) | 1.002 to 1.156 (-40 C) | 1.11 to 1.21 (125 C) |
| vce_npn13g2v_dc | at most 2 V | 1.582 to 1.695 (125 C) | 1.476 to 1.605 (125 C) | 1.688 to 1.787 (125 C) |
| vce_npn13g2_tran | at most 1.3 V | 1.106 | 1.018 | 1.194 |
| vce_npn13g2v_tran | at most 2 V | 1.652 | 1.623 | 1.72 |
| swing | at least 240, at most 360 mV | 292.2 | 258.2 | 324.6 |
| tail_path | at least 2.4, at most 3.6 mA | 2.98 | 2.472 | 3.509 |
| tail_gilbert | at least 3.2, at most 4.8 mA | 3.943 to 3.945 | 3.351 to 3.354 | 4.632 to 4.634 |
| supply_current | at most 45 mA | 36.04 | 30.2 | 42.43 |
| step1 | at least 0.05 ps | 0.5139 | 0.6881 | 0.4169 |
| step2 | at least 0.05 ps | 0.6465 | 0.8715 | 0.5046 |
| step3 | at least 0.05 ps | 0.8703 | 1.173 | 0.6545 |
| step4 | at least 0.05 ps | 1.049 | 1.381 | 0.7798 |
| step5 | at least 0.05 ps | 1.047 | 1.363 | 0.8284 |
| step6 | at least 0.05 ps | 0.8369 | 1.128 | 0.6652 |
| step7 | at least 0.05 ps | 0.6042 | 0.8353 | 0.4796 |
| range | at least 1 ps | 5.598 | 7.477 | 4.355 |
| single_crossing | at most 1 | 1 | 1 | 1 |
| max_rate | at least 40 Gb/s | 115 | 85 | 145 |
| max_rate_stretch (stretch) | at least 100 Gb/s | 115 | 85 | 145 |

## Delay per code

A step is the lesser of the rising and the falling edge's steps from the code below.
Codes whose step misses: none.

![Delay against code](cml_delay_code.png)

| corner | code | rise (ps) | fall (ps) | step (ps) | step at least 0.05 ps |
|---|---|---|---|---|---|
| tt | 0 | 12.07 | 11.34 | | |
| tt | 1 | 12.58 | 11.88 | 0.514 | met |
| tt | 2 | 13.23 | 12.53 | 0.647 | met |
| tt | 3 | 14.13 | 13.40 | 0.870 | met |
| tt | 4 | 15.26 | 14.45 | 1.049 | met |
| tt | 5 | 16.43 | 15.50 | 1.047 | met |
| tt | 6 | 17.37 | 16.33 | 0.837 | met |
| tt | 7 | 18.09 | 16.94 | 0.604 | met |
| slow | 0 | 15.81 | 14.98 | | |
| slow | 1 | 16.49 | 15.70 | 0.688 | met |
| slow | 2 | 17.37 | 16.58 | 0.871 | met |
| slow | 3 | 18.58 | 17.75 | 1.173 | met |
| slow | 4 | 20.10 | 19.13 | 1.381 | met |
| slow | 5 | 21.66 | 20.49 | 1.363 | met |
| slow | 6 | 22.95 | 21.62 | 1.128 | met |
| slow | 7 | 23.94 | 22.46 | 0.835 | met |
| fast | 0 | 9.60 | 8.93 | | |
| fast | 1 | 10.02 | 9.37 | 0.417 | met |
| fast | 2 | 10.52 | 9.87 | 0.505 | met |
| fast | 3 | 11.20 | 10.53 | 0.654 | met |
| fast | 4 | 12.02 | 11.31 | 0.780 | met |
| fast | 5 | 12.94 | 12.14 | 0.828 | met |
| fast | 6 | 13.69 | 12.80 | 0.665 | met |
| fast | 7 | 14.27 | 13.28 | 0.480 | met |

## Highest VCE at each temperature

The dc bench at codes 0 and 7, each input state, and with VDDL and the code at 0 V.

| corner | temperature (C) | npn13G2 (V) | npn13G2V (V) |
|---|---|---|---|
| tt | -40 | 1.074 | 1.582 |
| tt | 25 | 1.044 | 1.625 |
| tt | 125 | 1.110 | 1.695 |
| slow | -40 | 1.156 | 1.476 |
| slow | 25 | 1.059 | 1.525 |
| slow | 125 | 1.002 | 1.605 |
| fast | -40 | 1.110 | 1.688 |
| fast | 25 | 1.148 | 1.725 |
| fast | 125 | 1.210 | 1.787 |

## Eye at the highest rate

The rate bench's PRBS7 at 115 Gb/s at tt, the highest rate whose eye opens to half the
DC differential swing at both codes, folded over two bit times after the lead bits.

![Eye diagram](cml_delay_eye.png)

# CML delay after extraction

Written by `python -m hilint.cml_report layout` (`make cml-layout-report`) from the bench logs
of the last `signoff run signoff/cml_delay.toml` (commit 631ba09, 2026-12-24). That run judged
build/cml/cml_delay.gds (sha256 e5e901a6ee24) against the schematic (sha256 db7235e2a124),
and its benches ran on the netlist of klayout-pex (sha256 d5df75e29809), with
1110 fF of wiring capacitance, coupling included, and no wire
resistance. The extraction took 30 s (`make pex`). A DC row that asks for three
temperatures gives its worst one in brackets. Two values are the least and the greatest that
the bench printed at that corner.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| vce_npn13g2_dc | at most 1.3 V | 1.044 to 1.11 (125 C) | 1.002 to 1.156 (-40 C) | 1.11 to 1.21 (125 C) |
| vce_npn13g2v_dc | at most 2 V | 1.582 to 1.695 (125 C) | 1.476 to 1.605 (125 C) | 1.688 to 1.787 (125 C) |
| vce_npn13g2_tran | at most 1.3 V | 1.11 | 1.004 | 1.213 |
| vce_npn13g2v_tran | at most 2 V | 1.652 | 1.623 | 1.721 |
| swing | at least 240, at most 360 mV | 292.2 | 258.2 | 324.6 |
| tail_path | at least 2.4, at most 3.6 mA | 2.98 | 2.472 | 3.509 |
| tail_gilbert | at least 3.2, at most 4.8 mA | 3.943 to 3.945 | 3.351 to 3.354 | 4.632 to 4.634 |
| supply_current | at most 45 mA | 36.04 | 30.2 | 42.43 |
| step1 | at least 0.05 ps | 0.6609 | 0.8114 | 0.5715 |
| step2 | at least 0.05 ps | 0.7309 | 0.9567 | 0.5664 |
| step3 | at least 0.05 ps | 0.8938 | 1.206 | 0.6586 |
| step4 | at least 0.05 ps | 1.001 | 1.343 | 0.7395 |
| step5 | at least 0.05 ps | 0.9468 | 1.274 | 0.7374 |
| step6 | at least 0.05 ps | 0.7688 | 1.065 | 0.6003 |
| step7 | at least 0.05 ps | 0.5764 | 0.7979 | 0.4595 |
| range | at least 1 ps | 5.579 | 7.455 | 4.333 |
| single_crossing | at most 1 | 1 | 1 | 1 |
| max_rate | at least 40 Gb/s | 100 | 70 | 122.5 |
| max_rate_stretch (stretch) | at least 100 Gb/s | 100 | 70 | 122.5 |

## Delay per code

A step is the lesser of the rising and the falling edge's steps from the code below.
Codes whose step misses: none.

![Delay against code](cml_delay_code.png)

| corner | code | rise (ps) | fall (ps) | step (ps) | step at least 0.05 ps |
|---|---|---|---|---|---|
| tt | 0 | 12.12 | 11.38 | | |
| tt | 1 | 12.79 | 12.04 | 0.661 | met |
| tt | 2 | 13.54 | 12.77 | 0.731 | met |
| tt | 3 | 14.46 | 13.66 | 0.894 | met |
| tt | 4 | 15.52 | 14.67 | 1.001 | met |
| tt | 5 | 16.56 | 15.61 | 0.947 | met |
| tt | 6 | 17.42 | 16.38 | 0.769 | met |
| tt | 7 | 18.10 | 16.96 | 0.576 | met |
| slow | 0 | 15.85 | 15.01 | | |
| slow | 1 | 16.66 | 15.82 | 0.811 | met |
| slow | 2 | 17.63 | 16.78 | 0.957 | met |
| slow | 3 | 18.89 | 17.99 | 1.206 | met |
| slow | 4 | 20.35 | 19.33 | 1.343 | met |
| slow | 5 | 21.78 | 20.60 | 1.274 | met |
| slow | 6 | 22.99 | 21.67 | 1.065 | met |
| slow | 7 | 23.94 | 22.47 | 0.798 | met |
| fast | 0 | 9.67 | 8.98 | | |
| fast | 1 | 10.25 | 9.55 | 0.571 | met |
| fast | 2 | 10.83 | 10.11 | 0.566 | met |
| fast | 3 | 11.50 | 10.77 | 0.659 | met |
| fast | 4 | 12.26 | 11.51 | 0.739 | met |
| fast | 5 | 13.06 | 12.25 | 0.737 | met |
| fast | 6 | 13.73 | 12.85 | 0.600 | met |
| fast | 7 | 14.29 | 13.31 | 0.460 | met |

## VCE at each temperature

Highest VCE over the devices of each type in the dc bench, at codes 0 and 7, each input state,
and with VDDL and the code at 0 V, and lowest over the devices that carry at least 0.1 mA.
No limit applies to the lowest, which shows a device near saturation.

| corner | temperature (C) | highest npn13G2 (V) | highest npn13G2V (V) | lowest npn13G2 (V) | lowest npn13G2V (V) |
|---|---|---|---|---|---|
| tt | -40 | 1.074 | 1.582 | 0.498 | 0.885 |
| tt | 25 | 1.044 | 1.625 | 0.545 | 0.835 |
| tt | 125 | 1.110 | 1.695 | 0.461 | 0.752 |
| slow | -40 | 1.156 | 1.476 | 0.429 | 0.888 |
| slow | 25 | 1.059 | 1.525 | 0.474 | 0.839 |
| slow | 125 | 1.002 | 1.605 | 0.550 | 0.754 |
| fast | -40 | 1.110 | 1.688 | 0.565 | 0.883 |
| fast | 25 | 1.148 | 1.725 | 0.514 | 0.835 |
| fast | 125 | 1.210 | 1.787 | 0.344 | 0.753 |

## Rate per code

The highest PRBS7 rate at which each code's eye opens to half the DC differential swing, from
5 fixed steps of a bisection that starts at 40 Gb/s. The max_rate
rows take the least over the codes.

| code | tt (Gb/s) | slow (Gb/s) | fast (Gb/s) |
|---|---|---|---|
| 0 | 122.5 | 92.5 | 152.5 |
| 1 | 115 | 85 | 145 |
| 2 | 107.5 | 77.5 | 130 |
| 3 | 100 | 70 | 122.5 |
| 4 | 100 | 70 | 130 |
| 5 | 107.5 | 77.5 | 137.5 |
| 6 | 115 | 77.5 | 145 |
| 7 | 115 | 85 | 145 |
| least | 100 (code 3) | 70 (code 3) | 122.5 (code 3) |

![Eye diagram](cml_delay_eye.png)

The eyes above are codes 0, 3, 7 at tt, each at its own highest
rate, folded over two bit times after the lead bits.

## Time step of the rate bench

The rate bench's largest time step is 1/20 of a bit. This report runs the code that sets
the least rate at each corner again at that rate with a step of 1/50 of a bit, on the same
netlist and models, and compares the eye openings.

| corner | code | rate (Gb/s) | eye, bench (mV) | eye, 1/50 bit (mV) | difference (% of swing) |
|---|---|---|---|---|---|
| tt | 3 | 100 | 333.3 | 333.8 | -0.08 |
| slow | 3 | 70 | 344.1 | 344.9 | -0.15 |
| fast | 3 | 122.5 | 399.6 | 400.7 | -0.15 |

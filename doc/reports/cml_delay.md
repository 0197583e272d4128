# CML delay after extraction

Written by `python -m hilint.cml_report layout` (`make cml-layout-report`) from the bench logs
of the last `signoff run signoff/cml_delay.toml` (commit 21d8fb3, 2026-12-21). That run judged
build/cml/cml_delay.gds (sha256 01b99947f881) against the schematic (sha256 db7235e2a124),
and its benches ran on the netlist of klayout-pex (sha256 f9031b96d76b), with
1114 fF of wiring capacitance, coupling included, and no wire
resistance. The extraction took 55 s (`make pex`). A DC row that asks for three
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
| step1 | at least 0.05 ps | 0.6606 | 0.8119 | 0.5706 |
| step2 | at least 0.05 ps | 0.7318 | 0.9582 | 0.5672 |
| step3 | at least 0.05 ps | 0.8956 | 1.209 | 0.6601 |
| step4 | at least 0.05 ps | 1.004 | 1.346 | 0.742 |
| step5 | at least 0.05 ps | 0.9491 | 1.277 | 0.7397 |
| step6 | at least 0.05 ps | 0.7709 | 1.067 | 0.6023 |
| step7 | at least 0.05 ps | 0.5782 | 0.7995 | 0.4615 |
| range | at least 1 ps | 5.59 | 7.468 | 4.343 |
| single_crossing | at most 1 | 1 | 1 | 1 |
| max_rate | at least 40 Gb/s | 100 | 70 | 122.5 |
| max_rate_stretch (stretch) | at least 100 Gb/s | 100 | 70 | 122.5 |

## Delay per code

A step is the lesser of the rising and the falling edge's steps from the code below.
Codes whose step misses: none.

![Delay against code](cml_delay_code.png)

| corner | code | rise (ps) | fall (ps) | step (ps) | step at least 0.05 ps |
|---|---|---|---|---|---|
| tt | 0 | 12.15 | 11.41 | | |
| tt | 1 | 12.82 | 12.07 | 0.661 | met |
| tt | 2 | 13.57 | 12.80 | 0.732 | met |
| tt | 3 | 14.50 | 13.70 | 0.896 | met |
| tt | 4 | 15.56 | 14.70 | 1.004 | met |
| tt | 5 | 16.60 | 15.65 | 0.949 | met |
| tt | 6 | 17.45 | 16.42 | 0.771 | met |
| tt | 7 | 18.14 | 17.00 | 0.578 | met |
| slow | 0 | 15.88 | 15.05 | | |
| slow | 1 | 16.70 | 15.86 | 0.812 | met |
| slow | 2 | 17.67 | 16.82 | 0.958 | met |
| slow | 3 | 18.93 | 18.02 | 1.209 | met |
| slow | 4 | 20.39 | 19.37 | 1.346 | met |
| slow | 5 | 21.83 | 20.65 | 1.277 | met |
| slow | 6 | 23.04 | 21.71 | 1.067 | met |
| slow | 7 | 23.99 | 22.51 | 0.800 | met |
| fast | 0 | 9.69 | 9.00 | | |
| fast | 1 | 10.28 | 9.57 | 0.571 | met |
| fast | 2 | 10.85 | 10.14 | 0.567 | met |
| fast | 3 | 11.53 | 10.80 | 0.660 | met |
| fast | 4 | 12.29 | 11.54 | 0.742 | met |
| fast | 5 | 13.09 | 12.28 | 0.740 | met |
| fast | 6 | 13.76 | 12.88 | 0.602 | met |
| fast | 7 | 14.33 | 13.34 | 0.462 | met |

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
| tt | 3 | 100 | 330.6 | 331.0 | -0.08 |
| slow | 3 | 70 | 342.0 | 342.8 | -0.15 |
| fast | 3 | 122.5 | 396.3 | 397.4 | -0.17 |

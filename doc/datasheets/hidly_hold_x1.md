<!-- Written by hilint.datasheet at commit ea18c44 from that tree's Liberty files lib/hilint_tt_1p20V_25C.lib and lib/hilint_ss_1p08V_125C.lib, with bench/hold/candidates.json, build/gds/hidly_hold_x1.gds and the kit's sg13g2_stdcell Liberty files, and from its sign-off run (build/signoff/hilint/report.json, whose 74 input files are unchanged since the run); `make datasheets` writes it again. -->
# hidly_hold_x1

In hidly_hold_x1, output X is A, as the Liberty function of the output gives it at tt and ss.
Its area is 13.3056 um2, the figure hidly_hold_x1.area_um2 of sign-off's build/signoff/hilint/report.json.
It is a hold-fix delay cell, so its delay per area and the load that it puts on its driver are
given beside the kit's sg13g2_dlygate4sd3_1, followed by the sizes studied for it.

![hidly_hold_x1 layout](hidly_hold_x1_layout.png)

KLayout draws build/gds/hidly_hold_x1.gds with the kit's layer properties and the texts hidden.

## Pins

Capacitance is the pin's capacitance in our Liberty file of each corner.

| pin | direction | function | capacitance tt (fF) | capacitance ss (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 2.10 | 2.04 |
| X | output | A |  |  |

## Timing

Delays are cell_rise and cell_fall and slews are rise_transition and fall_transition, the
greatest over the cell's arcs, at an input slew of 96.6 ps and a load of 23.4 fF.
That point is the second slew and load index of the kit's TIMING_DELAY_7x7ds1 template.

| corner | load (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | source |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 23.4 | 449.8 | 548.7 | 286.1 | 177.9 | lib/hilint_tt_1p20V_25C.lib |
| ss | 23.4 | 709.1 | 916.0 | 439.8 | 310.3 | lib/hilint_ss_1p08V_125C.lib |

![hidly_hold_x1 delay against load](hidly_hold_x1_delay.png)

The plot gives cell_rise and cell_fall against load at 96.6 ps, at every load index of
the cell's tables at tt and ss, with sg13g2_dlygate4sd3_1 from the kit's Liberty files dashed beside it.

## Leakage

| corner | leakage (pW) | source |
| --- | --- | --- |
| tt | 243.4 | lib/hilint_tt_1p20V_25C.lib |
| ss | 1364.2 | lib/hilint_ss_1p08V_125C.lib |

## Delay per area

Delay per area is the cell_rise or cell_fall delay in ps over the area in um2, at the same point
and corner for both cells. Our area is sign-off's, and the area of sg13g2_dlygate4sd3_1 is the one in
the kit's Liberty file. Input is the input pin's capacitance in each Liberty file.

| corner | load (fF) | cell | area (um2) | input (fF) | rise (ps) | fall (ps) | rise per area (ps/um2) | fall per area (ps/um2) | source |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23.4 | hidly_hold_x1 | 13.3056 | 2.10 | 449.8 | 548.7 | 33.8 | 41.2 | lib/hilint_tt_1p20V_25C.lib |
| tt | 23.4 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.50 | 463.6 | 480.2 | 28.4 | 29.4 | sg13g2_stdcell_typ_1p20V_25C.lib (kit) |
| ss | 23.4 | hidly_hold_x1 | 13.3056 | 2.04 | 709.1 | 916.0 | 53.3 | 68.8 | lib/hilint_ss_1p08V_125C.lib |
| ss | 23.4 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.42 | 708.6 | 737.9 | 43.4 | 45.2 | sg13g2_stdcell_slow_1p08V_125C.lib (kit) |

At tt, 96.6 ps and 23.4 fF, hidly_hold_x1 gives 33.8 ps/um2 on the rise against 28.4 ps/um2 for sg13g2_dlygate4sd3_1, so it meets the kit cell's figure.

## Load on the driver

The cost to the driver is the delay and output slew of the kit's sg13g2_buf_1 driving input
A of each cell, read from the kit's tt Liberty at an input slew of 96.6 ps.
The load is the capacitance of pin A in each cell's tt Liberty. A load between two
load indices of sg13g2_buf_1 is interpolated linearly between them. doc/characterisation.md
compares the figures into hidly_hold_x1 with an ngspice run of sg13g2_buf_1.

| driven cell | input A (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | input from |
| --- | --- | --- | --- | --- | --- | --- |
| hidly_hold_x1 | 2.10 | 86.2 | 88.3 | 22.4 | 20.2 | lib/hilint_tt_1p20V_25C.lib |
| sg13g2_dlygate4sd3_1 | 1.50 | 84.5 | 86.8 | 20.1 | 18.5 | sg13g2_stdcell_typ_1p20V_25C.lib (kit) |

Driving hidly_hold_x1 in place of sg13g2_dlygate4sd3_1 changes the delay of sg13g2_buf_1 by +1.8 ps on the rise and +1.5 ps on the fall at tt.

## Candidates

The sizes studied for hidly_hold_x1 are read from bench/hold/candidates.json, written by hilint.hold_study
at tt with an input slew of 96.6 ps. Each candidate was drawn by the cell's
generator, extracted by `signoff extract` (which matches it to a schematic written from its sizes)
and run once in ngspice. The kit's DRC was run on the chosen sizes only. Input capacitance is the
input charge over the swing, the mean of both edges. Delay per area is computed here from the
delays and areas in that file.

| candidate | stages | sites | area (um2) | devices, W/L (um) per stage | input (fF) | load (fF) | rise (ps) | fall (ps) | rise per area (ps/um2) | fall per area (ps/um2) | chosen |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| x1_l080 | 2 | 7 | 15.5232 | N 0.30/0.80 P 1.20/0.80; N 0.80/0.18 P 1.20/0.18 | 12.9 | 23.4 | 362.8 | 328.1 | 23.4 | 21.1 |  |
| x1_l095 | 2 | 7 | 15.5232 | N 0.30/0.95 P 1.20/0.95; N 0.80/0.18 P 1.20/0.18 | 15.1 | 23.4 | 416.5 | 382.4 | 26.8 | 24.6 |  |
| x1_l105_p110 | 2 | 7 | 15.5232 | N 0.30/1.05 P 1.10/1.05; N 0.80/0.18 P 1.20/0.18 | 15.5 | 23.4 | 446.4 | 432.6 | 28.8 | 27.9 |  |
| x1_l110_short | 2 | 7 | 15.5232 | N 0.30/1.10 P 1.20/1.10; N 0.80/0.13 P 1.20/0.13 | 17.2 | 23.4 | 409.2 | 417.7 | 26.4 | 26.9 |  |
| x1_l130 | 2 | 8 | 17.7408 | N 0.30/1.30 P 1.20/1.30; N 0.80/0.18 P 1.20/0.18 | 20.1 | 23.4 | 561.0 | 520.5 | 31.6 | 29.3 |  |
| x1_l105_n080 | 2 | 7 | 15.5232 | N 0.80/1.05 P 1.20/1.05; N 0.80/0.18 P 1.20/0.18 | 21.8 | 23.4 | 291.9 | 443.5 | 18.8 | 28.6 |  |
| x1_l105_p045 | 2 | 7 | 15.5232 | N 0.30/1.05 P 0.45/0.45; N 0.80/0.18 P 1.20/0.18 | 6.6 | 23.4 | 350.8 | 340.1 | 22.6 | 21.9 |  |
| x1_l105_p060 | 2 | 7 | 15.5232 | N 0.30/1.05 P 0.60/0.60; N 0.80/0.18 P 1.20/0.18 | 8.1 | 23.4 | 366.8 | 357.5 | 23.6 | 23.0 |  |
| x1_l150_p045 | 2 | 8 | 17.7408 | N 0.30/1.50 P 0.45/0.45; N 0.80/0.18 P 1.20/0.18 | 8.1 | 23.4 | 442.6 | 365.0 | 24.9 | 20.6 |  |
| x1_l150_p060 | 2 | 8 | 17.7408 | N 0.30/1.50 P 0.60/0.60; N 0.80/0.18 P 1.20/0.18 | 9.5 | 23.4 | 463.3 | 382.4 | 26.1 | 21.6 |  |
| x1_four_l040 | 4 | 10 | 22.1760 | N 0.30/0.40 P 1.20/0.40; N 0.80/0.13 P 1.20/0.13; N 0.30/0.40 P 1.20/0.40; N 0.80/0.13 P 1.20/0.13 | 7.2 | 23.4 | 344.1 | 319.5 | 15.5 | 14.4 |  |
| x1_four_l060 | 4 | 11 | 24.3936 | N 0.30/0.60 P 1.20/0.60; N 0.80/0.13 P 1.20/0.13; N 0.30/0.60 P 1.20/0.60; N 0.80/0.13 P 1.20/0.13 | 10.1 | 23.4 | 451.1 | 439.0 | 18.5 | 18.0 |  |
| x1_n045_p015_o25 | 2 | 6 | 13.3056 | N 0.15/0.45 P 0.15/0.15; N 0.80/0.25 P 1.20/0.25 | 2.2 | 23.4 | 363.6 | 290.1 | 27.3 | 21.8 |  |
| x1_n045_p030_o25 | 2 | 6 | 13.3056 | N 0.15/0.45 P 0.15/0.30; N 0.80/0.25 P 1.20/0.25 | 2.4 | 23.4 | 367.4 | 473.4 | 27.6 | 35.6 |  |
| x1_n045_p045_o25 | 2 | 6 | 13.3056 | N 0.15/0.45 P 0.15/0.45; N 0.80/0.25 P 1.20/0.25 | 2.7 | 23.4 | 371.0 | 627.5 | 27.9 | 47.2 |  |
| x1_n040_p040_o30 | 2 | 6 | 13.3056 | N 0.15/0.40 P 0.15/0.40; N 0.80/0.30 P 1.20/0.30 | 2.5 | 23.4 | 400.7 | 636.3 | 30.1 | 47.8 |  |
| x1_n040_p025_o30 | 2 | 6 | 13.3056 | N 0.15/0.40 P 0.15/0.25; N 0.80/0.30 P 1.20/0.30 | 2.3 | 23.4 | 397.2 | 460.6 | 29.9 | 34.6 |  |
| x1_n040_p030_o30 | 2 | 6 | 13.3056 | N 0.15/0.40 P 0.15/0.30; N 0.80/0.30 P 1.20/0.30 | 2.3 | 23.4 | 398.3 | 521.4 | 29.9 | 39.2 |  |
| x1_n035_p025_o35 | 2 | 6 | 13.3056 | N 0.15/0.35 P 0.15/0.25; N 0.80/0.35 P 1.20/0.35 | 2.2 | 23.4 | 424.9 | 504.1 | 31.9 | 37.9 |  |
| x1_n030_p020_o40 | 2 | 6 | 13.3056 | N 0.15/0.30 P 0.15/0.20; N 0.80/0.40 P 1.20/0.40 | 2.0 | 23.4 | 448.8 | 469.4 | 33.7 | 35.3 |  |
| x1_n030_p025_o40 | 2 | 6 | 13.3056 | N 0.15/0.30 P 0.15/0.25; N 0.80/0.40 P 1.20/0.40 | 2.1 | 23.4 | 449.8 | 548.7 | 33.8 | 41.2 | yes |
| x1_n045_p020_o35 | 2 | 7 | 15.5232 | N 0.15/0.45 P 0.15/0.20; N 0.80/0.35 P 1.20/0.35 | 2.3 | 23.4 | 463.5 | 435.4 | 29.9 | 28.0 |  |
| x1_n060_p020_o25 | 2 | 7 | 15.5232 | N 0.15/0.60 P 0.15/0.20; N 0.80/0.25 P 1.20/0.25 | 2.5 | 23.4 | 414.3 | 365.0 | 26.7 | 23.5 |  |
| x1_n080_p025_o18 | 2 | 7 | 15.5232 | N 0.15/0.80 P 0.15/0.25; N 0.80/0.18 P 1.20/0.18 | 3.0 | 23.4 | 394.0 | 376.9 | 25.4 | 24.3 |  |
| x1_n080_p025_o25 | 2 | 7 | 15.5232 | N 0.15/0.80 P 0.15/0.25; N 0.80/0.25 P 1.20/0.25 | 3.0 | 23.4 | 483.7 | 435.4 | 31.2 | 28.0 |  |
| x1_n100_p030_o25 | 2 | 8 | 17.7408 | N 0.15/1.00 P 0.15/0.30; N 0.80/0.25 P 1.20/0.25 | 3.4 | 23.4 | 554.7 | 505.0 | 31.3 | 28.5 |  |
| x1_n080_p025_o35 | 2 | 7 | 15.5232 | N 0.15/0.80 P 0.15/0.25; N 0.80/0.35 P 1.20/0.35 | 3.0 | 23.4 | 609.3 | 525.8 | 39.3 | 33.9 |  |
| x1_n120_p035_o18 | 2 | 8 | 17.7408 | N 0.15/1.20 P 0.15/0.35; N 0.80/0.18 P 1.20/0.18 | 3.9 | 23.4 | 516.4 | 500.5 | 29.1 | 28.2 |  |
| x1_inv_l105 | 4 | 11 | 24.3936 | N 0.30/0.13 P 0.30/0.13; N 0.50/1.05 P 1.10/1.05; N 0.30/0.13 P 0.30/0.13; N 0.80/0.18 P 1.20/0.18 | 2.1 | 23.4 | 587.8 | 619.5 | 24.1 | 25.4 |  |
| x1_inv_l060 | 4 | 10 | 22.1760 | N 0.30/0.13 P 0.30/0.13; N 0.50/0.60 P 1.20/0.60; N 0.30/0.13 P 0.30/0.13; N 0.80/0.18 P 1.20/0.18 | 2.1 | 23.4 | 415.2 | 454.0 | 18.7 | 20.5 |  |
| x1_four_n040_p015 | 4 | 10 | 22.1760 | N 0.15/0.40 P 0.15/0.15; N 0.80/0.13 P 1.20/0.13; N 0.15/0.40 P 0.15/0.15; N 0.80/0.18 P 1.20/0.18 | 2.1 | 23.4 | 414.6 | 396.9 | 18.7 | 17.9 |  |
| x1_four_n030_p013 | 4 | 10 | 22.1760 | N 0.15/0.30 P 0.15/0.13; N 0.80/0.13 P 1.20/0.13; N 0.15/0.30 P 0.15/0.13; N 0.80/0.18 P 1.20/0.18 | 1.9 | 23.4 | 367.2 | 340.6 | 16.6 | 15.4 |  |

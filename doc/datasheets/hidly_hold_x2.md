<!-- Written by hilint.datasheet at commit ea18c44 from that tree's Liberty files lib/hilint_tt_1p20V_25C.lib and lib/hilint_ss_1p08V_125C.lib, with bench/hold/candidates.json, build/gds/hidly_hold_x2.gds and the kit's sg13g2_stdcell Liberty files, and from its sign-off run (build/signoff/hilint/report.json, whose 74 input files are unchanged since the run); `make datasheets` writes it again. -->
# hidly_hold_x2

In hidly_hold_x2, output X is A, as the Liberty function of the output gives it at tt and ss.
Its area is 15.5232 um2, the figure hidly_hold_x2.area_um2 of sign-off's build/signoff/hilint/report.json.
It is a hold-fix delay cell, so its delay per area and the load that it puts on its driver are
given beside the kit's sg13g2_dlygate4sd3_1, followed by the sizes studied for it.

![hidly_hold_x2 layout](hidly_hold_x2_layout.png)

KLayout draws build/gds/hidly_hold_x2.gds with the kit's layer properties and the texts hidden.

## Pins

Capacitance is the pin's capacitance in our Liberty file of each corner.

| pin | direction | function | capacitance tt (fF) | capacitance ss (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 2.27 | 2.19 |
| X | output | A |  |  |

## Timing

Delays are cell_rise and cell_fall and slews are rise_transition and fall_transition, the
greatest over the cell's arcs, at an input slew of 96.6 ps and a load of 23.4 fF.
That point is the second slew and load index of the kit's TIMING_DELAY_7x7ds1 template.
The load index of hidly_hold_x2 is scaled to its drive, so its values at 23.4 fF (marked *)
are interpolated in its tables as STA does, and its values at its own second load index are given too.

| corner | load (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | source |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 23.4 | 319.0 * | 465.9 * | 121.3 * | 133.4 * | lib/hilint_tt_1p20V_25C.lib |
| tt | 46.8 | 393.2 | 534.5 | 188.5 | 175.5 | lib/hilint_tt_1p20V_25C.lib |
| ss | 23.4 | 515.3 * | 771.7 * | 196.2 * | 228.4 * | lib/hilint_ss_1p08V_125C.lib |
| ss | 46.8 | 635.1 | 887.8 | 299.0 | 299.0 | lib/hilint_ss_1p08V_125C.lib |

![hidly_hold_x2 delay against load](hidly_hold_x2_delay.png)

The plot gives cell_rise and cell_fall against load at 96.6 ps, at every load index of
the cell's tables at tt and ss, with sg13g2_dlygate4sd3_1 from the kit's Liberty files dashed beside it.

## Leakage

| corner | leakage (pW) | source |
| --- | --- | --- |
| tt | 225.1 | lib/hilint_tt_1p20V_25C.lib |
| ss | 1244.5 | lib/hilint_ss_1p08V_125C.lib |

## Delay per area

Delay per area is the cell_rise or cell_fall delay in ps over the area in um2, at the same point
and corner for both cells. Our area is sign-off's, and the area of sg13g2_dlygate4sd3_1 is the one in
the kit's Liberty file. Input is the input pin's capacitance in each Liberty file. Values marked * are interpolated.

| corner | load (fF) | cell | area (um2) | input (fF) | rise (ps) | fall (ps) | rise per area (ps/um2) | fall per area (ps/um2) | source |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23.4 | hidly_hold_x2 | 15.5232 | 2.27 | 319.0 * | 465.9 * | 20.5 * | 30.0 * | lib/hilint_tt_1p20V_25C.lib |
| tt | 23.4 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.50 | 463.6 | 480.2 | 28.4 | 29.4 | sg13g2_stdcell_typ_1p20V_25C.lib (kit) |
| tt | 46.8 | hidly_hold_x2 | 15.5232 | 2.27 | 393.2 | 534.5 | 25.3 | 34.4 | lib/hilint_tt_1p20V_25C.lib |
| tt | 46.8 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.50 | 530.3 * | 537.5 * | 32.5 * | 32.9 * | sg13g2_stdcell_typ_1p20V_25C.lib (kit) |
| ss | 23.4 | hidly_hold_x2 | 15.5232 | 2.19 | 515.3 * | 771.7 * | 33.2 * | 49.7 * | lib/hilint_ss_1p08V_125C.lib |
| ss | 23.4 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.42 | 708.6 | 737.9 | 43.4 | 45.2 | sg13g2_stdcell_slow_1p08V_125C.lib (kit) |
| ss | 46.8 | hidly_hold_x2 | 15.5232 | 2.19 | 635.1 | 887.8 | 40.9 | 57.2 | lib/hilint_ss_1p08V_125C.lib |
| ss | 46.8 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.42 | 813.8 * | 832.1 * | 49.8 * | 51.0 * | sg13g2_stdcell_slow_1p08V_125C.lib (kit) |

At tt, 96.6 ps and 23.4 fF, hidly_hold_x2 gives 20.5 ps/um2 on the rise against 28.4 ps/um2 for sg13g2_dlygate4sd3_1, 28 % less. Twice the drive takes a second output finger and a site more than hidly_hold_x1, and at the kit cell's load the stronger output stage gives less delay. The study sizes the cell for the kit cell's delay at twice the load, and its row among the candidates below gives the delay per area there.

## Load on the driver

The cost to the driver is the delay and output slew of the kit's sg13g2_buf_1 driving input
A of each cell, read from the kit's tt Liberty at an input slew of 96.6 ps.
The load is the capacitance of pin A in each cell's tt Liberty. A load between two
load indices of sg13g2_buf_1 is interpolated linearly between them. doc/characterisation.md
compares the figures into hidly_hold_x1 with an ngspice run of sg13g2_buf_1.

| driven cell | input A (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | input from |
| --- | --- | --- | --- | --- | --- | --- |
| hidly_hold_x2 | 2.27 | 86.7 | 88.7 | 23.1 | 20.7 | lib/hilint_tt_1p20V_25C.lib |
| sg13g2_dlygate4sd3_1 | 1.50 | 84.5 | 86.8 | 20.1 | 18.5 | sg13g2_stdcell_typ_1p20V_25C.lib (kit) |

Driving hidly_hold_x2 in place of sg13g2_dlygate4sd3_1 changes the delay of sg13g2_buf_1 by +2.3 ps on the rise and +1.9 ps on the fall at tt.

## Candidates

The sizes studied for hidly_hold_x2 are read from bench/hold/candidates.json, written by hilint.hold_study
at tt with an input slew of 96.6 ps. Each candidate was drawn by the cell's
generator, extracted by `signoff extract` (which matches it to a schematic written from its sizes)
and run once in ngspice. The kit's DRC was run on the chosen sizes only. Input capacitance is the
input charge over the swing, the mean of both edges. Delay per area is computed here from the
delays and areas in that file.

| candidate | stages | sites | area (um2) | devices, W/L (um) per stage | input (fF) | load (fF) | rise (ps) | fall (ps) | rise per area (ps/um2) | fall per area (ps/um2) | chosen |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| x2_l080 | 2 | 8 | 17.7408 | N 0.30/0.80 P 1.20/0.80; N 0.80/0.18 P 1.20/0.18 x2 | 12.9 | 46.8 | 441.8 | 404.0 | 24.9 | 22.8 |  |
| x2_l095 | 2 | 8 | 17.7408 | N 0.30/0.95 P 1.20/0.95; N 0.80/0.18 P 1.20/0.18 x2 | 15.1 | 46.8 | 507.8 | 472.4 | 28.6 | 26.6 |  |
| x2_l105 | 2 | 9 | 19.9584 | N 0.30/1.05 P 1.20/1.05; N 0.80/0.18 P 1.20/0.18 x2 | 16.5 | 46.8 | 554.4 | 520.1 | 27.8 | 26.1 |  |
| x2_l130 | 2 | 9 | 19.9584 | N 0.30/1.30 P 1.20/1.30; N 0.80/0.18 P 1.20/0.18 x2 | 20.1 | 46.8 | 680.3 | 646.2 | 34.1 | 32.4 |  |
| x2_n045_p020_o18 | 2 | 7 | 15.5232 | N 0.15/0.45 P 0.15/0.20; N 0.80/0.18 P 1.20/0.18 x2 | 2.3 | 46.8 | 384.0 | 431.4 | 24.7 | 27.8 |  |
| x2_n045_p030_o18 | 2 | 7 | 15.5232 | N 0.15/0.45 P 0.15/0.30; N 0.80/0.18 P 1.20/0.18 x2 | 2.4 | 46.8 | 386.4 | 579.6 | 24.9 | 37.3 |  |
| x2_n045_p045_o18 | 2 | 7 | 15.5232 | N 0.15/0.45 P 0.15/0.45; N 0.80/0.18 P 1.20/0.18 x2 | 2.7 | 46.8 | 390.0 | 780.0 | 25.1 | 50.2 |  |
| x2_n045_p025_o18 | 2 | 7 | 15.5232 | N 0.15/0.45 P 0.15/0.25; N 0.80/0.18 P 1.20/0.18 x2 | 2.4 | 46.8 | 385.2 | 508.4 | 24.8 | 32.8 |  |
| x2_n040_p025_o20 | 2 | 7 | 15.5232 | N 0.15/0.40 P 0.15/0.25; N 0.80/0.20 P 1.20/0.20 x2 | 2.3 | 46.8 | 393.2 | 534.5 | 25.3 | 34.4 | yes |
| x2_n030_p025_o23 | 2 | 7 | 15.5232 | N 0.15/0.30 P 0.15/0.25; N 0.80/0.23 P 1.20/0.23 x2 | 2.1 | 46.8 | 386.7 | 573.7 | 24.9 | 37.0 |  |
| x2_n020_p020_o28 | 2 | 7 | 15.5232 | N 0.15/0.20 P 0.15/0.20; N 0.80/0.28 P 1.20/0.28 x2 | 1.9 | 46.8 | 391.8 | 546.0 | 25.2 | 35.2 |  |
| x2_n050_p020_o25 | 2 | 8 | 17.7408 | N 0.15/0.50 P 0.15/0.20; N 0.80/0.25 P 1.20/0.25 x2 | 2.4 | 46.8 | 511.4 | 519.0 | 28.8 | 29.3 |  |
| x2_n060_p020_o25 | 2 | 8 | 17.7408 | N 0.15/0.60 P 0.15/0.20; N 0.80/0.25 P 1.20/0.25 x2 | 2.5 | 46.8 | 562.0 | 522.7 | 31.7 | 29.5 |  |
| x2_n080_p025_o18 | 2 | 8 | 17.7408 | N 0.15/0.80 P 0.15/0.25; N 0.80/0.18 P 1.20/0.18 x2 | 3.0 | 46.8 | 527.4 | 524.9 | 29.7 | 29.6 |  |
| x2_n080_p025_o25 | 2 | 8 | 17.7408 | N 0.15/0.80 P 0.15/0.25; N 0.80/0.25 P 1.20/0.25 x2 | 3.0 | 46.8 | 665.8 | 628.4 | 37.5 | 35.4 |  |
| x2_inv_l060 | 4 | 11 | 24.3936 | N 0.30/0.13 P 0.30/0.13; N 0.50/0.60 P 1.20/0.60; N 0.30/0.13 P 0.30/0.13; N 0.80/0.18 P 1.20/0.18 x2 | 2.1 | 46.8 | 450.1 | 511.3 | 18.5 | 21.0 |  |

<!-- Written by hilint.datasheet from lib/hilint_tt_1p20V_25C.lib, lib/hilint_ss_1p08V_125C.lib, build/signoff/hilint/report.json, bench/hold/candidates.json and the kit's sg13g2_stdcell Liberty files; `make datasheets` writes it again. -->
# hidly_hold_x1

In hidly_hold_x1, output X is A, as the Liberty function of the output gives it at tt and ss.
Its area is 15.5232 um2, the figure hidly_hold_x1.area_um2 of sign-off's build/signoff/hilint/report.json.
It is a hold-fix delay cell, so its delay per area is given beside the kit's
sg13g2_dlygate4sd3_1, followed by the sizes studied for it.

## Pins

Capacitance is the pin's capacitance in our Liberty file of each corner.

| pin | direction | function | capacitance tt (fF) | capacitance ss (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 15.52 | 14.61 |
| X | output | A |  |  |

## Timing

Delays are cell_rise and cell_fall and slews are rise_transition and fall_transition, the
greatest over the cell's arcs, at an input slew of 96.6 ps and a load of 23.4 fF.
That point is the second slew and load index of the kit's TIMING_DELAY_7x7ds1 template.

| corner | load (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | source |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 23.4 | 446.4 | 432.6 | 170.6 | 130.0 | lib/hilint_tt_1p20V_25C.lib |
| ss | 23.4 | 752.5 | 664.9 | 273.0 | 210.0 | lib/hilint_ss_1p08V_125C.lib |

## Leakage

| corner | leakage (pW) | source |
| --- | --- | --- |
| tt | 301.2 | lib/hilint_tt_1p20V_25C.lib |
| ss | 1037.1 | lib/hilint_ss_1p08V_125C.lib |

## Delay per area

Delay per area is the cell_rise or cell_fall delay in ps over the area in um2, at the same point
and corner for both cells. Our area is sign-off's, and the area of sg13g2_dlygate4sd3_1 is the one in
the kit's Liberty file. Input is the input pin's capacitance in each Liberty file.

| corner | load (fF) | cell | area (um2) | input (fF) | rise (ps) | fall (ps) | rise per area (ps/um2) | fall per area (ps/um2) | source |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23.4 | hidly_hold_x1 | 15.5232 | 15.52 | 446.4 | 432.6 | 28.8 | 27.9 | lib/hilint_tt_1p20V_25C.lib |
| tt | 23.4 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.50 | 463.6 | 480.2 | 28.4 | 29.4 | sg13g2_stdcell_typ_1p20V_25C.lib (kit) |
| ss | 23.4 | hidly_hold_x1 | 15.5232 | 14.61 | 752.5 | 664.9 | 48.5 | 42.8 | lib/hilint_ss_1p08V_125C.lib |
| ss | 23.4 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.42 | 708.6 | 737.9 | 43.4 | 45.2 | sg13g2_stdcell_slow_1p08V_125C.lib (kit) |

At tt, 96.6 ps and 23.4 fF, hidly_hold_x1 gives 28.8 ps/um2 on the rise against 28.4 ps/um2 for sg13g2_dlygate4sd3_1, so it meets the kit cell's figure.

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
| x1_l105_p110 | 2 | 7 | 15.5232 | N 0.30/1.05 P 1.10/1.05; N 0.80/0.18 P 1.20/0.18 | 15.5 | 23.4 | 446.4 | 432.6 | 28.8 | 27.9 | yes |
| x1_l110_short | 2 | 7 | 15.5232 | N 0.30/1.10 P 1.20/1.10; N 0.80/0.13 P 1.20/0.13 | 17.2 | 23.4 | 409.2 | 417.7 | 26.4 | 26.9 |  |
| x1_l130 | 2 | 8 | 17.7408 | N 0.30/1.30 P 1.20/1.30; N 0.80/0.18 P 1.20/0.18 | 20.1 | 23.4 | 561.0 | 520.5 | 31.6 | 29.3 |  |
| x1_l105_n080 | 2 | 7 | 15.5232 | N 0.80/1.05 P 1.20/1.05; N 0.80/0.18 P 1.20/0.18 | 21.8 | 23.4 | 291.9 | 443.5 | 18.8 | 28.6 |  |
| x1_l105_p045 | 2 | 7 | 15.5232 | N 0.30/1.05 P 0.45/0.45; N 0.80/0.18 P 1.20/0.18 | 6.6 | 23.4 | 350.8 | 340.1 | 22.6 | 21.9 |  |
| x1_l105_p060 | 2 | 7 | 15.5232 | N 0.30/1.05 P 0.60/0.60; N 0.80/0.18 P 1.20/0.18 | 8.1 | 23.4 | 366.8 | 357.5 | 23.6 | 23.0 |  |
| x1_l150_p045 | 2 | 8 | 17.7408 | N 0.30/1.50 P 0.45/0.45; N 0.80/0.18 P 1.20/0.18 | 8.1 | 23.4 | 442.6 | 365.0 | 24.9 | 20.6 |  |
| x1_l150_p060 | 2 | 8 | 17.7408 | N 0.30/1.50 P 0.60/0.60; N 0.80/0.18 P 1.20/0.18 | 9.5 | 23.4 | 463.3 | 382.4 | 26.1 | 21.6 |  |
| x1_four_l040 | 4 | 10 | 22.1760 | N 0.30/0.40 P 1.20/0.40; N 0.80/0.13 P 1.20/0.13; N 0.30/0.40 P 1.20/0.40; N 0.80/0.13 P 1.20/0.13 | 7.2 | 23.4 | 344.1 | 319.5 | 15.5 | 14.4 |  |
| x1_four_l060 | 4 | 11 | 24.3936 | N 0.30/0.60 P 1.20/0.60; N 0.80/0.13 P 1.20/0.13; N 0.30/0.60 P 1.20/0.60; N 0.80/0.13 P 1.20/0.13 | 10.1 | 23.4 | 451.1 | 439.0 | 18.5 | 18.0 |  |

<!-- Written by hilint.datasheet from lib/hilint_tt_1p20V_25C.lib, lib/hilint_ss_1p08V_125C.lib, build/signoff/hilint/report.json, bench/hold/candidates.json and the kit's sg13g2_stdcell Liberty files; `make datasheets` writes it again. -->
# hidly_hold_x2

In hidly_hold_x2, output X is A, as the Liberty function of the output gives it at tt and ss.
Its area is 17.7408 um2, the figure hidly_hold_x2.area_um2 of sign-off's build/signoff/hilint/report.json.
It is a hold-fix delay cell, so its delay per area is given beside the kit's
sg13g2_dlygate4sd3_1, followed by the sizes studied for it.

## Pins

Capacitance is the pin's capacitance in our Liberty file of each corner.

| pin | direction | function | capacitance tt (fF) | capacitance ss (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 15.08 | 14.20 |
| X | output | A |  |  |

## Timing

Delays are cell_rise and cell_fall and slews are rise_transition and fall_transition, the
greatest over the cell's arcs, at an input slew of 96.6 ps and a load of 23.4 fF.
That point is the second slew and load index of the kit's TIMING_DELAY_7x7ds1 template.
The load index of hidly_hold_x2 is scaled to its drive, so its values at 23.4 fF (marked *)
are interpolated in its tables as STA does, and its values at its own second load index are given too.

| corner | load (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | source |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 23.4 | 431.8 * | 410.9 * | 121.8 * | 99.4 * | lib/hilint_tt_1p20V_25C.lib |
| tt | 46.8 | 507.8 | 472.4 | 188.1 | 142.7 | lib/hilint_tt_1p20V_25C.lib |
| ss | 23.4 | 733.4 * | 619.1 * | 202.6 * | 158.4 * | lib/hilint_ss_1p08V_125C.lib |
| ss | 46.8 | 859.1 | 717.9 | 305.8 | 228.5 | lib/hilint_ss_1p08V_125C.lib |

## Leakage

| corner | leakage (pW) | source |
| --- | --- | --- |
| tt | 366.8 | lib/hilint_tt_1p20V_25C.lib |
| ss | 1514.9 | lib/hilint_ss_1p08V_125C.lib |

## Delay per area

Delay per area is the cell_rise or cell_fall delay in ps over the area in um2, at the same point
and corner for both cells. Our area is sign-off's, and the area of sg13g2_dlygate4sd3_1 is the one in
the kit's Liberty file. Input is the input pin's capacitance in each Liberty file. Values marked * are interpolated.

| corner | load (fF) | cell | area (um2) | input (fF) | rise (ps) | fall (ps) | rise per area (ps/um2) | fall per area (ps/um2) | source |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23.4 | hidly_hold_x2 | 17.7408 | 15.08 | 431.8 * | 410.9 * | 24.3 * | 23.2 * | lib/hilint_tt_1p20V_25C.lib |
| tt | 23.4 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.50 | 463.6 | 480.2 | 28.4 | 29.4 | sg13g2_stdcell_typ_1p20V_25C.lib (kit) |
| tt | 46.8 | hidly_hold_x2 | 17.7408 | 15.08 | 507.8 | 472.4 | 28.6 | 26.6 | lib/hilint_tt_1p20V_25C.lib |
| tt | 46.8 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.50 | 530.3 * | 537.5 * | 32.5 * | 32.9 * | sg13g2_stdcell_typ_1p20V_25C.lib (kit) |
| ss | 23.4 | hidly_hold_x2 | 17.7408 | 14.20 | 733.4 * | 619.1 * | 41.3 * | 34.9 * | lib/hilint_ss_1p08V_125C.lib |
| ss | 23.4 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.42 | 708.6 | 737.9 | 43.4 | 45.2 | sg13g2_stdcell_slow_1p08V_125C.lib (kit) |
| ss | 46.8 | hidly_hold_x2 | 17.7408 | 14.20 | 859.1 | 717.9 | 48.4 | 40.5 | lib/hilint_ss_1p08V_125C.lib |
| ss | 46.8 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.42 | 813.8 * | 832.1 * | 49.8 * | 51.0 * | sg13g2_stdcell_slow_1p08V_125C.lib (kit) |

At tt, 96.6 ps and 23.4 fF, hidly_hold_x2 gives 24.3 ps/um2 on the rise against 28.4 ps/um2 for sg13g2_dlygate4sd3_1, 14 % less. Twice the drive takes a second output finger and a site more than hidly_hold_x1, and at the kit cell's load the stronger output stage gives less delay. Eight sites hold a slow gate of at most 0.97 um, so the cell is sized for the same delay at twice the load.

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
| x2_l095 | 2 | 8 | 17.7408 | N 0.30/0.95 P 1.20/0.95; N 0.80/0.18 P 1.20/0.18 x2 | 15.1 | 46.8 | 507.8 | 472.4 | 28.6 | 26.6 | yes |
| x2_l105 | 2 | 9 | 19.9584 | N 0.30/1.05 P 1.20/1.05; N 0.80/0.18 P 1.20/0.18 x2 | 16.5 | 46.8 | 554.4 | 520.1 | 27.8 | 26.1 |  |
| x2_l130 | 2 | 9 | 19.9584 | N 0.30/1.30 P 1.20/1.30; N 0.80/0.18 P 1.20/0.18 x2 | 20.1 | 46.8 | 680.3 | 646.2 | 34.1 | 32.4 |  |

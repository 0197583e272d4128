<!-- Written by hilint.comparison from lib/hilint_tt_1p20V_25C.lib, lib/hilint_ss_1p08V_125C.lib and the kit's sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_stdcell_slow_1p08V_125C.lib at commit ea18c44; `make kit-comparison` writes it again. -->
# Our cells beside the kit's

Delays are cell_rise and cell_fall at an input slew of 96.6 ps and a load of 23.4 fF,
the second slew and load index of the kit's delay template, read from each Liberty file.
A cell of four times the drive has a load index four times larger in both libraries, so
its delays (marked *) are interpolated in its table as STA does. Areas are in um2, delays in ps.

| cell | corner | area | rise | fall | kit cell | kit area | kit rise | kit fall |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_x1 | tt | 8.8704 | 116.7 | 104.0 | sg13g2_inv_1 | 5.4432 | 127.4 | 117.8 |
| buf_x4 | tt | 19.9584 | 111.3 * | 117.8 * | sg13g2_buf_4 | 14.5152 | 131.1 * | 115.6 * |
| hidly_hold_x1 | tt | 13.3056 | 449.8 | 548.7 | sg13g2_dlygate4sd3_1 | 16.3296 | 463.6 | 480.2 |
| hidly_prog4 | tt | 28.8288 | 310.8 | 391.4 | sg13g2_dlygate4sd3_1 | 16.3296 | 463.6 | 480.2 |
| inv_x1 | ss | 8.8704 | 161.6 | 145.7 | sg13g2_inv_1 | 5.4432 | 172.2 | 162.2 |
| buf_x4 | ss | 19.9584 | 154.9 * | 164.3 * | sg13g2_buf_4 | 14.5152 | 183.4 * | 159.0 * |
| hidly_hold_x1 | ss | 13.3056 | 709.1 | 916.0 | sg13g2_dlygate4sd3_1 | 16.3296 | 708.6 | 737.9 |
| hidly_prog4 | ss | 28.8288 | 508.5 | 585.6 | sg13g2_dlygate4sd3_1 | 16.3296 | 708.6 | 737.9 |

## Power

Input capacitance is the data input pin's capacitance in fF (hidly_prog4's selects are left
out) and leakage the cell_leakage_power in pW.
Energies in fJ are read from the output pin's internal_power tables (rise_power and fall_power)
at the same slew and load, and a cycle is one rise and one fall of the output. Our characteriser
takes each edge's energy from the supply, less leakage and, where the output rises, less the
load's C V2. An edge therefore carries the energy of the inner nodes that it charges, and in
inv_x1 nearly all of it falls on the rising edge. The kit's rise and fall figures are nearly
equal, so the two libraries are compared per cycle.

| cell | corner | input cap | leakage | energy rise | energy fall | energy per cycle |
| --- | --- | --- | --- | --- | --- | --- |
| inv_x1 | tt | 3.58 | 58.0 | 4.48 | -0.51 | 3.96 |
| sg13g2_inv_1 | tt | 2.87 | 63.0 | 1.71 | 1.75 | 3.46 |
| buf_x4 | tt | 3.58 | 290.0 | 13.34 * | 18.34 * | 31.68 * |
| sg13g2_buf_4 | tt | 3.70 | 337.4 | 17.97 * | 18.08 * | 36.06 * |
| hidly_hold_x1 | tt | 2.10 | 243.4 | 9.09 | 11.44 | 20.52 |
| sg13g2_dlygate4sd3_1 | tt | 1.50 | 399.9 | 21.11 | 20.81 | 41.92 |
| hidly_prog4 | tt | 3.24 | 179.1 | 6.32 | 17.82 | 24.13 |
| sg13g2_dlygate4sd3_1 | tt | 1.50 | 399.9 | 21.11 | 20.81 | 41.92 |
| inv_x1 | ss | 3.46 | 303.5 | 3.64 | -0.26 | 3.38 |
| sg13g2_inv_1 | ss | 2.70 | 306.5 | 1.47 | 1.50 | 2.97 |
| buf_x4 | ss | 3.46 | 1517.0 | 10.70 * | 14.62 * | 25.33 * |
| sg13g2_buf_4 | ss | 3.46 | 1653.2 | 14.05 * | 14.26 * | 28.31 * |
| hidly_hold_x1 | ss | 2.04 | 1364.2 | 7.17 | 8.97 | 16.14 |
| sg13g2_dlygate4sd3_1 | ss | 1.42 | 1811.3 | 16.42 | 16.28 | 32.70 |
| hidly_prog4 | ss | 3.10 | 921.7 | 5.19 | 13.76 | 18.96 |
| sg13g2_dlygate4sd3_1 | ss | 1.42 | 1811.3 | 16.42 | 16.28 | 32.70 |

## Tie and fill cells

These cells have no arc. Areas are in um2 and leakage is the cell_leakage_power in pW. Our
cells are 4.62 um tall against the kit's 3.78 um.

| cell | corner | area | leakage | kit cell | kit area | kit leakage |
| --- | --- | --- | --- | --- | --- | --- |
| tie_hi | tt | 8.8704 | 15.6 | sg13g2_tiehi | 7.2576 | 58.1 |
| tie_lo | tt | 8.8704 | 20.5 | sg13g2_tielo | 7.2576 | 57.8 |
| fill_x2 | tt | 4.4352 | 0.0 | sg13g2_fill_2 | 3.6288 | 0.0 |
| tie_hi | ss | 8.8704 | 5.2 | sg13g2_tiehi | 7.2576 | 14.3 |
| tie_lo | ss | 8.8704 | 4.0 | sg13g2_tielo | 7.2576 | 12.6 |
| fill_x2 | ss | 4.4352 | 0.0 | sg13g2_fill_2 | 3.6288 | 0.0 |

<!-- Written by hilint.datasheet at commit ea18c44 from that tree's Liberty files lib/hilint_tt_1p20V_25C.lib and lib/hilint_ss_1p08V_125C.lib, with build/gds/hidly_prog4.gds and the kit's sg13g2_stdcell Liberty files, and from its sign-off run (build/signoff/hilint/report.json, whose 74 input files are unchanged since the run); `make datasheets` writes it again. -->
# hidly_prog4

In hidly_prog4, output X is A, as the Liberty function of the output gives it at tt and ss.
Its area is 28.8288 um2, the figure hidly_prog4.area_um2 of sign-off's build/signoff/hilint/report.json.
It is a programmable delay cell. The select pins S1 and S0 set the code 2*S1 + S0,
and the delay rises with the code. The selects are static in use and move no output, so they
have no arc of their own.

![hidly_prog4 layout](hidly_prog4_layout.png)

KLayout draws build/gds/hidly_prog4.gds with the kit's layer properties and the texts hidden.

## Pins

Capacitance is the pin's capacitance in our Liberty file of each corner.

| pin | direction | function | capacitance tt (fF) | capacitance ss (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 3.24 | 3.10 |
| S0 | input |  | 2.07 | 2.05 |
| S1 | input |  | 3.92 | 3.86 |
| X | output | A |  |  |

## Timing

Delays are cell_rise and cell_fall and slews are rise_transition and fall_transition, the
greatest over the cell's arcs, at an input slew of 96.6 ps and a load of 23.4 fF.
That point is the second slew and load index of the kit's TIMING_DELAY_7x7ds1 template.
The greatest is the arc without a condition, which holds the slowest code at every table point.
STA takes the worst over the arcs where no case is set on the selects, which is this one.

| corner | load (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | source |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 23.4 | 310.8 | 391.4 | 141.8 | 106.9 | lib/hilint_tt_1p20V_25C.lib |
| ss | 23.4 | 508.5 | 585.6 | 230.8 | 170.7 | lib/hilint_ss_1p08V_125C.lib |

![hidly_prog4 delay against load](hidly_prog4_delay.png)

The plot gives cell_rise and cell_fall against load at 96.6 ps, for each code, a row per corner, at
every load index of the cell's tables, with sg13g2_dlygate4sd3_1 from the kit's Liberty files dashed beside it.

## Codes

Each code has its own arc in our Liberty files, whose when condition names the state of
S1 and S0. Delays are read from those arcs at the point above, and a step is the delay
less that of the code below. Delay per area is over sign-off's area of hidly_prog4 and the area
of sg13g2_dlygate4sd3_1 in the kit's Liberty file.

| corner | cell | code | area (um2) | rise (ps) | fall (ps) | rise step (ps) | fall step (ps) | rise per area (ps/um2) | fall per area (ps/um2) | source |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | hidly_prog4 | 0 | 28.8288 | 243.6 | 269.4 |  |  | 8.4 | 9.3 | lib/hilint_tt_1p20V_25C.lib |
| tt | hidly_prog4 | 1 | 28.8288 | 267.1 | 310.1 | +23.5 | +40.7 | 9.3 | 10.8 | lib/hilint_tt_1p20V_25C.lib |
| tt | hidly_prog4 | 2 | 28.8288 | 289.8 | 351.4 | +22.7 | +41.3 | 10.1 | 12.2 | lib/hilint_tt_1p20V_25C.lib |
| tt | hidly_prog4 | 3 | 28.8288 | 310.8 | 391.4 | +21.0 | +40.0 | 10.8 | 13.6 | lib/hilint_tt_1p20V_25C.lib |
| tt | sg13g2_dlygate4sd3_1 |  | 16.3296 | 463.6 | 480.2 |  |  | 28.4 | 29.4 | sg13g2_stdcell_typ_1p20V_25C.lib (kit) |
| ss | hidly_prog4 | 0 | 28.8288 | 398.2 | 411.9 |  |  | 13.8 | 14.3 | lib/hilint_ss_1p08V_125C.lib |
| ss | hidly_prog4 | 1 | 28.8288 | 436.8 | 469.8 | +38.5 | +57.9 | 15.2 | 16.3 | lib/hilint_ss_1p08V_125C.lib |
| ss | hidly_prog4 | 2 | 28.8288 | 474.2 | 528.7 | +37.4 | +58.9 | 16.4 | 18.3 | lib/hilint_ss_1p08V_125C.lib |
| ss | hidly_prog4 | 3 | 28.8288 | 508.5 | 585.6 | +34.3 | +56.9 | 17.6 | 20.3 | lib/hilint_ss_1p08V_125C.lib |
| ss | sg13g2_dlygate4sd3_1 |  | 16.3296 | 708.6 | 737.9 |  |  | 43.4 | 45.2 | sg13g2_stdcell_slow_1p08V_125C.lib (kit) |

The delay must grow with the code at every slew and load of the tables. The least step from
each code to the next over a whole table, and where it lies, is:

| corner | table | codes | least step (ps) | slew (ps) | load (fF) | points not above zero |
| --- | --- | --- | --- | --- | --- | --- |
| tt | cell_rise | 0 to 1 | 13.5 | 96.6 | 1 | 0 |
| tt | cell_rise | 1 to 2 | 13.1 | 18.6 | 1 | 0 |
| tt | cell_rise | 2 to 3 | 12.1 | 174 | 1 | 0 |
| tt | cell_fall | 0 to 1 | 35.7 | 18.6 | 1 | 0 |
| tt | cell_fall | 1 to 2 | 35.5 | 18.6 | 1 | 0 |
| tt | cell_fall | 2 to 3 | 34.1 | 18.6 | 1 | 0 |
| ss | cell_rise | 0 to 1 | 21.5 | 174 | 1 | 0 |
| ss | cell_rise | 1 to 2 | 21.1 | 18.6 | 1 | 0 |
| ss | cell_rise | 2 to 3 | 19.2 | 18.6 | 1 | 0 |
| ss | cell_fall | 0 to 1 | 51.7 | 18.6 | 1 | 0 |
| ss | cell_fall | 1 to 2 | 52.0 | 18.6 | 1 | 0 |
| ss | cell_fall | 2 to 3 | 50.0 | 18.6 | 1 | 0 |

Every step is positive at every slew and load of the tables at tt and ss.

## Leakage

| corner | leakage (pW) | source |
| --- | --- | --- |
| tt | 179.1 | lib/hilint_tt_1p20V_25C.lib |
| ss | 921.7 | lib/hilint_ss_1p08V_125C.lib |

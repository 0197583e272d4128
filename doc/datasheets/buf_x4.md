<!-- Written by hilint.datasheet at commit ea18c44 from that tree's Liberty files lib/hilint_tt_1p20V_25C.lib and lib/hilint_ss_1p08V_125C.lib, with build/gds/buf_x4.gds and the kit's sg13g2_stdcell Liberty files, and from its sign-off run (build/signoff/hilint/report.json, whose 74 input files are unchanged since the run); `make datasheets` writes it again. -->
# buf_x4

In buf_x4, output X is A, as the Liberty function of the output gives it at tt and ss.
Its area is 19.9584 um2, the figure buf_x4.area_um2 of sign-off's build/signoff/hilint/report.json.

![buf_x4 layout](buf_x4_layout.png)

KLayout draws build/gds/buf_x4.gds with the kit's layer properties and the texts hidden.

## Pins

Capacitance is the pin's capacitance in our Liberty file of each corner.

| pin | direction | function | capacitance tt (fF) | capacitance ss (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 3.58 | 3.46 |
| X | output | A |  |  |

## Timing

Delays are cell_rise and cell_fall and slews are rise_transition and fall_transition, the
greatest over the cell's arcs, at an input slew of 96.6 ps and a load of 23.4 fF.
That point is the second slew and load index of the kit's TIMING_DELAY_7x7ds1 template.
The load index of buf_x4 is scaled to its drive, so its values at 23.4 fF (marked *)
are interpolated in its tables as STA does, and its values at its own second load index are given too.

| corner | load (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | source |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 23.4 | 111.3 * | 117.8 * | 38.7 * | 35.9 * | lib/hilint_tt_1p20V_25C.lib |
| tt | 93.6 | 165.5 | 167.6 | 104.6 | 85.6 | lib/hilint_tt_1p20V_25C.lib |
| ss | 23.4 | 154.9 * | 164.3 * | 60.1 * | 57.6 * | lib/hilint_ss_1p08V_125C.lib |
| ss | 93.6 | 239.7 | 245.0 | 162.3 | 139.7 | lib/hilint_ss_1p08V_125C.lib |

![buf_x4 delay against load](buf_x4_delay.png)

The plot gives cell_rise and cell_fall against load at 96.6 ps, at every load index of
the cell's tables at tt and ss, with sg13g2_buf_4 from the kit's Liberty files dashed beside it.

## Leakage

| corner | leakage (pW) | source |
| --- | --- | --- |
| tt | 290.0 | lib/hilint_tt_1p20V_25C.lib |
| ss | 1517.0 | lib/hilint_ss_1p08V_125C.lib |

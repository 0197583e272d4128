<!-- Written by hilint.datasheet at commit ea18c44 from that tree's Liberty files lib/hilint_tt_1p20V_25C.lib and lib/hilint_ss_1p08V_125C.lib, with build/gds/inv_x1.gds and the kit's sg13g2_stdcell Liberty files, and from its sign-off run (build/signoff/hilint/report.json, whose 74 input files are unchanged since the run); `make datasheets` writes it again. -->
# inv_x1

In inv_x1, output Y is !A, as the Liberty function of the output gives it at tt and ss.
Its area is 8.8704 um2, the figure inv_x1.area_um2 of sign-off's build/signoff/hilint/report.json.

![inv_x1 layout](inv_x1_layout.png)

KLayout draws build/gds/inv_x1.gds with the kit's layer properties and the texts hidden.

## Pins

Capacitance is the pin's capacitance in our Liberty file of each corner.

| pin | direction | function | capacitance tt (fF) | capacitance ss (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 3.58 | 3.46 |
| Y | output | !A |  |  |

## Timing

Delays are cell_rise and cell_fall and slews are rise_transition and fall_transition, the
greatest over the cell's arcs, at an input slew of 96.6 ps and a load of 23.4 fF.
That point is the second slew and load index of the kit's TIMING_DELAY_7x7ds1 template.

| corner | load (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | source |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 23.4 | 116.7 | 104.0 | 102.6 | 77.2 | lib/hilint_tt_1p20V_25C.lib |
| ss | 23.4 | 161.6 | 145.7 | 157.5 | 125.5 | lib/hilint_ss_1p08V_125C.lib |

![inv_x1 delay against load](inv_x1_delay.png)

The plot gives cell_rise and cell_fall against load at 96.6 ps, at every load index of
the cell's tables at tt and ss, with sg13g2_inv_1 from the kit's Liberty files dashed beside it.

## Leakage

| corner | leakage (pW) | source |
| --- | --- | --- |
| tt | 58.0 | lib/hilint_tt_1p20V_25C.lib |
| ss | 303.5 | lib/hilint_ss_1p08V_125C.lib |

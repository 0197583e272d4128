# Characterisation

The Liberty and Verilog views come from our own ngspice runs on the netlists that
`signoff extract signoff/hilint.toml` writes to build/extracted/. Those are the netlists that
sign-off's arcs check simulates again, so the two see the same devices and the same wiring
capacitance. `make` runs the whole chain:

| step | command | output |
| --- | --- | --- |
| extraction | `signoff extract signoff/hilint.toml` | build/extracted/CELL.spice |
| runs | `python -m hilint.characterise --corner NAME --jobs N` | build/characterise/NAME/results.json |
| Liberty | `python -m hilint.liberty RESULTS build/lib` | build/lib/hilint_NAME_..._...C.lib |
| Verilog | `python -m hilint.verilog build/lib/hilint_tt_1p20V_25C.lib build/verilog` | build/verilog/CELL.v |

`make update-views` copies the rebuilt LEF, Liberty and Verilog over the committed files in lef/,
lib/ and verilog/. Sign-off's rebuilt check compares the two in every CI run.

## Corners

The corners are read from the locked limits, signoff/hilint.limits.toml.

| corner | MOS models | R and C models | VDD | temperature | Liberty |
| --- | --- | --- | --- | --- | --- |
| tt | mos_tt | res_typ, cap_typ | 1.20 V | 25 C | lib/hilint_tt_1p20V_25C.lib |
| ss | mos_ss | res_wcs, cap_wcs | 1.08 V | 125 C | lib/hilint_ss_1p08V_125C.lib |

The cells hold only thin-oxide MOS devices, so the resistor and capacitor corners are loaded but
change nothing. The wiring capacitance is Magic's, as sign-off extracts it.

## Tables

Every arc has 7 x 7 tables of cell_rise, cell_fall, rise_transition and fall_transition, with
rise_power and fall_power beside them. A cell takes the slew and load index of its kit peer in
the kit's Liberty of the same corner (sg13g2_inv_1 for inv_x1, sg13g2_buf_4 for buf_x4,
sg13g2_dlygate4sd3_1 for hidly_hold_x1), so a cell of four times the drive has a load index four
times larger, up to 1.2 pF. The kit has no delay cell of twice the drive, so hidly_hold_x2 takes
the index of sg13g2_buf_2, up to 0.6 pF. Any other cell takes the kit's TIMING_DELAY_7x7ds1
template. No index is typed into our code.

Each table point is one ngspice run in its own folder, build/characterise/CORNER/CELL/ARC/sI_lJ,
with its deck, log and a .spiceinit that loads the kit's PSP models and sets one thread and a
fixed seed; a run repeated with its window N times as long has the folder sI_lJ-xN beside it.
The runs are spread over `--jobs` workers. A run first sees the input rise, then fall:

- The input is a straight ramp between the rails, 0 % to 100 % in slew / 0.6, so that its 20 %
  to 80 % time equals the table's slew.
- Delay is taken from the input's 50 % crossing to the output's. Transition is the output's
  20 % to 80 % time.
- The window after the edge is 2 ns plus 12 ns times the load's share of the cell's largest load.
  The output must end within 1 % of VDD of its rail, or the run fails.
- Internal energy is the energy drawn from VDD over the window, less the final input state's
  leakage (the VDD current of its operating point) over the window and, on a rising output, less
  the load's C VDD^2, where a run is repeated with its window doubled, at most three times, until
  the VDD current at the window's end less that leakage, times VDD and the window, is at most
  1 % of the edge's energy or 0.01 fJ. rise_power holds it for a rising output, fall_power for a
  falling one.

Where another input can hold the output (a side state), every side state that lets the output
follow the input is run, and each table point keeps the slowest one. Of our cells only hidly_prog4
has side states, its select pins, which are described under conditional arcs below.

Pin capacitance is the input charge over the swing at the second slew and load index of the
cell's tables, from the rising edge (rise_capacitance) and the falling edge (fall_capacitance).
Leakage is an operating point for every input state, summed over all sources, and cell_leakage_power is the
mean of the states, as the kit's Liberty gives it.

A run that ngspice fails, a measure it does not print, an output that has not settled, or a VDD
current that has not settled in a window eight times the first stops the characterisation with an
error that names the cell, corner, arc, slew and load.

## Conditional arcs

A cell named in CONDITIONS (hilint/library.py) gets one arc per state of its select pins, besides
the arc without a condition. hidly_prog4 names S1 and S0, so its code is 2*S1 + S0:

| code | S1 | S0 | when | sdf_cond |
| --- | --- | --- | --- | --- |
| 0 | 0 | 0 | !S1&!S0 | S1 == 1'b0 && S0 == 1'b0 |
| 1 | 0 | 1 | !S1&S0 | S1 == 1'b0 && S0 == 1'b1 |
| 2 | 1 | 0 | S1&!S0 | S1 == 1'b1 && S0 == 1'b0 |
| 3 | 1 | 1 | S1&S0 | S1 == 1'b1 && S0 == 1'b1 |

The runs are those of the side states, so no extra run is needed for the arcs. Each table point of
a conditional arc keeps the slowest side state that its when allows (in hidly_prog4 exactly one),
and the arc without a condition keeps the slowest of all, so each of its points is the slowest code
there. Where no case is set on the selects, STA takes the worst of the arcs, which is this one, and
sign-off's arcs check asks the same of it. A state with no run at some point stops the
characterisation.

The Liberty writer gives each conditional timing and internal_power group its when and sdf_cond.
It fails on a when that is not a product of the cell's input pins, an sdf_cond that is not the
when's, a state that is missing or repeated, and conditional arcs without the unconditional one.
The Verilog writer gives each code a path `if (S1 == 1'b0 && S0 == 1'b1) (A => X) = (rise, fall);`
and the unconditional arc an `ifnone` path, with the same checks on the Liberty that it reads.

## Select pins

A select pin moves no output, so it has no arc. It is run alone, rising and then falling, in every
state of the other inputs (A and the other select) and at every slew of the cell's index, with the
output loaded by the second load index (23.4 fF). Each run must leave the output within 1 % of VDD of
its rail. From each edge we take:

- the select's charge, whose mean over the states at the second slew, over VDD, is the pin's
  rise_capacitance or fall_capacitance, as for A;
- the energy drawn from VDD over the window, less the final state's leakage over it, with the
  window doubled as for an arc until the VDD current has settled, which is the edge's rise_power
  or fall_power.

The Liberty gives the energies as the kit gives a mux's select pin: an internal_power group on the
pin for each state, whose when names the other inputs (such as "!A&S1"), and one without a condition
holding the mean of the states. Their tables have the slew alone as index (template
passive_energy_7, input_transition_time). Sign-off's arcs check compares the sum of the rise and
fall energy of each pin within a factor of 1.35.

In hidly_prog4 the net charge drawn from VDD over a rising select's window is negative, so
rise_power is negative and fall_power nearly its opposite. We have not split that charge by path.
A run of hilint.characterise at tt at 436cc37 on the netlist written from the CDL
(tests/cases/prog4/hidly_prog4.spice), from which hilint.liberty wrote
tests/cases/prog4/characterised/hilint_tt_1p20V_25C.lib, gave at every slew (the state of the other
select changes nothing):

| pin | A | rise_power (fJ) | fall_power (fJ) | capacitance (fF), mean of the states |
| --- | --- | --- | --- | --- |
| S0 | low | -1.31 | 1.32 | 1.96 |
| S0 | high | -0.92 | 0.92 | |
| S1 | low | -2.58 | 2.58 | 3.91 |
| S1 | high | -1.79 | 1.80 | |

A select's charge depends on the state of n1. With A high the varactors' channels invert and the
charge over the swing is larger than with A low, so the capacitance is a mean over unlike states
rather than a bound.

## Verilog

The Verilog writer reads the typical Liberty file. Each arc becomes a path delay whose rise and
fall values are cell_rise and cell_fall at the second slew and load index of that arc's tables, and
the file's header names that point. tap, fill_x1 and fill_x2 get empty modules, as the kit's fill
cells do, and tie_hi and tie_lo a constant (`assign Y = 1'b1;`).

tie_hi and tie_lo have no input, so they have no arc and one leakage state, which their Liberty
gives without a when condition, and an output whose function is "1" or "0".

## Checks of the measurement

tests/test_characterise.py runs these in CI:

- The ramp's 20 % to 80 % time equals the slew, in the PWL points and in an ngspice run of the
  source, and its 0 % to 100 % time is slew / 0.6 (161 ps for 96.6 ps).
- The energy arithmetic against a hand calculation, the final state's leakage taken in place of
  the current at the window's end, the settle limit just inside and just past in both signs and
  at its floor, and the slowest side state picked in both orders.
- A stand-in netlist (tests/cases/characterise/tail_hold_x1.spice) whose VDD current falls with
  a 1 ns time constant is run again with the window doubled twice and gives the hand figure,
  C VDD^2 of its capacitor less the load's; one of 100 ns fails after the third doubling.
- tests/cases/characterise/hold_x1_ss_energy.sp, written apart from the characteriser, simulates
  hidly_hold_x1 at ss, 96.6 ps and 300 fF for 60 ns, until its VDD current has fallen to that of
  a second copy held in the final state. The committed ss Liberty's rise_power there must agree
  within 2 % of the larger of the point's rise and fall energy. The Liberty that
  `make update-views` wrote for ea18c44 gives 7.749 fJ, and the deck gave 7.747 fJ when the test
  was added at b4f0a80, where the Liberty before the change failed it with -9.115 fJ.
- tests/cases/characterise/inv_x1_point.sp, written apart from the characteriser, simulates inv_x1
  at 96.6 ps and 23.4 fF at tt. It must agree with the committed Liberty within 2 %. Rise and fall
  differ by about 12 % there (116.7 against 104.0 ps in the Liberty that `make update-views` wrote
  at 939d382), so a swapped edge or a factor of 2 fails.
- The Verilog delays are the Liberty entries at the second index, and the writers fail on a missing
  or garbled input with the file and line.

The conditional arcs have tests of their own:

- tests/test_characterise_conditions.py checks the slowest state per code in both orders, a missing
  state, the select energy against a hand calculation, and one small characterisation of the case
  netlist (a 2 x 2 index, 40 runs).
- tests/test_liberty_conditions.py and tests/test_verilog_conditions.py run the writers on
  tests/cases/prog4/results.json and fail them on a garbled when, a wrong sdf_cond and a missing or
  repeated state. An Icarus run of the model gives each code its own delay.
- tests/test_datasheet_codes.py checks the least step between neighbouring codes over a whole table
  (hilint.datasheet.least_steps), which must be positive at every slew and load at tt and ss.

hidly_prog4 has a second simulation written apart from the characteriser. bench/prog4/code_delay.sp
is a plain deck that sets code 1 and prints its delays at 96.6 ps and 23.4 fF.
`python -m hilint.code_delay` runs it at tt on build/extracted/hidly_prog4.spice and compares them
with the typical Liberty's cell_rise and cell_fall of that code. It fails beyond 5 % or 2 ps,
whichever is larger, as sign-off's arcs check does. At that point neighbouring codes differ by
21.0 ps to 41.3 ps in the tt Liberty that `make update-views` wrote at 436cc37, so a swapped select
fails. tests/test_code_delay.py runs it on the case netlist against
tests/cases/prog4/characterised/hilint_tt_1p20V_25C.lib, written from the run of 436cc37 above,
whose code 1 takes 259.9 ps on the rise and 303.7 ps on the fall there, and on the extracted
netlist against lib/ as well. `make code-delay` on the extracted netlist of commit 436cc37 gave
267.1 ps and 310.1 ps, as lib/hilint_tt_1p20V_25C.lib does.

Sign-off's arcs check simulates delays, slews, pin capacitance, leakage and energy again at its
own points. Its liberty check reads both files with OpenSTA and Yosys.

## Load on the driver

The hold cells' datasheets give the cost to the driver as the delay and output slew of the kit's
sg13g2_buf_1 driving the cell's input A. They are read from the kit's tt Liberty at an input slew of
96.6 ps and a load equal to the cell's tt pin capacitance, linearly between the two load indices
around it. `make driver-check` (`python -m hilint.driver_check`) simulates that figure once for
hidly_hold_x1:

- sg13g2_buf_1 comes from the kit's SPICE netlist (libs.ref/sg13g2_stdcell/spice), included in place,
  and hidly_hold_x1 from build/extracted/hidly_hold_x1.spice. The cell's output carries 23.4 fF.
- The bench is the characteriser's deck at tt, so the input ramp and the measures are those of our
  tables. The kit's Liberty must give the same thresholds (50 % for delay, 20 % and 80 % for slew,
  no derating), or the check stops.
- A missing netlist, an ngspice error, a missing or garbled measure or an output that does not
  settle stops the check with exit 2.

tests/test_driver_check.py checks the parsing and the comparison on a case log, and runs the bench
once with a capacitor of the cell's Liberty capacitance in place of the cell.

The check fails when a delay differs from the Liberty figure by more than 20 % or a slew by more
than 30 %, so a factor of two or the wrong table cannot pass. `make` runs it after the views.

We ran it on commit 75bc209, on hidly_hold_x1 with 2.10 fF on A at tt, with ngspice-45:

| figure | ngspice (ps) | kit Liberty (ps) | difference (ps) | difference (%) |
| --- | --- | --- | --- | --- |
| cell_rise | 78.6 | 86.2 | -7.6 | -8.8 |
| cell_fall | 82.3 | 88.3 | -5.9 | -6.7 |
| rise_transition | 17.7 | 22.4 | -4.7 | -20.8 |
| fall_transition | 16.8 | 20.2 | -3.4 | -16.8 |

The simulated delays are 7 % to 9 % shorter than the Liberty figures, and the slews 17 % to 21 %
shorter. Most of this is the kit's netlist, which carries no wiring: with a capacitor in place of
the cell it is faster than the kit's own tables too, by less than 10 % as the test checks. Note
that the cell's Liberty capacitance is the charge over the whole edge, which need not be the load
that the driver sees before its output crosses 50 %.

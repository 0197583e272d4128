# hilint

hilint is a set of KLayout QA decks for SG13G2 cell libraries, and a small library of delay cells
on which the decks are proved. The decks add what the kit's DRC and LVS decks do not check:
template conformance, guard-ring integrity and differential symmetry. The cells are drawn with
gdsfactory in a guard-ringed template of 11 tracks (4.62 um), described in doc/template.md. A CML
programmable delay built from npn13G2 (doc/cml_delay.md) is the proof block of the symmetry
deck. Its layout (cells/cml_delay.py) is clean in the kit's DRC and in sign-off's LVS, is
an exact mirror image about one axis on every layer that it draws, vias included, in our
symmetry deck, and meets every row of its specification in
sign-off's benches on the netlist extracted from it. The kit's deck misses the wide-line spacing
rules (M1.e to M5.f) wherever both lines are wide, so the generator checks those itself.

## Commands

```
make          # set-up (Python 3.12 venv with uv), every cell and the CML delay rebuilt from
              # source, Liberty and Verilog characterised at tt and ss, the routed block of
              # every row cell, the decks on our cells (zero violations) and on the kit's
              # sg13g2_stdcell (findings reported)
make test     # pytest, then signoff run on signoff/hilint.toml (what make has just built)
              # and on signoff/cml_delay.toml (the CML delay's layout and its benches at three
              # corners on the extracted netlist)
```

`.ci/run` installs what it uses, runs both and prints signoff/pending. `make update-views`
copies the rebuilt LEF, Liberty and Verilog over the committed views, which sign-off compares
with the rebuilt ones in every run. The characterisation is described in doc/characterisation.md
and the cells in doc/cells.md.

`make` also places and routes hilint_block, a few hundred instances of every row cell, with
OpenROAD (flow/block.tcl, driven by `python -m hilint.block`). The flow fails when detailed
routing leaves a violation or an unrouted net, when a pin has no access point, or when an input
is missing. Sign-off's routed check runs the kit's DRC and LVS on the merged GDS.
`make block-report` rewrites doc/reports/routed_block.md and its picture from the last run.
`make kit-comparison` writes doc/reports/kit_comparison.md, our cells' area, delay, input
capacitance, leakage and switching energy beside the kit's peers, from the committed Liberty.
`make stdcell-report` writes doc/reports/sg13g2_stdcell.md, the decks' findings on the kit's
sg13g2_stdcell and their CPU time beside the kit's DRC on the same cells in the same run.
`make hold-study` draws, extracts and simulates the candidate sizes of the hold cells and writes
bench/hold/candidates.json. Sign-off holds each hold cell's input capacitance to 3.0 fF at tt
with our bench bench/hold/input_cap.sp. `make datasheets` writes doc/datasheets/CELL.md for every
cell with timing arcs, with a picture of its layout and a plot of its delay against load, from the
committed Liberty, that table, build/gds and the areas of the last sign-off run. `make
driver-check` runs the kit's sg13g2_buf_1 into hidly_hold_x1's extracted netlist in ngspice, once,
beside the kit Liberty's figure that the datasheets give. `make prog-study` draws, extracts and
simulates the candidate sizes of hidly_prog4, and simulates two other structures as schematics,
into bench/prog4/candidates.json. `make code-delay` runs one code of hidly_prog4 in a deck of its
own (bench/prog4/code_delay.sp) against the typical Liberty.

`make cml` draws the CML delay into build/cml/cml_delay.gds and its LEF macro into
build/lef/cml_delay.lef, and `make cml-check` runs the symmetry deck on it. Sign-off runs the CML
delay's benches, `python -m hilint.cml_bench dc|delay|rate`, once per corner through `make
cml-bench`. `make pex` extracts the block with klayout-pex into build/pex/cml_delay.spice, the
netlist that sign-off judges. `make cml-layout-report` writes doc/reports/cml_delay.md, every row
at every corner from the last sign-off run, the delay of each code with its plot, the highest
rate of each code with eye diagrams, a check of the rate bench's time step, and the picture
doc/cml_delay.png. `make cml-report` runs the benches on the schematic alone and writes
doc/reports/cml_delay_schematic.md, and `make cml-paths` writes doc/reports/cml_path_length.md,
the delay bench on a long path one and two stages longer.

The decks are run by the driver, `hilint check GDS ...` in the venv (or `python -m hilint check`),
described in doc/decks.md. It runs the symmetry deck on every cell that has a sidecar
(cells/CELL.symmetry.json). It exits 0 for a clean complete report, 1 for a complete report with
violations and 2 when a deck could not run.

## Tools

| tool | used for |
| --- | --- |
| KLayout 0.30 (Python module and `klayout -b`) | layout, LEF writing, our decks |
| the kit's KLayout PCells (library SG13_dev, from $PDK_ROOT) | the CML delay's npn13G2V, rppd and thick-oxide NMOS |
| gdsfactory 9.51, ihp-gdsfactory 2.0.1 (installed with --no-deps) | cell generators and the layer map |
| ngspice 45 with the kit's PSP, VBIC and r3_cmc models | characterisation and the CML delay's benches, one thread per run |
| Magic and netgen | extraction and LVS inside sign-off |
| klayout-pex 0.6.12 (kpex, 2.5D engine) | the CML delay's extracted netlist, which sign-off judges |
| OpenROAD | the routed block, from our own Tcl in flow/ |
| uv | the venv, outside the work tree (`$XDG_CACHE_HOME/hilint`, `$HOME/.cache/hilint`, or `/tmp/hilint` with an empty HOME) |
| `signoff` | sign-off of every cell and block |

Sign-off is the machine's `signoff` command, configured in signoff/hilint.toml and
signoff/cml_delay.toml. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list in signoff/pending, which `.ci/run` prints. That list also names every cell, deck and
planted fault of the specification that is not built yet.

Every package named in the specification is served, so no substitute is used.

## Layout of the repository

| folder | contents |
| --- | --- |
| template/ | the YAML template specs: ours (hilint11t.yaml) and the kit's (sg13g2_stdcell.yaml) |
| decks/ | template.drc and guardring.drc, KLayout Ruby DRC decks, the symmetry deck (symmetry.drc and symmetry.lvs, which includes the kit's LVS derivations) and their shared part |
| hilint/ | spec loader, drawing primitives, our npn13G2 generator, the kit's device PCells, rows and channels of the CML delay's layout, template frame, LEF writer, build driver, deck driver and symmetry sidecar reader, report of the kit run, characteriser, Liberty and Verilog writers, comparison with the kit's cells, hold study, datasheet writer, benches and reports of the CML delay, block netlist and flow driver, merge of our cell GDS into the routed block (KLayout), block report |
| flow/ | OpenROAD Tcl for the routed block |
| cells/ | one generator per cell (the hold cells share cells/hold.py) and the CML delay's (cml_delay.py), CDL schematics in cells/cdl/, the CML delay's symmetry sidecar |
| lef/, lib/, verilog/ | committed LEF, Liberty (tt and ss) and Verilog views, written by hilint.lef, hilint.liberty and hilint.verilog and compared with the rebuilt ones by sign-off |
| bench/ | ngspice benches; bench/cml_delay/ holds the CML delay's deck templates, bench/review/ the runs behind design-review cases, bench/hold/ the table of the hold study |
| signoff/ | sign-off configurations (hilint.toml for the library, cml_delay.toml for the CML delay), the locked limits, pending |
| tests/ | pytest; tests/cases/ holds inputs written here, tests/fixtures/ files taken from elsewhere, tests/faults/ the planted patches |
| doc/ | template, cells, characterisation, decks and CML delay notes, design review, datasheets/ with one datasheet per cell with logic, reports/ with the decks' run on sg13g2_stdcell, our cells beside the kit's, the routed block and the CML delay's figures and path-length study |

No GDS, DEF, SPEF, waveform or extraction output is committed.

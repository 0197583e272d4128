# Template, guard-ring and symmetry decks

The template and ring decks hold a cell layout to its template spec (template/*.yaml) and to two
closed guard rings that the kit's LVS sees as taps. The symmetry deck holds a differential cell to
the axis, device pairs and net pairs that a JSON sidecar names. All are KLayout Ruby scripts, run
through the driver, which validates the spec and every sidecar first (the decks themselves do not
check every key of the spec), runs the decks over a number of worker processes, and refuses a run
that did not finish:

```
hilint check [--spec SPEC] [--deck template|guardring|symmetry] [--cell NAME] [--sidecars DIR]
             [--jobs N] [--out DIR] GDS ...
```

The spec is template/hilint11t.yaml unless `--spec` names another, and the run prints the spec it
used; `hilint check --help` shows every default. Each deck prints every violation as rule name,
cell and place in um, then a count for every rule. A layout or cell named twice is checked once.

| exit | meaning |
| --- | --- |
| 0 | every rule ran on every cell and found nothing |
| 1 | every rule ran on every cell, and there are violations |
| 2 | the run is not complete: unreadable, non-text or invalid spec or sidecar (an unknown key, a number that is not finite), missing GDS or cell, a cell name with a comma, unknown kit or layer, a sidecar name that the schematic or the cross reference does not hold, a missing sidecar folder, no klayout, PDK_ROOT unset or without the kit's LVS rule decks, an output folder that cannot be written, a deck that crashed, a summary that misses a rule or cell, or `--deck symmetry` with no sidecar for any checked cell |

DIR gets report.md (the spec, each layout with its checksum and the project's commit, every rule
with its count, the marker databases, the measured pairs, every violation), report.json, and one
folder for each deck run with its marker database (`.lyrdb`, for KLayout's marker browser), its
summary and its log. A run first takes away the reports and run folders of an earlier run in DIR,
and writes each report whole or not at all. When a deck run does not finish, report.md names it
under "Runs that did not finish" and gives what the other runs found, and the exit is 2.

`make` runs the driver on every cell of our library, where the count must be zero, and on the
kit's sg13g2_stdcell, where it must exit 0 or 1. No library cell has a sidecar yet, so there the symmetry rules are reported as
not applicable, with that reason.

## Template rules

All lengths come from the spec and are compared on the layout's database grid.

| rule | a violation is |
| --- | --- |
| template.boundary | not exactly one shape on the outline layer, or a shape that is not a rectangle with its lower left corner at the origin |
| template.site | an outline width that is not a whole number of site widths |
| template.height | an outline height other than height_tracks times track_pitch |
| template.rail.position | any part of a rail band (the stated width about the stated centre line, over the outline width) that has no Metal1 |
| template.rail.width | a rail whose Metal1, cut one grid step inside either side boundary, does not span exactly its band |
| template.nwell.edge | a gap in NWell just above the stated lower edge within the outline width, or NWell below that edge anywhere, side extensions included |
| template.psd.edge | a horizontal pSD edge at a y that the spec does not list |
| template.pin.m1_track | a Metal1 pin shape that covers no track crossing with Via1 room (0.21 by 0.29 um either way round) |
| template.pin.m2_track | a Metal2 pin shape whose centre is off the vertical tracks |
| template.pin.label | a pin shape with no label of its layer in the top cell, or such a label on no pin shape |

Rail width is read at the side boundaries because that is where a neighbour's rail must meet it.
Inside the cell a wider rail cannot be told from a strap to a source, so it is not judged there
(see the misses below).

## Guard-ring rules

The ring deck includes the kit LVS deck's layer definitions, general derivations and tap
derivations from `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks`, so its taps and
gates are exactly the ones the kit's LVS extracts. The layer definitions alone take about a
second a run, so they run once per deck run and not once per cell. The deck places every cell
that it checks in a slot of its own, 10 um from the next, under one new top cell, runs the
derivations over that cell, and takes each cell's shapes back from its slot.

A ring is Activ that holds no gate, or any Activ loop. Rings below the spec's NWell edge are
ptap rings and rings above it ntap rings. Device diffusion is every other Activ.

| rule | a violation is |
| --- | --- |
| ring.ptap.closed, ring.ntap.closed | no ring, a ring in more than one piece, or a ring with no hole; a ring with no hole passes only as a solid tap region in a cell without gates of that type, covering the ring band of the spec across the cell (one-site cells) |
| ring.ptap.width, ring.ntap.width | ring narrower than min_width, or a stated ring edge (outer_y, inner_y) not wholly covered across the cell |
| ring.ptap.space, ring.ntap.space | device diffusion closer than the stated space |
| ring.ptap.tap, ring.ntap.tap | any part of the ring that the kit does not derive as a tap (ptap: p-Activ outside NWell, not under poly; ntap: n-Activ in NWell, not under poly) |
| ring.ptap.contact, ring.ntap.contact | a ring with no contact that lies inside it and inside Metal1 joined to its rail (VSS for ptap, VDD for ntap) |
| ring.device.enclosed | an NMOS gate outside the holes of the ptap ring, or a PMOS gate outside the holes of the ntap ring |

A gap of one grid step leaves a ring with no hole, and the marker is put on the mouth of the gap.
Vertical ring edges are half-stripes on the side boundaries, so a lone cell's ring is 0.15 um wide
there and the width rule holds it to min_width.

A spec with no `rings` entry (the kit's template) has no width and spacing to judge, so those four
rules are reported as not applicable, with that reason, and never as zero.

## Symmetry deck

A cell that wants the check has a sidecar CELL.symmetry.json in cells/ (or the folder given with
`--sidecars`):

| key | meaning |
| --- | --- |
| axis | `{"x": 21.6}` for a vertical mirror line, or `{"y": ...}`, in um; twice the value must be a whole nm |
| window | `[x0, y0, x1, y1]` in um, the box that must be symmetric; it must be centred on the axis |
| layers | the layers to mirror, Activ, GatPoly and Metal1 by default; the deck knows Activ, GatPoly, Cont, nSD, pSD, NWell, EmWind, Metal1 to Metal5, TopMetal1 and TopMetal2 |
| devices | pairs of schematic device names that must match, MOS (`MN1`) or HBT (`Q3`), by instance path inside subcircuits (`XSHORT.Q1`) |
| followers | pairs of a follower and the core device whose base (or gate) its emitter (or source) drives |
| nets | pairs of schematic net names whose routed lengths must match, by instance path inside subcircuits (`XSHORT.MID`) |
| length_tolerance | `{"um": 0.5, "percent": 2}`; a net pair fails only when it is outside both |
| schematic | the CDL, relative to the sidecar; `cdl/CELL.cdl` by default |
| subcircuit | the schematic's subcircuit, where its name is not the layout cell's |

The driver reads every sidecar before any deck runs. A missing axis, window or tolerance, an
unknown key or layer, a window off the axis, a device or net path that does not lead to a name
in the schematic, a pair of one name, two devices of different models, or a paired device that
is neither a MOS nor an HBT is exit 2 with the key or the name. The deck itself stops with exit
2 when the window holds no shape of a listed layer.

The deck checks mirror symmetry about one axis. Point symmetry (a cell that equals itself turned
by 180 degrees, as the kit's 6T bit cell does) is out of its scope, and such a cell gets mirror
residues.

decks/symmetry.drc mirrors each listed layer inside the window about the axis and XORs it with
the original. decks/symmetry.lvs includes the kit LVS deck's own derivations, connections and
device extraction from `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks` (and sets the
resistor switches to the kit's defaults, as its run script does) and reads the CDL with the kit's
reader.

- Each sidecar path is resolved through the schematic's hierarchy first, because KLayout's
  flattened names drop the X and the element letter (Q1 and R1 inside XSHORT both become
  SHORT.1) and a port net takes its parent's name. A device is then known by its flattened name
  and class, and a port net by the parent net that its pin connects to. A path that names no
  device, or two, is exit 2.
- The schematic is then flattened below its top subcircuit, as the kit's deck does.
- Parallel MOS and HBT stripes are joined whatever their parameters, in both netlists, and each
  stripe's own W, L and Nx are kept. KLayout's own combiner joins MOS stripes only at equal L
  and the kit's joins HBTs only at equal we, le and Nx, so a one-sided change of one stripe
  would otherwise leave three devices against two.
- The compare pairs devices by connectivity alone: every device parameter is ignored, so a
  layout device that differs from a symmetric schematic is still paired and the pair rules judge
  it. A compare that still fails is exit 2, with the first mismatched devices and nets in the
  message, and no pair is judged through it. Nets that matched only with a warning are noted in
  report.md, because an unlabelled symmetric circuit can match with its sides swapped.
- Each sidecar name is taken through the cross reference to its layout device or net. A name
  with no layout partner, or two names that are one device once stripes are joined, is exit 2.
  Every figure names the side of the axis of its layout device (left or right, below or above),
  so a finding can be placed whatever the compare named it.

| rule | a violation is |
| --- | --- |
| sym.xor.LAYER | any residue of the layer's XOR with its mirror image inside the window (two markers for each asymmetry, one on each side) |
| sym.device.W, sym.device.L | a device pair whose layout widths or lengths differ by more than 0.1 nm (MOS W summed over its stripes, HBT emitter width we; L and le as the set of the stripes' values, so 0.5/0.505 for two stripes of unequal L) |
| sym.device.Nx | an HBT pair whose emitter counts, summed over stripes, differ |
| sym.device.stripes | a pair whose numbers of extracted devices joined in parallel differ (MOS gate stripes, HBTs in parallel) |
| sym.follower.W, .L, .Nx, .stripes | a follower that differs from the core device that it drives in the same figure |
| sym.net.length | a net pair whose routed lengths differ by more than length_tolerance.um and by more than length_tolerance.percent of the shorter net |

A rule with nothing to judge (no HBT among the pairs, no followers, no nets) is reported as not
applicable, with that reason. The deck writes every figure that it compared into the summary, and
the driver lists them in report.md under the measured pairs.

### Net length

A net's length is the sum over Metal1 to TopMetal2 of its length on each layer, measured along
the centre line of its merged shapes. The wire width at a point is the side of the largest
square that holds the point inside the shapes, and the length is the area over that width,
summed. The widths tried are the chords of the merged shapes across x and across y, and opening
the shapes with a square of each width shows where that width fits.

- A straight wire reads its length, and a net of 10 um at 1.0 um, 2 um at 0.2 um and 10 um at
  1.0 um reads 22 um (case S1 of doc/design_review.rst).
- A corner, a junction or a via pad counts once at its own width: an L of outside legs 5.0 and
  5.2 um at 0.2 um reads 10 um, and a 2 um stub adds 2 um.
- A notch or a cut into many shapes moves a length by no more than its own size. The 0.2 by
  10 um Metal2 wire of case length_feature with a 5 by 100 nm notch at its end read 19.90 um
  with the deck of commit 274d047, which cut shapes into trapezoid runs, and reads 10.00 um now;
  with the notch in the middle it read 15.00 um and reads 10.00 um (both decks run on one GDS,
  2026-12-20, gate pads of 0.26 um left out).
- A net drawn once and mirrored reads exactly the length of its image.
- A 45 degree wire holds no axis-aligned square wider than its width over the square root of 2,
  so it reads 1.41 times too long; that case is a listed miss.

## Cases

tests/cases/decks/layouts.py draws every case from our own cells or a bare frame and changes one
feature by one grid step (5 nm). One case is drawn to the kit's template instead. Every rule has a case that must fail it and one that must pass
it, on either side of its limit, and tests/test_decks.py runs each through the driver in its own
folder. Some rules have further failing cases on the other side (one step tall and one step short,
for example). One more test puts every ring case in one GDS at the same origin and runs the
ring deck once over all of them, so a case that took shapes from its neighbour's slot would fail.

A case that the deck gets wrong stays in the list as an expected failure, with its reason, and is
named in signoff/pending:

| case | rule | why it is missed |
| --- | --- | --- |
| rail_wide_in_middle | template.rail.width | the rail is read at the side boundaries only |
| kit_antenna_diode | ring.ptap.contact | drawn to the kit's template: a diode with no gate and no ring around it is taken for a ring |
| length_diagonal | sym.net.length | a 45 degree wire reads 1.41 times too long |

tests/cases/symmetry/ holds the symmetry cases, each a drawer in layouts.py with its sidecar
and CDL, and tests/test_symmetry.py runs each through the driver. Every rule has a case on
either side of its limit:

| rule | passes | fails |
| --- | --- | --- |
| sym.xor.Activ, .GatPoly, .Metal1 | a pair of NMOS drawn as exact mirror images | the right-hand Activ, gate pad or Metal1 strip one grid step longer |
| every sym.xor.LAYER | a pair of boxes on each of the 14 layers | the right-hand box one step longer on that layer alone, which must fire that rule and no other |
| sym.device.W, .L | two NMOS of 1.0/0.13 um | one of 1.005 um, or of 0.135 um |
| sym.device.stripes | two NMOS of two stripes (also named through a device joined in parallel) | two stripes against one of the same total width |
| sym.device.Nx | two npn13G2 with Nx = 2 | Nx = 2 against Nx = 1 |
| sym.follower.W, .L, .stripes | an NMOS source follower like the NMOS it drives | one step narrower, one step longer, or one stripe short |
| sym.follower.Nx | an npn13G2 follower with Nx = 2 driving the base of one with Nx = 2 | a follower one emitter short |
| sym.net.length | 20 um against 20.495 um, 30 um against 30.595 um, 20 um against 10 um at 1.0 um plus 10.2 um at 0.2 um | 20 against 20.505 um, 30 against 30.605 um, case S1 (20 um against 22 um with 2 um at 0.2 um) |

The device and net cases list their pair in both orders, and a failing pair must give its two
markers in each order. More cases cover what real layouts and schematics bring:

| case | what it shows |
| --- | --- |
| w_one_sided, l_one_sided, stripes_one_sided | a one-sided W, L or stripe change against the symmetric schematic is paired and fails its rule |
| l_one_stripe | one of two stripes one step longer reads 0.5/0.505 against 0.5 and fails sym.device.L; W passes |
| hier_pair, hier_inner, hier_follower, hier_named | a pair from one subcircuit called twice with a port net, a pair and its inner nets inside one subcircuit, a follower and its core device in subcircuits of their own, and a schematic subcircuit named apart from the layout cell |
| hier_clash | M1 and Q1 of one subcircuit both flatten to LEFT.1 and are told apart by class |
| hier_clash_resistor | Q1 and R1 (an rppd) of one subcircuit both flatten to LEFT.1; the HBT pair is found and its one-emitter step fails sym.device.Nx |
| hbt_parallel | two parallel npn13G2 of Nx 2 and 1 against two of Nx 2 join into one device each and fail sym.device.Nx (3 against 4) |
| length_feature | a notch at an end and in the middle, ten abutting shapes, an L, a via pad (each as long as the plain wire within one grid step) and a 2 um stub (2 um longer) |
| length_mirrored | a net with a jog, a pad and a notch drawn once and mirrored reads the same on both sides |
| unlabelled_step, unlabelled_followers | with every label removed, the figures still name the side of each device (the wider follower is named right whichever schematic name it gets), and the nets matched with a warning are noted |
| broken/miswired | a schematic wired apart from the layout is exit 2 with the first mismatches, and report.md still gives the XOR findings | The HBTs are drawn by our own npn13G2 generator (hilint/hbt.py), so the
kit's extraction reads their Nx and emitter size. Further tests cover every kind of broken
sidecar (tests/cases/symmetry/broken/), which must exit 2 with its message.


## Planted faults

signoff/hilint.toml plants three patches from tests/faults/ in copies of the project, and runs
`make check` there, which must fail and name the rule:

| fault | patch | caught by |
| --- | --- | --- |
| ring_open | inv_x1's ptap ring cut by one grid step across its inner edge | ring.ptap.closed inv_x1 |
| height_track | fill_x1's generator draws its outline one track taller; the spec is unchanged | template.height fill_x1 |
| m2_pin_off_track | buf_x4's Metal2 pin X one grid step right of its track at x = 2.16 um | template.pin.m2_track buf_x4 |

signoff/cml_delay.toml plants two more in the CML delay's generator and runs `make cml-check`, the
symmetry deck on the block:

| fault | patch | caught by |
| --- | --- | --- |
| follower_nx | XFSP.Q1, a core follower, drawn with three emitters against its partner's two | sym.device.Nx cml_delay |
| branch_length | the trunk of AN 4 um further from the axis than AP's, so AN is 5.5 um (3.7 %) longer | sym.net.length cml_delay |

On the CML delay, KLayout 0.30.8's netlist compare stopped on an internal error while only the
block's ports were labelled, in the kit's LVS deck as in ours. Labels on the block's other
top-level nets let it run to a match (doc/cml_delay.md).

## Run on the kit's library

doc/reports/sg13g2_stdcell.md is written by `make stdcell-report` (`python -m hilint.stdcell_report`).
It runs each deck in one process over every cell of the kit's sg13g2_stdcell, then the kit's
run_drc.py once, with one process, on a GDS that it builds in its run folder, where one top cell
places every kit cell 10 um from the next. Both sides do the same work on the same machine in
the same run, so their CPU times can be compared. The file gives the counts by rule, the worst
cells and the times of each deck and of the kit's DRC. It takes about two minutes and is not part
of CI, and `make` runs the decks part alone.

The run recorded there (commit 28c6b84, 2026-12-20) found no outline, site, height, rail or label violation on
any of the 84 cells, so the kit's template spec describes its cells. What it did find:

- template.pin.m1_track: 41 Metal1 pins in 19 cells cover no crossing of the kit's own tracks
  (x = 0.48 k, y = 0.42 k) with room for a Via1, for example 6 in sg13g2_sdfbbp_1 and the rails
  of the one-site sg13g2_fill_1, whose only crossings lie on its side boundaries.
- template.nwell.edge and template.psd.edge: 14 cells, the flip-flops, latches, clock gates and
  sg13g2_mux4_1, draw NWell or pSD edges at other heights than the rest of the library.
- ring.*.closed and ring.device.enclosed: nearly every cell, because the kit's taps are stripes
  under the rails and not rings. ring.*.contact marks 17 and 18 cells. In most of them the tap
  diffusion is merged with a transistor's, so no ring is found at all and the whole half of the
  cell is marked. In sg13g2_antennanp the diode diffusions, which hold no gate and lie in no
  ring's hole, are taken as rings without a contact, which is a false finding of the deck.
- ring.ptap.tap: sg13g2_fill_1 to sg13g2_fill_8 and sg13g2_antennanp have n-type Activ joined to
  the ptap stripe, which the kit's LVS does not derive as a tap.
- ring.ntap.tap: 5 markers in 3 cells, where the kit's LVS does not derive part of the ntap
  stripe as a tap.
- template.pin.m2_track: 1 Metal2 pin, in sg13g2_sdfbbp_1, whose centre is off the vertical
  tracks.

The kit's own DRC found one marker (pSD.k in sg13g2_fill_1). The report gives the times of
its run.

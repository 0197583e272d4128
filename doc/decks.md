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
| template.rail.width | a rail whose Metal1, cut one grid step inside either side boundary, does not span exactly its band, or Metal1 that steps off a rail edge inside the cell and stops short of the strap run |
| template.nwell.edge | a gap in NWell just above the stated lower edge within the outline width, or NWell below that edge anywhere, side extensions included |
| template.psd.edge | a horizontal pSD edge at a y that the spec does not list |
| template.pin.m1_track | a Metal1 pin shape that covers no track crossing with Via1 room (0.21 by 0.29 um either way round) |
| template.pin.m2_track | a Metal2 pin shape whose centre is off the vertical tracks |
| template.pin.label | a pin shape with no label of its layer in the top cell, or such a label on no pin shape |

Rail width is read at the side boundaries because that is where a neighbour's rail must meet it.
Inside the cell, Metal1 may leave a rail edge only as a strap, which runs on away from the rail for
at least rails.strap_run (0.16 um in both specs, the Metal1 least width M1.a). The deck looks at
a band of that depth beside each edge of each rail: a column of the band that Metal1 attached to
the rail does not fill from edge to edge is a step that widens the rail. A strap of any width
passes, and so does a wire that runs beside the rail without touching it.

## Guard-ring rules

The ring deck includes the kit LVS deck's layer definitions, general derivations and tap
derivations from `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks`, so its taps and
gates are exactly the ones the kit's LVS extracts. The layer definitions alone take about a
second a run, so they run once per deck run and not once per cell. The deck places every cell
that it checks in a slot of its own, 10 um from the next, under one new top cell, runs the
derivations over that cell, and takes each cell's shapes back from its slot.

Device diffusion is Activ that holds a transistor gate, that is a gate with source or drain
diffusion beside it that the kit does not derive as a tap, together with any Activ joined to it.
Activ under the kit's diode recognition layer (Recog.diode, 99/31) and an island of Activ with
no tap in it (a diode that is not recognised) are device diffusion too. Every other Activ is a
ring, unless it lies in the hole of another ring (a well tie inside the ring). Poly over a ring
makes no transistor, because the diffusion on both sides of it is tap, so that ring stays a ring
and fails ring.*.tap, as does a ring loop with no tap in it at all. Where device diffusion runs
into a ring, the tap part of the joined piece still forms a loop of its own, and that loop is
the ring, so the join is ring.*.space. A tap stripe joined to a transistor forms no loop and is
no ring. Rings below the spec's NWell edge are ptap rings and rings above it ntap rings.

| rule | a violation is |
| --- | --- |
| ring.ptap.closed, ring.ntap.closed | no ring, a ring in more than one piece, or a ring with no hole; a ring with no hole passes only as a solid tap region in a cell without gates of that type, covering the ring band of the spec across the cell (one-site cells) |
| ring.ptap.width, ring.ntap.width | ring narrower than min_width, or a stated ring edge (outer_y, inner_y) not wholly covered across the cell |
| ring.ptap.space, ring.ntap.space | device diffusion closer than the stated space |
| ring.ptap.tap, ring.ntap.tap | any part of the ring that the kit does not derive as a tap (ptap: p-Activ outside NWell, not under poly; ntap: n-Activ in NWell, not under poly) |
| ring.ptap.contact, ring.ntap.contact | a ring with no contact that lies inside it and inside Metal1 joined to its rail (VSS for ptap, VDD for ntap) |
| ring.device.enclosed | an NMOS transistor gate outside the holes of the ptap ring, or a PMOS transistor gate outside the holes of the ntap ring |

A half of the cell where no ring is found is reported once, by ring.*.closed over the whole
half. The tap, contact, width and space rules of that half are not applicable there, with that
reason, so a cell whose tap stripe is joined to a transistor's source (the kit's tie cells) is not
also asked for a contact that it has.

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
| layers | the layers to mirror; by default every layer below that the window holds |
| devices | pairs of schematic device names that must match, MOS (`MN1`) or HBT (`Q3`), by instance path inside subcircuits (`XSHORT.Q1`) |
| followers | pairs of a follower and the core device whose base (or gate) its emitter (or source) drives |
| nets | pairs of schematic net names whose routed lengths must match, by instance path inside subcircuits (`XSHORT.MID`) |
| length_tolerance | `{"um": 0.5, "percent": 2}`; a net pair fails only when it is outside both |
| joined | net names whose labelled pieces the level above joins (`["VDD"]`), passed to KLayout's `connect_implicit` |
| schematic | the CDL, relative to the sidecar, or read in place from the kit (`$PDK_ROOT/ihp-sg13g2/...`); `cdl/CELL.cdl` by default |
| subcircuit | the schematic's subcircuit, where its name is not the layout cell's |

The deck knows every drawn layer that a device or a wire of an SG13G2 cell uses:

| group | layers |
| --- | --- |
| diffusion, poly and implants | Activ, Activ.mask, BiWind, GatPoly, Cont, nSD, nSD.block, pSD, BasPoly |
| wells and oxide | NWell, PWell, PWell.block, nBuLay, ThickGateOx |
| resistors | SalBlock, RES, PolyRes, EXTBlock |
| HBTs | TRANS, EmWind, EmWiHV, HeatTrans, HeatRes |
| capacitors | MIM, Vmim |
| wiring | Metal1 to Metal5, TopMetal1, TopMetal2, Via1 to Via4, TopVia1, TopVia2 |

The driver reads every sidecar before any deck runs. A missing axis, window or tolerance, an
unknown key or layer, a window off the axis, a device or net path that does not lead to a name
in the schematic, a pair of one name, two devices of different models, a paired device that
is neither a MOS nor an HBT, or a joined name that is a pattern, named twice or not a net of the
top subcircuit is exit 2 with the key or the name. The deck itself stops with exit 2 when the
window holds no shape of a listed layer, or, with no list, no shape of any layer that it knows.

decks/symmetry.drc mirrors each judged layer inside the window about the axis and XORs it with
the original. A layer that the sidecar leaves out is reported as not applicable, and the reason
says whether the window holds shapes of it. A one-sided emitter or via changes a current or a
resistance, so a sidecar should leave a drawn layer out only where the cell cannot be a mirror
image on it, and the report then shows that layer as not judged.

The deck checks mirror symmetry about one axis. It also turns each judged layer by a half turn
about the window's centre. A cell whose mirror residue is not empty while its half-turn residue
is empty on every judged layer (a 6T bit cell) is point-symmetric: report.md says so under
"Point symmetry", every sym.xor rule is not applicable with that reason, and where the sidecar
also asks for device, follower or net pairs the run is exit 2, because mirror pairs mean nothing
on such a cell. A cell that is both a mirror image and point-symmetric is judged as a mirror
image.

decks/symmetry.lvs includes the kit LVS deck's own derivations, connections and
device extraction from `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks` (and sets the
resistor switches to the kit's defaults, as its run script does) and reads the CDL with the kit's
reader. Nets named in `joined` are passed to `connect_implicit` before extraction, each also with
a trailing "!" (the SRAM cells label VDD!), so that a kit cell whose rail is drawn in labelled
pieces (the SRAM bit-line driver's VDD) matches its schematic.

- Each sidecar path is resolved through the schematic's hierarchy first, because KLayout's
  flattened names drop the X and the element letter (Q1 and R1 inside XSHORT both become
  SHORT.1) and a port net takes its parent's name. A device is then known by its flattened name
  and class, and a port net by the parent net that its pin connects to. A path that names no
  device, or two, is exit 2.
- The schematic is then flattened below its top subcircuit, as the kit's deck does, and every
  other circuit of the schematic is dropped.
- Parallel MOS and HBT stripes are joined whatever their parameters, in both netlists, and each
  stripe's own values are kept. KLayout's own combiner joins MOS stripes only at equal L
  and the kit's joins HBTs only at equal we, le and Nx, so a one-sided change of one stripe
  would otherwise leave three devices against two.
- An HBT's emitters are read from the layout, one by one. The kit's extractor gives a device the
  width and length of one emitter only, and counts only emitters that pass its size filter
  (0.07 by 0.9 um for npn13G2, 0.12 um wide and 1 to 5 um long for npn13G2V), so a longer second
  emitter read as equal and a wider one was not seen at all. The deck takes every emitter window
  inside the device's marker from the kit's own emitter derivation before that filter, with
  its width across x and its length along y, as the kit reads the first one.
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
| sym.device.W, sym.device.L | a device pair whose stripes (MOS) or emitters (HBT) differ in width or length by more than 0.1 nm, compared one by one in sorted order; a MOS W also differs when its sum over stripes does |
| sym.device.Nx | an HBT pair whose emitter counts as the kit reads them, summed over stripes, differ |
| sym.device.stripes | a pair whose numbers of extracted devices joined in parallel differ (MOS gate stripes, HBTs in parallel) |
| sym.follower.W, .L, .Nx, .stripes | a follower that differs from the core device that it drives in the same figure |
| sym.net.length | a net pair whose routed lengths differ by more than length_tolerance.um and by more than length_tolerance.percent of the shorter net |

Where the two devices of a pair have as many stripes or emitters, each value is compared with
the one at the same place in the other's sorted list, so 0.5/0.505 against 0.5/0.5 fails and
2.5/2.6 against 2.5/2.5 fails. Where the counts differ, sym.device.stripes or sym.device.Nx
already fails, and W and L compare the sets of distinct values, with a MOS W judged by its sum
alone. A figure prints one value where all stripes agree, the sorted list where they do not
(`2.5/2.6`), and a MOS W as its sum with the list behind it (`2.0 (0.995/1.005)`).

What the deck cannot judge per stripe:

- A device that sits on the axis pairs with itself, and the sidecar cannot name it in a pair. A
  change of one of its emitters or stripes is caught only by the XOR of that layer (EmWiHV for
  the CML block's tails).
- An emitter that is drawn but that the kit's extractor does not take is still counted in W and
  L, but sym.device.Nx reads the kit's count, and a device whose only emitter fails the filter is
  not extracted at all, so its pair stops the compare with exit 2.
- Two devices joined in parallel are one device to the pair rules, so which stripe lies on which
  side of the axis is not compared; the XOR is.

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
feature by one grid step (5 nm). Every rule has a case that must fail it and one that must pass
it, on either side of its limit (ring.device.enclosed on both of its sides, an NMOS gate one step
into the ptap ring and one step inside its hole as well as the PMOS pair), and
tests/test_decks.py runs each through the driver in its own folder. Some rules have further
failing cases on the other side (one step tall and one step short, for example), and
template.boundary has one for each way an outline can be wrong (one step right, one step up,
missing, drawn twice, notched). template.rail.width has cases on both edges of both rails, at a
side boundary and in the middle, and a strap one step short of the strap run, a strap with a
one-step ledge beside it and a strap at the run. One more test puts every ring case in one GDS at
the same origin and runs the ring deck once over all of them, so a case that took shapes from its
neighbour's slot would fail. Another widens a rail edge by one step over the middle half of each
of the ten row cells, on each edge of each rail (40 cells in one run), and template.rail.width
must mark every one.

The ring deck's reading of cells without rings has cases drawn to the kit's template:

| case | what it shows |
| --- | --- |
| kit_tie_source_in_stripe | a tie cell's NMOS source runs into the contacted VSS stripe: ring.ptap.closed marks the half, and tap and contact are not applicable |
| kit_pmos_loop_in_stripe | p+ source and drain diffusion in one loop that joins the VDD stripe, two gates across it: ring.ntap.closed marks the half, and it is not read as an ntap ring |
| kit_antenna_diodes_recognised | the two diodes of sg13g2_antennanp under Recog.diode: each half passes closed, tap and contact |
| kit_antenna_diode | the n+ diode alone, with no Recog.diode: an island with no tap, so it is no ring piece and the ptap half passes |
| ptap_poly_across (our template) | poly right across the ptap ring's inner edge: the ring stays one loop and fails ring.ptap.tap alone |
| nmos_one_step_into_ring, pmos_one_step_into_ring (our template) | a device whose diffusion runs one step into its ring: the ring's tap is still a loop, so ring.*.space marks the join and ring.device.enclosed the gate |

A case that the deck gets wrong stays in the list as an expected failure, with its reason, and is
named in signoff/pending:

| case | rule | why it is missed |
| --- | --- | --- |
| length_diagonal | sym.net.length | a 45 degree wire reads 1.41 times too long |

tests/cases/symmetry/ holds the symmetry cases, each a drawer in layouts.py with its sidecar
and CDL, and tests/test_symmetry.py runs each through the driver. Every rule has a case on
either side of its limit:

| rule | passes | fails |
| --- | --- | --- |
| sym.xor.Activ, .GatPoly, .Metal1 | a pair of NMOS drawn as exact mirror images | the right-hand Activ, gate pad or Metal1 strip one grid step longer |
| every sym.xor.LAYER | a pair of boxes on each of the 38 layers, one row each | every right-hand box one step longer, where each rule must mark its own row and no other |
| sym.xor.EmWiHV | two npn13G2V, and one npn13G2V of two emitters on the axis | the right device's emitter one step longer (emwihv_step), or one emitter of the device on the axis (tail_axis_step) |
| sym.xor.Via2 | two gates, each run down to Metal3 through 2 by 2 Via1 and Via2 arrays | one Via2 cut of the right stack deleted, which must fire that rule alone |
| sym.device.W, .L | two NMOS of 1.0/0.13 um | one of 1.005 um, or of 0.135 um |
| sym.device.W (stripes) | two NMOS of two 1.0 um stripes | stripes of 0.995 and 1.005 um, whose sum is still 2.0 um (read as 2.0 (0.995/1.005)) |
| sym.device.W (HBT) | two npn13G2 with Nx = 2 | the right device's second emitter 0.075 um wide, read as 0.07/0.075 (the kit's Nx reads 1 there) |
| sym.device.L (HBT) | two npn13G2V of le 1.0 um, with Nx = 1 and with Nx = 2 | le 1.005 um, and only the second emitter 1.005 um long, which the kit's extractor does not read (1.0/1.005) |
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
| broken/miswired | a schematic wired apart from the layout is exit 2 with the first mismatches, and report.md still gives the XOR findings |
| axis_y_equal, axis_y_step | a pair mirrored about a horizontal axis (`{"y": 2.0}`); one step wider fails sym.device.W and sym.xor.Activ, and the figures name the sides below and above |
| joined_rail, joined_rail_step | two NMOS whose sources are separate Metal1 strips labelled VSS against one VSS in the schematic match with `"joined": ["VSS"]` (exit 0, and one step wider fails sym.device.W); without it (broken/unjoined) the run is exit 2 |
| point_symmetric | an NMOS and its image under a half turn: with pairs in the sidecar exit 2, without pairs (point_only/) exit 0 with the point-symmetry line and every sym.xor rule not applicable |
| point_near | the same with one Metal1 strip one step longer, which is neither symmetry and gets mirror residues (exit 1) |

The HBTs are drawn by our own npn13G2 generator (hilint/hbt.py) or by the kit's npn13G2V PCell,
so the kit's extraction reads their Nx and emitter size. Further tests cover every kind of broken
sidecar (tests/cases/symmetry/broken/), which must exit 2 with its message.

Two of the kit's SRAM cells are run in place from
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram` with sidecars of ours (tests/cases/symmetry/kit/):

| cell | what it shows |
| --- | --- |
| RM_IHPSG13_1P_BLDRV | the bit-line driver draws VDD in two pieces; with `"joined": ["VDD"]` it matches its schematic, every device pair (write, select and precharge devices, the two NAND2 and the two inverters) reads equal, and BLT_PMOS_DRIVE is 0.53 um (4.49 %) longer than BLC_PMOS_DRIVE, so the run is exit 1 with that finding and the mirror residues of its decoder rows; without the key it is exit 2 |
| RM_IHPSG13_1P_BITKIT_CELL | the 6T bit cell is reported point-symmetric about its centre (exit 0 with no pairs), and exit 2 with its pull-up, pull-down and access pairs (kit_pairs/) |

To match the kit's SRAM cells the deck also names nets from labels on the pin purpose
(Metal1 to TopMetal2, datatype 2), drops the schematic circuits outside the checked subcircuit
(the kit's CDL holds a whole macro), and takes the schematic's lvsres as the layout's metal
resistor markers (res_metal1 to res_topmetal2). The kit's own deck reads labels on the text
purpose only.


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

The run recorded there (commit 56169c6, 2026-12-21) found no outline, site, height, rail position or label
violation on any of the 84 cells. The report opens one finding of each rule that fired and says
whether it is true or a reading that the kit's template does not ask for. What the run found:

- template.pin.m1_track: 41 Metal1 pins in 19 cells cover no crossing of the kit's own tracks
  (x = 0.48 k, y = 0.42 k) with room for a Via1, for example 6 in sg13g2_sdfbbp_1 and the rails
  of the one-site sg13g2_fill_1, whose only crossings lie on its side boundaries.
- template.nwell.edge and template.psd.edge: 14 cells, the flip-flops, latches, clock gates and
  sg13g2_mux4_1, draw NWell or pSD edges at other heights than the rest of the library.
- template.rail.width: sg13g2_inv_16, whose VDD rail edge lies one grid step low over 0.81 um
  between two straps.
- template.pin.m2_track: 1 Metal2 pin, in sg13g2_sdfbbp_1, one grid step off its track.
- ring.*.closed and ring.device.enclosed: 79 cells each, because the kit's taps are stripes under
  the rails and not rings. A stripe that stands alone is marked as a ring with no hole. Where the
  stripe is joined to a transistor's source or drain (the tie cells, latches and flip-flops), no
  ring is found and the whole half of the cell is marked. The tap and contact rules are not
  applicable to such a half, so ring.*.contact is judged only where a stripe stands alone, and
  there it finds every stripe contacted under its rail.
- ring.ptap.tap: sg13g2_fill_1 to sg13g2_fill_8 have an n-type Activ finger joined to the ptap
  stripe, which the kit's LVS does not derive as a tap.

The two diodes of sg13g2_antennanp lie under the kit's diode recognition layer and are device
diffusion, so the cell has no ring finding. sg13g2_dfrbpq_1 and sg13g2_dfrbpq_2 join their PMOS
source and drain diffusion to the VDD stripe in one loop, which is device diffusion and no ntap
ring, so ring.ntap.closed marks that half. The kit's own DRC found one marker (pSD.k in
sg13g2_fill_1). The report gives the times of its run.

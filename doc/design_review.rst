Design review
=============

The R, S, H and C rows below are taken from the Design review of the architecture and phrased
afresh, R, S and H rows from the review of the plan (H for the hold cells) and C rows from the
review of the proof block. Each is a concrete case worked through the plan and shown to fail,
and the plan carries every fix. M1 and E1 are faults found later in our own benches and
characteriser. D1 is a layout rule that the proof block broke while sign-off's DRC passed it.
No limit of the specification was eased. Rows whose test belongs to a part
that is not built yet name that part, and the part has a row in signoff/pending.

The failing cases keep the review's conditions but not the voltages and delays that the reviewers
simulated, because no run of this project made them. A figure in the last column names the run of
ours that gave it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At a 2.5 V supply a direct-coupled CML stage puts more than the limit of 1.3 V (under
       BVCEO of 1.4 V) across its npn13G2 tail and follower sink at the typical corner, and
       more again at the fast supply.
     - high
     - VCC of 3.3 V; current sources are npn13G2V (BVCEO 2.2 V) with emitter degeneration;
       loads and output followers hang 0.7 V under VCC. Each device type has its own VCE
       limit, 1.3 V and 2.0 V.
     - The CML delay's dc bench at -40, 25 and 125 C at every corner, rows vce_npn13g2_dc
       and vce_npn13g2v_dc, on the netlist extracted from the layout. See C1.
   * - R2
     - With a fixed 1.4 V reference, a Gilbert lower segment at code 0 saturates its tail, and
       its off devices see more than the 1.3 V limit.
     - high
     - Each code bit switches a divider that gives its segment complementary levels, so the
       conducting base is always the high one.
     - The CML delay's dc bench at codes 0 and 7 at every corner, row vce_npn13g2_dc, on the
       netlist extracted from the layout. See C2.
   * - R3
     - No emitter follower drove the Gilbert core, so the symmetry sidecar had no
       follower-to-core pair and the follower check would fail on an unknown name.
     - medium
     - Core-sized followers ahead of both upper pairs, with the supply raised to 3.3 V to
       give them headroom.
     - The follower_nx [[fault]] in signoff/cml_delay.toml draws XFSP.Q1 with three
       emitters, and the symmetry deck on the block prints sym.device.Nx and
       sym.follower.Nx (make cml-check). Caught by sign-off's faults check in CI.
   * - R4
     - With the NMOS 0.30 um from the ptap ring, pSD that passes the ring by 0.03 um lies
       0.27 um from the gate (pSD.j asks 0.30). The PMOS side meets the same limit through
       pSD.i and pSD.d1, and a pSD leg beside a vertical stripe is 0.30 um wide (pSD.a asks
       0.31).
     - medium
     - 0.33 um from ring to device diffusion on every side, and pSD legs 0.28 um inside the
       boundary.
     - signoff run signoff/hilint.toml, checks drc and abutment, on inv_x1, tap and fill_x1
       alone and abutted in every flip. Both pass in CI.
   * - R5
     - A one-site cell with two 0.15 um half-stripes leaves a 0.18 um Activ slot (Act.b asks
       0.21) and a 0.12 um pSD notch (pSD.b asks 0.31).
     - medium
     - A one-site cell is one solid tap column across the site.
     - signoff drc and abutment on fill_x1 and tap, both one-site solid columns. Both pass
       in CI. The guard-ring deck accepts a solid column as closed (case solid_column) and
       fails one cut through by one grid step (case solid_column_slit_through).
   * - R6
     - A height fault planted in the spec moves the deck's own reference, so the generators
       and the deck agree on the wrong height and nothing fails.
     - medium
     - The fault makes one cell's generator draw one extra track, with the spec unchanged.
     - The height_track [[fault]] in signoff/hilint.toml: fill_x1's generator draws one
       more track and template.height names it. Caught by sign-off's faults check in CI.
   * - R7
     - The datasheet compared sg13g2_dlygate4sd3_1 at the first table point with our cells
       at the second, which flatters ours by 1.34 times (345.1 against 463.6 ps on the rise
       in the kit's tt Liberty).
     - medium
     - One point for both cells, the kit's figure read from the kit's Liberty file.
     - Test of the datasheet writer at that point. Comes with the hold cells.
   * - R8
     - The kit's cells draw their outline on 189/4. A deck that looked on 189/0 would flag
       every kit cell, and the run on sg13g2_stdcell could not tell findings from a failed
       run.
     - medium
     - The outline layer is part of the spec (189/4 in template/hilint11t.yaml). The driver
       exits 0, 1 or 2 and the report counts every rule.
     - tests/test_check.py: a missing GDS, a missing cell, garbled YAML, a spec with a missing
       key, an unknown kit or layer, a crashed deck and a summary that misses a rule each exit 2.
       The run on sg13g2_stdcell exits 1 in every ``make``.
   * - R9
     - The guard rings set an area floor. A four-stage hold chain with the kit cell's device
       sizes needs about 10 sites, which at the plan's 12 tracks is 1.48 times the kit cell's
       16.33 um2.
     - medium
     - Single long gates, the least template height that closes (11 tracks, see
       doc/template.md), and least area for the delay as the goal.
     - Height: signoff drc and abutment on inv_x1 at 11 tracks in CI. Area and ps per um2:
       datasheet, with the hold cells.
   * - S1
     - Net length taken as merged area over one drawn width hides a mismatch when a net has
       two widths. Two 20 um by 1.0 um nets, one with 2 um of 0.2 um wire added in series,
       read 20.4 and 20.0 um, inside the 0.5 um tolerance, while the real difference is
       2 um (10 %).
     - medium
     - sym.net.length splits each net into pieces of one width and sums each piece's area
       over its own width. Cases with two widths in one net on each side of the tolerance.
     - tests/test_symmetry.py runs the S1 case (length_narrow_in_series), which the deck read
       as 20.26 against 22.26 um with the gate pads in the CI run of 410cce7 and failed, and a
       mixed-width pair within the tolerance (length_mixed_widths), which passes. Both run in
       CI.

   * - S2
     - A 0.2 by 10 um wire with a 5 nm notch at one end reads nearly twice its length, because
       the trapezoid cut splits it lengthwise and each sliver is divided by its own width.
       Mirror nets of the kit's sense amplifier, exact mirror images, read different lengths.
     - high
     - sym.net.length measures along the centre line: the width at a point is the largest
       square that holds it, and the length is the area over that width.
     - tests/test_symmetry.py, length_feature (notch at an end and in the middle, ten shapes,
       an L, a stub, a via pad, each against its worked figure within one grid step) and
       length_mirrored (a net drawn once and mirrored reads the same). The notch-end wire,
       drawn by layouts.length_feature and run through each deck by klayout, read 19.90 um
       with the deck of 274d047 and 10.00 um with the deck of 2a98398.
   * - S3
     - With the symmetric schematic that was meant, a layout device one grid step wider is
       left unpaired by the compare and the deck stops, although the XOR half found the fault.
     - high
     - The deck's compare ignores every device parameter, so the pair rules judge the change.
     - Cases w_one_sided, l_one_sided and stripes_one_sided fail their rules with exit 1.
   * - S4
     - The kit's bit cell does not match its CDL, yet its pairs were judged through the
       failed cross reference, and the report did not say so.
     - high
     - A compare that fails is exit 2 with its first mismatches; the driver still writes the
       other runs' findings to report.md and names the run that failed.
     - Broken case miswired (exit 2, the XOR finding kept in report.md) and unmatched_device.
   * - S5
     - A schematic that calls subcircuits never matches, and the kit names some cells apart in
       GDS and CDL. The CML schematic calls subcircuits.
     - high
     - The schematic is flattened below its top subcircuit; names are instance paths; a
       sidecar key names the subcircuit.
     - Cases hier_pair, hier_inner, hier_follower and hier_named; broken unknown_subcircuit,
       unknown_instance and unknown_path_device.
   * - S6
     - A window wholly outside the cell exits 0 with the XOR rules reported as judged, and a
       point-symmetric cell gets mirror residues without a word.
     - medium
     - A window that holds no shape of a listed layer is exit 2 naming the window. The deck
       still judges mirror symmetry only, and a cell whose residue vanishes under a half turn
       about the window's centre is reported as point-symmetric, with exit 2 where its sidecar
       asks for mirror pairs.
     - Broken case window_outside; cases point_symmetric, point_near and the kit's bit cell.
   * - S7
     - After flattening, Q1 and R1 inside XSHORT are both SHORT.1, and XSHORT.OUTP is the
       parent's net, so instance-path names do not exist.
     - high
     - Each path is resolved through the hierarchy before flattening; a device is its
       flattened name and class, a port net is the parent net, and a path that names no device
       or two is refused.
     - hier_pair (port net XLEFT.G), hier_inner (inner nets XB.SL and XB.SR), hier_clash,
       where M1 and Q1 of one subcircuit both flatten to LEFT.1 and are told apart by class,
       and hier_clash_resistor, the review's own case of Q1 and R1 (an npn13G2 and an rppd
       drawn by the kit's PCell), where the HBT pair's one-emitter step is found.
   * - S8
     - One of two stripes one step longer leaves three devices against two, because KLayout
       joins MOS stripes only at equal L and the kit joins HBTs only at equal we, le and Nx.
     - high
     - The deck joins stripes whatever their parameters and reads each stripe back.
     - In the CI run of dc26777, case l_one_stripe read 0.5/0.505 against 0.5 and failed
       sym.device.L, and case hbt_parallel joined two npn13G2 of Nx 2 and 1 against two of
       Nx 2 and failed sym.device.Nx (3 against 4) with equal stripes.
   * - S9
     - An unlabelled symmetric circuit matches with its sides swapped, so the report names the
       other side's devices.
     - medium
     - Nets matched with a warning are noted in report.md, and every figure names its
       device's side of the axis.
     - Cases unlabelled_step and unlabelled_followers (two follower rows mirrored, no labels,
       one follower one step wider): the nets matched with a warning are noted, and the wider
       follower is named right whichever schematic names it gets.
   * - C1
     - A follower sink's VCE is VCC less the follower's VBE less its emitter drop. With 0.5 V
       of degeneration and the model's VBE at 2 mA, it exceeds the 2.0 V limit of npn13G2V at
       3.465 V and 125 C, and path tails reach the limit at the fast supply when hot.
     - high
     - 0.8 V over the emitter resistors of the path tails and the core-follower sinks.
     - The dc bench at -40, 25 and 125 C at every corner, row vce_npn13g2v_dc: at most
       1.787 V (fast, 125 C) on the schematic in `signoff run signoff/cml_delay.toml` at
       3d87fad (doc/reports/cml_delay_schematic.md).
   * - C2
     - The idle upper pair's emitter settles above the active one, so an off lower segment
       sees the follower's high level less the low code level. With a low level of 1.2 V
       that exceeds the 1.3 V limit at 3.465 V and 125 C.
     - high
     - A low code level of 1.35 V, scaled with VCC by the divider.
     - The dc bench at codes 0 and 7, row vce_npn13g2_dc: at most 1.212 V (fast, 125 C) on the
       schematic in the same run of 3d87fad.
   * - C3
     - With a long path four stages longer, the two paths' edges lie several edge times apart,
       so the middle codes sit on a plateau near the crossing, an output crosses zero more than
       once and a first-crossing measure gives a negative delay.
     - high
     - A long path one or two stages longer, chosen by the delay bench. Each delay is the last
       crossing in a window, and the crossings are counted.
     - The delay bench, rows step1 to step7, range and single_crossing. Two extra stages were
       chosen by `make cml-paths` at 3d87fad (doc/reports/cml_path_length.md): the least step
       is 0.26 ps at fast, against 0.09 ps with one.
   * - C4
     - At code 0, 3.465 V and -40 C the upper pair's shared emitter dips at each input
       crossing while its collector is still high, which brings its VCE to the 1.3 V limit,
       and past it with resistors 10 % low.
     - high
     - A common-mode drop of 0.85 V under the Gilbert loads.
     - The delay bench over its whole transient, row vce_npn13g2_tran. The highest VCE on the
       schematic was the output follower's while its collector sat on the common-mode node.
       Its collector now sits 1.0 V under VCC, and the row read 1.166 V at fast in
       `signoff run signoff/cml_delay.toml` on the schematic at fd4800b.
   * - C5
     - A switch to ground in a resistor network can only lower node voltages, so one NMOS per
       bit cannot swap which base of a segment is higher.
     - medium
     - The bit and its complement, from an inverter on VDDL, each switch one base's divider.
     - The dc bench with VDDL and the code at 0 V, where both switches are open. Its VCE,
       swing, tail and supply figures enter every row of the dc bench.
   * - H1
     - hidly_hold_x1 as first drawn (candidate x1_l105_p110 of `make hold-study` at 75bc209)
       reached 28.8 ps/um2 through a long input gate whose gate-to-drain coupling slowed n1,
       and so had 15.5 fF at A against 1.50 fF for sg13g2_dlygate4sd3_1.
       From the kit's tt tables at 96.6 ps, sg13g2_buf_1 is 41 ps slower into 15.5 fF than
       into 1.5 fF (125.9 against 84.5 ps on the rise), with a 3.7 times longer output slew.
     - high
     - At most 3.0 fF at tt, twice the kit cell's, is a constraint of the hold study. Each
       hold datasheet gives the driver's cost beside the kit cell's.
     - bench/hold/input_cap.sp with rows input_cap_hidly_hold_x1 and input_cap_hidly_hold_x2
       of signoff/hilint.toml. The driver's cost is checked once by ngspice in
       doc/characterisation.md.
   * - H2
     - Sign-off's liberty check compares the Liberty capacitance with ngspice and bounds it
       nowhere, and in this template the layout adds capacitance to a schematic figure.
     - medium
     - A [[spec]] row with a max of 3.0 fF on our own bench, and an input stage sized for
       about 2 fF of gate.
     - tests/test_input_cap_bench.py, with capacitors of 2.97 and 3.03 fF in place of the
       cells, and the hold study's table in bench/hold/candidates.json.
   * - M1
     - The rate bench searched codes 0 and 7 only. At the middle codes the output sums the
       short path's and the long path's edges, so their eyes close at a lower rate than
       either end's, and the reported rate was not the block's.
     - high
     - The rate bench searches every code on its own, the eight codes of a step in parallel,
       and max_gbps is the least over the codes, printed with the code that sets it.
     - Rows max_rate and max_rate_stretch of signoff/cml_delay.limits.toml on klayout-pex's
       netlist. doc/reports/cml_delay.md gives each code's rate at each corner, and
       tests/test_cml_bench.py checks the search and the least over the codes in both orders.
   * - E1
     - hidly_hold_x1's ss rise_power was -9.1 fJ at 300 fF (lib/ at 6c0f991): current still
       charging the load counted as leakage.
     - medium
     - Leakage from the final state's operating point; window doubled until VDD current settles.
     - tests/test_characterise.py: a 60 ns run.
   * - D1
     - The proof block's collector and base stubs ended at their Metal1 terminal's edge, 0.22
       and 0.23 um from the npn13G2's emitter bar (38 places at bdf9848): under M2.e's 0.24 um.
     - medium
     - Stubs end at their Via1 cuts; the generator checks the wide-line rules itself.
     - tests/test_channels.py, and every `make cml`.

Two more cases came from a second reading of the plan. S1 above held. The other did not hold in
simulation:

- The Gilbert upper pair and the output followers were said to reach 1.4 V and 1.35 V of VCE at
  -40 C, taking VBE as 1.05 V there. bench/review/vbe_cold.sp runs a core-sized follower (Nx=2,
  2 mA) on the high path level driving an upper device (Nx=2, 4 mA) with the idle collector at
  VCC - 0.7 V, on ideal sources, with the kit's npn13G2 model. Run in ngspice at dcef985, once
  for each of hbt_bcs, hbt_typ and hbt_wcs, at -40 C it gives a VBE of 0.91 to 0.99 V, about
  0.05 V above 25 C. The worst VCE, at hbt_wcs, is 1.23 V for the idle upper device and
  0.30 + 0.94 = 1.24 V for the output follower, both under 1.3 V. The margin is only 0.06 V, so
  the dc bench of the proof block runs at -40 C at every corner (row vce_npn13g2_dc).

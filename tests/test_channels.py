import itertools

import klayout.db as db
import pytest

from hilint.channels import WIDE_SPACE, Block, RouteError, crowded, cuts_needed, fill_cuts, wide_space, width_for
from hilint.draw import Drawing
from hilint.kitpcell import Terminal

NAMES = itertools.count()


def drawing():
    return Drawing(f"channels_case{next(NAMES)}", {"grid": 0.005})


def boxes(drawing, layer):
    layout = drawing.component.kcl.layout
    index = layout.layer(*drawing.layers[layer])
    region = db.Region(drawing.component.kdb_cell.begin_shapes_rec(index))
    return sorted(tuple(round(v * 0.001, 6) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
                  for p in region.each())


def device(x0, x1, height=0.6):
    """A row item whose one terminal T is a Metal1 box from x0 to x1 on the row's bottom."""
    def draw(drawing, y):
        drawing.box("Metal1", x0, y, x1, y + height)
        return {"T": Terminal("Metal1", (x0, y, x1, y + height))}
    return draw


def one_stub(currents, terminal, x, direction="up"):
    block = Block(drawing(), currents, [])
    row = block.row(2.0)
    item = block.item(row, device(*terminal))
    block.stub("A", row, item, "T", x, direction)
    return block


def slot_of(block, channel, net):
    return next(index for index, (_, nets) in enumerate(block.slots[channel]) if net in nets)


# WIRE WIDTHS
# 0.4 mA a cut; the width holds a square of the cuts, or 2 mA per um where that is wider.
@pytest.mark.parametrize("current, cuts, width", [
    (0.0, 1, 0.5), (0.4, 1, 0.5), (0.41, 2, 0.8), (1.6, 4, 0.8), (1.61, 5, 1.3), (10.0, 25, 5.0), (10.1, 26, 5.1),
])
def test_width_for_current(current, cuts, width):
    assert cuts_needed(current) == cuts
    assert width_for(current) == pytest.approx(width)


# CUT ARRAYS
@pytest.mark.parametrize("box, count", [
    ((0, 0, 0.29, 0.29), 1),
    ((0, 0, 0.765, 0.29), 1),
    ((0, 0, 0.77, 0.29), 2),
    ((0, 0, 0.29, 0.77), 2),
    ((0, 0, 0.77, 0.77), 4),
])
def test_fill_cuts_count(box, count):
    assert fill_cuts(drawing(), "Via2", box) == count


@pytest.mark.parametrize("box", [(0, 0, 0.285, 0.29), (0, 0, 0.29, 0.285)])
def test_fill_cuts_without_room(box):
    with pytest.raises(RouteError, match="no room for a Via2 cut"):
        fill_cuts(drawing(), "Via2", box)


def test_fill_cuts_centred_in_box():
    target = drawing()
    fill_cuts(target, "Via2", (0, 0, 1.0, 0.29))
    assert boxes(target, "Via2") == [(0.165, 0.05, 0.355, 0.24), (0.645, 0.05, 0.835, 0.24)]


@pytest.mark.parametrize("box, enclosure, fits", [
    ((0, 0, 0.29, 0.21), (0.05, 0.01), True),
    ((0, 0, 0.29, 0.205), (0.05, 0.01), False),
    ((0, 0, 0.21, 0.29), (0.05, 0.01), False),
    ((0, 0, 0.21, 0.29), (0.01, 0.05), True),
])
def test_fill_cuts_enclosure_per_axis(box, enclosure, fits):
    if fits:
        assert fill_cuts(drawing(), "Via1", box, enclosure=enclosure) == 1
    else:
        with pytest.raises(RouteError, match="no room for a Via1 cut"):
            fill_cuts(drawing(), "Via1", box, enclosure=enclosure)


# BAD REQUESTS
def test_stub_direction_refused():
    block = Block(drawing(), {"A": 0.4}, [])
    row = block.row(2.0)
    item = block.item(row, device(0, 1))
    with pytest.raises(RouteError, match="stub direction sideways"):
        block.stub("A", row, item, "T", 0.5, "sideways")
    block.stub("A", row, item, "T", 0.5, "down")
    assert len(block.stubs) == 1


def test_pin_side_refused():
    with pytest.raises(RouteError, match="pin side middle"):
        Block(drawing(), {"A": 0.4}, []).pin("A", "middle")


def test_stub_of_net_without_current():
    block = Block(drawing(), {"A": 0.4}, [])
    row = block.row(2.0)
    item = block.item(row, device(0, 1))
    with pytest.raises(RouteError, match="no current given for net B"):
        block.stub("B", row, item, "T", 0.5, "up")


# TRACK SLOTS
# A and C are 0.5 um wide and B and D 1.5 um, or the other way round.
@pytest.mark.parametrize("current_a, current_b", [(0.4, 3.0), (3.0, 0.4)])
def test_mirror_pair_slot_takes_the_wider_width(current_a, current_b):
    currents = {"A": current_a, "B": current_b, "C": current_a, "D": current_b}
    block = Block(drawing(), currents, [("A", "B")])
    row = block.row(2.0)
    for net, x in (("A", -3), ("B", 3), ("C", -8), ("D", 8)):
        block.stub(net, row, block.item(row, device(x - 1, x + 1)), "T", x, "up")
    block.assign()

    slots = block.slots[1]
    assert slot_of(block, 1, "A") == slot_of(block, 1, "B")
    assert slots[slot_of(block, 1, "A")][0] == pytest.approx(1.5)
    assert slot_of(block, 1, "C") != slot_of(block, 1, "D")


# A spans -1.25 to -0.75; B, 1.5 wide, starts gap past it.
@pytest.mark.parametrize("gap, slots", [(0.5, 1), (0.495, 2)])
def test_mirror_pair_shares_slot_only_when_apart(gap, slots):
    block = Block(drawing(), {"A": 0.4, "B": 3.0}, [("A", "B")])
    row = block.row(2.0)
    block.stub("A", row, block.item(row, device(-2, 0)), "T", -1.0, "up")
    block.stub("B", row, block.item(row, device(gap - 1, gap + 1)), "T", gap, "up")
    block.assign()
    assert len(block.slots[1]) == slots


# STUBS
# A tall terminal takes V1.c1's 0.05 along y, so 0.21 um of overlap holds one cut.
@pytest.mark.parametrize("x, overlap", [(1.04, 0.21), (1.045, 0.205), (-0.04, 0.21), (-0.045, 0.205)])
def test_stub_overlap_on_tall_terminal(x, overlap):
    block = one_stub({"A": 0.4}, (0, 1, 2.0), x)
    if overlap >= 0.21:
        block.draw()
        columns = {(x0, x1) for x0, _, x1, _ in boxes(block.drawing, "Via1")}
        assert len(columns) == 1
    else:
        with pytest.raises(RouteError, match=f"stub of A at x {x} misses its terminal 0..1"):
            block.draw()


def test_stub_past_end_of_wide_terminal():
    with pytest.raises(RouteError, match="stub of A at x 2.045 misses its terminal"):
        one_stub({"A": 0.4}, (0, 2, 0.6), 2.045).draw()


def test_stub_overlap_limit_on_wide_terminal():
    block = one_stub({"A": 0.4}, (0, 2, 0.6), 2.04)
    block.draw()
    assert len(boxes(block.drawing, "Via1")) == 1


# CUT SHORTFALLS
# A 0.5 um stub lands on its track with one Via2 cut, enough for 0.4 mA.
@pytest.mark.parametrize("current, shortfalls", [(0.4, []), (0.41, [("A", "Via2", 0.5, 2, 1)])])
def test_via2_shortfall(current, shortfalls):
    block = Block(drawing(), {"A": 0.4}, [])
    row = block.row(2.0)
    item = block.item(row, device(0, 1, 2.0))
    block.stub("A", row, item, "T", 0.5, "up", width=0.5, current=current)
    block.draw()
    assert block.shortfalls == shortfalls


# A 0.3 um tall terminal holds one Via1 cut under the stub; a second row of cuts
# needs the Metal1 grown to 0.77 um.
@pytest.mark.parametrize("pad, cuts", [(0.0, 1), (0.465, 1), (0.47, 2)])
def test_via1_pad_growth(pad, cuts):
    block = Block(drawing(), {"A": 0.4}, [])
    row = block.row(2.0)
    item = block.item(row, device(0, 2, 0.3))
    block.stub("A", row, item, "T", 1.0, "up", width=0.5, current=0.8, pad=pad)
    block.draw()
    assert len(boxes(block.drawing, "Via1")) == cuts
    short = [entry for entry in block.shortfalls if entry[1] == "Via1"]
    assert short == ([] if cuts == 2 else [("A", "Via1", 1.0, 2, 1)])


# TRUNKS AND REACHES
def test_trunk_meeting_one_track():
    block = one_stub({"A": 0.4}, (-1, 1), 0.0, "down")
    block.trunk("A", 3.0)
    with pytest.raises(RouteError, match="trunk of A at x 3.0 meets 1 track"):
        block.draw()


def test_trunk_of_net_without_track():
    block = one_stub({"A": 0.4, "B": 0.4}, (-1, 1), 0.0, "down")
    block.trunk("B", 3.0)
    with pytest.raises(RouteError, match="trunk of B meets no channel"):
        block.draw()


def test_reach_into_channel_without_track():
    block = one_stub({"A": 0.4}, (-1, 1), 0.0, "down")
    block.reach("A", block.rows[0], "up", 5.0)
    with pytest.raises(RouteError, match="A has no track in channel 1 to widen"):
        block.draw()


def test_reach_widens_track():
    block = one_stub({"A": 0.4}, (-1, 1), 0.0, "down")
    block.reach("A", block.rows[0], "down", 5.0)
    block.draw()
    x0, _, x1, _ = block.tracks[(0, "A")]
    assert (x0, x1) == pytest.approx((-0.25, 5.25))


# A reaches channels 1 and 2, its partner B channels 0 and 2; each trunk
# still runs from channel 0 to channel 2, as its partner's does.
def test_two_row_block_with_mirrored_trunks():
    block = Block(drawing(), {"A": 0.4, "B": 0.4}, [("A", "B")])
    lower, upper = block.row(2.0), block.row(2.0)
    for row in (lower, upper):
        left = block.item(row, device(-4, -2))
        right = block.item(row, device(2, 4))
        block.stub("A", row, left, "T", -3.0, "up")
        block.stub("B", row, right, "T", 3.0, "up" if row is upper else "down")
    block.trunk("A", -1.0)
    block.trunk("B", 1.0)
    block.draw()

    assert sorted(block.tracks) == [(0, "B"), (1, "A"), (2, "A"), (2, "B")]
    assert block.shorts() == []
    assert block.shortfalls == []
    assert len(boxes(block.drawing, "Via1")) == 4
    assert len(boxes(block.drawing, "Via2")) == 4
    assert len(boxes(block.drawing, "Via3")) == 4
    left = block.shapes[("Metal4", "A")].bbox()
    right = block.shapes[("Metal4", "B")].bbox()
    assert (left.left, left.right) == (-right.right, -right.left)
    assert (left.bottom, left.top) == (right.bottom, right.top)
    assert left.bottom * 0.001 == pytest.approx(block.tracks[(0, "B")][1])


# A's stubs reach channels 0 and 1. The trunk limited to channels 0 and 2 passes
# channel 1 without a cut and draws a track in channel 2, where A had none.
def test_trunk_limited_to_channels():
    block = Block(drawing(), {"A": 0.4}, [])
    lower, upper = block.row(2.0), block.row(2.0)
    for row in (lower, upper):
        block.stub("A", row, block.item(row, device(-1, 1)), "T", 0.0, "down")
    block.trunk("A", 3.0, channels=(0, 2))
    block.draw()

    assert sorted(block.tracks) == [(0, "A"), (1, "A"), (2, "A")]
    assert block.tracks[(1, "A")][2] == pytest.approx(0.25)
    assert block.tracks[(2, "A")][0] == pytest.approx(2.75)
    cuts = boxes(block.drawing, "Via3")
    assert len(cuts) == 2 and all(2.75 < x0 and x1 < 3.25 for x0, _, x1, _ in cuts)
    trunk = block.shapes[("Metal4", "A")].bbox()
    assert trunk.bottom * 0.001 == pytest.approx(block.tracks[(0, "A")][1])
    assert trunk.top * 0.001 == pytest.approx(block.tracks[(2, "A")][3])


def test_trunk_limited_to_one_channel_refused():
    block = one_stub({"A": 0.4}, (-1, 1), 0.0, "down")
    with pytest.raises(RouteError, match="trunk of A at x 3.0 is given 1 channel"):
        block.trunk("A", 3.0, channels=(1, 1))


# SHORTS
@pytest.mark.parametrize("gap, shorted", [(0.21, False), (0.205, True), (0.0, True), (-0.1, True)])
@pytest.mark.parametrize("first", ["A", "B"])
def test_shorts_below_spacing(gap, shorted, first):
    block = Block(drawing(), {}, [])
    shapes = {"A": (0, 0, 1, 1), "B": (1 + gap, 0, 2 + gap, 1)}
    second = "B" if first == "A" else "A"
    block.local(first, "Metal2", shapes[first])
    block.local(second, "Metal2", shapes[second])
    assert block.shorts() == ([("Metal2", "A", "B")] if shorted else [])


def test_shorts_only_within_one_layer_and_between_nets():
    block = Block(drawing(), {}, [])
    block.local("A", "Metal2", (0, 0, 1, 1))
    block.local("B", "Metal3", (0, 0, 1, 1))
    block.local("A", "Metal2", (1, 0, 2, 1))
    assert block.shorts() == []
    assert block.shorts(space=5.0) == []


# WIDE LINES
# M2.e: 0.24 um beside a line wider than 0.39 um over a run of more than 1.0 um. A 3 um
# line of the given width lies under a second line, 0.2 um (narrow) or 1.5 um (wide) tall,
# run long and gap above it, or the two change places.
M2E = WIDE_SPACE["M2.e"][1:]


def um(*values):
    return [round(value * 1000) for value in values]


@pytest.mark.parametrize("gap, width, other, run, found", [
    (0.235, 0.4, 0.2, 2.0, 1),
    (0.24, 0.4, 0.2, 2.0, 0),
    (0.235, 0.39, 0.2, 2.0, 0),
    (0.235, 0.395, 0.2, 2.0, 1),
    (0.235, 0.4, 0.2, 1.0, 0),
    (0.235, 0.4, 0.2, 1.005, 1),
    (0.22, 1.56, 1.5, 1.5, 1),
    (0.24, 1.56, 1.5, 1.5, 0),
])
@pytest.mark.parametrize("wide_below", [True, False])
def test_wide_space_limits(gap, width, other, run, found, wide_below):
    wide = (0.0, 0.0, 3.0, width)
    beside = (0.0, width + gap, run, width + gap + other)
    if not wide_below:
        wide, beside = (0.0, other + gap, 3.0, other + gap + width), (0.0, 0.0, run, other)
    region = db.Region([db.Box(*um(*wide)), db.Box(*um(*beside))])
    pairs = wide_space(region, *M2E)
    assert len(pairs) == found
    if found:
        assert pairs[0].distance() == round(gap * 1000)


@pytest.mark.parametrize("limits, message", [
    ((0.24, 0.3905, 1.0), "width 0.3905 um is not a positive whole number of nm"),
    ((0.24, 0.391, 1.0), "width 0.391 um has no whole-nm half"),
    ((-0.24, 0.39, 1.0), "space -0.24 um is not a positive"),
    ((0.24, 0.39, 0.0), "run 0.0 um is not a positive"),
])
def test_wide_space_refuses_garbled_limits(limits, message):
    with pytest.raises(ValueError, match=message):
        wide_space(db.Region(db.Box(0, 0, 1000, 1000)), *limits)


def test_crowded_names_rule_and_place():
    target = drawing()
    target.box("Metal2", 0, 0, 3.0, 0.4)
    target.box("Metal2", 0, 0.635, 2.0, 0.835)
    assert crowded(target, {"M2.e": WIDE_SPACE["M2.e"]}) == [("M2.e", 0.235, 1.0, 0.5175)]


@pytest.mark.parametrize("rule, message", [
    (("Metal5", 0.24, 0.39, 1.0), "M5.e: the layout has no Metal5"),
    (("Metal9", 0.24, 0.39, 1.0), "M5.e: no layer Metal9 in the layer map"),
])
def test_crowded_fails_on_a_layer_it_cannot_judge(rule, message):
    target = drawing()
    target.box("Metal2", 0, 0, 3.0, 0.4)
    with pytest.raises(RouteError, match=message):
        crowded(target, {"M2.e": WIDE_SPACE["M2.e"], "M5.e": rule})


# A row item like an npn13G2: a 0.26 um Metal1 terminal T gap from a 1.56 um Metal2 bar,
# above it (up) or below it (down). A 1.5 um stub leaves T away from the bar.
def bar_and_terminal(terminal_above, gap):
    def draw(drawing, y):
        bar = (0, y, 3.7, y + 1.56) if terminal_above else (0, y + 0.26 + gap, 3.7, y + 1.82 + gap)
        t_y = y + 1.56 + gap if terminal_above else y
        drawing.box("Metal2", *bar)
        drawing.box("Metal1", 0, t_y, 3.7, t_y + 0.26)
        return {"T": Terminal("Metal1", (0, t_y, 3.7, t_y + 0.26))}
    return draw


@pytest.mark.parametrize("direction, gap, current, pad", [("up", 0.22, 3.0, 1.2), ("down", 0.23, 0.1, 0.0)])
def test_stub_keeps_wide_space_from_device_metal2(direction, gap, current, pad):
    block = Block(drawing(), {"A": current}, [])
    row = block.row(3.0)
    item = block.item(row, bar_and_terminal(direction == "up", gap))
    block.stub("A", row, item, "T", 1.0, direction, width=1.5, current=current, pad=pad)
    block.draw()
    assert block.shortfalls == []
    assert crowded(block.drawing, {"M2.e": WIDE_SPACE["M2.e"]}) == []

    # the stub still covers its cuts, 0.05 um on both sides and 0.005 um at its end
    cuts = boxes(block.drawing, "Via1")
    stub = block.shapes[("Metal2", "A")].bbox()
    x0, x1 = stub.left * 0.001, stub.right * 0.001
    assert min(c[0] for c in cuts) - x0 >= 0.05 - 1e-9 and x1 - max(c[2] for c in cuts) >= 0.05 - 1e-9
    if direction == "up":
        assert stub.bottom * 0.001 == pytest.approx(min(c[1] for c in cuts) - 0.005)
    else:
        assert stub.top * 0.001 == pytest.approx(max(c[3] for c in cuts) + 0.005)

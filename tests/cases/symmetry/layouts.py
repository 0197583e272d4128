import math

import klayout.db as kdb

from hilint.draw import CONT, END_SD, SHARED_SD, Drawing, gate_pad, layers, mos
from hilint.hbt import PITCH, npn13g2
from hilint.sidecar import MIRRORED

# PAIRS
# Each case is a pair of devices or wires about the axis x = AXIS; one
# feature of the right-hand member differs from its mirror image by one grid
# step (5 nm), or by one stripe or emitter, or not at all.
STEP = 0.005
AXIS = 5.0
GAP = 2.0            # between the two devices of a pair
PAD_METAL = 0.13     # Metal1 half width over a gate contact
BAR = 0.16           # Metal1 joining fingers
VIA = 0.19           # V1.a


def transistor(drawing, x0, y0, width, length, fingers, nets):
    """An NMOS at (x0, y0) with gate pads below the Activ and Metal1 labels for drain, gate and
    source; gives the centre of the first gate pad."""
    gates, columns, spans, _x1 = mos(drawing, x0, y0, y0 + width, fingers, length)
    top = spans[-1][1] + 0.05
    pads = []
    for gate in gates:
        centre = math.floor((gate + length / 2) / STEP + 1e-6) * STEP
        y = gate_pad(drawing, gate, length, centre, y0, above=False)
        drawing.box("Metal1", centre - PAD_METAL, y - PAD_METAL, centre + PAD_METAL, y + PAD_METAL)
        pads.append((centre, y))
    if len(pads) > 1:
        y = pads[0][1]
        drawing.box("Metal1", pads[0][0], y - BAR / 2, pads[-1][0], y + BAR / 2)

    # sources on the even columns, joined above the Activ
    sources = columns[0::2]
    if len(sources) > 1:
        for column in sources:
            drawing.box("Metal1", column - CONT / 2, top - 0.1, column + CONT / 2, top + 0.4)
        drawing.box("Metal1", sources[0] - CONT / 2, top + 0.24, sources[-1] + CONT / 2, top + 0.4)
    drain, gate, source = nets
    middle = spans[0][0] + CONT / 2
    drawing.label("Metal1", source, sources[0], middle)
    drawing.label("Metal1", drain, columns[1], middle)
    drawing.label("Metal1", gate, *pads[0])
    return {"gate": pads[0], "source": (sources[0], middle), "drain": (columns[1], middle)}


def width_of(length, fingers):
    return 2 * END_SD + fingers * length + (fingers - 1) * SHARED_SD


def mos_pair(spec, path, name, left, right, follower=False, source=None):
    """Two NMOS about the axis; left and right are (width, length, fingers). A follower pair
    joins the left source to the right gate on Metal2, as net F. A source net given here
    labels both sources, which the layout leaves apart."""
    drawing = Drawing(name, spec)
    terminals = []
    for side, (width, length, fingers), nets in (
            (-1, left, ("DL", "GL", "F" if follower else source or "SL")),
            (1, right, ("DR", "F" if follower else "GR", source or "SR"))):
        size = width_of(length, fingers)
        x0 = AXIS - GAP / 2 - size if side < 0 else AXIS + GAP / 2
        terminals.append(transistor(drawing, drawing.on_grid(x0), 0, width / fingers, length, fingers, nets))
    if follower:
        (x0, y0), (x1, y1) = terminals[0]["source"], terminals[1]["gate"]
        for x, y in ((x0, y0), (x1, y1)):
            drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        drawing.box("Metal2", x0 - 0.15, y0 - 0.15, x1 + 0.15, y0 + 0.15)
        drawing.box("Metal2", x1 - 0.15, y1 - 0.15, x1 + 0.15, y0 + 0.15)
    return finish(drawing, path)


def finish(drawing, path):
    return drawing.write_and_free(path)


# MIRROR XOR
def xor_exact(spec, path):
    return mos_pair(spec, path, "xor_exact", (1.0, 0.13, 1), (1.0, 0.13, 1))


def xor_activ_step(spec, path):
    name = mos_pair(spec, path, "xor_activ_step", (1.0, 0.13, 1), (1.0, 0.13, 1))
    return extend(path, name, "Activ", lambda box: (box[0], box[3], box[2], box[3] + STEP))


def xor_gatpoly_step(spec, path):
    name = mos_pair(spec, path, "xor_gatpoly_step", (1.0, 0.13, 1), (1.0, 0.13, 1))
    return extend(path, name, "GatPoly", lambda box: (box[2], box[1], box[2] + STEP, box[3]))


def xor_metal1_step(spec, path):
    name = mos_pair(spec, path, "xor_metal1_step", (1.0, 0.13, 1), (1.0, 0.13, 1))
    return extend(path, name, "Metal1", lambda box: (box[0], box[3], box[2], box[3] + STEP))


def extend(path, name, layer, grow):
    """Adds one grid step to the right-most shape of the layer, where grow gives the added box."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    index = layout.layer(*layers()[layer])
    shapes = list(cell.shapes(index).each())
    rightmost = max(shapes, key=lambda shape: (shape.dbbox().right, shape.dbbox().top))
    box = rightmost.dbbox()
    x0, y0, x1, y1 = grow((box.left, box.bottom, box.right, box.top))
    cell.shapes(index).insert(kdb.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return name


# Every layer that the deck mirrors, each with a pair of boxes about the axis
# on a row of its own. The right-hand box of the stepped layer, or of every
# layer with stepped "every", is one grid step longer; with stepped None the
# cell is an exact mirror image.
def xor_layers(spec, path, stepped):
    drawing = Drawing("xor_layers", spec)
    for row, layer in enumerate(MIRRORED):
        y = row * 1.0
        drawing.box(layer, AXIS - 3.0, y, AXIS - 1.0, y + 0.5)
        drawing.box(layer, AXIS + 1.0, y, AXIS + 3.0 + (STEP if stepped in (layer, "every") else 0), y + 0.5)
    return finish(drawing, path)


# DEVICE PARAMETERS
def w_equal(spec, path):
    return mos_pair(spec, path, "w_equal", (1.0, 0.13, 1), (1.0, 0.13, 1))


def w_step(spec, path):
    return mos_pair(spec, path, "w_step", (1.0, 0.13, 1), (1.0 + STEP, 0.13, 1))


def l_equal(spec, path):
    return mos_pair(spec, path, "l_equal", (1.0, 0.13, 1), (1.0, 0.13, 1))


def l_step(spec, path):
    return mos_pair(spec, path, "l_step", (1.0, 0.13, 1), (1.0, 0.13 + STEP, 1))


def stripes_equal(spec, path):
    return mos_pair(spec, path, "stripes_equal", (1.0, 0.13, 2), (1.0, 0.13, 2))


def stripes_parallel_names(spec, path):
    return mos_pair(spec, path, "stripes_parallel_names", (1.0, 0.13, 2), (1.0, 0.13, 2))


def stripes_one_short(spec, path):
    return mos_pair(spec, path, "stripes_one_short", (1.0, 0.13, 2), (1.0, 0.13, 1))


# FOLLOWERS
# The left NMOS is a source follower driving the gate of the right one.
def follower_mos_equal(spec, path):
    return mos_pair(spec, path, "follower_mos_equal", (1.0, 0.13, 1), (1.0, 0.13, 1), follower=True)


def follower_w_step(spec, path):
    return mos_pair(spec, path, "follower_w_step", (1.0 - STEP, 0.13, 1), (1.0, 0.13, 1), follower=True)


def follower_l_step(spec, path):
    return mos_pair(spec, path, "follower_l_step", (1.0, 0.13 + STEP, 1), (1.0, 0.13, 1), follower=True)


def follower_stripes_one_short(spec, path):
    return mos_pair(spec, path, "follower_stripes_one_short", (1.0, 0.13, 1), (1.0, 0.13, 2), follower=True)


# HBT PAIRS
# npn13G2 from our own generator, so that the kit's extraction reads Nx and
# the emitter size. The left device's emitters run to the right of its first
# one, the right device is drawn mirrored, and their rings are GAP apart.
HBT_MARGIN = 3.35    # first emitter to the outer edge of the device's pSD ring


def hbt_pair(spec, path, name, left_nx, right_nx, follower=False):
    """Two npn13G2 about the axis. A follower pair runs the left emitter to the right base
    on Metal2, as net F."""
    drawing = Drawing(name, spec)
    left_x = AXIS - GAP / 2 - HBT_MARGIN - (left_nx - 1) * PITCH
    right_x = AXIS + GAP / 2 + HBT_MARGIN + (right_nx - 1) * PITCH
    left = npn13g2(drawing, left_x, 0, left_nx,
                   labels={"C": "CL", "B": "BL", "E": "F" if follower else "EL", "S": "SUB"})
    right = npn13g2(drawing, right_x, 0, right_nx, mirror=True,
                    labels={"C": "CR", "B": "F" if follower else "BR", "E": "ER", "S": "SUB"})
    if follower:
        emitter, base = left["E"].box, right["B"].box
        y = (base[1] + base[3]) / 2
        x = drawing.on_grid(base[0] + 0.3)
        drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        drawing.box("Metal2", emitter[2] - 0.3, y - 0.15, x + 0.15, y + 0.15)
        drawing.box("Metal2", emitter[2] - 0.3, y - 0.15, emitter[2], emitter[1])
    return finish(drawing, path)


def hbt_nx_equal(spec, path):
    return hbt_pair(spec, path, "hbt_nx_equal", 2, 2)


def hbt_nx_one_short(spec, path):
    return hbt_pair(spec, path, "hbt_nx_one_short", 2, 1)


def follower_hbt_equal(spec, path):
    return hbt_pair(spec, path, "follower_hbt_equal", 2, 2, follower=True)


def follower_hbt_one_short(spec, path):
    return hbt_pair(spec, path, "follower_hbt_one_short", 1, 2, follower=True)


# NET LENGTH
# Each net is the gate of an NMOS of its own, run on Metal2 from a via on the
# gate pad. The wire is a list of (length, width) pieces in series along x,
# centred on the pad's y, starting half its first width left of the via.
def wires(spec, path, name, nets):
    drawing = Drawing(name, spec)
    for row, (net, pieces) in enumerate(nets):
        x, y = transistor(drawing, 0, row * 5.0, 1.0, 0.13, 1, (f"D{net}", net, f"S{net}"))["gate"]
        drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        x -= pieces[0][1] / 2
        for length, width in pieces:
            drawing.box("Metal2", x, y - width / 2, x + length, y + width / 2)
            x += length
        drawing.label("Metal2", net, x - 0.1, y)
    return finish(drawing, path)


# The gate pad's Metal1 adds 2 * PAD_METAL to each net, so these wires make
# totals of 20 and 30 um against 0.5 um and 2 %.
def straight(name, first, second):
    def draw(spec, path):
        return wires(spec, path, name, [("A", [(first - 2 * PAD_METAL, 1.0)]), ("B", [(second - 2 * PAD_METAL, 1.0)])])
    draw.__name__ = name
    return draw


length_um_inside = straight("length_um_inside", 20.0, 20.5 - STEP)
length_um_outside = straight("length_um_outside", 20.0, 20.5 + STEP)
length_percent_inside = straight("length_percent_inside", 30.0, 30.6 - STEP)
length_percent_outside = straight("length_percent_outside", 30.0, 30.6 + STEP)


def length_narrow_in_series(spec, path):
    """Case S1 of the design review: 2 um of 0.2 um wire in one of two 20 um nets of 1.0 um."""
    return wires(spec, path, "length_narrow_in_series",
                 [("A", [(20.0, 1.0)]), ("B", [(10.0, 1.0), (2.0, 0.2), (10.0, 1.0)])])


def length_mixed_widths(spec, path):
    """20 um of 1.0 um wire against 10 um of 1.0 um and 10.2 um of 0.2 um."""
    return wires(spec, path, "length_mixed_widths",
                 [("A", [(20.0, 1.0)]), ("B", [(10.0, 1.0), (10.2, 0.2)])])


def length_diagonal(spec, path):
    """20 um of straight wire against a 45 degree wire whose centre line is 13.96 * sqrt(2) =
    19.742 um, 1.0 um tall across x (0.707 um wide); with the pads, 20.000 against 20.002 um."""
    drawing = Drawing("length_diagonal", spec)
    for row, net in enumerate(("A", "B")):
        x, y = transistor(drawing, 0, row * 5.0, 1.0, 0.13, 1, (f"D{net}", net, f"S{net}"))["gate"]
        drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        if net == "A":
            drawing.box("Metal2", x - 0.5, y - 0.5, x - 0.5 + 20.0 - 2 * PAD_METAL, y + 0.5)
            drawing.label("Metal2", net, x, y)
            continue
        run = 13.96
        start = x - 0.5
        drawing.polygon("Metal2", [(start, y - 0.5), (start + run, y - 0.5 + run),
                                   (start + run, y + 0.5 + run), (start, y + 0.5)])
        drawing.label("Metal2", net, x, y + 0.2)
    return finish(drawing, path)


# LENGTH ALONG THE CENTRE LINE
# Net A is a straight 10 um Metal2 wire of 0.2 um from the via on its gate pad;
# net B is the same wire with one feature. Worked out from the drawn sizes, B
# reads as A for a notch, a cut into many shapes, an L whose legs are 5.0 and
# 5.2 um outside, and a 0.5 um via pad, and 2.0 um longer with a 2.0 um stub.
FEATURE_WIRE = 0.2


def feature_boxes(feature, x, y):
    half = FEATURE_WIRE / 2
    if feature == "plain":
        return [(x, y - half, x + 10.0, y + half)]
    if feature == "notch_end":
        return [(x, y - half, x + 9.9, y + half), (x + 9.9, y - half, x + 10.0, y + half - STEP)]
    if feature == "notch_middle":
        return [(x, y - half, x + 10.0, y), (x, y, x + 5.0, y + half), (x + 5.0 + STEP, y, x + 10.0, y + half)]
    if feature == "many_shapes":
        return [(x + piece, y - half, x + piece + 1.0, y + half) for piece in range(10)]
    if feature == "corner":
        return [(x, y - half, x + 5.0, y + half), (x + 5.0 - FEATURE_WIRE, y + half, x + 5.0, y - half + 5.2)]
    if feature == "stub":
        return [(x, y - half, x + 10.0, y + half), (x + 5.0 - half, y + half, x + 5.0 + half, y + half + 2.0)]
    if feature == "pad":
        return [(x, y - half, x + 10.0, y + half), (x + 4.75, y - 0.25, x + 5.25, y + 0.25)]
    raise ValueError(feature)


def length_feature(spec, path, feature):
    drawing = Drawing("length_feature", spec)
    for row, (net, shape) in enumerate((("A", "plain"), ("B", feature))):
        x, y = transistor(drawing, 0, row * 8.0, 1.0, 0.13, 1, (f"D{net}", net, f"S{net}"))["gate"]
        drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for box in feature_boxes(shape, x - FEATURE_WIRE / 2, y):
            drawing.box("Metal2", *box)
        drawing.label("Metal2", net, x, y)
    return finish(drawing, path)


def length_mirrored(spec, path):
    """One net with a jog, a pad and a notch, drawn once and mirrored about the axis."""
    drawing = Drawing("length_mirrored", spec)
    single = width_of(0.13, 1)
    left = []
    for side, net in ((-1, "A"), (1, "B")):
        x0 = AXIS - 3.0 - single if side < 0 else AXIS + 3.0
        x, y = transistor(drawing, drawing.on_grid(x0), 0, 1.0, 0.13, 1, (f"D{net}", net, f"S{net}"))["gate"]
        drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        if side < 0:
            left = [(x - 0.1, y - 3.1, x + 0.1, y + 0.1), (x - 2.0, y - 3.1, x - 0.1, y - 2.9),
                    (x - 0.25, y - 1.5, x + 0.25, y - 1.0), (x - 2.0, y - 2.9, x - 1.9, y - 2.9 + STEP)]
            boxes = left
        else:
            boxes = [(2 * AXIS - x1, y0, 2 * AXIS - x0_, y1) for x0_, y0, x1, y1 in left]
        for box in boxes:
            drawing.box("Metal2", *box)
        drawing.label("Metal2", net, x, y)
    return finish(drawing, path)


# ONE-SIDED CHANGES AGAINST A SYMMETRIC SCHEMATIC
# The schematic is the symmetric one that was meant; one layout device differs.
def w_one_sided(spec, path):
    return mos_pair(spec, path, "w_one_sided", (1.0, 0.13, 1), (1.0 + STEP, 0.13, 1))


def l_one_sided(spec, path):
    return mos_pair(spec, path, "l_one_sided", (1.0, 0.13, 1), (1.0, 0.13 + STEP, 1))


def stripes_one_sided(spec, path):
    return mos_pair(spec, path, "stripes_one_sided", (1.0, 0.13, 2), (1.0, 0.13, 1))


def l_one_stripe(spec, path):
    """Two stripes of W = 1.0 and L = 0.5 on each side; the right device's second gate is one
    grid step longer, which KLayout's own combiner would leave as a third device."""
    name = mos_pair(spec, path, "l_one_stripe", (2.0, 0.5, 2), (2.0, 0.5, 2))
    return extend(path, name, "GatPoly", lambda box: (box[2], box[1], box[2] + STEP, box[3]))


# HIERARCHICAL SCHEMATICS
# The layouts of the pair cases, against schematics that call subcircuits.
def hier_pair(spec, path):
    return mos_pair(spec, path, "hier_pair", (1.0, 0.13, 1), (1.0 + STEP, 0.13, 1))


def hier_inner(spec, path):
    return mos_pair(spec, path, "hier_inner", (1.0, 0.13, 1), (1.0, 0.13, 1))


def hier_follower(spec, path):
    return mos_pair(spec, path, "hier_follower", (1.0 - STEP, 0.13, 1), (1.0, 0.13, 1), follower=True)


def hier_named(spec, path):
    return mos_pair(spec, path, "hier_named", (1.0, 0.13, 1), (1.0, 0.13, 1))


# SIDES
# The w_step pair with every label taken away: the compare can pair either
# layout device with either schematic name, so the figures name their sides.
def unlabelled_step(spec, path):
    name = mos_pair(spec, path, "unlabelled_step", (1.0, 0.13, 1), (1.0 + STEP, 0.13, 1))
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)
    layout.write(str(path))
    return name


def hier_clash(spec, path):
    """An NMOS and an npn13G2 in each half; in the schematic both are number 1 of their
    subcircuit (M1 and Q1), so both flatten to LEFT.1 or RIGHT.1. The right HBT has one emitter
    more."""
    drawing = Drawing("hier_clash", spec)
    npn13g2(drawing, AXIS - GAP / 2 - HBT_MARGIN - PITCH, 0, 2, labels={"C": "CL", "B": "BL", "E": "EL", "S": "SUB"})
    npn13g2(drawing, AXIS + GAP / 2 + HBT_MARGIN + 2 * PITCH, 0, 3, mirror=True,
            labels={"C": "CR", "B": "BR", "E": "ER", "S": "SUB"})
    size = width_of(0.13, 1)
    transistor(drawing, drawing.on_grid(AXIS - GAP / 2 - size), 6.0, 1.0, 0.13, 1, ("DL", "GL", "SL"))
    transistor(drawing, AXIS + GAP / 2, 6.0, 1.0, 0.13, 1, ("DR", "GR", "SR"))
    return finish(drawing, path)


def hier_clash_resistor(spec, path):
    """An npn13G2 and an rppd in each half; in the schematic they are Q1 and R1 of one
    subcircuit, so both flatten to LEFT.1 or RIGHT.1. The right HBT has one emitter more."""
    from hilint import kitpcell
    drawing = Drawing("hier_clash_resistor", spec)
    npn13g2(drawing, AXIS - GAP / 2 - HBT_MARGIN - PITCH, 0, 2, labels={"C": "CL", "B": "BL", "E": "EL", "S": "SUB"})
    npn13g2(drawing, AXIS + GAP / 2 + HBT_MARGIN + 2 * PITCH, 0, 3, mirror=True,
            labels={"C": "CR", "B": "BR", "E": "ER", "S": "SUB"})
    for side, names in ((-1, {"A": "RAL", "B": "RBL"}), (1, {"A": "RAR", "B": "RBR"})):
        kitpcell.rppd(drawing, AXIS + side * (GAP / 2 + 1.0), 6.0, 1, 2, labels=names)
    return finish(drawing, path)


# PARALLEL HBTS
# Two npn13G2 in parallel on each side, joined on Metal2: collectors and bases
# through Via1 above their Metal1 bars, emitters along their Metal2. The left
# outer device has one emitter fewer than the schematic's Nx = 2.
PARALLEL_GAP = 1.0


def hbt_parallel(spec, path):
    drawing = Drawing("hbt_parallel", spec)
    for side, nxs, names in ((-1, (2, 1), ("CL", "BL", "EL")), (1, (2, 2), ("CR", "BR", "ER"))):
        inner, outer = nxs
        if side < 0:
            inner_x = AXIS - GAP / 2 - HBT_MARGIN - (inner - 1) * PITCH
            outer_x = inner_x - HBT_MARGIN - PARALLEL_GAP - HBT_MARGIN - (outer - 1) * PITCH
        else:
            inner_x = AXIS + GAP / 2 + HBT_MARGIN + (inner - 1) * PITCH
            outer_x = inner_x + HBT_MARGIN + PARALLEL_GAP + HBT_MARGIN + (outer - 1) * PITCH
        labels = {"C": names[0], "B": names[1], "E": names[2], "S": "SUB"}
        devices = [npn13g2(drawing, inner_x, 0, inner, mirror=side > 0, labels=labels),
                   npn13g2(drawing, outer_x, 0, outer, mirror=side > 0)]
        for terminal in ("C", "B"):
            boxes = [device[terminal].box for device in devices]
            y = (boxes[0][1] + boxes[0][3]) / 2
            for box in boxes:
                x = drawing.on_grid((box[0] + box[2]) / 2)
                drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            left = min(box[0] for box in boxes)
            right = max(box[2] for box in boxes)
            drawing.box("Metal2", left, boxes[0][1], right, boxes[0][3])
        boxes = [device["E"].box for device in devices]
        drawing.box("Metal2", min(box[0] for box in boxes), -0.2, max(box[2] for box in boxes), 0.2)
    return finish(drawing, path)


def unlabelled_followers(spec, path):
    """Two rows, each an NMOS source follower driving the gate of a core NMOS; the upper row is
    the lower one mirrored about the axis, every label is removed, and the upper row's
    follower, on the right, is one grid step wider."""
    name = mos_pair(spec, path, "unlabelled_followers", (1.0, 0.13, 1), (1.0, 0.13, 1), follower=True)
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    mirror = kdb.DTrans(kdb.DTrans.M90, 2 * AXIS, 5.0)
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(shape)
        for shape in list(shapes.each()):
            shapes.insert(shape.dpolygon.transformed(mirror))
    layout.write(str(path))
    return extend(path, name, "Activ", lambda box: (box[0], box[3], box[2], box[3] + STEP))


# ONE-SIDED EDITS
# extend() takes the right-most shape; these take the shape at a given rank
# from the right (0 is the right-most) or take a shape away.
def ranked(cell, index, rank):
    shapes = list(cell.shapes(index).each())
    shapes.sort(key=lambda shape: (shape.dbbox().right, shape.dbbox().top), reverse=True)
    return shapes[rank]


def extend_ranked(path, name, layer, rank, grow):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    index = layout.layer(*layers()[layer])
    box = ranked(cell, index, rank).dbbox()
    x0, y0, x1, y1 = grow((box.left, box.bottom, box.right, box.top))
    cell.shapes(index).insert(kdb.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return name


def delete_rightmost(path, name, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    index = layout.layer(*layers()[layer])
    cell.shapes(index).erase(ranked(cell, index, 0))
    layout.write(str(path))
    return name


# NPN13G2V PAIRS
# The kit's PCell is symmetric about its own centre, so the right device is
# the left one moved across the axis. The kit reads an npn13G2V emitter only
# at a width of exactly 0.12 um and a length of 1 to 5 um.
def hbt_v_pair(spec, path, name, nx, left_le, right_le):
    from hilint import kitpcell
    drawing = Drawing(name, spec)
    for side, le, names in ((-1, left_le, ("CL", "BL", "EL")), (1, right_le, ("CR", "BR", "ER"))):
        width, _height = kitpcell.npn13g2v_size(nx, le)
        kitpcell.npn13g2v(drawing, AXIS + side * (GAP / 2 + width / 2), 0, nx, le,
                          labels={"C": names[0], "B": names[1], "E": names[2], "S": "SUB"})
    return finish(drawing, path)


def emwihv_equal(spec, path):
    return hbt_v_pair(spec, path, "emwihv_equal", 1, 1.0, 1.0)


def emwihv_step(spec, path):
    """The right device's EmWiHV window one grid step longer at its top, 1.005 um, inside its
    Activ column (top at 4.38 um above the PCell's bottom); nothing else moves."""
    name = hbt_v_pair(spec, path, "emwihv_step", 1, 1.0, 1.0)
    return extend(path, name, "EmWiHV", lambda box: (box[0], box[3], box[2], box[3] + STEP))


# The kit's extractor takes we and le from the first emitter of the merged
# emitter region. Merged polygons come out by their top edge and then from
# the left, so it reads the left emitter of a level pair and never one that
# is longer at its top. The right emitter of the right device is lengthened
# at its top here, and the kit still reads its left one.
def emitter2_equal(spec, path):
    return hbt_v_pair(spec, path, "emitter2_equal", 2, 1.0, 1.0)


def emitter2_step(spec, path):
    name = hbt_v_pair(spec, path, "emitter2_step", 2, 1.0, 1.0)
    return extend(path, name, "EmWiHV", lambda box: (box[0], box[3], box[2], box[3] + STEP))


# HBT EMITTER SIZE
# The kit reads an npn13G2 emitter only at exactly 0.07 by 0.9 um, so the
# widened emitter below is not read as an emitter at all.
def hbt_we_equal(spec, path):
    return hbt_pair(spec, path, "hbt_we_equal", 2, 2)


def hbt_we_step(spec, path):
    """The right device's second emitter (its inner one) one grid step wider, 0.075 um."""
    name = hbt_pair(spec, path, "hbt_we_step", 2, 2)
    return extend_ranked(path, name, "EmWind", 1, lambda box: (box[2], box[1], box[2] + STEP, box[3]))


def hbt_le_equal(spec, path):
    return hbt_v_pair(spec, path, "hbt_le_equal", 1, 1.0, 1.0)


def hbt_le_step(spec, path):
    return hbt_v_pair(spec, path, "hbt_le_step", 1, 1.0, 1.0 + STEP)


# VIA ARRAYS
# Each gate pad runs down on Metal1 to a pad with 2 by 2 Via1 cuts, Metal2
# runs on down to 2 by 2 Via2 cuts under a Metal3 pad.
VIA_SPACE = 0.22     # V1.b, V2.b
STACK_PAD = 0.4      # half width of the Metal1, Metal2 and Metal3 pads


def via_array(drawing, layer, x, y):
    offset = VIA / 2 + VIA_SPACE / 2
    for dx in (-offset, offset):
        for dy in (-offset, offset):
            drawing.box(layer, x + dx - VIA / 2, y + dy - VIA / 2, x + dx + VIA / 2, y + dy + VIA / 2)


def via_stack(drawing, x, y):
    """From the Metal1 over a gate contact at (x, y) down to Metal3."""
    via1_y, via2_y = y - 1.0, y - 2.2
    drawing.box("Metal1", x - PAD_METAL, via1_y, x + PAD_METAL, y)
    drawing.box("Metal1", x - STACK_PAD, via1_y - STACK_PAD, x + STACK_PAD, via1_y + STACK_PAD)
    via_array(drawing, "Via1", x, via1_y)
    drawing.box("Metal2", x - STACK_PAD, via2_y - STACK_PAD, x + STACK_PAD, via1_y + STACK_PAD)
    via_array(drawing, "Via2", x, via2_y)
    drawing.box("Metal3", x - STACK_PAD, via2_y - STACK_PAD, x + STACK_PAD, via2_y + STACK_PAD)


def via_pair(spec, path, name):
    drawing = Drawing(name, spec)
    size = width_of(0.13, 1)
    for x0, nets in ((drawing.on_grid(AXIS - GAP / 2 - size), ("DL", "GL", "SL")),
                     (AXIS + GAP / 2, ("DR", "GR", "SR"))):
        via_stack(drawing, *transistor(drawing, x0, 0, 1.0, 0.13, 1, nets)["gate"])
    return finish(drawing, path)


def via_equal(spec, path):
    return via_pair(spec, path, "via_equal")


def via_one_deleted(spec, path):
    """The upper outer Via2 cut of the right stack taken away; three cuts are left."""
    name = via_pair(spec, path, "via_one_deleted")
    return delete_rightmost(path, name, "Via2")


# JOINED RAIL
# Each source is a Metal1 strip of its own labelled VSS; nothing joins the two
# in the layout, while the schematic has one VSS port.
def joined_rail(spec, path):
    return mos_pair(spec, path, "joined_rail", (1.0, 0.13, 1), (1.0, 0.13, 1), source="VSS")


def joined_rail_step(spec, path):
    """The right Activ one grid step taller, under the gate's end cap, so W is 1.005 um."""
    name = mos_pair(spec, path, "joined_rail_step", (1.0, 0.13, 1), (1.0, 0.13, 1), source="VSS")
    return extend(path, name, "Activ", lambda box: (box[0], box[3], box[2], box[3] + STEP))


# POINT SYMMETRY
# The right NMOS is the left one turned by a half turn about the window's
# centre (AXIS, POINT_Y), so its gate pad lies above its Activ where the left
# one's lies below. Labels are not turned but written afresh on the image.
POINT_Y = 0.5


def add_image(path, name, trans, labels):
    """Adds the image of every shape of the cell under trans, with a Metal1 label for each
    (net, point) of labels at the image of the point."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for shape in [shape for shape in shapes.each() if not shape.is_text()]:
            shapes.insert(shape.dpolygon.transformed(trans))
    text = layout.layer(*layers()["Metal1.text"])
    for net, (x, y) in labels:
        point = trans * kdb.DPoint(x, y)
        cell.shapes(text).insert(kdb.DText(net, kdb.DTrans(point.x, point.y)))
    layout.write(str(path))
    return name


def image_pair(spec, path, name, x0, nets, trans, image_nets):
    """An NMOS at x0 with nets (drain, gate, source) and its image under trans, labelled with
    image_nets."""
    drawing = Drawing(name, spec)
    terminals = transistor(drawing, drawing.on_grid(x0), 0, 1.0, 0.13, 1, nets)
    finish(drawing, path)
    points = (terminals["drain"], terminals["gate"], terminals["source"])
    return add_image(path, name, trans, list(zip(image_nets, points)))


def point_pair(spec, path, name):
    turn = kdb.DTrans(kdb.DTrans.R180, kdb.DVector(2 * AXIS, 2 * POINT_Y))
    return image_pair(spec, path, name, AXIS - GAP / 2 - width_of(0.13, 1), ("DL", "GL", "SL"), turn,
                      ("DR", "GR", "SR"))


def point_symmetric(spec, path):
    return point_pair(spec, path, "point_symmetric")


def point_near(spec, path):
    """The turned device's outer Metal1 strip one grid step longer at its top."""
    name = point_pair(spec, path, "point_near")
    return extend(path, name, "Metal1", lambda box: (box[0], box[3], box[2], box[3] + STEP))


# HORIZONTAL AXIS
# The upper NMOS is the lower one mirrored about y = AXIS_Y, with its gate pad
# above its Activ. In the step case its Activ is one grid step longer towards
# the axis, under the gate's end cap, so W is 1.005 um.
AXIS_Y = 2.0


def axis_y_pair(spec, path, name):
    mirror = kdb.DTrans(kdb.DTrans.M0, kdb.DVector(0, 2 * AXIS_Y))
    return image_pair(spec, path, name, 0, ("DB", "GB", "SB"), mirror, ("DA", "GA", "SA"))


def axis_y_equal(spec, path):
    return axis_y_pair(spec, path, "axis_y_equal")


def axis_y_step(spec, path):
    name = axis_y_pair(spec, path, "axis_y_step")
    return extend(path, name, "Activ", lambda box: (box[0], box[1] - STEP, box[2], box[1]))


# A DEVICE ON THE AXIS
# An npn13G2V of two emitters centred on the axis, as the CML block's tails
# are. It pairs with no other device, so only the XOR of EmWiHV sees one of
# its emitters one grid step longer.
def axis_tail(spec, path, name):
    from hilint import kitpcell
    drawing = Drawing(name, spec)
    kitpcell.npn13g2v(drawing, AXIS, 0, 2, 1.0, labels={"C": "C", "B": "B", "E": "E", "S": "SUB"})
    return finish(drawing, path)


def tail_axis_equal(spec, path):
    return axis_tail(spec, path, "tail_axis_equal")


def tail_axis_step(spec, path):
    name = axis_tail(spec, path, "tail_axis_step")
    return extend(path, name, "EmWiHV", lambda box: (box[0], box[3], box[2], box[3] + STEP))


# UNEVEN STRIPES
# Two NMOS of two 1.0 um stripes each. In the uneven case the right device's
# Activ is one grid step short over its first stripe and one step long over
# its second, split in the middle of the shared drain, so its stripes are
# 0.995 and 1.005 um and its sum is unchanged.
def w_stripes_equal(spec, path):
    return mos_pair(spec, path, "w_stripes_equal", (2.0, 0.13, 2), (2.0, 0.13, 2))


def w_stripes_uneven(spec, path):
    name = mos_pair(spec, path, "w_stripes_uneven", (2.0, 0.13, 2), (2.0, 0.13, 2))
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    activ, poly = (layout.layer(*layers()[layer]) for layer in ("Activ", "GatPoly"))
    right = max(cell.shapes(activ).each(), key=lambda shape: shape.bbox().right)
    box = right.bbox()
    gates = sorted((shape.bbox() for shape in cell.shapes(poly).each()
                    if box.left < shape.bbox().left and shape.bbox().right < box.right
                    and shape.bbox().top > box.top), key=lambda gate: gate.left)
    step = round(STEP / layout.dbu)
    middle = (gates[0].right + gates[-1].left) // 2
    region = kdb.Region(box) - kdb.Region(kdb.Box(box.left, box.top - step, middle, box.top))
    region += kdb.Region(kdb.Box(middle, box.top, box.right, box.top + step))
    cell.shapes(activ).erase(right)
    cell.shapes(activ).insert(region.merged())
    layout.write(str(path))
    return name

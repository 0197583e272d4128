"""The CML programmable delay (cells/cdl/cml_delay.cdl) as a block layout.

Rows of devices from the input at the bottom to the code logic at the top, each
mirrored about the vertical axis x = 0: the left half carries INP and the nets
that it drives (AN, SP, L1P, L2N, LP, FSP, FLP, GN, OUTN), the right half their
partners. Devices that have no partner (path tails, the top-level resistors and
the three devices of XU0) sit on the axis. hilint.channels joins the rows.

    python -m cells.cml_delay OUT.gds [--lef OUT.lef] [--wires OUT.json]
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from hilint import hbt, kitpcell, lef
from hilint.channels import Block, RouteError, crowded, cuts_needed, fill_cuts, top_via_stack
from hilint.draw import Drawing

ROOT = Path(__file__).resolve().parent.parent
NAME = "cml_delay"
SPEC = {"grid": 0.005}
GAP = 0.6                 # between device outlines in a row
PAD = 1.2                 # Metal1 grown past a terminal for two more rows of Via1
V_PAD = 0.6               # an npn13G2V's collector has room for one row above it
BASE = 0.1                # mA into a base, for its Via1

# DEVICE SIZES (cells/cdl/cml_delay.cdl)
CORE_NX = 2               # pairs, followers and Gilbert upper devices
SEGMENT_NX = 1
HBT_HALF = hbt.TRANS_SIDE + hbt.TIE_GAP + hbt.TIE_WIDTH + hbt.PSD_PAST_TIE     # 3.35
HBT_BELOW = -hbt.TRANS_Y[0] + hbt.TIE_GAP + hbt.TIE_WIDTH + hbt.PSD_PAST_TIE   # 3.33
HBT_HEIGHT = hbt.TRANS_Y[1] - hbt.TRANS_Y[0] + 2 * (hbt.TIE_GAP + hbt.TIE_WIDTH + hbt.PSD_PAST_TIE)

# Currents in mA for the wire widths (hilint.channels); the supplies' tracks
# are fed from both sides.
CURRENTS = {"VCC": 4.0, "GND": 4.0}

# Nets of the left half against their partners on the right
PAIRS = [("INP", "INN"), ("AN", "AP"), ("SP", "SN"), ("L1P", "L1N"), ("L2N", "L2P"), ("LP", "LN"),
         ("FSP", "FSN"), ("FLP", "FLN"), ("GN", "GP"), ("OUTN", "OUTP")]
for _bit in range(3):
    PAIRS += [(f"BS{_bit}", f"BL{_bit}"), (f"DS{_bit}", f"DL{_bit}"), (f"MS{_bit}", f"ML{_bit}"),
              (f"C{_bit}", f"CB{_bit}")]

# Segment rows, bottom to top: two units of one bit, left and right, and the
# device of XU0 that sits on the axis
SEGMENT_ROWS = [(("XU2A", "XU2B"), "QT"), (("XU1A", "XU1B"), "Q1"), (("XU2C", "XU2D"), "Q2")]
PAIRS += [(f"EU{left[2:]}", f"EU{right[2:]}") for (left, right), _ in SEGMENT_ROWS]


def current(net, ma):
    CURRENTS.setdefault(net, ma)
    return net


# STAGE, FOLLOWER AND SEGMENT ROWS
# Each builder places one row; s = -1 is the left half, +1 the right.

def npn(block, row, x, y_offset, nx, s):
    """Our npn13G2 with its outline's bottom y_offset above the row; x is the first emitter."""
    def draw(drawing, y):
        return hbt.npn13g2(drawing, s * x, y + y_offset + HBT_BELOW, nx, mirror=s < 0)
    return block.item(row, draw)


def npn_v(block, row, x, y_offset, nx, le):
    def draw(drawing, y):
        return kitpcell.npn13g2v(drawing, x, y + y_offset, nx, le)
    return block.item(row, draw)


def resistor(block, row, x, y_offset, w, l):
    """An rppd whose outline's bottom is y_offset above the row."""
    _, below, _ = kitpcell.rppd_size(w, l)

    def draw(drawing, y):
        return kitpcell.rppd(drawing, x, y + y_offset - below, w, l)
    return block.item(row, draw)


def resistor_height(w, l):
    _, below, above = kitpcell.rppd_size(w, l)
    return above - below


def bars(nx):
    """Left and right ends of an npn13G2's C, B and E bars about its first emitter."""
    return -hbt.HALF_CELL, (nx - 1) * hbt.PITCH + hbt.HALF_CELL


def strap_x(nx):
    """Centres of an npn13G2's substrate straps about its first emitter."""
    inner = hbt.TRANS_SIDE + hbt.TIE_GAP + hbt.TIE_WIDTH / 2
    return -inner, (nx - 1) * hbt.PITCH + inner


def emitter_strap(block, net, top_item, top_terminal, resistor_item, width, ma, dx=0.0, pad=0.0):
    """Metal2 from a resistor's top head up into a device's emitter, dx off the resistor's centre.

    The head's Metal1 grows up by pad where its 0.3 um hold too few Via1 for the current."""
    def step(block):
        head = resistor_item.terminals["B"].box
        emitter = top_item.terminals[top_terminal].box
        x = (head[0] + head[2]) / 2 + dx
        box = (x - width / 2, head[1], x + width / 2, (emitter[1] + emitter[3]) / 2)
        block.local(net, "Metal2", box)
        landing = (box[0], head[1], box[2], head[3] + pad)
        if pad:
            block.local(net, "Metal1", landing)
        got = fill_cuts(block.drawing, "Via1", landing, enclosure=0.05 if pad else (0.05, 0.01))
        if got < cuts_needed(ma):
            block.shortfalls.append((net, "Via1", x, cuts_needed(ma), got))
    block.later(step)


def tail(block, row, x, nx, le, r_w, r_l, emitter, vbias, strap_width, bias_stubs, ma):
    """An npn13G2V on x over its emitter resistor; returns (device, resistor, row height used)."""
    r_height = resistor_height(r_w, r_l)
    device = npn_v(block, row, x, r_height + GAP, nx, le)
    res = resistor(block, row, x, 0.0, r_w, r_l)
    emitter_strap(block, emitter, device, "E", res, strap_width, ma, pad=PAD)
    block.stub("GND", row, res, "A", x, "down", width=min(strap_width, r_w - 0.04), current=ma, pad=PAD)
    for dx in bias_stubs:
        block.stub(vbias, row, device, "B", x + dx, "down", width=0.5, current=BASE)
    width, _ = kitpcell.npn13g2v_size(nx, le)
    for dx in (-(width / 2 - 0.45), width / 2 - 0.45):
        block.stub("GND", row, device, "S" if dx < 0 else "S2", x + dx, "down")
    return device, res, r_height + GAP + kitpcell.npn13g2v_size(nx, le)[1]


def stage(block, index, nets):
    """cml_stage: pair (Nx=2), 100 ohm loads, npn13G2V tail with 267 ohm; nets[s] = (base, collector)."""
    emitter = current(f"E{index}", 3.0)
    tail_emitter = f"ET{index}"
    qt_width, qt_height = kitpcell.npn13g2v_size(2, 4)
    height = resistor_height(2, 1.79) + GAP + qt_height
    row = block.row(height)
    qt, _, _ = tail(block, row, 0.0, 2, 4, 2, 1.79, tail_emitter, "VBT", 1.5, (-1.3, 1.3), 3.0)
    block.stub(emitter, row, qt, "C", 0.0, "up", pad=V_PAD)
    a = qt_width / 2 + GAP + HBT_HALF
    left, right = bars(CORE_NX)
    for s in (-1, 1):
        base, collector = nets[s]
        current(collector, 3.0)
        q = npn(block, row, a, height - HBT_HEIGHT, CORE_NX, s)
        block.stub(emitter, row, q, "E", s * (a + left + 0.75), "up")
        block.stub(collector, row, q, "C", s * (a + right - 0.75), "up", pad=PAD)
        block.stub(base, row, q, "B", s * (a + (left + right) / 2), "down", current=BASE)
        block.stub("GND", row, q, "S", s * (a + strap_x(CORE_NX)[0]), "down")
        r_x = a + (CORE_NX - 1) * hbt.PITCH + HBT_HALF + GAP + 1.2
        rl = resistor(block, row, s * r_x, height - resistor_height(2, 0.5), 2, 0.5)
        block.stub(collector, row, rl, "B", s * r_x, "up", pad=PAD)
        block.stub("VCC", row, rl, "A", s * r_x, "down", width=1.5, current=3.0, pad=PAD)
    return row


def follower_row(block, nets, top_resistor, collector, vbias, rs_l):
    """Two followers mirrored, their sinks near the axis, and the collector resistor on it.

    nets[s] = (input, output); top_resistor = (w, l) of the VCC resistor of collector.
    """
    qs_width, qs_height = kitpcell.npn13g2v_size(2, 2.5)
    rs_height = resistor_height(2, rs_l)
    height = max(rs_height + GAP + qs_height, HBT_HEIGHT)
    row = block.row(height)
    w, l = top_resistor
    current(collector, 4.0)
    r_top = resistor(block, row, 0.0, height - resistor_height(w, l), w, l)
    block.stub(collector, row, r_top, "B", 0.0, "up", pad=PAD)
    block.stub("VCC", row, r_top, "A", 0.0, "down", width=2.0, current=4.0, pad=PAD)
    sink_x = w / 2 + 0.2 + GAP + qs_width / 2
    a = sink_x + qs_width / 2 + GAP + HBT_HALF
    left, right = bars(CORE_NX)
    for s in (-1, 1):
        base, out = nets[s]
        current(out, 2.0)
        qs, _, _ = tail(block, row, s * sink_x, 2, 2.5, 2, rs_l, f"{out}_SINK", vbias, 1.0, (-1.3, 1.3), 2.0)
        block.stub(out, row, qs, "C", s * sink_x, "up", pad=V_PAD)
        q = npn(block, row, a, height - HBT_HEIGHT, CORE_NX, s)
        block.stub(out, row, q, "E", s * (a + left + 0.65), "up")
        block.stub(collector, row, q, "C", s * (a + right - 1.0), "up", current=2.0, pad=PAD)
        block.stub(base, row, q, "B", s * (a + (left + right) / 2), "down", current=BASE)
        block.stub("GND", row, q, "S", s * (a + strap_x(CORE_NX)[0]), "down")
    return row


def gilbert_row(block):
    """The upper pairs: short inside, long outside, 75 ohm loads from CM, RCM on the axis."""
    height = HBT_HEIGHT
    row = block.row(height)
    current("CM", 4.0)
    r_cm = resistor(block, row, 0.0, height - resistor_height(2, 1.365), 2, 1.365)
    block.stub("VCC", row, r_cm, "B", 0.0, "up", width=2.0, current=4.0, pad=PAD)
    block.stub("CM", row, r_cm, "A", 0.0, "down", width=2.0, pad=PAD)
    left, right = bars(CORE_NX)
    a_short = 1.2 + GAP + HBT_HALF
    a_long = a_short + (CORE_NX - 1) * hbt.PITCH + 2 * HBT_HALF + GAP
    load_x = a_long + (CORE_NX - 1) * hbt.PITCH + HBT_HALF + GAP + 1.7
    current("ES", 4.0)
    current("EL", 4.0)
    sides = {-1: ("FSP", "FLP", "GN"), 1: ("FSN", "FLN", "GP")}
    for s in (-1, 1):
        short_base, long_base, out = sides[s]
        current(out, 4.0)
        for a, base, emitter in ((a_short, short_base, "ES"), (a_long, long_base, "EL")):
            q = npn(block, row, a, 0.0, CORE_NX, s)
            block.stub(emitter, row, q, "E", s * (a + left + 0.4), "up", width=2.0)
            block.stub(out, row, q, "C", s * (a + right - 1.0), "up", width=2.0, pad=PAD)
            block.stub(base, row, q, "B", s * (a + (left + right) / 2), "down", current=BASE)
            block.stub("GND", row, q, "S", s * (a + strap_x(CORE_NX)[0]), "down")
        rl = resistor(block, row, s * load_x, height - resistor_height(3, 0.6), 3, 0.6)
        block.stub(out, row, rl, "B", s * load_x, "up", width=2.0, pad=PAD)
        block.stub("CM", row, rl, "A", s * load_x, "down", width=2.0, pad=PAD)
    return row


def segment_row(block, units, middle):
    """Two units of one bit mirrored, each with Q2 outermost, Q1 and then its tail
    toward the axis, and one device of XU0 (QT, Q1 or Q2) on the axis."""
    r_height = resistor_height(1, 1.085)
    height = r_height + GAP + HBT_HEIGHT
    row = block.row(height)
    pitch = 2 * HBT_HALF + GAP
    left, right = bars(SEGMENT_NX)
    for s, unit in zip((-1, 1), units):
        bit = unit[2]
        emitter = current(f"EU{unit[2:]}", 0.6)
        segment_tail(block, row, s * pitch, unit[2:])
        for a, base, collector in ((2 * pitch, f"BS{bit}", "ES"), (3 * pitch, f"BL{bit}", "EL")):
            q = npn(block, row, a, r_height + GAP, SEGMENT_NX, s)
            block.stub(emitter, row, q, "E", s * (a + left + 0.35), "up", width=0.8)
            block.stub(collector, row, q, "C", s * (a + right - 0.4), "up", width=0.8, current=0.6, pad=PAD)
            block.stub(base, row, q, "B", s * a, "down", current=BASE)
            block.stub("GND", row, q, "S", s * (a + strap_x(SEGMENT_NX)[0]), "down")

    # XU0 on the axis
    current("EU0", 0.6)
    if middle == "QT":
        segment_tail(block, row, 0.0, "0")
        return row
    base, collector = ("BS0", "ES") if middle == "Q1" else ("BL0", "EL")
    q = npn(block, row, 0.0, r_height + GAP, SEGMENT_NX, 1)
    block.stub(collector, row, q, "C", 0.0, "up", width=0.8, current=0.6, pad=PAD)
    block.stub(base, row, q, "B", 0.0, "down", current=BASE)
    for s, terminal in ((-1, "S"), (1, "S2")):
        block.stub("EU0", row, q, "E", s * 0.75, "down", width=0.5)
        block.stub("GND", row, q, terminal, s * strap_x(SEGMENT_NX)[1], "down")
    return row


def segment_tail(block, row, x, unit):
    """A segment's tail on x over its 350 ohm resistor."""
    r_height = resistor_height(1, 1.085)
    qt = npn(block, row, x, r_height + GAP, SEGMENT_NX, 1)
    rt = resistor(block, row, x, 0.0, 1, 1.085)
    emitter_strap(block, f"ETU{unit}", qt, "E", rt, 0.3, 0.6, pad=PAD)
    block.stub("GND", row, rt, "A", x, "down", width=0.3, current=0.6, pad=PAD)
    for dx in (-0.65, 0.65):
        block.stub("VBG", row, qt, "B", x + dx, "down", width=0.5, current=BASE)
    block.stub(f"EU{unit}", row, qt, "C", x, "up", pad=PAD)
    for s, terminal in ((-1, "S"), (1, "S2")):
        block.stub("GND", row, qt, terminal, x + s * strap_x(SEGMENT_NX)[1], "down")


# CODE
BAR_PITCH = 2.0
BIT_PITCH = 4 * BAR_PITCH + 0.4
DIVIDER_X0 = 2.0
DIVIDER = {"R1": 16.175, "R2": 15.205, "R3": 39.58 / 2}    # R3 in two series halves


def switch_row(block):
    """The thick-oxide switches, MSS on the left and MSL on the right of each bit."""
    finger = 5.0
    height = 1.2 + finger + 0.9
    row = block.row(height)
    for bit in range(3):
        x_left = DIVIDER_X0 + bit * BIT_PITCH + 3 * BAR_PITCH - 1.0
        for s, gate, drain in ((-1, f"C{bit}", f"DS{bit}"), (1, f"CB{bit}", f"DL{bit}")):
            x0 = x_left if s > 0 else -(x_left + 1.96)
            item = block.item(row, _switch(x0, s))
            block.stub(drain, row, item, "D", s * (x_left + 0.98), "up")
            block.stub(gate, row, item, "G", s * (x_left - 0.24), "up", width=0.4)
            for dx in (0.15, 1.81):
                block.stub("GND", row, item, "S" + str(int(dx > 1)), s * (x_left + dx) if s > 0
                           else -(x_left + 1.96 - dx), "down", width=0.4)
    return row


def _switch(x0, s):
    def draw(drawing, y):
        activ_y = y + 1.2
        t = kitpcell.mos(drawing, "nmosHV", x0, activ_y, 10, 0.45, 2)
        pads = {}
        for name, strip in (("S0", t["S"][0]), ("D", t["D"][0]), ("S1", t["S"][1])):
            centre = (strip.box[0] + strip.box[2]) / 2
            width = 0.5 if name == "D" else 0.4
            drawing.box("Metal1", strip.box[0], activ_y - 0.9, strip.box[2], activ_y + 0.1)
            pads[name] = kitpcell.Terminal("Metal1", (centre - width / 2, activ_y - 1.0, centre + width / 2, activ_y - 0.5))
            drawing.box("Metal1", *pads[name].box)
        gx0, gy0, gx1, gy1 = t["G"].box
        wide = (min(gx0, x0 - 0.7), gy0, max(gx1, x0 + 1.96 + 0.7), gy1 + 0.05)
        drawing.box("Metal1", *wide)
        pads["G"] = kitpcell.Terminal("Metal1", wide)
        return pads
    return draw


def divider_row(block):
    """Per bit and side: R1 (VCC), R2 (GND) and R3 in two halves, bottoms on the base node."""
    height = resistor_height(1, DIVIDER["R3"])
    row = block.row(height)
    for bit in range(3):
        for s, base, mid, drain in ((-1, f"BS{bit}", f"MS{bit}", f"DS{bit}"),
                                    (1, f"BL{bit}", f"ML{bit}", f"DL{bit}")):
            xs = [s * (DIVIDER_X0 + bit * BIT_PITCH + j * BAR_PITCH) for j in range(4)]
            tops = ("VCC", "GND", mid, mid)
            bottoms = (base, base, base, drain)
            lengths = (DIVIDER["R1"], DIVIDER["R2"], DIVIDER["R3"], DIVIDER["R3"])
            for x, top, bottom, l in zip(xs, tops, bottoms, lengths):
                r = resistor(block, row, x, 0.0, 1, l)
                block.stub(top, row, r, "B", x, "up")
                block.stub(bottom, row, r, "A", x, "down")
    return row


def top_row(block, spec_cells):
    """The three code inverters (our inv_x1) and the bias references; no partner for either."""
    height = max(resistor_height(1, 15.01), resistor_height(1, 2.825) + GAP + kitpcell.npn13g2v_size(1, 2.5)[1])
    row = block.row(height)
    for bit in range(3):
        x = 4.0 + bit * 3.2
        item = block.item(row, _inverter(spec_cells, x, height - 4.84 - 0.3))
        block.stub(f"C{bit}", row, item, "A", x + 0.7375, "up", width=0.295)
        block.stub(f"CB{bit}", row, item, "Y", x + 1.2, "down", width=0.3)
        block.stub("VDDL", row, item, "VDD", x + 1.55, "up", width=0.3)
        block.stub("GND", row, item, "VSS", x + 0.45, "down", width=0.3)
    # each reference over its emitter resistor, its VCC resistor on its outer side
    for vbias, le, r_top, r_emitter, x, outward in (("VBG", None, 15.01, 1.085, -2.0, -1),
                                                    ("VBO", 2.5, 8.05, 0.89, -12.6, -1),
                                                    ("VBT", 2.5, 6.035, 2.825, 14.0, 1)):
        reference(block, row, vbias, le, r_top, r_emitter, x, outward)
    return row


def reference(block, row, vbias, le, r_top, r_emitter, x, outward):
    """A diode-connected reference whose outline starts at x and grows outward (-1 or 1)."""
    emitter = f"E_{vbias}"
    r_height = resistor_height(1, r_emitter)
    if le is None:
        width = 2 * HBT_HALF
        centre = x + outward * width / 2
        q = npn(block, row, centre, r_height + GAP, 1, 1)
        tie = centre + strap_x(1)[0]
    else:
        width = kitpcell.npn13g2v_size(1, le)[0]
        centre = x + outward * width / 2
        q = npn_v(block, row, centre, r_height + GAP, 1, le)
        tie = centre - width / 2 + 0.45
    res = resistor(block, row, centre, 0.0, 1, r_emitter)
    emitter_strap(block, emitter, q, "E", res, 0.3, 1.0, dx=-0.3, pad=PAD)
    block.stub(vbias, row, q, "C", centre + 0.35, "up", width=0.8, pad=PAD if le is None else V_PAD)
    block.stub(vbias, row, q, "B", centre + 0.35, "down", width=0.3, current=BASE)
    block.stub("GND", row, q, "S", tie, "down")
    block.stub("GND", row, res, "A", centre - 0.2, "down", width=0.3, current=1.0, pad=PAD)
    rx = x + outward * (width + GAP + 0.7)
    rv = resistor(block, row, rx, 0.0, 1, r_top)
    block.stub("VCC", row, rv, "B", rx, "up", current=1.0, pad=PAD)
    block.stub(vbias, row, rv, "A", rx, "down", current=1.0, pad=PAD)


def _inverter(spec_cells, x, y_offset):
    def draw(drawing, y):
        source = spec_cells["inv_x1"]
        cell = drawing.component.kdb_cell
        layout = drawing.component.kcl.layout
        trans = db.Trans(round(x / 0.001), round((y + y_offset + 0.22) / 0.001))
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype in (2, 25) or (info.layer, info.datatype) == (189, 4) or info.layer == 63:
                continue
            shapes = source.kdb_cell.shapes(index)
            if not shapes.is_empty():
                cell.shapes(index).insert(shapes, trans)
        y0 = y + y_offset + 0.22
        return {
            "A": kitpcell.Terminal("Metal1", (x + 0.59, y0 + 2.45, x + 0.885, y0 + 2.8)),
            "Y": kitpcell.Terminal("Metal1", (x + 1.095, y0 + 0.605, x + 1.305, y0 + 0.95)),
            "VDD": kitpcell.Terminal("Metal1", (x + 1.3, y0 + 4.4, x + 1.8, y0 + 4.84)),
            "VSS": kitpcell.Terminal("Metal1", (x + 0.2, y0 - 0.22, x + 0.7, y0 + 0.22)),
        }
    return draw


# TOP
def draw(spec=None):
    return build()[0]


def build():
    """The drawing of the block and the Block that routed it."""
    from hilint import spec as spec_module
    from cells import inv_x1

    template = spec_module.load(ROOT / "template" / "hilint11t.yaml")
    inverter = inv_x1.draw(template).component
    drawing = Drawing(NAME, SPEC)
    for net in ("VDDL", "INP", "INN"):
        current(net, 0.2)
    for net in ("VBT", "VBO", "VBG"):
        current(net, 1.0)
    for bit in range(3):
        for net in (f"BS{bit}", f"BL{bit}", f"DS{bit}", f"DL{bit}", f"MS{bit}", f"ML{bit}", f"C{bit}", f"CB{bit}"):
            current(net, 0.4)
    block = Block(drawing, CURRENTS, PAIRS, half_width=HALF_WIDTH, outer=OUTER)
    block.edges = {"VCC", "GND"}

    stage(block, 0, {-1: ("INP", "AN"), 1: ("INN", "AP")})          # XIN
    stage(block, 1, {-1: ("AN", "L1P"), 1: ("AP", "L1N")})          # XL1
    stage(block, 2, {-1: ("L1P", "L2N"), 1: ("L1N", "L2P")})        # XL2
    stage(block, 3, {-1: ("L2N", "LP"), 1: ("L2P", "LN")})          # XL3
    stage(block, 4, {-1: ("AN", "SP"), 1: ("AP", "SN")})            # XS1
    follower_row(block, {-1: ("SP", "FSP"), 1: ("SN", "FSN")}, (6, 0.6), "VCFS", "VBT", 2.815)
    follower_row(block, {-1: ("LP", "FLP"), 1: ("LN", "FLN")}, (6, 0.6), "VCFL", "VBT", 2.815)
    gilbert_row(block)
    follower_row(block, {-1: ("GN", "OUTN"), 1: ("GP", "OUTP")}, (2, 1.66), "VCO", "VBO", 0.885)
    segments = [segment_row(block, units, middle) for units, middle in SEGMENT_ROWS]
    switch_row(block)
    divider = divider_row(block)
    top_row(block, {"inv_x1": inverter})

    # TRUNKS (x on the right half; pairs and self-symmetric nets mirror)
    for left, right, x in TRUNKS:
        block.trunk(left, -x)
        block.trunk(right, x)
    block.trunk("EU0", 0.0)

    # The dividers of BS and BL are a mirror pair, while in the segment rows each
    # base net is its own mirror image. The two parts of each base net are kept
    # apart inside the symmetry window and join in the channel under the top row.
    join = divider.index + 1
    for left, right, x in DIVIDER_TRUNKS:
        block.trunk(left, -x, channels=(divider.index, join))
        block.trunk(right, x, channels=(divider.index, join))
    rows = {row.index for row in segments}
    for net, x in BASE_TRUNKS.items():
        channels = {block.channel_of(stub) for stub in block.stubs if stub.net == net and stub.row in rows}
        for side in (-1, 1):
            block.trunk(net, side * x, channels=channels | {join})
    for net, side, x in PINS:
        block.pin(net, side, x)
    bottom, top = block.draw()
    supplies(block, bottom, top)
    label_nets(block, top_nets())
    drawing.box("prBoundary", -OUTER, bottom, OUTER, top)
    shorts = block.shorts()
    if shorts:
        raise RouteError("nets too close: " + "; ".join(f"{a} and {b} on {layer}" for layer, a, b in shorts[:12]))
    if block.shortfalls:
        raise RouteError("too few cuts for the current: " + "; ".join(
            f"{net} {layer} at x {x:.3f} ({got} of {need})" for net, layer, x, need, got in block.shortfalls[:12]))
    check_window(block, ROOT / "cells" / f"{NAME}.symmetry.json")

    # the outline's lower left corner to the origin, so the axis lies on x = OUTER
    drawing.component.kdb_cell.transform(db.DTrans(OUTER, -bottom))
    places = crowded(drawing)
    if places:
        raise RouteError(f"{len(places)} places too close beside a wide line: " + "; ".join(
            f"{rule} {apart} um at ({x}, {y})" for rule, apart, x, y in places[:12]))
    return drawing, block


def wires(block):
    """Area (um2) and perimeter (um) of each routed net's wiring on each layer."""
    found = {}
    for (layer, net), region in sorted(block.shapes.items()):
        merged = region.merged()
        found.setdefault(net, {})[layer] = [round(merged.area() * 1e-6, 4), round(merged.perimeter() * 1e-3, 4)]
    return found


HALF_WIDTH = 26.0
STRAP = 3.0
STRAP_GAP = 2.0           # TM1.b is 1.64
OUTER = HALF_WIDTH + 0.5 + 2 * STRAP + STRAP_GAP + 0.5
TRUNKS = [
    ("VBG", "VBG", 1.05), ("VBT", "VBT", 2.1), ("VBO", "VBO", 3.2),
    ("C0", "CB0", 7.3), ("C1", "CB1", 8.3), ("C2", "CB2", 9.3),
    ("AN", "AP", 13.5), ("FSP", "FSN", 12.2), ("LP", "LN", 20.5), ("EL", "EL", 21.5), ("ES", "ES", 24.0),
]
DIVIDER_TRUNKS = [("BS0", "BL0", 4.3), ("BS1", "BL1", 5.3), ("BS2", "BL2", 6.3)]
BASE_TRUNKS = {"BS0": 10.3, "BL0": 11.3, "BS1": 12.3, "BL1": 13.3, "BS2": 14.3, "BL2": 15.3}
FEED = ["VCC and GND must be fed at both ends of their TopMetal1 straps, top and bottom edge.",
        "The bias references sit in the top row, and the straps' resistance lies between them and the tails."]
PINS = [("INP", "bottom", -9.0), ("INN", "bottom", 9.0), ("OUTN", "left", None), ("OUTP", "right", None),
        ("C0", "top", -7.3), ("C1", "top", -8.3), ("C2", "top", -9.3), ("VDDL", "top", 12.0)]


def check_window(block, sidecar):
    """The sidecar's window must end where the top row's channel begins, above every mirrored row."""
    import json
    try:
        window = json.loads(sidecar.read_text())["window"]
    except (OSError, ValueError, KeyError) as error:
        raise RouteError(f"cannot read the window of {sidecar}: {error}") from None
    top = block.channels[-2][0]
    wanted = [0.5, 0.0, 2 * OUTER - 0.5, round(top, 2)]
    if [round(value, 2) for value in window] != wanted:
        raise RouteError(f"{sidecar.name}: window {window} should be {wanted}, the mirrored rows as now drawn")


def top_nets():
    """The nets of the schematic's top subcircuit that are not its ports, in lower case."""
    from hilint import netlist, textfile
    path = ROOT / "cells" / "cdl" / f"{NAME}.cdl"
    ports, elements = netlist.subcircuits(textfile.read(path, RouteError), RouteError, str(path))[NAME]
    return {net for _, nets, _ in elements for net in nets} - set(ports)


def label_nets(block, names):
    """A label on one track of each routed net that the schematic's top level names.

    KLayout's netlist compare (0.30.8, the kit's LVS deck and decks/symmetry.lvs)
    stopped on an internal error on this block while only its ports were named.
    """
    done = set()
    grid = block.drawing.spec["grid"]
    for (channel, net), box in sorted(block.tracks.items()):
        if net.lower() in names and net not in done:
            done.add(net)
            block.drawing.label("Metal3", net, round((box[0] + box[2]) / 2 / grid) * grid,
                                round((box[1] + box[3]) / 2 / grid) * grid)
    missing = sorted(names - {net.lower() for net in done})
    if missing:
        raise RouteError(f"nets of the schematic that the block does not route: {', '.join(missing)}")


def supplies(block, bottom, top):
    """TopMetal1 straps for VCC and GND on both sides, joined to every supply track."""
    drawing = block.drawing
    for s in (-1, 1):
        gnd = (HALF_WIDTH + 0.5, HALF_WIDTH + 0.5 + STRAP)
        vcc = (gnd[1] + STRAP_GAP, gnd[1] + STRAP_GAP + STRAP)
        for net, (u0, u1) in (("GND", gnd), ("VCC", vcc)):
            x0, x1 = sorted((s * u0, s * u1))
            drawing.box("TopMetal1", x0, bottom, x1, top)
            drawing.box("TopMetal1.pin", x0, bottom, x1, top)
            drawing.label("TopMetal1", net, (x0 + x1) / 2, round((bottom + top) / 2 / 0.005) * 0.005)
            for (channel, name), box in block.tracks.items():
                if name != net:
                    continue
                stack = (x0, box[1], x1, box[3])
                reach = (min(x0, s * HALF_WIDTH), box[1], max(x1, s * HALF_WIDTH), box[3])
                drawing.box("Metal3", *reach)
                top_via_stack(drawing, stack)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cml_delay", description="Draws the CML delay block.")
    parser.add_argument("gds", help="GDS file to write")
    parser.add_argument("--lef", help="LEF macro to write from the GDS")
    parser.add_argument("--wires", help="JSON of each net's wire area and perimeter per layer")
    args = parser.parse_args(argv)
    try:
        drawing, block = build()
        Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
        drawing.write(args.gds)
        print(f"cml_delay: {args.gds}")
        if args.wires:
            import json
            Path(args.wires).write_text(json.dumps(wires(block), indent=1) + "\n")
            print(f"cml_delay: {args.wires}")
        if args.lef:
            from hilint.draw import layers
            Path(args.lef).parent.mkdir(parents=True, exist_ok=True)
            lef.write_block(args.gds, NAME, ROOT / "cells" / "cdl" / f"{NAME}.cdl", args.lef, layers=layers(),
                            notes=FEED)
            print(f"cml_delay: {args.lef}")
    except (RouteError, lef.LefError, ValueError) as error:
        print(f"cml_delay: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

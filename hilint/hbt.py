import numbers
from dataclasses import dataclass

from hilint.draw import CONT_IN_ACTIV, M1_ENDCAP, contact_row

# NPN13G2
# The kit keeps its bipolar rules inside TRANS to itself (layout rules, 6.1), so
# the emitter, base and collector stack below keeps the dimensions of the kit's
# own device. Coordinates are relative to the first emitter's centre.
WE = 0.07            # npn13G2 emitter width
LE = 0.9             # npn13G2.a
MAX_EMITTERS = 10
PITCH = 1.85         # neighbouring Activ.mask windows abut
HALF_CELL = PITCH / 2
HEAT_PAST_EMITTER = 0.05

MASK_Y = (-0.62, 0.98)
MASK_FOOT = ((0.445, -0.62), (0.235, -0.83))

TRANS_SIDE = 2.45
TRANS_Y = (-2.43, 2.88)

# nSD.block half outline, from the top of the stem down to the foot of TRANS
BLOCK_EDGE = ((0.305, 0.94), (0.555, 0.69), (0.555, -0.48), (0.975, -0.9), (0.975, TRANS_Y[0]))

COLLECTOR_Y = (MASK_Y[1], 1.28)
COLLECTOR_BAR = (0.825, 1.05, 1.21)    # ContBar half length, bottom, top
BASE_BAR = (0.76, -1.22, -1.06)
CONTBAR_IN_M1 = 0.05                   # CntB.h1

EMITTER_M1 = (0.35, -0.78, 0.78)       # half width, bottom, top
VIA1 = 0.19                            # V1.a
VIA1_X = (-0.3, 0.11)
VIA1_Y = (-0.72, -0.31, 0.1, 0.51)     # V1.b 0.22 apart

# SUBSTRATE TIE
TIE_GAP = 0.2        # npnG2.c, with the pSD hole on TRANS
TIE_WIDTH = 0.5
PSD_PAST_TIE = 0.2   # npnG2.c
DEVICE_TEXT_Y = 2.3


@dataclass(frozen=True)
class Terminal:
    layer: str
    box: tuple   # x0, y0, x1, y1 in um


def check_nx(nx):
    if isinstance(nx, bool) or not isinstance(nx, numbers.Integral):
        raise ValueError(f"npn13G2 Nx must be a whole number, not {nx!r}")
    if not 1 <= nx <= MAX_EMITTERS:
        raise ValueError(f"npn13G2 Nx must lie between 1 and {MAX_EMITTERS}, not {nx}")


def outline(x, y, nx, mirror=False):
    """The pSD ring's outer box."""
    check_nx(nx)
    margin = TRANS_SIDE + TIE_GAP + TIE_WIDTH + PSD_PAST_TIE
    skirt = TIE_GAP + TIE_WIDTH + PSD_PAST_TIE
    return _place(x, y, -1 if mirror else 1, -margin, TRANS_Y[0] - skirt,
                  (nx - 1) * PITCH + margin, TRANS_Y[1] + skirt)


def _place(x, y, sign, u0, v0, u1, v1):
    xs = sorted((round(x + sign * u0, 6), round(x + sign * u1, 6)))
    return xs[0], round(y + v0, 6), xs[1], round(y + v1, 6)


def npn13g2(drawing, x, y, nx, mirror=False, labels=None):
    """An npn13G2 with Nx emitters, the first centred on (x, y); returns {terminal: Terminal}.

    mirror flips the device about the vertical line through x. labels maps C, B, E
    or S to the net name written on that terminal's metal.
    """
    check_nx(nx)
    labels = labels or {}
    if unknown := set(labels) - {"C", "B", "E", "S"}:
        raise ValueError(f"npn13G2 has no terminal {', '.join(sorted(unknown))}")
    sign = -1 if mirror else 1

    def box(layer, u0, v0, u1, v1):
        placed = _place(x, y, sign, u0, v0, u1, v1)
        drawing.box(layer, *placed)
        return tuple(drawing.on_grid(value) for value in placed)

    def polygon(layer, points):
        drawing.polygon(layer, [(x + sign * u, y + v) for u, v in points])

    last = (nx - 1) * PITCH
    middle = last / 2

    # EMITTER CELLS
    for index in range(nx):
        u = index * PITCH
        box("EmWind", u - WE / 2, -LE / 2, u + WE / 2, LE / 2)
        box("HeatTrans", u - WE / 2 - HEAT_PAST_EMITTER, -LE / 2 - HEAT_PAST_EMITTER,
            u + WE / 2 + HEAT_PAST_EMITTER, LE / 2 + HEAT_PAST_EMITTER)

        foot = [(u - du, v) for du, v in MASK_FOOT] + [(u + du, v) for du, v in reversed(MASK_FOOT)]
        polygon("Activ.mask", [(u - HALF_CELL, MASK_Y[0]), (u - HALF_CELL, MASK_Y[1]),
                               (u + HALF_CELL, MASK_Y[1]), (u + HALF_CELL, MASK_Y[0])]
                + list(reversed(foot)))
        polygon("nSD.block", [(u + du, v) for du, v in BLOCK_EDGE]
                + [(u - du, v) for du, v in reversed(BLOCK_EDGE)])

        # collector and base contacts
        box("Activ", u - HALF_CELL, COLLECTOR_Y[0], u + HALF_CELL, COLLECTOR_Y[1])
        half, bottom, top = COLLECTOR_BAR
        box("Cont", u - half, bottom, u + half, top)
        half, bottom, top = BASE_BAR
        box("Cont", u - half, bottom, u + half, top)

        # emitter to Metal2
        half, bottom, top = EMITTER_M1
        box("Metal1", u - half, bottom, u + half, top)
        for left in VIA1_X:
            for low in VIA1_Y:
                box("Via1", u + left, low, u + left + VIA1, low + VIA1)

    # TERMINAL METAL
    emitter_bus = (-HALF_CELL, EMITTER_M1[1], last + HALF_CELL, EMITTER_M1[2])
    terminals = {
        "C": Terminal("Metal1", box("Metal1", -HALF_CELL, COLLECTOR_BAR[1] - CONTBAR_IN_M1,
                                    last + HALF_CELL, COLLECTOR_BAR[2] + CONTBAR_IN_M1)),
        "B": Terminal("Metal1", box("Metal1", -HALF_CELL, BASE_BAR[1] - CONTBAR_IN_M1,
                                    last + HALF_CELL, BASE_BAR[2] + CONTBAR_IN_M1)),
        "E": Terminal("Metal2", box("Metal2", *emitter_bus)),
    }

    # DEVICE RECOGNITION
    # The kit's DRC knows an npn13G2 by its name on TEXT and by an E on TEXT over a
    # Metal2 pin, and checks the inside of TRANS as a device only when both are there.
    box("TRANS", -TRANS_SIDE, TRANS_Y[0], last + TRANS_SIDE, TRANS_Y[1])
    box("Metal2.pin", *emitter_bus)
    drawing.text("TEXT", "npn13G2", x + sign * middle, y + DEVICE_TEXT_Y)
    drawing.text("TEXT", "E", x + sign * middle, y)

    # SUBSTRATE TIE
    inner = (-TRANS_SIDE - TIE_GAP, TRANS_Y[0] - TIE_GAP, last + TRANS_SIDE + TIE_GAP, TRANS_Y[1] + TIE_GAP)
    _ring(box, "Activ", inner, TIE_WIDTH)
    _ring(box, "pSD", (-TRANS_SIDE, TRANS_Y[0], last + TRANS_SIDE, TRANS_Y[1]), TIE_GAP + TIE_WIDTH + PSD_PAST_TIE)

    # Cont runs down both sides, 0.37 um off TRANS (npnG2.e). S is the strap beyond
    # the first emitter, and the strap on the far side is its twin.
    bottom, top = y + inner[1] - TIE_WIDTH + CONT_IN_ACTIV, y + inner[3] + TIE_WIDTH - CONT_IN_ACTIV
    straps = []
    for u0 in (inner[0] - TIE_WIDTH, inner[2]):
        spans = contact_row(drawing, x + sign * (u0 + TIE_WIDTH / 2), bottom, top)
        straps.append(box("Metal1", u0, spans[0][0] - y - M1_ENDCAP, u0 + TIE_WIDTH, spans[-1][1] - y + M1_ENDCAP))
    terminals["S"] = Terminal("Metal1", straps[0])
    terminals["S2"] = Terminal("Metal1", straps[1])

    # NET LABELS
    grid = drawing.spec["grid"]
    for name, net in labels.items():
        x0, y0, x1, y1 = terminals[name].box
        drawing.label(terminals[name].layer, net, (x0 + x1) / 2, round((y0 + y1) / 2 / grid) * grid)
    return terminals


def _ring(box, layer, inner, width):
    x0, y0, x1, y1 = inner
    box(layer, x0 - width, y0 - width, x1 + width, y0)
    box(layer, x0 - width, y1, x1 + width, y1 + width)
    box(layer, x0 - width, y0, x0, y1)
    box(layer, x1, y0, x1 + width, y1)

import gdsfactory as gf

from hilint import layers as layer_map
from hilint.spec import NM

# KIT RULES USED BY THE PRIMITIVES (SG13G2 layout rules, sections 5.8, 5.14 and 5.16)
CONT = 0.16          # Cnt.a
CONT_SPACE = 0.18    # Cnt.b
CONT_IN_ACTIV = 0.07  # Cnt.c
CONT_IN_POLY = 0.07  # Cnt.d
POLY_CONT_TO_ACTIV = 0.14  # Cnt.e
ACTIV_CONT_TO_POLY = 0.11  # Cnt.f
M1_ENDCAP = 0.05     # M1.c1
GATE_ENDCAP = 0.18   # Gat.c

_LAYERS = None
_SOURCE = None


def layers():
    """The layer map, with its PDK active in gdsfactory (which otherwise reads $PDK, the kit of the shell)."""
    global _LAYERS, _SOURCE
    if _LAYERS is None:
        _LAYERS, _SOURCE = layer_map.load()
        if _SOURCE == "ihp-gdsfactory":
            from ihp import PDK
            PDK.activate()
        else:
            gf.gpdk.PDK.activate()
    return _LAYERS


def layer_source():
    layers()
    return _SOURCE


def grid_nm(value, step_nm=5):
    nm = round(value * NM)
    if abs(value * NM - nm) > 1e-3 or nm % step_nm:
        raise ValueError(f"{value} um is off the {step_nm} nm grid")
    return nm


class Drawing:
    """A gdsfactory component drawn in um on the 5 nm grid."""

    def __init__(self, name, spec):
        self.spec = spec
        self.layers = layers()
        self.component = gf.Component(name=name)
        self.step = round(spec["grid"] * NM)

    def on_grid(self, value):
        """The value rounded to whole nm; raises where it is off the grid."""
        return grid_nm(value, self.step) / NM

    def box(self, layer, x0, y0, x1, y1):
        xs = sorted((self.on_grid(x0), self.on_grid(x1)))
        ys = sorted((self.on_grid(y0), self.on_grid(y1)))
        if xs[0] == xs[1] or ys[0] == ys[1]:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        points = [(xs[0], ys[0]), (xs[1], ys[0]), (xs[1], ys[1]), (xs[0], ys[1])]
        self.component.add_polygon(points, layer=self.layers[layer])

    def polygon(self, layer, points):
        self.component.add_polygon([(self.on_grid(x), self.on_grid(y)) for x, y in points],
                                   layer=self.layers[layer])

    def text(self, layer, text, x, y):
        self.component.add_label(text, position=(self.on_grid(x), self.on_grid(y)), layer=self.layers[layer])

    def label(self, layer, text, x, y):
        self.text(layer + ".text", text, x, y)

    def pin(self, layer, name, x0, y0, x1, y1, at=None):
        self.box(layer + ".pin", x0, y0, x1, y1)
        x, y = at if at else ((x0 + x1) / 2, (y0 + y1) / 2)
        self.label(layer, name, x, y)

    def write(self, path):
        self.component.write_gds(path)

    def write_and_free(self, path):
        """Writes the cell, then frees its name for another drawing of the same name."""
        self.write(path)
        name = self.component.name
        self.component.delete()
        return name


# CONTACTS

def contact_count(length):
    return int((length - CONT + 1e-9) // (CONT + CONT_SPACE)) + 1 if length >= CONT - 1e-9 else 0


def contact_row(drawing, x_centre, y0, y1):
    """A column of Cont centred on x, inside [y0, y1]; returns the contact y spans."""
    count = contact_count(y1 - y0)
    if count == 0:
        raise ValueError(f"no room for a contact between y {y0} and {y1}")
    span = count * CONT + (count - 1) * CONT_SPACE
    grid = drawing.spec["grid"]
    start = y0 + max(0, round(((y1 - y0) - span) / 2 / grid - 0.5)) * grid
    spans = []
    for index in range(count):
        bottom = drawing.on_grid(start + index * (CONT + CONT_SPACE))
        drawing.box("Cont", x_centre - CONT / 2, bottom, x_centre + CONT / 2, bottom + CONT)
        spans.append((bottom, drawing.on_grid(bottom + CONT)))
    return spans


def contact_line(drawing, y_centre, x0, x1, pitch, offset):
    """Cont on the track positions offset + k * pitch that fit inside [x0, x1]."""
    placed = []
    k = 0
    while True:
        x = offset + k * pitch
        if x - CONT / 2 >= x0 - 1e-9 and x + CONT / 2 <= x1 + 1e-9:
            drawing.box("Cont", x - CONT / 2, y_centre - CONT / 2, x + CONT / 2, y_centre + CONT / 2)
            placed.append(x)
        if x > x1:
            break
        k += 1
    return placed


# TRANSISTORS

END_SD = CONT_IN_ACTIV + CONT + ACTIV_CONT_TO_POLY     # Activ past the outer gates
SHARED_SD = ACTIV_CONT_TO_POLY + CONT + ACTIV_CONT_TO_POLY


def mos(drawing, x0, y0, y1, fingers, length):
    """Activ from x0 over [y0, y1] with vertical gates and contacted source/drain columns.

    Gates extend by Gat.c past both Activ edges; the cell joins them to pads.
    Each column gets a Metal1 strip over its contacts.
    Returns (gate left edges, source/drain contact centres, contact spans, right edge).
    """
    gates = []
    columns = [x0 + CONT_IN_ACTIV + CONT / 2]
    x = x0 + END_SD
    for finger in range(fingers):
        gates.append(drawing.on_grid(x))
        x += length
        if finger < fingers - 1:
            columns.append(x + ACTIV_CONT_TO_POLY + CONT / 2)
            x += SHARED_SD
    columns.append(x + ACTIV_CONT_TO_POLY + CONT / 2)
    x1 = drawing.on_grid(x + END_SD)
    drawing.box("Activ", x0, y0, x1, y1)
    for gate in gates:
        drawing.box("GatPoly", gate, y0 - GATE_ENDCAP, gate + length, y1 + GATE_ENDCAP)
    spans = None
    for column in columns:
        spans = contact_row(drawing, column, y0 + CONT_IN_ACTIV, y1 - CONT_IN_ACTIV)
        drawing.box("Metal1", column - CONT / 2, spans[0][0] - M1_ENDCAP,
                    column + CONT / 2, spans[-1][1] + M1_ENDCAP)
    return gates, [drawing.on_grid(c) for c in columns], spans, x1


def poly_pad(drawing, x_contact, y_contact):
    """Cont on GatPoly with the poly pad around it; returns the pad box."""
    half = CONT / 2
    drawing.box("Cont", x_contact - half, y_contact - half, x_contact + half, y_contact + half)
    pad = (x_contact - half - CONT_IN_POLY, y_contact - half - CONT_IN_POLY,
           x_contact + half + CONT_IN_POLY, y_contact + half + CONT_IN_POLY)
    drawing.box("GatPoly", *pad)
    return pad


def gate_pad(drawing, gate, length, x_contact, edge, above):
    """A contacted poly pad beyond the Activ edge at y = edge, joined to the gate.

    The contact keeps Cnt.e from the Activ, above or below it; returns its centre y.
    """
    offset = POLY_CONT_TO_ACTIV + CONT / 2
    y_contact = edge + offset if above else edge - offset
    pad = poly_pad(drawing, x_contact, y_contact)
    drawing.box("GatPoly", pad[2], pad[1], gate + length, pad[3])
    drawing.box("GatPoly", gate, min(edge, pad[1]), gate + length, max(edge, pad[3]))
    return y_contact

"""The kit's device PCells (library SG13_dev), drawn flat into a Drawing.

The kit's own generators draw the npn13G2V, the rppd resistor and the MOS
devices. What they leave out, a contacted substrate ring on the npn13G2V and a
gate contact on the MOS, is added here, with the kit's rules named where each
size is set (SG13G2 layout rules).
"""
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from hilint.draw import CONT, CONT_IN_POLY, M1_ENDCAP, POLY_CONT_TO_ACTIV, contact_row
from hilint.kit import pdk_root

LIBRARY = "SG13_dev"
DBU = 0.001

_LIBRARY = None
_CELLS = {}


class PCellError(ValueError):
    pass


@dataclass(frozen=True)
class Terminal:
    layer: str
    box: tuple   # x0, y0, x1, y1 in um


def library():
    """SG13_dev, registered by the kit's own Python package."""
    global _LIBRARY
    if _LIBRARY is None:
        klayout = os.path.join(pdk_root(), "libs.tech", "klayout", "python")
        if not os.path.isdir(klayout):
            raise PCellError(f"no KLayout PCell library at {klayout}")
        for path in (klayout, os.path.join(klayout, "pycell4klayout-api", "source", "python")):
            if path not in sys.path:
                sys.path.insert(0, path)
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        _LIBRARY = db.Library.library_by_name(LIBRARY)
        if _LIBRARY is None:
            raise PCellError(f"the kit's package did not register {LIBRARY}")
    return _LIBRARY


def pcell(name, params):
    """The flattened cell of one PCell variant, cached by its parameters."""
    key = (name, tuple(sorted(params.items())))
    if key not in _CELLS:
        declaration = library().layout().pcell_declaration(name)
        if declaration is None:
            raise PCellError(f"{LIBRARY} has no PCell {name}")
        known = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
        if unknown := set(params) - set(known):
            raise PCellError(f"{name} has no parameter {', '.join(sorted(unknown))}")
        known.update(params)
        layout = db.Layout()
        layout.dbu = DBU
        layout.technology_name = "sg13g2"
        top = layout.create_cell(name)
        variant = layout.create_cell(name, LIBRARY, known)
        if variant is None:
            raise PCellError(f"{name} could not be drawn with {params}")
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        top.flatten(True)
        if top.bbox().empty():
            raise PCellError(f"{name} drew nothing with {params}")
        _CELLS[key] = (layout, top)
    return _CELLS[key]


def place(drawing, name, params, x, y):
    """Copies the PCell's shapes into the drawing with its origin at (x, y)."""
    layout, top = pcell(name, params)
    target = drawing.component.kcl.layout
    cell = drawing.component.kdb_cell
    itrans = db.ICplxTrans(db.Trans(round(x / DBU), round(y / DBU)))
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        if shapes.is_empty():
            continue
        info = layout.get_info(index)
        cell.shapes(target.layer(info.layer, info.datatype)).insert(shapes, itrans)
    return bbox(name, params)


def bbox(name, params):
    _, top = pcell(name, params)
    box = top.dbbox()
    return box.left, box.bottom, box.right, box.top


def _box(drawing, layer, x0, y0, x1, y1):
    drawing.box(layer, x0, y0, x1, y1)
    return tuple(drawing.on_grid(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


# NPN13G2V
# The PCell draws a 0.5 um Activ ring in pSD around TRANS with no contacts; its
# two vertical legs get Cont and Metal1 here, which ties the substrate.
V_RING = 0.2, 0.7          # ring leg, from the PCell's outer edge
M1_SPACE = 0.18           # M1.b, from the strips that run to the Activ edge
V_EMITTER_PITCH = 2.34


def npn13g2v(drawing, x, y, nx, le, labels=None):
    """An npn13G2V centred on x with its PCell's bottom edge on y; returns {terminal: Terminal}.

    The device is symmetric about x, so a mirrored pair needs no mirrored drawing.
    """
    params = {"Nx": nx, "le": f"{le}u"}
    x0_, y0_, x1_, y1_ = bbox("npn13G2V", params)
    width = x1_ - x0_
    left = drawing.on_grid(x - width / 2)
    place(drawing, "npn13G2V", params, left, y)
    u = lambda value: left + value     # noqa: E731
    emitter_top = 2.82 + le + 0.56
    terminals = {
        "C": Terminal("Metal1", (u(2.7), y + emitter_top + 0.72, u(width - 2.7), y + emitter_top + 1.37)),
        "B": Terminal("Metal1", (u(3.345), y + 1.45, u(width - 3.345), y + 2.1)),
        "E": Terminal("Metal2", (u(2.7), y + 2.82, u(width - 2.7), y + emitter_top)),
    }
    straps = []
    for leg in (V_RING, (width - V_RING[1], width - V_RING[0])):
        centre = u((leg[0] + leg[1]) / 2)
        spans = contact_row(drawing, centre, y + V_RING[0] + 0.07, y1_ + y - V_RING[0] - 0.07)
        straps.append(_box(drawing, "Metal1", u(leg[0]), spans[0][0] - M1_ENDCAP, u(leg[1]),
                           spans[-1][1] + M1_ENDCAP))
    terminals["S"] = Terminal("Metal1", straps[0])
    terminals["S2"] = Terminal("Metal1", straps[1])
    _labels(drawing, terminals, labels)
    return terminals


def npn13g2v_size(nx, le):
    x0, y0, x1, y1 = bbox("npn13G2V", {"Nx": nx, "le": f"{le}u"})
    return x1 - x0, y1 - y0


# RPPD
# The PCell draws the body from (0, 0) to (w, l) with a contacted Metal1 head
# beyond each end.
def rppd(drawing, x, y, w, l, labels=None):
    """An rppd whose body is centred on x and starts at y; returns {"A": bottom head, "B": top head}."""
    params = {"w": f"{w}u", "l": f"{l}u"}
    left = drawing.on_grid(x - w / 2)
    place(drawing, "rppd", params, left, y)
    terminals = {
        "A": Terminal("Metal1", (left + 0.02, y - 0.43, left + w - 0.02, y - 0.13)),
        "B": Terminal("Metal1", (left + 0.02, y + l + 0.13, left + w - 0.02, y + l + 0.43)),
    }
    _labels(drawing, terminals, labels)
    return terminals


def rppd_size(w, l):
    x0, y0, x1, y1 = bbox("rppd", {"w": f"{w}u", "l": f"{l}u"})
    return x1 - x0, y0, y1


# MOS
# The PCells draw vertical gates over Activ from y = 0 to w/ng, with a Metal1
# strip on each source and drain column and no gate contact. The gates are
# joined here by a poly bar above the Activ that carries one contact per gate.
def mos(drawing, kind, x, y, w, l, ng, labels=None):
    """A kit MOS (nmos, pmos, nmosHV) with its Activ's left edge on x and bottom on y.

    Returns {"S": [strips], "D": [strips], "G": pad} as Terminals; the columns
    alternate source, drain, source from the left.
    """
    params = {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
    place(drawing, kind, params, x, y)
    finger = w / ng
    layout, top = pcell(kind, params)
    strips = sorted(_merged(layout, top, (8, 0)), key=lambda box: box[0])
    gates = sorted(_merged(layout, top, (5, 0)), key=lambda box: box[0])
    if len(strips) != ng + 1 or len(gates) != ng:
        raise PCellError(f"{kind} drew {len(strips)} strips and {len(gates)} gates for ng={ng}")
    columns = [Terminal("Metal1", (x + a, y + b, x + c, y + d)) for a, b, c, d in strips]
    # Gate bar: each contact keeps Cnt.e from the Activ and sits in a poly pad
    # with Cnt.d around it; the bar joins the pads over the gates.
    half = CONT / 2 + CONT_IN_POLY
    y_contact = y + finger + M1_SPACE + CONT / 2
    centres = [drawing.on_grid(x + (a + c) / 2) for a, _, c, _ in gates]
    drawing.box("GatPoly", min(x + gates[0][0], centres[0] - half), y_contact - half,
                max(x + gates[-1][2], centres[-1] + half), y_contact + half)
    for (a, b, c, d), centre in zip(gates, centres):
        drawing.box("GatPoly", x + a, y + d - 0.01, x + c, y_contact)
        drawing.box("Cont", centre - CONT / 2, y_contact - CONT / 2, centre + CONT / 2, y_contact + CONT / 2)
    # Metal1 over the contacts, tall enough for M1.d (0.09 um2)
    pad = _box(drawing, "Metal1", centres[0] - CONT / 2 - M1_ENDCAP, y_contact - CONT / 2,
               centres[-1] + CONT / 2 + M1_ENDCAP, y_contact + CONT / 2 + 0.2)
    terminals = {"S": columns[0::2], "D": columns[1::2], "G": Terminal("Metal1", pad)}
    if labels:
        _labels(drawing, {"S": columns[0], "D": columns[1], "G": terminals["G"]}, labels)
    return terminals


# SUBSTRATE AND WELL TIES
def tap(drawing, kind, x, y, w, l, labels=None):
    """A ptap1 or ntap1 with its Activ's lower left corner on (x, y); returns {"T": its Metal1}."""
    params = {"w": f"{w}u", "l": f"{l}u"}
    place(drawing, kind, params, x, y)
    layout, top = pcell(kind, params)
    metal = _merged(layout, top, (8, 0))
    if len(metal) != 1:
        raise PCellError(f"{kind} drew {len(metal)} Metal1 shapes")
    a, b, c, d = metal[0]
    terminals = {"T": Terminal("Metal1", (x + a, y + b, x + c, y + d))}
    _labels(drawing, terminals, labels)
    return terminals


def _merged(layout, top, layer):
    region = db.Region(top.shapes(layout.layer(*layer))).merged()
    return [(p.bbox().left * DBU, p.bbox().bottom * DBU, p.bbox().right * DBU, p.bbox().top * DBU)
            for p in region.each()]


def _labels(drawing, terminals, labels):
    for name, net in (labels or {}).items():
        if name not in terminals:
            raise PCellError(f"no terminal {name}")
        x0, y0, x1, y1 = terminals[name].box
        grid = drawing.spec["grid"]
        drawing.label(terminals[name].layer, net, round((x0 + x1) / 2 / grid) * grid,
                      round((y0 + y1) / 2 / grid) * grid)

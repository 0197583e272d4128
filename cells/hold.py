import math
from dataclasses import dataclass

from hilint.draw import (ACTIV_CONT_TO_POLY, CONT, CONT_IN_ACTIV, CONT_IN_POLY, END_SD, GATE_ENDCAP, M1_ENDCAP,
                         POLY_CONT_TO_ACTIV, SHARED_SD, contact_row, poly_pad)
from hilint.frame import Frame

# KIT RULES (SG13G2 layout rules, sections 5.8 and 5.16)
POLY_SPACE = 0.18    # Gat.b
POLY_TO_ACTIV = 0.07  # Gat.d
M1_SPACE = 0.18      # M1.b
EDGE_MARGIN = 0.09   # half of M1.b, kept from the cell's side boundaries

HALF = CONT / 2
PAD_HALF = HALF + CONT_IN_POLY
CONTACT_ACTIV = CONT + 2 * CONT_IN_ACTIV   # least Activ that holds a contact


@dataclass(frozen=True)
class Stage:
    wn: float
    wp: float
    length: float
    fingers: int = 1
    p_length: float = None           # the PMOS gate's, where it differs from the NMOS gate's

    @property
    def lp(self):
        return self.length if self.p_length is None else self.p_length

    @property
    def span(self):
        return max(self.length, self.lp)

    def devices(self):
        return f"N {self.wn:.2f}/{self.length:.2f} P {self.wp:.2f}/{self.lp:.2f}" + (
            f" x{self.fingers}" if self.fingers > 1 else "")


@dataclass(frozen=True)
class Unit:
    """A slow inverter (one long gate) driving a fast one, sharing a source column."""
    slow: Stage
    fast: Stage


def contacted(width):
    return max(width, CONTACT_ACTIV)


def narrow(stage):
    return min(stage.wn, stage.wp) < CONTACT_ACTIV - 1e-9


def drain_end(stage):
    """Activ from the slow stage's left edge to its gate. A device narrower than a contact
    widens to hold it, and the step keeps Gat.d from the gate."""
    if not narrow(stage):
        return END_SD
    return CONT_IN_ACTIV + CONT + max(ACTIV_CONT_TO_POLY, CONT_IN_ACTIV + POLY_TO_ACTIV)


def shared_width(unit):
    # Where the two stages differ in width, the Activ steps inside the shared
    # column, Gat.d from the slow gate, and its contacts keep Cnt.c from the step.
    same = unit.slow.wn == unit.fast.wn and unit.slow.wp == unit.fast.wp
    return SHARED_SD if same else POLY_TO_ACTIV + CONT_IN_ACTIV + CONT + ACTIV_CONT_TO_POLY


def first_pad_x(spec):
    """Centre of the A pad contact: its poly keeps Gat.d from the ring's left stripe."""
    return spec.rings["ptap"]["min_width"] + POLY_TO_ACTIV + PAD_HALF


def pad_to_activ():
    """From a pad contact's centre to the Activ of its slow stage: the pad strap,
    M1 space, and the drain strap over its contact column."""
    return HALF + M1_SPACE - CONT_IN_ACTIV


def unit_width(unit):
    slow, fast = unit.slow, unit.fast
    if narrow(fast):
        raise ValueError("the output stage is narrower than a contact")
    if fast.lp != fast.length:
        raise ValueError("the output stage has one gate length in both rows")
    return (drain_end(slow) + slow.span + shared_width(unit) + fast.fingers * fast.length
            + (fast.fingers - 1) * SHARED_SD + END_SD)


def required_width(spec, units):
    """Least cell width for the chain, from the left ring stripe to the right one."""
    ring = spec.rings["ptap"]
    x = first_pad_x(spec) + pad_to_activ()
    for index, unit in enumerate(units):
        if index:
            x += POLY_TO_ACTIV + PAD_HALF + pad_to_activ()
        x += unit_width(unit)
    return round(x + ring["space"] + ring["min_width"], 6)


def draw(spec, name, sites, units):
    frame = Frame(spec, sites)
    needed = required_width(spec, units)
    if needed > frame.width + 1e-9:
        raise ValueError(f"{name}: the chain needs {needed} um, more than {sites} sites ({frame.width} um)")
    cell = frame.new_drawing(name)
    frame.draw(cell)

    nmos_top = spec["devices"]["nmos_y"][1]
    pmos_bottom = spec["devices"]["pmos_y"][0]
    vss_y, vdd_y = spec["rails"]["vss_y"], spec["rails"]["vdd_y"]
    n_pad_y = nmos_top + POLY_TO_ACTIV + PAD_HALF
    p_pad_y = pmos_bottom - POLY_TO_ACTIV - PAD_HALF
    if abs(n_pad_y - nmos_top - POLY_CONT_TO_ACTIV - HALF) > 1e-9:
        raise ValueError(f"{name}: pad contact off Cnt.e")
    middle_y = round(5 * spec["track_pitch"], 6)     # track 5, between the rings' inner edges
    strap_low, strap_high = n_pad_y - HALF - M1_ENDCAP, p_pad_y + HALF + M1_ENDCAP
    # rail straps of shared columns stop M1.b short of the pad straps
    n_limit = strap_low - M1_SPACE - M1_ENDCAP
    p_limit = strap_high + M1_SPACE + M1_ENDCAP

    def column(x, wn, wp, n_cap=None, p_cap=None):
        """Contacts of one source or drain column in both rows; the M1 spans (n, p)."""
        n_high = min(nmos_top - CONT_IN_ACTIV, n_cap) if n_cap else nmos_top - CONT_IN_ACTIV
        p_low = max(pmos_bottom + CONT_IN_ACTIV, p_cap) if p_cap else pmos_bottom + CONT_IN_ACTIV
        n_spans = contact_row(cell, x, nmos_top - wn + CONT_IN_ACTIV, n_high)
        p_spans = contact_row(cell, x, p_low, pmos_bottom + wp - CONT_IN_ACTIV)
        return ((n_spans[0][0] - M1_ENDCAP, n_spans[-1][1] + M1_ENDCAP),
                (p_spans[0][0] - M1_ENDCAP, p_spans[-1][1] + M1_ENDCAP))

    def to_rails(x, spans):
        cell.box("Metal1", x - HALF, vss_y, x + HALF, spans[0][1])
        cell.box("Metal1", x - HALF, spans[1][0], x + HALF, vdd_y)

    def drain(x, spans):
        cell.box("Metal1", x - HALF, spans[0][0], x + HALF, spans[1][1])

    def pad_strap(x):
        poly_pad(cell, x, n_pad_y)
        poly_pad(cell, x, p_pad_y)
        cell.box("Metal1", x - HALF, strap_low, x + HALF, strap_high)

    def gate(x, stage, band_left):
        """A gate in both rows, joined to the pad bands above the NMOS and below the PMOS.
        A shorter PMOS gate sits at the drain side, and its source runs on to the shared column."""
        cell.box("GatPoly", x, nmos_top - stage.wn - GATE_ENDCAP, x + stage.length, n_pad_y + PAD_HALF)
        cell.box("GatPoly", x, p_pad_y - PAD_HALF, x + stage.lp, pmos_bottom + stage.wp + GATE_ENDCAP)
        cell.box("GatPoly", band_left, n_pad_y - PAD_HALF, x + stage.length, n_pad_y + PAD_HALF)
        cell.box("GatPoly", band_left, p_pad_y - PAD_HALF, x + stage.lp, p_pad_y + PAD_HALF)

    def middle(x0, x1):
        cell.box("Metal1", x0 - HALF, middle_y - HALF, x1 + HALF, middle_y + HALF)

    # UNITS
    pad_x = first_pad_x(spec)
    first_pad = pad_x
    last_drain = None
    for index, unit in enumerate(units):
        slow, fast = unit.slow, unit.fast
        if index:
            pad_x = cell.on_grid(activ_end + POLY_TO_ACTIV + PAD_HALF)
            middle(last_drain, pad_x)
        pad_strap(pad_x)
        x0 = cell.on_grid(pad_x + pad_to_activ())

        # slow stage: drain, long gate, then the shared source
        drain_x = cell.on_grid(x0 + CONT_IN_ACTIV + HALF)
        slow_gate = cell.on_grid(x0 + drain_end(slow))
        slow_end = slow_gate + slow.span
        shared = shared_width(unit)
        fast_gate = cell.on_grid(slow_end + shared)
        if shared == SHARED_SD:
            source_x = cell.on_grid(slow_end + ACTIV_CONT_TO_POLY + HALF)
            step = None
        elif fast.wn >= slow.wn and fast.wp >= slow.wp:
            step = cell.on_grid(slow_end + POLY_TO_ACTIV)
            source_x = cell.on_grid(step + CONT_IN_ACTIV + HALF)
        elif fast.wn <= slow.wn and fast.wp <= slow.wp:
            step = cell.on_grid(fast_gate - POLY_TO_ACTIV)
            source_x = cell.on_grid(step - CONT_IN_ACTIV - HALF)
        else:
            raise ValueError(f"{name}: one stage must be at least as wide as the other in both rows")

        # fast stage columns: drain after each even finger, source after each odd one
        gates, columns = [], []
        x = fast_gate
        for finger in range(fast.fingers):
            gates.append(cell.on_grid(x))
            x += fast.length
            columns.append(cell.on_grid(x + ACTIV_CONT_TO_POLY + HALF))
            x += SHARED_SD
        activ_end = cell.on_grid(gates[-1] + fast.length + END_SD)

        # ACTIV
        split = step if step is not None else source_x
        pieces = [(x0, split, slow.wn, slow.wp), (split, activ_end, fast.wn, fast.wp)]
        if narrow(slow):
            drain_step = cell.on_grid(slow_gate - POLY_TO_ACTIV)
            pieces[:1] = [(x0, drain_step, contacted(slow.wn), contacted(slow.wp)),
                          (drain_step, split, slow.wn, slow.wp)]
        for low, high, top_n, top_p in pieces:
            cell.box("Activ", low, nmos_top - top_n, high, nmos_top)
            cell.box("Activ", low, pmos_bottom, high, pmos_bottom + top_p)

        # POLY
        gate(slow_gate, slow, pad_x - PAD_HALF)
        fast_pad = cell.on_grid(slow_end + POLY_SPACE + PAD_HALF)
        for x in gates:
            gate(x, fast, fast_pad - PAD_HALF)
        if len(gates) > 1:
            for y in (n_pad_y, p_pad_y):
                cell.box("GatPoly", gates[0], y - PAD_HALF, gates[-1] + fast.length, y + PAD_HALF)
        pad_strap(fast_pad)

        # METAL1
        wide_n, wide_p = contacted(max(slow.wn, fast.wn)), contacted(max(slow.wp, fast.wp))
        drain(drain_x, column(drain_x, contacted(slow.wn), contacted(slow.wp)))
        to_rails(source_x, column(source_x, wide_n, wide_p, n_limit, p_limit))
        middle(drain_x, fast_pad)
        drains = columns[0::2]
        for number, x in enumerate(columns):
            if number % 2:
                to_rails(x, column(x, fast.wn, fast.wp, n_limit, p_limit))
            else:
                drain_spans = column(x, fast.wn, fast.wp)
                drain(x, drain_spans)
        if len(drains) > 1:
            middle(drains[0], drains[-1])
        if fast_pad + HALF + M1_SPACE > drains[0] - HALF + 1e-9:
            raise ValueError(f"{name}: pad strap at x {fast_pad} too near the drain at {drains[0]}")
        last_drain = drains[-1]

    pins(cell, frame, name, first_pad, (strap_low, strap_high), last_drain, (drain_spans[0][0], drain_spans[1][1]))
    return cell


def pins(cell, frame, name, a_pad, a_span, x_drain, x_span):
    """A on the pad strap at x = a_pad and X on the drain strap at x = x_drain, each a 0.16 um
    strap with a bump over a crossing of track 5, so that no strap is wider than 0.3 um along
    the drain beside it (M1.e)."""
    spec = frame.spec
    via1 = spec["pins"]["via1"]
    room_x = via1["size"] / 2 + via1["enclosure"]
    room_y = via1["size"] / 2 + via1["endcap"]
    pitch, offset = spec["vertical_tracks"]["pitch"], spec["vertical_tracks"]["offset"]
    middle_y = round(5 * spec["track_pitch"], 6)

    a_box = (offset - room_x, middle_y - room_y, a_pad + HALF, middle_y + room_y)
    if a_box[0] < EDGE_MARGIN - 1e-9:
        raise ValueError(f"{name}: A pin at x {a_box[0]}, nearer the boundary than {EDGE_MARGIN}")
    cell.box("Metal1", *a_box)
    cell.box("Metal1.pin", a_pad - HALF, a_span[0], a_pad + HALF, a_span[1])
    cell.pin("Metal1", "A", *a_box, at=(offset, middle_y))

    x_track = offset + pitch * math.ceil(round((x_drain + HALF - offset) / pitch, 6))
    x_box = (x_drain - HALF, middle_y - room_y, x_track + room_x, middle_y + room_y)
    if x_box[2] > frame.width - EDGE_MARGIN + 1e-9:
        raise ValueError(f"{name}: X pin ends at x {x_box[2]}, nearer the boundary than {EDGE_MARGIN}")
    cell.box("Metal1", *x_box)
    cell.box("Metal1.pin", x_drain - HALF, x_span[0], x_drain + HALF, x_span[1])
    cell.pin("Metal1", "X", *x_box, at=(x_track, middle_y))

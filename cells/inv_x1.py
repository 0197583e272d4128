from dataclasses import dataclass

from hilint.draw import CONT, M1_ENDCAP, gate_pad, mos
from hilint.frame import Frame

SITES = 4
WN = 0.74
WP = 1.12
LENGTH = 0.13
ACTIV_X = 0.54
X_PAD = 0.72


@dataclass
class Pair:
    n_spans: list
    p_spans: list
    n_pad_y: float
    p_pad_y: float
    source: float
    drain: float


def pair(spec, cell, frame, name):
    """The NMOS and PMOS on one column, their gate pads and their sources on the rails."""
    n_low, n_high, p_low, p_high = frame.device_rows(name, WN, WP)

    # DEVICES
    n_gates, n_columns, n_spans, _ = mos(cell, ACTIV_X, n_low, n_high, 1, LENGTH)
    _, p_columns, p_spans, _ = mos(cell, ACTIV_X, p_low, p_high, 1, LENGTH)
    gate = n_gates[0]

    # GATE PADS
    # The pads sit over the source side so that the gate strap clears the drain strap.
    n_pad_y = gate_pad(cell, gate, LENGTH, X_PAD, n_high, above=True)
    p_pad_y = gate_pad(cell, gate, LENGTH, X_PAD, p_low, above=False)

    # SOURCES TO RAILS
    half = CONT / 2
    source, drain = n_columns
    cell.box("Metal1", source - half, spec["rails"]["vss_y"], source + half, n_spans[-1][1] + M1_ENDCAP)
    cell.box("Metal1", source - half, p_spans[0][0] - M1_ENDCAP, source + half, spec["rails"]["vdd_y"])
    return Pair(n_spans, p_spans, n_pad_y, p_pad_y, source, drain)


def draw(spec):
    frame = Frame(spec, SITES)
    cell = frame.new_drawing("inv_x1")
    frame.draw(cell)
    devices = pair(spec, cell, frame, "inv_x1")
    half = CONT / 2
    x_pad, drain = X_PAD, devices.drain
    n_pad_y, p_pad_y, n_spans, p_spans = devices.n_pad_y, devices.p_pad_y, devices.n_spans, devices.p_spans

    # PIN GEOMETRY
    via1 = spec["pins"]["via1"]
    room = via1["size"] / 2 + via1["enclosure"]     # Via1 room either side of a track
    label_y = round(5 * spec["track_pitch"], 6)     # track 5, inside both straps

    # A STRAP
    # Kept under 0.3 um wide, so Y needs only M1.b (0.18) and not M1.e (0.22).
    a_box = (x_pad - half - M1_ENDCAP, n_pad_y - half, drain - room - 0.21, p_pad_y + half)
    cell.box("Metal1", *a_box)
    cell.pin("Metal1", "A", *a_box, at=(x_pad, label_y))

    # Y STRAP
    # Wide enough for a Via1 on track x = 1.2 with its enclosure.
    y_box = (drain - room, n_spans[0][0] - M1_ENDCAP, drain + room, p_spans[-1][1] + M1_ENDCAP)
    cell.box("Metal1", *y_box)
    cell.pin("Metal1", "Y", *y_box, at=(drain, label_y))
    return cell

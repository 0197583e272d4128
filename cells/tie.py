from hilint.draw import CONT, M1_ENDCAP, gate_pad, mos
from hilint.frame import Frame

SITES = 4
WN = 0.74
WP = 1.12
LENGTH = 0.13
ACTIV_X = 0.54
X_PAD = 0.72


def draw(spec, name, high):
    """A tie cell: one device diode-connected, whose gate node biases the output device.

    tie_hi (high) has the NMOS as the diode and the PMOS drives Y to VDD; tie_lo the reverse.
    The devices sit where inv_x1's do, and the common gate node has no pin.
    """
    frame = Frame(spec, SITES)
    cell = frame.new_drawing(name)
    frame.draw(cell)
    n_low, n_high, p_low, p_high = frame.device_rows(name, WN, WP)

    # DEVICES
    n_gates, n_columns, n_spans, _ = mos(cell, ACTIV_X, n_low, n_high, 1, LENGTH)
    _, p_columns, p_spans, _ = mos(cell, ACTIV_X, p_low, p_high, 1, LENGTH)
    gate = n_gates[0]
    half = CONT / 2
    n_pad_y = gate_pad(cell, gate, LENGTH, X_PAD, n_high, above=True)
    p_pad_y = gate_pad(cell, gate, LENGTH, X_PAD, p_low, above=False)

    # SOURCES TO RAILS
    source, drain = n_columns
    cell.box("Metal1", source - half, spec["rails"]["vss_y"], source + half, n_spans[-1][1] + M1_ENDCAP)
    cell.box("Metal1", source - half, p_spans[0][0] - M1_ENDCAP, source + half, spec["rails"]["vdd_y"])

    # GATE NODE
    # The gate strap of both devices, joined to the diode's drain.
    via1 = spec["pins"]["via1"]
    room = via1["size"] / 2 + via1["enclosure"]
    gate_box = (X_PAD - half - M1_ENDCAP, n_pad_y - half, drain - room - 0.21, p_pad_y + half)
    cell.box("Metal1", *gate_box)
    # The diode's drain strip runs on to its gate pad's height and a bar joins it to the strap.
    if high:
        pad_y, strip_end = n_pad_y, n_spans[-1][1] + M1_ENDCAP
    else:
        pad_y, strip_end = p_pad_y, p_spans[0][0] - M1_ENDCAP
    cell.box("Metal1", drain - half, min(strip_end, pad_y + half), drain + half, max(strip_end, pad_y - half))
    cell.box("Metal1", gate_box[2] - 0.01, pad_y - half, drain + half, pad_y + half)

    # Y STRAP
    # Over the output device's drain only, wide enough for a Via1 on track x = 1.2.
    spans, track = (p_spans, 8) if high else (n_spans, 2)
    y_box = (drain - room, spans[0][0] - M1_ENDCAP, drain + room, spans[-1][1] + M1_ENDCAP)
    cell.box("Metal1", *y_box)
    cell.pin("Metal1", "Y", *y_box, at=(drain, round(track * spec["track_pitch"], 6)))
    return cell

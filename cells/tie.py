from cells.inv_x1 import SITES, X_PAD, pair
from hilint.draw import CONT, M1_ENDCAP
from hilint.frame import Frame


def draw(spec, name, high):
    """A tie cell: one device diode-connected, whose gate node biases the output device.

    tie_hi (high) has the NMOS as the diode and the PMOS drives Y to VDD; tie_lo the reverse.
    The devices are inv_x1's, and the common gate node has no pin.
    """
    frame = Frame(spec, SITES)
    cell = frame.new_drawing(name)
    frame.draw(cell)
    devices = pair(spec, cell, frame, name)
    half = CONT / 2
    n_spans, p_spans, drain = devices.n_spans, devices.p_spans, devices.drain
    n_pad_y, p_pad_y = devices.n_pad_y, devices.p_pad_y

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

from hilint.draw import CONT, M1_ENDCAP, gate_pad, mos, poly_pad
from hilint.frame import Frame

SITES = 9
WN = 0.74            # per finger, as inv_x1
WP = 1.12
LENGTH = 0.13
FINGERS = 4          # output stage, four times the inv_x1 drive
FIRST_X = 0.48       # Activ of the input stage, 0.33 um from the ring leg
SECOND_X = 1.50      # Activ of the output stage, Act.b from the first; puts X on track x = 2.16
PAD_SPACE = 0.18     # Gat.b


def draw(spec):
    frame = Frame(spec, SITES)
    cell = frame.new_drawing("buf_x4")
    frame.draw(cell)

    n_low, n_high, p_low, p_high = frame.device_rows("buf_x4", WN, WP)

    # DEVICES
    # The input stage (A to net n1) and the output stage (n1 to X) have their
    # own Activ, so that n1 never has to cross the A strap.
    first_gates, first_n, n_spans, _ = mos(cell, FIRST_X, n_low, n_high, 1, LENGTH)
    _, _, p_spans, _ = mos(cell, FIRST_X, p_low, p_high, 1, LENGTH)
    second_gates, second_n, _, right = mos(cell, SECOND_X, n_low, n_high, FINGERS, LENGTH)
    mos(cell, SECOND_X, p_low, p_high, FINGERS, LENGTH)
    if right + spec.rings["ptap"]["space"] > frame.width - spec.rings["ptap"]["min_width"] + 1e-9:
        raise ValueError(f"buf_x4: output stage ends at x {right}, too near the ring")
    sources = [first_n[0]] + second_n[0::2]
    drains = second_n[1::2]
    n1_x = first_n[1]
    half = CONT / 2
    n_bottom, n_top = n_spans[0][0] - M1_ENDCAP, n_spans[-1][1] + M1_ENDCAP
    p_bottom, p_top = p_spans[0][0] - M1_ENDCAP, p_spans[-1][1] + M1_ENDCAP

    # INPUT GATE PADS
    # As in inv_x1, over the source side so that the A strap clears n1.
    x_pad = FIRST_X + 0.18
    n_pad_y = gate_pad(cell, first_gates[0], LENGTH, x_pad, n_high, above=True)
    p_pad_y = gate_pad(cell, first_gates[0], LENGTH, x_pad, p_low, above=False)

    # OUTPUT GATE BARS
    # One poly bar per row joins the four gates; its contact sits between the
    # stages, a poly space from the input gate.
    poly_side = 0.07 + half
    x_bar = first_gates[0] + LENGTH + PAD_SPACE + poly_side
    last = second_gates[-1] + LENGTH
    for y in (n_pad_y, p_pad_y):
        pad = poly_pad(cell, x_bar, y)
        cell.box("GatPoly", pad[2], pad[1], last, pad[3])
        low, high = (n_high, pad[3]) if y == n_pad_y else (pad[1], p_low)
        for gate in second_gates:
            cell.box("GatPoly", gate, low, gate + LENGTH, high)

    # SOURCES TO RAILS
    for x in sources:
        cell.box("Metal1", x - half, spec["rails"]["vss_y"], x + half, n_top)
        cell.box("Metal1", x - half, p_bottom, x + half, spec["rails"]["vdd_y"])

    # NET n1
    # Drain strap of the input stage, joined to both bar contacts.
    cell.box("Metal1", n1_x - half, n_bottom, n1_x + half, p_top)
    for y in (n_pad_y, p_pad_y):
        cell.box("Metal1", n1_x - half, y - half, x_bar + half + M1_ENDCAP, y + half)

    # A STRAP
    # Kept under 0.3 um wide, so n1 needs only M1.b (0.18) and not M1.e (0.22).
    via1 = spec["pins"]["via1"]
    room = via1["size"] / 2 + via1["enclosure"]     # Via1 room either side of a track
    label_y = round(5 * spec["track_pitch"], 6)     # track 5, inside both straps
    a_track = spec["vertical_tracks"]["offset"] + spec["vertical_tracks"]["pitch"]
    a_box = (x_pad - half - M1_ENDCAP, n_pad_y - half, a_track + room, p_pad_y + half)
    cell.box("Metal1", *a_box)
    cell.pin("Metal1", "A", *a_box, at=(a_track, label_y))

    # OUTPUT DRAINS
    # Each drain strap is wide enough for Via1; a bar between the rows joins them.
    for x in drains:
        cell.box("Metal1", x - room, n_bottom, x + room, p_top)
    bar = (drains[0] - room, label_y - room, drains[-1] + room, label_y + room)
    cell.box("Metal1", *bar)

    # X PIN
    # Metal2 on the vertical track over the first drain, with a Via1 on every
    # horizontal track that the strap holds.
    x_track = drains[0]
    pitch = spec["track_pitch"]
    size = via1["size"]
    vias = [k * pitch for k in range(1, 11)
            if n_bottom + M1_ENDCAP <= k * pitch - size / 2 and k * pitch + size / 2 <= p_top - M1_ENDCAP]
    for y in vias:
        cell.box("Via1", x_track - size / 2, y - size / 2, x_track + size / 2, y + size / 2)
    endcap = via1["endcap"]
    m2_half = round(size / 2 + 0.005, 6)            # M2.c
    x_box = (x_track - m2_half, vias[0] - size / 2 - endcap, x_track + m2_half, vias[-1] + size / 2 + endcap)
    cell.box("Metal2", *x_box)
    cell.pin("Metal2", "X", *x_box, at=(x_track, label_y))
    return cell

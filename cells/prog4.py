import math
from dataclasses import dataclass

from cells import hold
from cells.hold import HALF, M1_SPACE, PAD_HALF, POLY_TO_ACTIV, Stage, first_pad_x, pad_to_activ
from hilint.draw import END_SD, M1_ENDCAP, gate_pad, mos
from hilint.frame import Frame

ACTIV_SPACE = 0.21   # Act.b (SG13G2 layout rules, section 5.3)
PAD_TO_ACTIV = pad_to_activ()


@dataclass(frozen=True)
class Sizes:
    stage: Stage          # input inverter, A to n1
    varactor_w: float     # one unit on S0, two on S1, gate on n1
    varactor_l: float
    output: Stage = Stage(wn=0.74, wp=1.12, length=0.13)   # n1 to X, as inv_x1

    def devices(self):
        return (f"{self.stage.devices()}; varactors {self.varactor_w:.2f}/{self.varactor_l:.2f} on S0, "
                f"{2 * self.varactor_w:.2f}/{self.varactor_l:.2f} on S1; {self.output.devices()}")


def island(length):
    """Activ of one device with a contacted column each side."""
    return END_SD + length + END_SD


def layout_x(spec, sizes):
    """Left edges of the input inverter, the S0 and S1 varactors and the output inverter's
    pad and Activ, and the right edge of the last Activ."""
    x_input = first_pad_x(spec) + PAD_TO_ACTIV
    x_s0 = x_input + island(sizes.stage.span) + ACTIV_SPACE
    x_s1 = x_s0 + island(sizes.varactor_l) + ACTIV_SPACE
    pad = x_s1 + island(sizes.varactor_l) + POLY_TO_ACTIV + PAD_HALF
    x_output = pad + PAD_TO_ACTIV
    return x_input, x_s0, x_s1, pad, x_output, x_output + island(sizes.output.length)


def required_width(spec, sizes):
    ring = spec.rings["ptap"]
    return round(layout_x(spec, sizes)[-1] + ring["space"] + ring["min_width"], 6)


def sites(spec, sizes):
    return math.ceil(round(required_width(spec, sizes) / spec.site_width, 6))


def draw(spec, name, site_count, sizes):
    frame = Frame(spec, site_count)
    needed = required_width(spec, sizes)
    if needed > frame.width + 1e-9:
        raise ValueError(f"{name}: the cell needs {needed} um, more than {site_count} sites ({frame.width} um)")
    if 2 * sizes.varactor_w > spec["devices"]["pmos_y"][1] - spec["devices"]["pmos_y"][0] + 1e-9:
        raise ValueError(f"{name}: the S1 varactor ({2 * sizes.varactor_w} um) does not fit the PMOS row")
    cell = frame.new_drawing(name)
    frame.draw(cell)
    vss_y, vdd_y = spec["rails"]["vss_y"], spec["rails"]["vdd_y"]
    pitch, offset = spec["vertical_tracks"]["pitch"], spec["vertical_tracks"]["offset"]
    track_y = spec["track_pitch"]
    middle_y = round(5 * track_y, 6)     # track 5, between the rings' inner edges
    via1 = spec["pins"]["via1"]
    room_x = via1["size"] / 2 + via1["enclosure"]
    room_y = via1["size"] / 2 + via1["endcap"]
    x_input, x_s0, x_s1, out_pad, x_output, _ = layout_x(spec, sizes)
    a_pad = first_pad_x(spec)

    def inverter(x0, wn, wp, length, p_length, pad_x):
        """Both devices of one stage, each row with its own drain and source columns, and
        their gate pads joined by a strap on the pad side."""
        n_low, n_high, p_low, p_high = frame.device_rows(name, wn, wp)
        gates, n_columns, n_spans, _ = mos(cell, x0, n_low, n_high, 1, length)
        _, p_columns, p_spans, _ = mos(cell, x0, p_low, p_high, 1, p_length)
        n_pad_y = gate_pad(cell, gates[0], length, pad_x, n_high, above=True)
        p_pad_y = gate_pad(cell, gates[0], p_length, pad_x, p_low, above=False)
        cell.box("Metal1", pad_x - HALF, n_pad_y - HALF - M1_ENDCAP, pad_x + HALF, p_pad_y + HALF + M1_ENDCAP)
        return n_columns, p_columns, n_spans, p_spans, n_pad_y, p_pad_y

    def to_rails(x, n_spans, p_spans):
        cell.box("Metal1", x - HALF, vss_y, x + HALF, n_spans[-1][1] + M1_ENDCAP)
        cell.box("Metal1", x - HALF, p_spans[0][0] - M1_ENDCAP, x + HALF, vdd_y)

    def strap(x, n_spans, p_spans):
        cell.box("Metal1", x - HALF, n_spans[0][0] - M1_ENDCAP, x + HALF, p_spans[-1][1] + M1_ENDCAP)

    # INPUT INVERTER
    # Drains on the pad side, so that n1 leaves to the right along track 5.
    n_columns, p_columns, n_spans, p_spans, n_pad_y, p_pad_y = inverter(
        x_input, sizes.stage.wn, sizes.stage.wp, sizes.stage.length, sizes.stage.lp, a_pad)
    n1_start = n_columns[0]
    strap(n1_start, n_spans, p_spans)
    cell.box("Metal1", n_columns[1] - HALF, vss_y, n_columns[1] + HALF, n_spans[-1][1] + M1_ENDCAP)
    cell.box("Metal1", p_columns[1] - HALF, p_spans[0][0] - M1_ENDCAP, p_columns[1] + HALF, vdd_y)

    # VARACTORS
    # PMOS in the upper row with source and drain on the select. A bar over the gate joins
    # both columns and is the select's pin.
    p_low = spec["devices"]["pmos_y"][0]
    stubs = []
    for pin, x0, width in (("S0", x_s0, sizes.varactor_w), ("S1", x_s1, 2 * sizes.varactor_w)):
        gates, columns, spans, _ = mos(cell, x0, p_low, p_low + width, 1, sizes.varactor_l)
        centre = cell.on_grid(gates[0] + sizes.varactor_l / 2)
        pad_y = gate_pad(cell, gates[0], sizes.varactor_l, centre, p_low, above=False)
        if centre - HALF - (columns[0] + HALF) < M1_SPACE - 1e-9:
            raise ValueError(f"{name}: the {pin} varactor's pad is too near its columns (L {sizes.varactor_l})")
        stubs.append((centre, pad_y))
        bar_y = round(8 * track_y, 6)
        if bar_y - room_y > spans[-1][1] + M1_ENDCAP - 1e-9:
            raise ValueError(f"{name}: the {pin} bar on track 8 misses its contact columns")
        track = offset + pitch * math.ceil(round((columns[0] - HALF + room_x - offset) / pitch, 6))
        if track + room_x > columns[1] + HALF + 1e-9:
            raise ValueError(f"{name}: no vertical track crosses the {pin} bar")
        bar = (columns[0] - HALF, bar_y - room_y, columns[1] + HALF, bar_y + room_y)
        cell.box("Metal1", *bar)
        cell.pin("Metal1", pin, *bar, at=(track, bar_y))

    # OUTPUT INVERTER
    # Pad on the left as for the input inverter, so its source comes first.
    n_columns, _, n_spans, p_spans, _, _ = inverter(
        x_output, sizes.output.wn, sizes.output.wp, sizes.output.length, sizes.output.lp, out_pad)
    out_source, x_drain = n_columns
    to_rails(out_source, n_spans, p_spans)
    strap(x_drain, n_spans, p_spans)

    # NET n1
    # Track 5 from the input drain to the output pad strap, with a stub up to each varactor pad.
    cell.box("Metal1", n1_start - HALF, middle_y - HALF, out_pad + HALF, middle_y + HALF)
    for centre, pad_y in stubs:
        cell.box("Metal1", centre - HALF, middle_y - HALF, centre + HALF, pad_y + HALF + M1_ENDCAP)

    # A AND X PINS
    hold.pins(cell, frame, name, a_pad, (n_pad_y - HALF, p_pad_y + HALF),
              x_drain, (n_spans[0][0] - M1_ENDCAP, p_spans[-1][1] + M1_ENDCAP))
    return cell

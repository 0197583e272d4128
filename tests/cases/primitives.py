from hilint.draw import CONT, M1_ENDCAP, gate_pad, mos
from hilint.frame import Frame

# Sizes used by the cells: (kind, W, L)
DEVICES = [("nmos", 0.74, 0.13), ("pmos", 1.12, 0.13)]


def draw_device(spec, kind, width, length):
    frame = Frame(spec, 4)
    cell = frame.new_drawing(f"prim_{kind}")
    frame.draw(cell, pmos_psd=(kind == "pmos"))
    row = spec["devices"][f"{kind}_y"]
    half = CONT / 2
    nmos = kind == "nmos"
    low, high = (row[1] - width, row[1]) if nmos else (row[0], row[0] + width)
    gates, _, _, _ = mos(cell, 0.54, low, high, 1, length)
    pad_y = gate_pad(cell, gates[0], length, 0.72, high if nmos else low, above=nmos)
    # pad metal reaches M1.d's area toward the middle of the cell
    low, high = (pad_y - half, pad_y + half + 0.2) if nmos else (pad_y - half - 0.2, pad_y + half)
    cell.box("Metal1", 0.72 - half - M1_ENDCAP, low, 0.72 + half + M1_ENDCAP, high)
    return cell


def draw(spec, path):
    import gdsfactory as gf

    top = gf.Component(name="primitives")
    for number, (kind, width, length) in enumerate(DEVICES):
        device = draw_device(spec, kind, width, length).component
        top.add_ref(device).move((number * 5.0, 0))
    top.write_gds(path)
    return path

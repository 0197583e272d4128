import klayout.db as db

from hilint.layers import FALLBACK


def draw(path, pin_layer="Metal3", labels=("IN", "VCC", "mid"), origin=(0, 0)):
    """A 20 by 10 um block: IN on pin_layer, VCC on TopMetal1, the inner net mid on Metal3
    and a piece of Metal2 without a label. Only the names in labels are written."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("small_block")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*FALLBACK[layer])).insert(db.Box(x0, y0, x1, y1))

    def text(layer, name, x, y):
        if name in labels:
            cell.shapes(layout.layer(*FALLBACK[layer + ".text"])).insert(db.Text(name, db.Trans(x, y)))

    x, y = origin
    box("prBoundary", x, y, x + 20000, y + 10000)
    box(pin_layer, 0, 4000, 1000, 4500)
    text(pin_layer, "IN", 500, 4250)
    box("TopMetal1", 2000, 8000, 18000, 10000)
    text("TopMetal1", "VCC", 10000, 9000)
    box("Metal3", 5000, 2000, 15000, 2500)
    text("Metal3", "mid", 10000, 2250)
    box("Metal2", 6000, 1000, 6500, 6000)
    layout.write(str(path))
    return path

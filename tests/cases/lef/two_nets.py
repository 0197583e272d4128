import klayout.db as db

from hilint.layers import FALLBACK


def draw(path, label_at=(500, 400), label="A"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("two_nets")
    metal = layout.layer(*FALLBACK["Metal1"])
    cell.shapes(layout.layer(*FALLBACK["prBoundary"])).insert(db.Box(0, 0, 960, 4620))
    cell.shapes(metal).insert(db.Box(400, 300, 600, 1000))
    cell.shapes(metal).insert(db.Box(400, 1400, 600, 2000))
    cell.shapes(metal).insert(db.Box(0, -220, 960, 220))
    text = layout.layer(*FALLBACK["Metal1.text"])
    cell.shapes(text).insert(db.Text(label, db.Trans(*label_at)))
    cell.shapes(text).insert(db.Text("VSS", db.Trans(480, 0)))
    layout.write(str(path))
    return path

import klayout.db as db
import pytest

from hilint.draw import Drawing, layers
from hilint.hbt import npn13g2, outline

SPEC = {"grid": 0.005}
AXIS = 10.0


def drawn(tmp_path, name, nx, mirror=False):
    drawing = Drawing(name, SPEC)
    terminals = npn13g2(drawing, AXIS, 2.0, nx, mirror=mirror, labels={"C": "c", "B": "b", "E": "e", "S": "s"})
    path = tmp_path / f"{name}.gds"
    drawing.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, terminals


def shapes(layout, layer):
    found = layout.top_cell().begin_shapes_rec(layout.layer(*layers()[layer]))
    found.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
    return db.Region(found)


def texts(layout, flip=None):
    found = set()
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each(db.Shapes.STexts):
            text = shape.dtext.transformed(flip) if flip else shape.dtext
            found.add((layout.get_info(index).to_s(), text.string, round(text.x, 3), round(text.y, 3)))
    return found


@pytest.mark.parametrize("nx", [1, 2, 4, 10])
def test_one_emitter_window_per_emitter(tmp_path, nx):
    layout, _ = drawn(tmp_path, f"npn_nx{nx}", nx)
    windows = list(shapes(layout, "EmWind").merged().each())
    assert len(windows) == nx
    for window in windows:
        box = window.bbox()
        assert window.is_box()
        assert (box.width(), box.height()) == (70, 900)
    assert shapes(layout, "pSD").bbox().to_dtype(0.001) == db.DBox(*outline(AXIS, 2.0, nx))


@pytest.mark.parametrize("nx", [1, 3])
def test_mirrored_device_is_the_mirror_image(tmp_path, nx):
    plain, terminals = drawn(tmp_path, f"npn_plain{nx}", nx)
    mirrored, flipped = drawn(tmp_path, f"npn_mirrored{nx}", nx, mirror=True)
    flip = db.DTrans(db.DTrans.M90, db.DVector(2 * AXIS, 0))
    for layer in layers():
        image = shapes(plain, layer).transformed(flip.to_itype(0.001))
        assert (image ^ shapes(mirrored, layer)).is_empty(), layer
    assert texts(plain, flip) == texts(mirrored)
    for name, terminal in terminals.items():
        x0, y0, x1, y1 = terminal.box
        assert flipped[name].layer == terminal.layer
        assert flipped[name].box == pytest.approx((2 * AXIS - x1, y0, 2 * AXIS - x0, y1))


@pytest.mark.parametrize("index, nx", list(enumerate([0, 11, 2.5, 2.0, "2", True])))
def test_bad_emitter_count(index, nx):
    drawing = Drawing(f"npn_bad{index}", SPEC)
    with pytest.raises(ValueError, match="Nx"):
        npn13g2(drawing, 0, 0, nx)

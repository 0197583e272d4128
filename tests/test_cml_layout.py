import klayout.db as db
import pytest

from cells import cml_delay
from hilint.channels import RouteError
from hilint.draw import Drawing

from conftest import ROOT


class Tracks:
    def __init__(self, name, tracks):
        self.drawing = Drawing(name, {"grid": 0.005})
        self.tracks = tracks


def test_top_nets_are_the_schematics_inner_top_level_nets():
    nets = cml_delay.top_nets()
    assert {"an", "ap", "cm", "vbt", "bs2", "bl2"} <= nets
    assert not nets & {"vcc", "gnd", "inp", "outn", "c0", "es", "el"}


def test_each_net_is_labelled_once_on_its_first_track():
    block = Tracks("cml_labels_once", {(3, "AN"): (0.0, 1.0, 4.0, 2.0), (1, "AN"): (0.0, 5.0, 2.0, 6.0),
                                       (1, "X"): (0, 0, 1, 1)})
    cml_delay.label_nets(block, {"an"})
    layout = block.drawing.component.kcl.layout
    texts = [(text.string, text.x, text.y)
             for text in db.Texts(block.drawing.component.kdb_cell.begin_shapes_rec(layout.layer(30, 25))).each()]
    assert texts == [("AN", 1000, 5500)]


def test_a_schematic_net_without_a_track_fails():
    block = Tracks("cml_labels_missing", {(1, "AN"): (0.0, 5.0, 2.0, 6.0)})
    with pytest.raises(RouteError, match="does not route: ap"):
        cml_delay.label_nets(block, {"an", "ap"})


def test_the_built_block_is_mirrored_about_its_axis():
    gds = ROOT / "build" / "cml" / "cml_delay.gds"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    assert box.center().x == pytest.approx(cml_delay.OUTER)
    assert box.width() == pytest.approx(2 * cml_delay.OUTER)
    window = db.Box(0, 0, round(2 * cml_delay.OUTER * 1000), 378_000)
    flip = db.Trans(db.Trans.M90, db.Vector(round(2 * cml_delay.OUTER * 1000), 0))
    for layer in ((1, 0), (10, 0), (30, 0)):
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*layer))) & db.Region(window)
        assert (shapes ^ shapes.transformed(flip)).is_empty(), layer

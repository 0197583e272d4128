import json

import klayout.db as db
import pytest

from cells import cml_delay
from hilint.channels import RouteError
from hilint.draw import Drawing, layers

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


def drawn_in_window():
    """The built block's shapes inside the sidecar's window, by GDS layer, without pins and texts."""
    gds = ROOT / "build" / "cml" / "cml_delay.gds"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    sidecar = json.loads((ROOT / "cells" / "cml_delay.symmetry.json").read_text())
    window = db.Region(db.Box(*(round(value * 1000) for value in sidecar["window"])))
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (2, 25) or info.layer == 63:
            continue
        shapes = db.Region(top.begin_shapes_rec(index)) & window
        if not shapes.is_empty():
            found[(info.layer, info.datatype)] = shapes
    return top.dbbox(), sidecar, found


def test_the_built_block_is_mirrored_about_its_axis():
    box, sidecar, found = drawn_in_window()
    assert box.center().x == pytest.approx(cml_delay.OUTER)
    assert box.width() == pytest.approx(2 * cml_delay.OUTER)
    assert sidecar["axis"]["x"] == pytest.approx(cml_delay.OUTER)
    flip = db.Trans(db.Trans.M90, db.Vector(round(2 * cml_delay.OUTER * 1000), 0))
    assert {(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)} <= set(found)
    for layer, shapes in found.items():
        assert (shapes ^ shapes.transformed(flip)).is_empty(), layer


def test_the_sidecar_names_every_layer_drawn_in_its_window():
    _, sidecar, found = drawn_in_window()
    names = {number: name for name, number in layers().items()}
    drawn = {names[number] for number in found} - {"prBoundary"}
    assert drawn == set(sidecar["layers"])

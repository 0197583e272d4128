import itertools

import klayout.db as db
import pytest

from hilint import kitpcell
from hilint.draw import Drawing
from hilint.kit import KitError

NAMES = itertools.count()


def drawing():
    return Drawing(f"kitpcell_case{next(NAMES)}", {"grid": 0.005})


def on_metal(drawing, terminal):
    layout = drawing.component.kcl.layout
    index = layout.layer(*drawing.layers[terminal.layer])
    metal = db.Region(drawing.component.kdb_cell.begin_shapes_rec(index))
    box = db.Region(db.Box(*(round(v * 1000) for v in terminal.box)))
    return (box - metal).is_empty()


def inside(terminal, outline):
    x0, y0, x1, y1 = terminal.box
    left, bottom, right, top = outline
    return left - 1e-6 <= x0 < x1 <= right + 1e-6 and bottom - 1e-6 <= y0 < y1 <= top + 1e-6


def centre_x(terminal):
    return (terminal.box[0] + terminal.box[2]) / 2


# LIBRARY
def test_unknown_pcell():
    with pytest.raises(kitpcell.PCellError, match="SG13_dev has no PCell nokit_npn"):
        kitpcell.pcell("nokit_npn", {})


def test_unknown_parameter():
    with pytest.raises(kitpcell.PCellError, match="rppd has no parameter Nx"):
        kitpcell.pcell("rppd", {"w": "1u", "Nx": 1})


def test_garbled_parameter_value():
    with pytest.raises(kitpcell.PCellError):
        kitpcell.pcell("rppd", {"w": "abc", "l": "2u"})


def test_pdk_root_without_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(kitpcell, "_LIBRARY", None)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitpcell.PCellError, match="no KLayout PCell library at .*ihp-sg13g2"):
        kitpcell.library()


def test_pdk_root_unset(monkeypatch):
    monkeypatch.setattr(kitpcell, "_LIBRARY", None)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kitpcell.library()


# NPN13G2V
@pytest.mark.parametrize("nx, le, x", [(1, 2.5, 10.0), (2, 4, -12.5)])
def test_npn13g2v_terminals(nx, le, x):
    target = drawing()
    terminals = kitpcell.npn13g2v(target, x, 5.0, nx, le)
    left, bottom, right, top = kitpcell.bbox("npn13G2V", {"Nx": nx, "le": f"{le}u"})
    half = (right - left) / 2
    outline = (x - half, 5.0, x + half, 5.0 + top - bottom)

    c, b, e = terminals["C"], terminals["B"], terminals["E"]
    assert (c.layer, b.layer, e.layer) == ("Metal1", "Metal1", "Metal2")
    assert c.box[1] > e.box[3] and b.box[3] < e.box[1]
    for name, terminal in terminals.items():
        assert inside(terminal, outline), name
        assert on_metal(target, terminal), name

    # symmetry about x
    for terminal in (c, b, e):
        assert centre_x(terminal) == pytest.approx(x)
    s, s2 = terminals["S"].box, terminals["S2"].box
    assert (s[0] - x, s[2] - x) == pytest.approx((x - s2[2], x - s2[0]))
    assert (s[1], s[3]) == (s2[1], s2[3])


# RPPD
@pytest.mark.parametrize("w, l", [(1, 2.825), (0.5, 15.01)])
def test_rppd_heads_beyond_body(w, l):
    target = drawing()
    terminals = kitpcell.rppd(target, 50.0, 5.0, w, l)
    a, b = terminals["A"], terminals["B"]
    assert a.box[3] <= 5.0
    assert b.box[1] >= 5.0 + l
    for terminal in (a, b):
        assert centre_x(terminal) == pytest.approx(50.0)
        assert on_metal(target, terminal)


# MOS
def test_nmoshv_strips_alternate():
    target = drawing()
    terminals = kitpcell.mos(target, "nmosHV", 60.0, 5.0, 10, 0.45, 2)
    sources, drains = terminals["S"], terminals["D"]
    assert (len(sources), len(drains)) == (2, 1)

    strips = sorted(sources + drains, key=lambda terminal: terminal.box[0])
    assert [terminal in sources for terminal in strips] == [True, False, True]
    for strip in strips:
        assert strip.box[1] >= 5.0 and strip.box[3] <= 5.0 + 10 / 2
        assert on_metal(target, strip)
    assert terminals["G"].box[1] > max(strip.box[3] for strip in strips)
    assert on_metal(target, terminals["G"])

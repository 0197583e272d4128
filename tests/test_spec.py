import copy

import pytest
import yaml

from hilint import spec
from conftest import ROOT

TEMPLATE = ROOT / "template" / "hilint11t.yaml"
CASES = ROOT / "tests" / "cases" / "spec"


def template_data():
    return yaml.safe_load(TEMPLATE.read_text())


DELETE = object()


def variant(changes):
    data = copy.deepcopy(template_data())
    for dotted, value in changes.items():
        node = data
        *parents, last = dotted.split(".")
        for part in parents:
            node = node[part]
        if value is DELETE:
            del node[last]
        else:
            node[last] = value
    return data


def test_template_loads():
    loaded = spec.load(TEMPLATE)
    assert loaded.height == pytest.approx(4.62)
    assert loaded["height_tracks"] > loaded["tracks_above"]


# LIMITS, ONE CASE ON EACH SIDE
FAILING = [
    ({"height_tracks": 11.5}, "height_tracks: expected a whole number of tracks"),
    ({"height_tracks": 9, "rails.vdd_y": 3.78}, "height_tracks: 9 tracks, must be above 9"),
    ({"site.width": 0.483}, "site.width: 0.483 is off the 0.005 um grid"),
    ({"vertical_tracks.offset": 0.242}, "vertical_tracks.offset: 0.242 is off the 0.005 um grid"),
    ({"rails.width": 0}, "rails.width: must be above zero"),
    ({"rails.width": -0.44}, "rails.width: must be above zero"),
    ({"rings.ptap.width": 0.0}, "rings.ptap.width: must be above zero"),
    ({"rings.ntap.min_width": -0.15}, "rings.ntap.min_width: must be above zero"),
    ({"rails.vdd_y": 4.2}, "rails.vdd_y: 4.2 is not the height 4.620"),
    ({"psd.edges_y": [0.18, 0.18]}, "psd.edges_y: values must rise"),
    ({"site": DELETE}, "site.name: missing"),
    ({"rings.ntap.space": DELETE}, "rings.ntap.space: missing"),
    ({"rails.strap_run": DELETE}, "rails.strap_run: missing"),
    ({"rails.strap_run": 0}, "rails.strap_run: must be above zero"),
    ({"rails.strap_run": 0.162}, "rails.strap_run: 0.162 is off the 0.005 um grid"),
]

PASSING = [
    {"height_tracks": 12, "rails.vdd_y": 5.04},
    {"height_tracks": 10, "rails.vdd_y": 4.2},
    {"site.width": 0.485},
    {"vertical_tracks.offset": 0.245},
    {"rails.width": 0.005},
    {"rings.ptap.width": 0.15},
    {"rails.strap_run": 0.005},
]


@pytest.mark.parametrize("changes, message", FAILING)
def test_past_limit_fails(changes, message):
    with pytest.raises(spec.SpecError) as error:
        spec.validate(variant(changes), "case")
    assert message in str(error.value)


@pytest.mark.parametrize("changes", PASSING)
def test_inside_limit_passes(changes):
    spec.validate(variant(changes), "case")


def test_floor_belongs_to_our_template():
    loaded = spec.load(CASES / "nine_tracks_no_floor.yaml")
    assert loaded.height == pytest.approx(3.78)
    assert loaded.rings is None


# BROKEN INPUTS
def test_missing_file():
    with pytest.raises(spec.SpecError, match="absent.yaml: cannot read"):
        spec.load(CASES / "absent.yaml")


def test_garbled_yaml():
    with pytest.raises(spec.SpecError, match=r"garbled.yaml: line \d+ garbled YAML"):
        spec.load(CASES / "garbled.yaml")


def test_missing_key_is_named():
    with pytest.raises(spec.SpecError, match="no_site.yaml: site.name: missing"):
        spec.load(CASES / "no_site.yaml")


def test_not_a_mapping():
    with pytest.raises(spec.SpecError, match="expected a mapping"):
        spec.validate(["grid", 0.005], "case")


@pytest.mark.parametrize("key, copied", [("track_pitch", "track_pitch:"), ("site.width", "  width:")])
def test_a_key_given_twice_is_named_with_its_line(key, copied, tmp_path):
    lines = TEMPLATE.read_text().splitlines()
    first = next(number for number, line in enumerate(lines) if line.startswith(copied))
    lines.insert(first + 1, lines[first])
    path = tmp_path / "twice.yaml"
    path.write_text("\n".join(lines) + "\n")
    name = key.split(".")[-1]
    with pytest.raises(spec.SpecError, match=rf"twice.yaml: line {first + 2} garbled YAML: key {name} given twice "
                                             rf"\(first at line {first + 1}\)"):
        spec.load(path)


def test_the_same_key_in_two_mappings_is_no_repeat():
    loaded = spec.load(TEMPLATE)
    assert loaded["rings"]["ptap"]["width"] and loaded["rings"]["ntap"]["width"]

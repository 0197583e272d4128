import math
from collections.abc import Hashable
from dataclasses import dataclass
from pathlib import Path

import yaml

from hilint import textfile

NM = 1000  # database units per um
KIT = "ihp-sg13g2"

# Layer names the decks can read; their GDS numbers are in decks/hilint.rb.
RAIL_LAYERS = {"Metal1"}
PIN_LAYERS = {"Metal1", "Metal2"}
RING_LAYERS = {"Activ"}


class SpecError(ValueError):
    pass


@dataclass
class Spec:
    path: Path
    data: dict

    def __getitem__(self, key):
        return self.data[key]

    def get(self, key, default=None):
        return self.data.get(key, default)

    @property
    def height(self):
        return round(self.data["height_tracks"] * self.data["track_pitch"], 6)

    @property
    def site_width(self):
        return self.data["site"]["width"]

    @property
    def rings(self):
        return self.data.get("rings")


# SCHEMA
# Each entry: key path, kind. "length" is a number on the grid, "positive"
# a length above zero, "span" a pair of ascending lengths.
REQUIRED = [
    ("name", "text"),
    ("grid", "positive_number"),
    ("outline_layer", "layer"),
    ("track_pitch", "positive"),
    ("height_tracks", "count"),
    ("site.name", "text"),
    ("site.width", "positive"),
    ("vertical_tracks.pitch", "positive"),
    ("vertical_tracks.offset", "length"),
    ("rails.layer", "text"),
    ("rails.width", "positive"),
    ("rails.vss_y", "length"),
    ("rails.vdd_y", "length"),
    ("rails.strap_run", "positive"),
    ("nwell.lower_edge_y", "length"),
    ("psd.edges_y", "lengths"),
    ("pins.layers", "texts"),
    ("pins.via1.size", "positive"),
    ("pins.via1.enclosure", "length"),
    ("pins.via1.endcap", "length"),
]

OPTIONAL = [
    ("kit", "text"),
    ("tracks_above", "count"),
    ("site.symmetry", "text"),
    ("nwell.side_extension", "length"),
    ("psd.side_extension", "length"),
    ("psd.leg_width", "positive"),
    ("devices.nmos_y", "span"),
    ("devices.pmos_y", "span"),
]

RING = [
    ("layer", "text"),
    ("outer_y", "span"),
    ("inner_y", "span"),
    ("width", "positive"),
    ("min_width", "positive"),
    ("space", "positive"),
]


def _lookup(data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise KeyError(dotted)
        node = node[part]
    return node


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _check(where, key, kind, value, grid):
    def fail(reason):
        raise SpecError(f"{where}: {key}: {reason}")

    if kind == "text":
        if not isinstance(value, str) or not value:
            fail(f"expected a name, got {value!r}")
    elif kind == "texts":
        if not isinstance(value, list) or not value or not all(isinstance(v, str) for v in value):
            fail(f"expected a list of names, got {value!r}")
    elif kind == "count":
        if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
            fail(f"expected a whole number of tracks, got {value!r}")
    elif kind == "layer":
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in value)):
            fail(f"expected [layer, datatype], got {value!r}")
    elif kind == "positive_number":
        if not _is_number(value) or value <= 0:
            fail(f"expected a number above zero, got {value!r}")
    elif kind in ("length", "positive"):
        if not _is_number(value):
            fail(f"expected a length in um, got {value!r}")
        if kind == "positive" and value <= 0:
            fail(f"must be above zero, got {value}")
        if not _on_grid(value, grid):
            fail(f"{value} is off the {grid} um grid")
    elif kind in ("lengths", "span"):
        if not isinstance(value, list) or not value:
            fail(f"expected a list of lengths, got {value!r}")
        if kind == "span" and len(value) != 2:
            fail(f"expected [low, high], got {value!r}")
        for item in value:
            _check(where, key, "length", item, grid)
        if any(b <= a for a, b in zip(value, value[1:])):
            fail(f"values must rise, got {value}")
    else:
        raise AssertionError(kind)


def _known_paths():
    paths = {key for key, _kind in REQUIRED + OPTIONAL}
    paths |= {f"rings.{kind}.{key}" for kind in ("ptap", "ntap") for key, _kind in RING}
    return paths


def _unknown_keys(data, known, prefix=""):
    """Dotted keys of data that the schema does not name, a misspelt key among them."""
    for key, value in data.items():
        full = f"{prefix}{key}"
        if full in known:
            continue
        if not any(path.startswith(full + ".") for path in known):
            yield full
        elif isinstance(value, dict):
            yield from _unknown_keys(value, known, full + ".")


def validate(data, where="spec"):
    if not isinstance(data, dict):
        raise SpecError(f"{where}: expected a mapping at the top, got {type(data).__name__}")
    unknown = sorted(_unknown_keys(data, _known_paths()))
    if unknown:
        raise SpecError(f"{where}: unknown key {', '.join(unknown)}")

    try:
        grid = _lookup(data, "grid")
    except KeyError:
        raise SpecError(f"{where}: grid: missing") from None
    _check(where, "grid", "positive_number", grid, 1.0)

    def each(entries, required, prefix=""):
        for key, kind in entries:
            full = prefix + key
            try:
                value = _lookup(data, full)
            except KeyError:
                if required:
                    raise SpecError(f"{where}: {full}: missing") from None
                continue
            _check(where, full, kind, value, grid)

    each(REQUIRED, True)
    each(OPTIONAL, False)

    rings = data.get("rings")
    if rings is not None:
        if not isinstance(rings, dict) or set(rings) - {"ptap", "ntap"} or not rings:
            raise SpecError(f"{where}: rings: expected ptap and ntap, got {rings!r}")
        for kind in rings:
            each(RING, True, f"rings.{kind}.")
            ring = rings[kind]
            if ring["min_width"] > ring["width"]:
                raise SpecError(f"{where}: rings.{kind}.min_width: above width")

    # KIT AND LAYERS
    kit = data.get("kit", KIT)
    if kit != KIT:
        raise SpecError(f"{where}: kit: unknown kit {kit}, the decks know {KIT} only")
    if data["rails"]["layer"] not in RAIL_LAYERS:
        raise SpecError(f"{where}: rails.layer: unknown layer {data['rails']['layer']}")
    for name in data["pins"]["layers"]:
        if name not in PIN_LAYERS:
            raise SpecError(f"{where}: pins.layers: unknown layer {name}")
    for kind, ring in (rings or {}).items():
        if ring["layer"] not in RING_LAYERS:
            raise SpecError(f"{where}: rings.{kind}.layer: unknown layer {ring['layer']}")

    # TEMPLATE RULES
    pitch = data["track_pitch"]
    tracks = data["height_tracks"]
    height = tracks * pitch
    above = data.get("tracks_above")
    if above is not None and tracks <= above:
        raise SpecError(f"{where}: height_tracks: {tracks} tracks, must be above {above}")
    if abs(data["rails"]["vdd_y"] - height) > 1e-6:
        raise SpecError(f"{where}: rails.vdd_y: {data['rails']['vdd_y']} is not the height {height:.3f}")
    if abs(data["rails"]["vss_y"]) > 1e-6:
        raise SpecError(f"{where}: rails.vss_y: must be 0")
    offset = data["vertical_tracks"]["offset"]
    if offset >= data["vertical_tracks"]["pitch"]:
        raise SpecError(f"{where}: vertical_tracks.offset: not below the pitch")
    return data


class UniqueKeyLoader(yaml.SafeLoader):
    """The safe loader, refusing a key given twice in one mapping: PyYAML would keep the
    last value and drop the first without a word."""

    def construct_mapping(self, node, deep=False):
        first = {}
        for key_node, _ in node.value:
            if key_node.tag == "tag:yaml.org,2002:merge":
                continue
            key = self.construct_object(key_node, deep=deep)
            if not isinstance(key, Hashable):
                continue
            if key in first:
                raise yaml.constructor.ConstructorError(
                    None, None, f"key {key} given twice (first at line {first[key] + 1})", key_node.start_mark)
            first[key] = key_node.start_mark.line
        return super().construct_mapping(node, deep)


def load(path):
    path = Path(path)
    text = textfile.read(path, SpecError)
    try:
        data = yaml.load(text, Loader=UniqueKeyLoader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        line = f" line {mark.line + 1}" if mark else ""
        raise SpecError(f"{path}:{line} garbled YAML: {getattr(error, 'problem', error)}") from None
    validate(data, str(path))
    return Spec(path, data)

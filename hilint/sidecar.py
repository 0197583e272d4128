import json
import math
from dataclasses import dataclass
from pathlib import Path

from hilint import kit, netlist, textfile
from hilint.spec import NM

# Layers that decks/symmetry.drc can mirror (MIRRORED_LAYERS in decks/hilint.rb).
# A sidecar that lists none has every one of them that its window holds mirrored.
MIRRORED = ["Activ", "Activ.mask", "BiWind", "GatPoly", "Cont", "nSD", "nSD.block", "pSD", "BasPoly", "NWell",
            "PWell", "PWell.block", "nBuLay", "ThickGateOx", "SalBlock", "RES", "PolyRes", "EXTBlock", "TRANS",
            "EmWind", "EmWiHV", "HeatTrans", "HeatRes", "MIM", "Vmim", "Metal1", "Via1", "Metal2", "Via2",
            "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
REQUIRED = ["axis", "window", "length_tolerance"]
OPTIONAL = ["layers", "devices", "followers", "nets", "joined", "schematic", "subcircuit"]
SUFFIX = ".symmetry.json"
PAIRED_KINDS = {"M", "Q"}  # CDL element letters whose W, L, Nx and stripes the deck reads
KIT_PREFIX = "$PDK_ROOT/"


class SidecarError(ValueError):
    pass


@dataclass
class Sidecar:
    path: Path
    cell: str
    axis: tuple
    window: list
    layers: list
    devices: list
    followers: list
    nets: list
    joined: list
    tolerance: dict
    schematic: Path
    subcircuit: str


def path_for(folder, cell):
    return Path(folder) / f"{cell}{SUFFIX}"


# SCHEMATIC
# Enough of CDL to walk its hierarchy: each subcircuit's ports, devices (name
# and model), instances (name and subcircuit) and nets.
@dataclass
class Subcircuit:
    ports: list
    devices: dict
    instances: dict
    nets: set


def read_schematic(path):
    text = textfile.read(path, SidecarError, "schematic")
    cells = {}
    for name, (ports, elements) in netlist.subcircuits(text, SidecarError, str(path)).items():
        ports = [port.upper() for port in ports]
        cell = Subcircuit(ports, {}, {}, set(ports))
        for element, nets, model in elements:
            if element.startswith("x"):
                cell.instances[element.upper()] = model.upper()
            else:
                cell.devices[element.upper()] = model
            cell.nets.update(net.upper() for net in nets)
        cells[name.upper()] = cell
    return cells


def walk(cells, top, path, schematic):
    """The subcircuit that holds the last name of an instance path, and that name."""
    names = path.upper().split(".")
    here = cells[top]
    for name in names[:-1]:
        if name not in here.instances:
            raise SidecarError(f"{path}: no instance {name} on the way in {schematic}")
        callee = here.instances[name]
        if callee not in cells:
            raise SidecarError(f"{path}: {name} calls {callee}, which is not in {schematic}")
        here = cells[callee]
    return here, names[-1]


# VALIDATION
def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SidecarError(f"{where}: expected a number, got {value!r}")
    return float(value)


def pairs(data, key, where):
    value = data.get(key, [])
    if not isinstance(value, list):
        raise SidecarError(f"{where}: {key}: expected a list of name pairs")
    for pair in value:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(name, str) and name for name in pair)):
            raise SidecarError(f"{where}: {key}: {pair!r} is not a pair of names")
        if pair[0].upper() == pair[1].upper():
            raise SidecarError(f"{where}: {key}: {pair[0]} is paired with itself")
    return [tuple(pair) for pair in value]


def whole_nm(value):
    return abs(value * NM - round(value * NM)) < 1e-6


def load(path, cell):
    """The sidecar at path for the cell, checked against its schema and its schematic."""
    path = Path(path)
    text = textfile.read(path, SidecarError)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as failure:
        raise SidecarError(f"{path}:{failure.lineno}: garbled JSON: {failure.msg}") from None
    if not isinstance(data, dict):
        raise SidecarError(f"{path}: expected an object")
    unknown = sorted(set(data) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise SidecarError(f"{path}: unknown key {', '.join(unknown)}")
    for key in REQUIRED:
        if key not in data:
            raise SidecarError(f"{path}: {key}: missing")

    axis = data["axis"]
    if not (isinstance(axis, dict) and len(axis) == 1 and set(axis) <= {"x", "y"}):
        raise SidecarError(f"{path}: axis: give x or y, as {{\"x\": 21.6}}")
    (direction, position), = axis.items()
    position = number(position, f"{path}: axis.{direction}")
    if not whole_nm(2 * position):
        raise SidecarError(f"{path}: axis.{direction}: {position} um mirrors off the 1 nm grid")

    window = data["window"]
    if not (isinstance(window, list) and len(window) == 4):
        raise SidecarError(f"{path}: window: give [x0, y0, x1, y1] in um")
    window = [number(value, f"{path}: window") for value in window]
    if window[0] >= window[2] or window[1] >= window[3]:
        raise SidecarError(f"{path}: window: {window} is empty")
    low, high = (window[0], window[2]) if direction == "x" else (window[1], window[3])
    if round((low + high) * NM) != round(2 * position * NM):
        raise SidecarError(f"{path}: window: {low} to {high} um is not centred on the axis at {position} um")

    layers = data.get("layers")
    if layers is not None:
        if not (isinstance(layers, list) and layers and all(isinstance(name, str) for name in layers)):
            raise SidecarError(f"{path}: layers: expected a list of layer names")
        strange = [name for name in layers if name not in MIRRORED]
        if strange:
            raise SidecarError(f"{path}: layers: unknown layer {', '.join(strange)}")

    # connect_implicit takes a glob pattern, so a name must be plain
    joined = data.get("joined", [])
    if not (isinstance(joined, list) and all(isinstance(name, str) and name for name in joined)):
        raise SidecarError(f"{path}: joined: expected a list of net names")
    patterns = [name for name in joined if any(char in name for char in "*?[]{},")]
    if patterns:
        raise SidecarError(f"{path}: joined: {', '.join(patterns)} is a pattern, not a net name")
    if len({name.upper() for name in joined}) != len(joined):
        raise SidecarError(f"{path}: joined: a net is named twice")

    tolerance = data["length_tolerance"]
    if not isinstance(tolerance, dict):
        raise SidecarError(f"{path}: length_tolerance: give {{\"um\": ..., \"percent\": ...}}")
    for key in ("um", "percent"):
        if key not in tolerance:
            raise SidecarError(f"{path}: length_tolerance.{key}: missing")
        if number(tolerance[key], f"{path}: length_tolerance.{key}") < 0:
            raise SidecarError(f"{path}: length_tolerance.{key}: negative")
    extra = sorted(set(tolerance) - {"um", "percent"})
    if extra:
        raise SidecarError(f"{path}: length_tolerance: unknown key {', '.join(extra)}")

    schematic = data.get("schematic", f"cdl/{cell}.cdl")
    if not isinstance(schematic, str):
        raise SidecarError(f"{path}: schematic: expected a path")
    schematic = kit_path(schematic, path) if schematic.startswith(KIT_PREFIX) else (path.parent / schematic).resolve()
    subcircuit = data.get("subcircuit", cell)
    if not (isinstance(subcircuit, str) and subcircuit):
        raise SidecarError(f"{path}: subcircuit: expected a name")

    sidecar = Sidecar(path, cell, (direction, position), window, layers, pairs(data, "devices", path),
                      pairs(data, "followers", path), pairs(data, "nets", path), joined,
                      {key: float(tolerance[key]) for key in ("um", "percent")}, schematic, subcircuit)
    check_names(sidecar)
    return sidecar


def kit_path(schematic, path):
    """A schematic read in place from the kit, named from $PDK_ROOT."""
    try:
        root = kit.pdk_root().parent
    except kit.KitError:
        raise SidecarError(f"{path}: schematic: {schematic} names $PDK_ROOT, which is not set") from None
    return root / schematic[len(KIT_PREFIX):]


def check_names(sidecar):
    cells = read_schematic(sidecar.schematic)
    top = sidecar.subcircuit.upper()
    if top not in cells:
        raise SidecarError(f"{sidecar.schematic}: no subcircuit {sidecar.subcircuit}")
    for key, pair_list in (("devices", sidecar.devices), ("followers", sidecar.followers)):
        for pair in pair_list:
            models = []
            for name in pair:
                try:
                    here, device = walk(cells, top, name, sidecar.schematic)
                except SidecarError as failure:
                    raise SidecarError(f"{sidecar.path}: {key}: device {failure}") from None
                if device not in here.devices:
                    raise SidecarError(f"{sidecar.path}: {key}: device {name} is not in {sidecar.schematic}")
                if device[0] not in PAIRED_KINDS:
                    raise SidecarError(f"{sidecar.path}: {key}: {name} is not a MOS (M) or HBT (Q) device")
                models.append(here.devices[device])
            if models[0] != models[1]:
                raise SidecarError(f"{sidecar.path}: {key}: {pair[0]} is {models[0]} and {pair[1]} is {models[1]}")
    for name in sidecar.joined:
        if name.upper() not in cells[top].nets:
            raise SidecarError(f"{sidecar.path}: joined: net {name} is not in {sidecar.subcircuit} of {sidecar.schematic}")
    for pair in sidecar.nets:
        for name in pair:
            try:
                here, net = walk(cells, top, name, sidecar.schematic)
            except SidecarError as failure:
                raise SidecarError(f"{sidecar.path}: nets: net {failure}") from None
            if net not in here.nets:
                raise SidecarError(f"{sidecar.path}: nets: net {name} is not in {sidecar.schematic}")

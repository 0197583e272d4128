import re
from pathlib import Path

import klayout.db as db

from hilint import gds, layers as layer_map

ROUTING = ("Metal1", "Metal2")
BLOCK_ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
BLOCK_COVERED = ("Metal1", "Metal2")     # a block's devices: one OBS over the whole outline
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "T": "OUTPUT TRISTATE"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND", "VCC": "POWER", "VDDL": "POWER", "GND": "GROUND"}


class LefError(ValueError):
    pass


def um(value_dbu, dbu):
    text = f"{value_dbu * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def read_pininfo(cdl_path, cell):
    """Port order and directions from the CDL's .SUBCKT and *.PININFO lines."""
    try:
        text = Path(cdl_path).read_text()
    except OSError as error:
        raise LefError(f"{cdl_path}: cannot read: {error.strerror}") from None
    ports = None
    directions = {}
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            inside = True
        elif inside and words[0].upper() == "*.PININFO":
            for item in words[1:]:
                match = re.fullmatch(r"([^:]+):([IOBT])", item)
                if not match:
                    raise LefError(f"{cdl_path}:{number}: garbled PININFO item {item!r}")
                directions[match.group(1)] = DIRECTIONS[match.group(2)]
        elif inside and words[0].upper() == ".ENDS":
            break
    if ports is None:
        raise LefError(f"{cdl_path}: no .SUBCKT {cell}")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"{cdl_path}: no PININFO direction for {', '.join(missing)}")
    return ports, directions


def rects(polygon):
    for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        box = part.bbox()
        if db.Polygon(box) != part:
            raise LefError(f"non-rectangular metal at {box}")
        yield box


def cell_class(name):
    for prefix, lef_class in CLASSES.items():
        if name == prefix or name.startswith(prefix + "_"):
            return lef_class
    return "CORE"


def _outline(layout, cell, cell_name, gds_path, index):
    outline = db.Region(cell.begin_shapes_rec(index("prBoundary")))
    if outline.count() != 1 or not next(outline.each()).is_box():
        raise LefError(f"{gds_path}: {cell_name} needs one rectangular prBoundary shape")
    box = outline.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds_path}: {cell_name} outline is not at the origin")
    return box


def _pins(cell, ports, index, gds_path, cell_name, routing, covered=(), inner=False):
    """Labelled metal of each port, and the rest of the metal as obstructions (layers in covered are left out).

    With inner, a label that names no port names an inner net and is passed over."""
    pins = {port: {} for port in ports}
    obstructions = {}
    for layer in routing:
        metal = db.Region(cell.begin_shapes_rec(index(layer))).merged()
        texts = db.Texts(cell.begin_shapes_rec(index(layer + ".text")))
        owner = {}
        polygons = list(metal.each())
        for text in texts.each():
            name = text.string
            if name not in pins and inner:
                continue
            if name not in pins:
                raise LefError(f"{gds_path}: label {name} on {layer} is not a port of {cell_name}")
            point = text.trans.disp
            hits = [n for n, polygon in enumerate(polygons) if polygon.inside(db.Point(point.x, point.y))]
            if not hits:
                raise LefError(f"{gds_path}: label {name} on {layer} lies on no metal")
            if owner.get(hits[0], name) != name:
                raise LefError(f"{gds_path}: labels {owner[hits[0]]} and {name} lie on one piece of {layer}")
            owner[hits[0]] = name
        for number, polygon in enumerate(polygons):
            if number in owner:
                pins[owner[number]].setdefault(layer, []).extend(rects(polygon))
            elif layer not in covered:
                obstructions.setdefault(layer, []).extend(rects(polygon))
    unlabelled = [port for port in ports if not pins[port]]
    if unlabelled:
        raise LefError(f"{gds_path}: {cell_name} has no labelled metal for {', '.join(unlabelled)}")
    return pins, obstructions


def _pin_lines(ports, directions, pins, dbu, routing, abutment=True):
    lines = []
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {directions[port]} ;")
        if port in SUPPLIES:
            lines.append(f"    USE {SUPPLIES[port]} ;")
            if abutment:
                lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        lines.extend(_geometry(pins[port], dbu, "      ", routing))
        lines.append("    END")
        lines.append(f"  END {port}")
    return lines


def write_cell(gds_path, cell_name, cdl_path, site, out_path, layers=None):
    _write(gds_path, cell_name, cdl_path, out_path, layers, site=site)


def write_block(gds_path, cell_name, cdl_path, out_path, layers=None, notes=()):
    """A CLASS BLOCK macro: pins from the labelled metal on every layer, one OBS rectangle
    over the whole outline on Metal1 and Metal2, where the devices are, and the
    rest of the metal of the layers above as obstructions. Labels of inner nets
    are passed over. Each note is a comment line under the first."""
    _write(gds_path, cell_name, cdl_path, out_path, layers, site=None, notes=notes)


def _write(gds_path, cell_name, cdl_path, out_path, layers, site, notes=()):
    """A row cell's macro on its site, or with no site a block's."""
    layers = layers or layer_map.FALLBACK
    layout = gds.read(gds_path, LefError)
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell {cell_name}")
    dbu = layout.dbu

    def index(name):
        return layout.layer(*layers[name])

    box = _outline(layout, cell, cell_name, gds_path, index)
    ports, directions = read_pininfo(cdl_path, cell_name)
    block = site is None
    routing = BLOCK_ROUTING if block else ROUTING
    if block:
        pins, obstructions = _pins(cell, ports, index, gds_path, cell_name, routing, BLOCK_COVERED, inner=True)
        low = [port for port in ports if set(pins[port]) & set(BLOCK_COVERED)]
        if low:
            raise LefError(f"{gds_path}: {cell_name} has pins under the OBS of Metal1 and Metal2: {', '.join(low)}")
        for layer in BLOCK_COVERED:
            obstructions[layer] = [box]
    else:
        pins, obstructions = _pins(cell, ports, index, gds_path, cell_name, routing)
    lines = [
        f"# Written by hilint.lef from {Path(gds_path).name} and {Path(cdl_path).name}; rebuilt by make.",
        *(f"# {note}" for note in notes),
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        f"  CLASS {'BLOCK' if block else cell_class(cell_name)} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {um(box.width(), dbu)} BY {um(box.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]
    if not block:
        lines.append(f"  SITE {site} ;")
    lines += _pin_lines(ports, directions, pins, dbu, routing, abutment=not block)
    if obstructions:
        lines.append("  OBS")
        lines.extend(_geometry(obstructions, dbu, "    ", routing))
        lines.append("  END")
    lines.append(f"END {cell_name}")
    lines.append("")
    lines.append("END LIBRARY")
    Path(out_path).write_text("\n".join(lines) + "\n")


def _geometry(by_layer, dbu, indent, routing=ROUTING):
    lines = []
    for layer in routing:
        boxes = sorted(by_layer.get(layer, []), key=lambda b: (b.bottom, b.left, b.top, b.right))
        if not boxes:
            continue
        lines.append(f"{indent}LAYER {layer} ;")
        for b in boxes:
            lines.append(f"{indent}  RECT {um(b.left, dbu)} {um(b.bottom, dbu)} {um(b.right, dbu)} {um(b.top, dbu)} ;")
    return lines


def write_site(spec, out_path):
    site = spec["site"]
    lines = [
        f"# Written by hilint.lef from {spec.path.name}; rebuilt by make.",
        "VERSION 5.8 ;",
        "",
        f"SITE {site['name']}",
        "  CLASS CORE ;",
        f"  SYMMETRY {site.get('symmetry', 'Y')} ;",
        f"  SIZE {site['width']:.3f} BY {spec.height:.3f} ;",
        f"END {site['name']}",
        "",
        "END LIBRARY",
    ]
    Path(out_path).write_text("\n".join(lines) + "\n")

import argparse
import hashlib
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from hilint import block_report, characterise, comparison, gitstate, jsonfile, kit, liberty
from hilint.library import CELLS, CONDITIONS, FUNCTIONS, KIT_PEERS, TIES
from hilint.outpath import shown

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "datasheets"
REPORT = ROOT / "build" / "signoff" / "hilint" / "report.json"
CANDIDATES = ROOT / "bench" / "hold" / "candidates.json"
GDS = ROOT / "build" / "gds"
HOLD_PREFIX = "hidly_hold"
KIT_DELAY_CELL = "sg13g2_dlygate4sd3_1"
KIT_DRIVER = "sg13g2_buf_1"
DRIVER_CORNER = "tt"
INPUT_PIN = "A"
LAYOUT_PIXELS = (320, 400)
PLOT_DPI = 100
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIME_PS = {"ps": 1.0, "ns": 1e3}
# Why a hold cell gives less delay per area on the rise than the kit cell at the
# datasheet point, at the first corner; the datasheet prints it with the figure.
SHORTFALLS = {
    "hidly_hold_x2": "Twice the drive takes a second output finger and a site more than hidly_hold_x1, "
                     "and at the kit cell's load the stronger output stage gives less delay. The study "
                     "sizes the cell for the kit cell's delay at twice the load, and its row among the "
                     "candidates below gives the delay per area there.",
}
CANDIDATE_NUMBERS = ("stages", "sites", "area_um2", "load_ff", "rise_ps", "fall_ps", "input_ff")


class DatasheetError(ValueError):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# LIBERTY

@dataclass
class Library:
    path: Path
    top: liberty.Group
    scale: dict                       # capacitance to fF, leakage to pW, energy to fJ, time to ps

    @property
    def label(self):
        return shown(self.path)


def time_scale(top, path):
    text = top.attributes.get("time_unit")
    match = comparison.UNIT.match(text.strip()) if text else None
    if not match or match.group(2) not in TIME_PS:
        raise liberty.LibertyError(f"{path}: time_unit {text!r} is not one of {', '.join(TIME_PS)}")
    return float(match.group(1)) * TIME_PS[match.group(2)]


def read_library(path):
    top = liberty.parse(path)
    return Library(Path(path), top, comparison.units(top, path) | {"time": time_scale(top, path)})


def find_cell(library, name):
    group = library.top.one("cell", name)
    if group is None:
        raise liberty.LibertyError(f"{library.path}: no cell {name}")
    return group


@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    time: float                       # ps per unit of slew
    capacitance: float                # fF per unit of load

    @property
    def slew_ps(self):
        return self.slew * self.time

    @property
    def load_ff(self):
        return self.load * self.capacitance

    def within(self, library):
        # Scale by a ratio of units, which is exactly 1 between equal units, so that a grid
        # point stays exactly on the grid and is not marked as interpolated.
        return (self.slew * (self.time / library.scale["time"]),
                self.load * (self.capacitance / library.scale["capacitance"]))


def datasheet_point(kit_library):
    """The kit's delay template at characterise.DATASHEET_POINT."""
    index_1, index_2 = liberty.template_indices(kit_library.top, characterise.DELAY_TEMPLATE, kit_library.path)
    row, column = characterise.DATASHEET_POINT
    if row >= len(index_1) or column >= len(index_2):
        raise liberty.LibertyError(f"{kit_library.path}: {characterise.DELAY_TEMPLATE} has no index {row}, {column}")
    return Point(index_1[row], index_2[column], kit_library.scale["time"], kit_library.scale["capacitance"])


def arcs(library, group):
    found = liberty.arc_tables(group, library.path, "timing", KINDS)
    if not found:
        raise liberty.LibertyError(f"{library.path}:{group.line}: {group.args[0]} has no timing arc")
    return found


def timing(library, group, point, tables=None):
    """Delays and slews in ps at the point, the greatest over the cell's arcs (or of the one
    arc's tables given), and whether every one lies on a grid point."""
    chosen = arcs(library, group) if tables is None else [(None, None, tables)]
    found, on_grid = comparison.worst(chosen, *point.within(library))
    return {kind: value * library.scale["time"] for kind, value in found.items()}, on_grid


def loads(library, group, point):
    """The datasheet point, then the second load index of each of the cell's tables that is
    scaled to its drive."""
    column = characterise.DATASHEET_POINT[1]
    found = [point]
    for _, _, tables in arcs(library, group):
        for kind, (_, index_2, _) in tables.items():
            if column >= len(index_2):
                raise liberty.LibertyError(f"{library.path}: {kind} of {group.args[0]} has no load index {column}")
            own = Point(point.slew, index_2[column], point.time, library.scale["capacitance"])
            if not any(math.isclose(own.load_ff, other.load_ff) for other in found):
                found.append(own)
    return found


def pins(library, group):
    """(pin, direction, function, capacitance in fF or None) of each pin."""
    found = []
    for pin in group.all("pin"):
        direction = pin.attributes.get("direction")
        function = pin.attributes.get("function")
        if direction is None:
            raise liberty.LibertyError(f"{library.path}:{pin.line}: pin {pin.args[0]} has no direction")
        if direction == "output" and function is None:
            raise liberty.LibertyError(f"{library.path}:{pin.line}: output {pin.args[0]} has no function")
        capacitance = None
        if direction == "input" or "capacitance" in pin.attributes:
            capacitance = liberty.number(pin, "capacitance", library.path) * library.scale["capacitance"]
        found.append((pin.args[0], direction, function, capacitance))
    if not any(direction == "output" for _, direction, _, _ in found):
        raise liberty.LibertyError(f"{library.path}:{group.line}: {group.args[0]} has no output pin")
    return found


def input_capacitance(library, name, pin):
    for found, direction, _, capacitance in pins(library, find_cell(library, name)):
        if found == pin and direction == "input":
            return capacitance
    raise liberty.LibertyError(f"{library.path}: {name} has no input pin {pin}")


def driver_cost(library, driver, load_ff, point):
    """Delays and slews in ps of a driver cell into a load in fF at the point's slew, which is
    an index of its tables, so a load between two indices is read linearly between them."""
    group = find_cell(library, driver)
    at = Point(point.slew, load_ff / library.scale["capacitance"], point.time, library.scale["capacitance"])
    try:
        found, _ = timing(library, group, at)
    except liberty.LibertyError as error:
        raise liberty.LibertyError(f"{library.path}: {driver} into {load_ff:g} fF: {error}") from None
    return found


def curve(library, group, point, tables=None):
    """(load in fF, delays and slews in ps) at every load index of the cell's tables (or of the
    one arc's tables given), at the point's slew."""
    chosen = arcs(library, group) if tables is None else [(None, None, tables)]
    indices = {load for _, _, found in chosen for _, index_2, _ in found.values() for load in index_2}
    found = []
    for load in sorted(indices):
        at = Point(point.slew, load, point.time, library.scale["capacitance"])
        found.append((at.load_ff, timing(library, group, at, tables)[0]))
    return found


# CODES

@dataclass
class Step:
    low: int                          # the lower of two neighbouring codes
    least: float                      # least of the higher code's entry less the lower's
    slew: float                       # where the least step lies, in the table's units
    load: float
    misses: list                      # (slew, load, step) of every step that is not positive


def code(values, names):
    """The code of a state of the select pins, names running from the most significant."""
    return sum(values[name] << (len(names) - 1 - place) for place, name in enumerate(names))


def code_tables(library, group, names):
    """{code: {table kind: (index_1, index_2, rows)}} of the cell's conditional timing arcs."""
    where = f"{library.path}: {group.args[0]}"
    inputs = [pin.args[0] for pin in group.all("pin") if pin.attributes.get("direction") == "input"]
    found = {}
    for related, pin, arc, tables in liberty.arc_groups(group, library.path, "timing", KINDS):
        when = arc.attributes.get("when")
        if when is None:
            continue
        values = liberty.condition(when, f"{where} {related} to {pin}", inputs)
        if sorted(values) != sorted(names):
            raise DatasheetError(f"{where}: when {when!r} is not a state of {', '.join(names)}")
        number = code(values, names)
        if number in found:
            raise DatasheetError(f"{where}: two arcs for code {number}")
        found[number] = tables
    missing = [number for number in range(2 ** len(names)) if number not in found]
    if missing:
        raise DatasheetError(f"{where}: no arc for code {missing[0]}")
    return dict(sorted(found.items()))


def least_steps(codes, kind):
    """For each pair of neighbouring codes, the least step of one table kind over the whole
    table, and the points where the delay does not grow with the code."""
    if sorted(codes) != list(range(len(codes))) or len(codes) < 2:
        raise DatasheetError(f"codes {', '.join(map(str, sorted(codes)))} are not 0 to a last code above 0")
    steps = []
    for low in range(len(codes) - 1):
        index_1, index_2, lower = codes[low][kind]
        other_1, other_2, upper = codes[low + 1][kind]
        if (index_1, index_2) != (other_1, other_2):
            raise DatasheetError(f"{kind} of codes {low} and {low + 1} have different indices")
        points = [(upper[i][j] - lower[i][j], slew, load)
                  for i, slew in enumerate(index_1) for j, load in enumerate(index_2)]
        least = min(points)
        steps.append(Step(low, least[0], least[1], least[2], [(slew, load, step) for step, slew, load in points if step <= 0]))
    return steps


# SIGN-OFF AND STUDY FILES

def read_report(path):
    data = jsonfile.read(path, DatasheetError)
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict):
        raise DatasheetError(f"{path}: no figures table")
    return data


def read_figures(path):
    return read_report(path)["figures"]


def unchanged_inputs(data, path):
    """The number of files that the sign-off run read, each of which must still hash as it did
    then, or None where the report lists no inputs and so is not tied to the tree."""
    inputs = data.get("inputs")
    if not inputs:
        return None
    if not isinstance(inputs, dict) or not all(isinstance(digest, str) for digest in inputs.values()):
        raise DatasheetError(f"{path}: inputs is not a table of file hashes")
    for name, digest in inputs.items():
        try:
            now = hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
        except OSError:
            now = None
        if now != digest:
            raise DatasheetError(f"{path}: sign-off read {name} with sha256 {digest[:12]}, which is now "
                                 f"{'missing' if now is None else now[:12]}, so its run is not of this tree; "
                                 "run sign-off again")
    return len(inputs)


def area(figures, name, path):
    key = f"{name}.area_um2"
    if key not in figures:
        raise DatasheetError(f"{path}: no figure {key}, so sign-off has no area of {name}")
    value = figures[key]
    if not is_number(value) or value <= 0:
        raise DatasheetError(f"{path}: {key} is {value!r}, not an area")
    return float(value)


def read_candidates(path, name):
    """The study's header and its candidates for one cell."""
    data = jsonfile.read(path, DatasheetError)
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict):
        raise DatasheetError(f"{path}: no cells table")
    for key in ("generator", "corner", "slew_ps"):
        if key not in data:
            raise DatasheetError(f"{path}: no {key}")
    entries = data["cells"].get(name)
    if not entries or not isinstance(entries, list):
        raise DatasheetError(f"{path}: no candidates for {name}")
    for position, entry in enumerate(entries, 1):
        where = f"{path}: candidate {position} of {name}"
        if not isinstance(entry, dict):
            raise DatasheetError(f"{where} is not a table")
        for key in CANDIDATE_NUMBERS:
            if not is_number(entry.get(key)):
                raise DatasheetError(f"{where}: {key} is {entry.get(key)!r}, not a number")
        if entry["area_um2"] <= 0:
            raise DatasheetError(f"{where}: area_um2 is {entry['area_um2']}")
        for key, kind in (("name", str), ("devices", str), ("chosen", bool)):
            if not isinstance(entry.get(key), kind):
                raise DatasheetError(f"{where}: {key} is {entry.get(key)!r}")
    chosen = sum(entry["chosen"] for entry in entries)
    if chosen != 1:
        raise DatasheetError(f"{path}: {chosen} candidates of {name} are chosen, not one")
    return data, entries


# DATASHEET

@dataclass
class Sources:
    corners: list                     # (corner, our Library, the kit's Library)
    point: Point
    figures: dict
    report: Path
    candidates: Path
    project: str                      # gitstate.describe() of the tree read
    inputs: int                       # sign-off's input files, unchanged since its run; None if not listed


def gather(lib_dir, report, candidates, out=OUT):
    corners = []
    for corner in kit.corners():
        ours = read_library(Path(lib_dir) / Path(corner["lib"][0]).name)
        corners.append((corner, ours, read_library(kit.stdcell_liberty(corner))))
    data = read_report(report)
    # The datasheets themselves are left out of the tree's state, so writing them again does not
    # mark the next run as made from uncommitted changes.
    own = shown(out)
    project = gitstate.describe([] if Path(own).is_absolute() else [own])
    return Sources(corners, datasheet_point(corners[0][2]), data["figures"], Path(report), Path(candidates),
                   project, unchanged_inputs(data, report))


def marked(value, on_grid):
    return f"{value:.1f}" + ("" if on_grid else " *")


def signed(value):
    text = f"{value:+.1f}"
    return "+0.0" if text == "-0.0" else text


def peer(name):
    """The kit cell drawn beside the cell in its delay plot, or None."""
    return KIT_PEERS.get(name) or (KIT_DELAY_CELL if name.startswith(HOLD_PREFIX) else None)


def corner_named(sources, name):
    for entry in sources.corners:
        if entry[0]["name"] == name:
            return entry
    raise DatasheetError(f"no corner {name} among {', '.join(corner['name'] for corner, _, _ in sources.corners)}")


def functions(name, sources):
    """Each output's function, which must be the same in every corner."""
    found = {}
    for _, ours, _ in sources.corners:
        for pin, direction, function, _ in pins(ours, find_cell(ours, name)):
            if direction == "output":
                found.setdefault(pin, set()).add(function)
    for pin, seen in found.items():
        if len(seen) > 1:
            files = ", ".join(ours.label for _, ours, _ in sources.corners)
            raise liberty.LibertyError(f"{files}: output {pin} of {name} has the functions {', '.join(sorted(seen))}")
    return {pin: seen.pop() for pin, seen in found.items()}


def pin_lines(name, sources):
    corners = [corner["name"] for corner, _, _ in sources.corners]
    lines = [
        "| pin | direction | function | " + " | ".join(f"capacitance {corner} (fF)" for corner in corners) + " |",
        "| --- | --- | --- | " + " | ".join("---" for _ in corners) + " |",
    ]
    table = {}
    for _, ours, _ in sources.corners:
        for pin, direction, function, capacitance in pins(ours, find_cell(ours, name)):
            table.setdefault((pin, direction, function or ""), []).append(
                "" if capacitance is None else f"{capacitance:.2f}")
    for (pin, direction, function), capacitances in table.items():
        if len(capacitances) != len(corners):
            files = ", ".join(ours.label for _, ours, _ in sources.corners)
            raise liberty.LibertyError(f"{files}: pin {pin} of {name} differs between the corners")
        lines.append(f"| {pin} | {direction} | {function} | " + " | ".join(capacitances) + " |")
    return lines


def timing_lines(name, sources):
    lines = [
        "| corner | load (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | source |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for corner, ours, _ in sources.corners:
        group = find_cell(ours, name)
        for point in loads(ours, group, sources.point):
            found, on_grid = timing(ours, group, point)
            lines.append(f"| {corner['name']} | {point.load_ff:g} | "
                         + " | ".join(marked(found[kind], on_grid) for kind in KINDS) + f" | {ours.label} |")
    return lines


def per_area(library, group, point, cell_area):
    """Rise and fall delay per um2 at the point, in ps/um2, with the delays and on_grid."""
    found, on_grid = timing(library, group, point)
    rise, fall = found["cell_rise"], found["cell_fall"]
    return rise, fall, rise / cell_area, fall / cell_area, on_grid


def delay_per_area_lines(name, sources):
    our_area = area(sources.figures, name, sources.report)
    lines = [
        "| corner | load (fF) | cell | area (um2) | input (fF) | rise (ps) | fall (ps) | rise per area (ps/um2) "
        "| fall per area (ps/um2) | source |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    interpolated = False
    for corner, ours, theirs in sources.corners:
        group, kit_group = find_cell(ours, name), find_cell(theirs, KIT_DELAY_CELL)
        kit_area = liberty.number(kit_group, "area", theirs.path)
        for point in loads(ours, group, sources.point):
            for shown_name, library, cell_group, cell_area, source in (
                    (name, ours, group, our_area, ours.label),
                    (KIT_DELAY_CELL, theirs, kit_group, kit_area, f"{theirs.path.name} (kit)")):
                rise, fall, rise_rate, fall_rate, on_grid = per_area(library, cell_group, point, cell_area)
                interpolated = interpolated or not on_grid
                capacitance = max(value for _, direction, _, value in pins(library, cell_group) if direction == "input")
                lines.append(f"| {corner['name']} | {point.load_ff:g} | {shown_name} | {cell_area:.4f} | {capacitance:.2f} "
                             f"| {marked(rise, on_grid)} | {marked(fall, on_grid)} "
                             f"| {marked(rise_rate, on_grid)} | {marked(fall_rate, on_grid)} | {source} |")
    return lines, interpolated


def aim_lines(name, sources, reasons=None):
    """The rise delay per area of the cell and of the kit cell at the datasheet point at the
    first corner, and the reason where the cell gives less."""
    reasons = SHORTFALLS if reasons is None else reasons
    corner, ours, theirs = sources.corners[0]
    kit_group = find_cell(theirs, KIT_DELAY_CELL)
    _, _, ours_rate, _, _ = per_area(ours, find_cell(ours, name), sources.point, area(sources.figures, name, sources.report))
    _, _, kit_rate, _, _ = per_area(theirs, kit_group, sources.point, liberty.number(kit_group, "area", theirs.path))
    text = (f"At {corner['name']}, {sources.point.slew_ps:g} ps and {sources.point.load_ff:g} fF, {name} gives "
            f"{ours_rate:.1f} ps/um2 on the rise against {kit_rate:.1f} ps/um2 for {KIT_DELAY_CELL}")
    if ours_rate >= kit_rate:
        if name in reasons:
            raise DatasheetError(f"{name} meets {KIT_DELAY_CELL}'s delay per area, but a shortfall reason is given")
        return [text + ", so it meets the kit cell's figure."]
    if name not in reasons:
        raise DatasheetError(f"{name} gives {ours_rate:.1f} ps/um2 against {kit_rate:.1f}, and no reason is given")
    short = 100 * (1 - ours_rate / kit_rate)
    return [text + f", {short:.0f} % less. " + reasons[name]]


def candidate_lines(name, sources):
    study, entries = read_candidates(sources.candidates, name)
    lines = [
        f"The sizes studied for {name} are read from {shown(sources.candidates)}, written by {study['generator']}",
        f"at {study['corner']} with an input slew of {study['slew_ps']:g} ps. Each candidate was drawn by the cell's",
        "generator, extracted by `signoff extract` (which matches it to a schematic written from its sizes)",
        "and run once in ngspice. The kit's DRC was run on the chosen sizes only. Input capacitance is the",
        "input charge over the swing, the mean of both edges. Delay per area is computed here from the",
        "delays and areas in that file.",
        "",
        "| candidate | stages | sites | area (um2) | devices, W/L (um) per stage | input (fF) | load (fF) | rise (ps) "
        "| fall (ps) | rise per area (ps/um2) | fall per area (ps/um2) | chosen |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for entry in entries:
        lines.append(f"| {entry['name']} | {entry['stages']:g} | {entry['sites']:g} | {entry['area_um2']:.4f} "
                     f"| {entry['devices']} | {entry['input_ff']:.1f} | {entry['load_ff']:g} "
                     f"| {entry['rise_ps']:.1f} | {entry['fall_ps']:.1f} "
                     f"| {entry['rise_ps'] / entry['area_um2']:.1f} | {entry['fall_ps'] / entry['area_um2']:.1f} "
                     f"| {'yes' if entry['chosen'] else ''} |")
    return lines


def driver_lines(name, sources):
    corner, ours, theirs = corner_named(sources, DRIVER_CORNER)
    lines = [
        f"| driven cell | input {INPUT_PIN} (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | input from |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    costs = []
    for driven, library, source in ((name, ours, ours.label), (KIT_DELAY_CELL, theirs, f"{theirs.path.name} (kit)")):
        capacitance = input_capacitance(library, driven, INPUT_PIN)
        costs.append(driver_cost(theirs, KIT_DRIVER, capacitance, sources.point))
        lines.append(f"| {driven} | {capacitance:.2f} | " + " | ".join(f"{costs[-1][kind]:.1f}" for kind in KINDS)
                     + f" | {source} |")
    rise, fall = (costs[0][kind] - costs[1][kind] for kind in ("cell_rise", "cell_fall"))
    lines += ["", f"Driving {name} in place of {KIT_DELAY_CELL} changes the delay of {KIT_DRIVER} by "
                  f"{signed(rise)} ps on the rise and {signed(fall)} ps on the fall at {corner['name']}."]
    return lines


def row(cells):
    return "| " + " | ".join(cells) + " |"


def formula(names):
    """The code as a sum of the select pins, such as 2*S1 + S0."""
    return " + ".join(f"{2 ** (len(names) - 1 - place)}*{pin}" if place < len(names) - 1 else pin
                      for place, pin in enumerate(names))


def code_lines(name, names, sources):
    """Each code's delays, steps and delay per area at the point beside the kit's delay cell, and
    the least step over the whole of each table."""
    point, our_area = sources.point, area(sources.figures, name, sources.report)
    lines = [
        "| corner | cell | code | area (um2) | rise (ps) | fall (ps) | rise step (ps) | fall step (ps) "
        "| rise per area (ps/um2) | fall per area (ps/um2) | source |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    steps = [
        "| corner | table | codes | least step (ps) | slew (ps) | load (fF) | points not above zero |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    interpolated, misses = False, 0
    for corner, ours, theirs in sources.corners:
        group = find_cell(ours, name)
        codes = code_tables(ours, group, names)
        below = None
        for number, tables in codes.items():
            found, on_grid = timing(ours, group, point, tables)
            rise, fall = found["cell_rise"], found["cell_fall"]
            interpolated = interpolated or not on_grid
            step = ["", ""] if below is None else [signed(rise - below[0]), signed(fall - below[1])]
            lines.append(row([corner["name"], name, str(number), f"{our_area:.4f}", marked(rise, on_grid),
                              marked(fall, on_grid), *step, marked(rise / our_area, on_grid),
                              marked(fall / our_area, on_grid), ours.label]))
            below = rise, fall
        kit_group = find_cell(theirs, KIT_DELAY_CELL)
        kit_area = liberty.number(kit_group, "area", theirs.path)
        rise, fall, rise_rate, fall_rate, on_grid = per_area(theirs, kit_group, point, kit_area)
        lines.append(row([corner["name"], KIT_DELAY_CELL, "", f"{kit_area:.4f}", marked(rise, on_grid),
                          marked(fall, on_grid), "", "", marked(rise_rate, on_grid), marked(fall_rate, on_grid),
                          f"{theirs.path.name} (kit)"]))
        for kind in ("cell_rise", "cell_fall"):
            for step in least_steps(codes, kind):
                misses += len(step.misses)
                steps.append(row([corner["name"], kind, f"{step.low} to {step.low + 1}",
                                  f"{step.least * ours.scale['time']:.1f}", f"{step.slew * ours.scale['time']:g}",
                                  f"{step.load * ours.scale['capacitance']:g}", str(len(step.misses))]))
    corners = " and ".join(corner["name"] for corner, _, _ in sources.corners)
    if not misses:
        verdict = f"Every step is positive at every slew and load of the tables at {corners}."
    else:
        verdict = "One step is not positive" if misses == 1 else f"{misses} steps are not positive"
        verdict += ", so the delay does not grow with the code at every point."
    return lines + [""] + (["Values marked * are interpolated.", ""] if interpolated else []) + [
        "The delay must grow with the code at every slew and load of the tables. The least step from",
        "each code to the next over a whole table, and where it lies, is:",
        "",
    ] + steps + ["", verdict]


def plot_delays(name, sources, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    names = CONDITIONS.get(name)
    rows = len(sources.corners) if names else 1
    figure, grid = pyplot.subplots(rows, 2, figsize=(7, 2.8 * rows if names else 3), dpi=PLOT_DPI,
                                   sharey="row", squeeze=False)
    try:
        if names:
            _plot_codes(name, names, sources, grid)
        else:
            _plot_corners(name, sources, grid[0])
        figure.tight_layout()
        # No Software entry, so a second run writes the same bytes.
        figure.savefig(path, metadata={"Software": None})
    except OSError as error:
        raise DatasheetError(f"cannot write {path}: {error.strerror or error}") from None
    finally:
        pyplot.close(figure)


def _plot(axis, points, kind, style, color, label):
    axis.plot([load for load, _ in points], [found[kind] for _, found in points], style,
              color=color, markersize=3, label=label)


def _plot_corners(name, sources, axes):
    """One curve of the cell and one of its kit peer at each corner."""
    kit_cell = peer(name)
    for axis, kind in zip(axes, ("cell_rise", "cell_fall")):
        for number, (corner, ours, theirs) in enumerate(sources.corners):
            for library, cell, style in ((ours, name, "-o"), (theirs, kit_cell, "--s")):
                if cell is not None:
                    _plot(axis, curve(library, find_cell(library, cell), sources.point), kind, style,
                          f"C{number}", f"{cell} {corner['name']}")
        axis.set_title(f"{kind} at {sources.point.slew_ps:g} ps input slew", fontsize=10)
        axis.set_xlabel("load (fF)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("delay (ps)")
    axes[0].legend(fontsize=8)


def _plot_codes(name, names, sources, grid):
    """A row of axes per corner, with one curve per code and one of the kit peer."""
    kit_cell = peer(name)
    for axes, (corner, ours, theirs) in zip(grid, sources.corners):
        group = find_cell(ours, name)
        codes = code_tables(ours, group, names)
        for axis, kind in zip(axes, ("cell_rise", "cell_fall")):
            for number, tables in codes.items():
                _plot(axis, curve(ours, group, sources.point, tables), kind, "-o", f"C{number}", f"code {number}")
            if kit_cell is not None:
                _plot(axis, curve(theirs, find_cell(theirs, kit_cell), sources.point), kind, "--s", "0.4", kit_cell)
            axis.set_title(f"{kind} at {corner['name']}, {sources.point.slew_ps:g} ps input slew", fontsize=10)
            axis.grid(True, alpha=0.3)
        axes[0].set_ylabel("delay (ps)")
    for axis in grid[-1]:
        axis.set_xlabel("load (fF)")
    grid[0][0].legend(fontsize=7)


def render(name, sources, gds=GDS):
    hold = name.startswith(HOLD_PREFIX)
    outputs = functions(name, sources)
    cell_area = area(sources.figures, name, sources.report)
    layout = shown(Path(gds) / f"{name}.gds")
    files = " and ".join(ours.label for _, ours, _ in sources.corners)
    report = shown(sources.report)
    run = (f"its sign-off run ({report}, whose {sources.inputs} input files are unchanged since the run)"
           if sources.inputs else f"sign-off's {report}, which lists no input files and so is not tied to that tree")
    others = ", ".join(([shown(sources.candidates)] if hold else []) + [layout])
    corners = " and ".join(corner["name"] for corner, _, _ in sources.corners)
    drives = ", ".join(f"output {pin} is {function}" for pin, function in outputs.items())
    point = sources.point

    lines = [
        f"<!-- Written by hilint.datasheet at {sources.project} from that tree's Liberty files {files}, with "
        f"{others} and the kit's sg13g2_stdcell Liberty files, and from {run}; `make datasheets` writes it again. -->",
        f"# {name}",
        "",
        f"In {name}, {drives}, as the Liberty function of the output gives it at {corners}.",
        f"Its area is {cell_area:.4f} um2, the figure {name}.area_um2 of sign-off's {shown(sources.report)}.",
    ]
    names = CONDITIONS.get(name)
    if hold:
        lines += [
            "It is a hold-fix delay cell, so its delay per area and the load that it puts on its driver are",
            f"given beside the kit's {KIT_DELAY_CELL}, followed by the sizes studied for it.",
        ]
    if names:
        lines += [
            f"It is a programmable delay cell. The select pins {' and '.join(names)} set the code {formula(names)},",
            "and the delay rises with the code. The selects are static in use and move no output, so they",
            "have no arc of their own.",
        ]
    lines += [
        "",
        f"![{name} layout]({name}_layout.png)",
        "",
        f"KLayout draws {layout} with the kit's layer properties and the texts hidden.",
        "",
        "## Pins",
        "",
        "Capacitance is the pin's capacitance in our Liberty file of each corner.",
        "",
    ] + pin_lines(name, sources)

    scaled = any(len(loads(ours, find_cell(ours, name), point)) > 1 for _, ours, _ in sources.corners)
    lines += [
        "",
        "## Timing",
        "",
        "Delays are cell_rise and cell_fall and slews are rise_transition and fall_transition, the",
        f"greatest over the cell's arcs, at an input slew of {point.slew_ps:g} ps and a load of {point.load_ff:g} fF.",
        f"That point is the second slew and load index of the kit's {characterise.DELAY_TEMPLATE} template.",
    ]
    if scaled:
        lines += [
            f"The load index of {name} is scaled to its drive, so its values at {point.load_ff:g} fF (marked *)",
            "are interpolated in its tables as STA does, and its values at its own second load index are given too.",
        ]
    if names:
        lines += [
            "The greatest is the arc without a condition, which holds the slowest code at every table point.",
            "STA takes the worst over the arcs where no case is set on the selects, which is this one.",
        ]
    kit_cell = peer(name)
    beside = (f", with {kit_cell} from the kit's Liberty files dashed beside it" if kit_cell
              else ". The kit has no peer cell to draw beside it")
    plotted = (f"for each code, a row per corner, at\nevery load index of the cell's tables{beside}" if names else
               f"at every load index of\nthe cell's tables at {corners}{beside}")
    lines += [""] + timing_lines(name, sources) + [
        "",
        f"![{name} delay against load]({name}_delay.png)",
        "",
        f"The plot gives cell_rise and cell_fall against load at {point.slew_ps:g} ps, {plotted}.",
    ]
    if names:
        lines += [
            "",
            "## Codes",
            "",
            "Each code has its own arc in our Liberty files, whose when condition names the state of",
            f"{' and '.join(names)}. Delays are read from those arcs at the point above, and a step is the delay",
            f"less that of the code below. Delay per area is over sign-off's area of {name} and the area",
            f"of {KIT_DELAY_CELL} in the kit's Liberty file.",
            "",
        ] + code_lines(name, names, sources)
    lines += [
        "",
        "## Leakage",
        "",
        "| corner | leakage (pW) | source |",
        "| --- | --- | --- |",
    ]
    for corner, ours, _ in sources.corners:
        leakage = liberty.number(find_cell(ours, name), "cell_leakage_power", ours.path) * ours.scale["leakage"]
        lines.append(f"| {corner['name']} | {leakage:.1f} | {ours.label} |")

    if hold:
        table, interpolated = delay_per_area_lines(name, sources)
        lines += [
            "",
            "## Delay per area",
            "",
            "Delay per area is the cell_rise or cell_fall delay in ps over the area in um2, at the same point",
            f"and corner for both cells. Our area is sign-off's, and the area of {KIT_DELAY_CELL} is the one in",
            "the kit's Liberty file. Input is the input pin's capacitance in each Liberty file."
            + (" Values marked * are interpolated." if interpolated else ""),
            "",
        ] + table + [""] + aim_lines(name, sources) + [
            "",
            "## Load on the driver",
            "",
            f"The cost to the driver is the delay and output slew of the kit's {KIT_DRIVER} driving input",
            f"{INPUT_PIN} of each cell, read from the kit's {DRIVER_CORNER} Liberty at an input slew of {point.slew_ps:g} ps.",
            f"The load is the capacitance of pin {INPUT_PIN} in each cell's {DRIVER_CORNER} Liberty. A load between two",
            f"load indices of {KIT_DRIVER} is interpolated linearly between them. doc/characterisation.md",
            f"compares the figures into hidly_hold_x1 with an ngspice run of {KIT_DRIVER}.",
            "",
        ] + driver_lines(name, sources) + [
            "",
            "## Candidates",
            "",
        ] + candidate_lines(name, sources)
    return "\n".join(lines) + "\n"


def write(names, lib_dir, report, candidates, out, gds=GDS):
    sources = gather(lib_dir, report, candidates, out)
    texts = {name: render(name, sources, gds) for name in names}
    out = Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise DatasheetError(f"cannot write into {out}: {error.strerror or error}") from None
    paths = []
    for name, text in texts.items():
        layout, delays, path = out / f"{name}_layout.png", out / f"{name}_delay.png", out / f"{name}.md"
        block_report.render(Path(gds) / f"{name}.gds", layout, LAYOUT_PIXELS, DatasheetError)
        plot_delays(name, sources, delays)
        try:
            path.write_text(text)
        except OSError as error:
            raise DatasheetError(f"cannot write {path}: {error.strerror or error}") from None
        paths += [path, layout, delays]
    return paths


def with_arcs():
    """The library's cells that have an arc, in library order."""
    return [name for name in CELLS if name in FUNCTIONS and name not in TIES]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint-datasheet")
    parser.add_argument("--lib", default=str(ROOT / "lib"), help="folder of our Liberty files")
    parser.add_argument("--report", default=str(REPORT), help="sign-off's report.json")
    parser.add_argument("--candidates", default=str(CANDIDATES), help="the hold study's candidates.json")
    parser.add_argument("--gds", default=str(GDS), help="folder of our cells' GDS")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("cells", nargs="*", help="cells to write (every cell with an arc if none)")
    args = parser.parse_args(argv)
    try:
        paths = write(args.cells or with_arcs(), args.lib, args.report, args.candidates, args.out, args.gds)
    except (liberty.LibertyError, kit.KitError, DatasheetError) as error:
        print(f"hilint-datasheet: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"hilint-datasheet: wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import bisect
import re
import sys
from pathlib import Path

from hilint import characterise, gitstate, kit, liberty
from hilint.library import AREA_PEERS, CONDITIONS, KIT_PEERS
from hilint.outpath import shown

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "reports" / "kit_comparison.md"


def interpolate(index_1, index_2, rows, slew, load):
    """Bilinear value of a table at (slew, load), as STA reads it; (value, on_grid)."""
    def bracket(index, value, name):
        if not index[0] <= value <= index[-1]:
            raise liberty.LibertyError(f"{name} {value} lies outside the table's {index[0]} to {index[-1]}")
        high = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
        low = high - 1
        return low, high, (value - index[low]) / (index[high] - index[low])

    i0, i1, u = bracket(index_1, slew, "slew")
    j0, j1, v = bracket(index_2, load, "load")
    value = ((1 - u) * (1 - v) * rows[i0][j0] + u * (1 - v) * rows[i1][j0]
             + (1 - u) * v * rows[i0][j1] + u * v * rows[i1][j1])
    return value, slew in index_1 and load in index_2


def worst(arcs, slew, load):
    """The greatest value of each table kind over the arcs at (slew, load), and whether
    every one was read on a grid point."""
    on_grid = True
    found = {}
    for _, _, tables in arcs:
        for kind, table in tables.items():
            value, exact = interpolate(*table, slew, load)
            on_grid = on_grid and exact
            found[kind] = max(found.get(kind, value), value)
    return found, on_grid


def delays(cell, path, slew, load):
    """(area, rise, fall, on_grid) of a cell, delays in ps; the slowest arc's where there are several."""
    area = liberty.number(cell, "area", path)
    arcs = liberty.delay_tables(cell, path)
    if not arcs:
        raise liberty.LibertyError(f"{path}:{cell.line}: {cell.args[0]} has no timing arc")
    found, on_grid = worst(arcs, slew, load)
    return area, found["cell_rise"] * 1000, found["cell_fall"] * 1000, on_grid


# UNITS
CAPACITANCE_FF = {"ff": 1.0, "pf": 1e3}
VOLTAGE_V = {"V": 1.0, "mV": 1e-3}
LEAKAGE_PW = {"pW": 1.0, "nW": 1e3, "uW": 1e6, "mW": 1e9}
UNIT = re.compile(r"^([0-9.]+)\s*([a-zA-Z]+)$")


def units(library, path):
    """Factors that take the library's capacitance to fF, leakage to pW and energy
    (its capacitance unit times its voltage unit squared) to fJ."""
    def scale(text, table, name):
        match = UNIT.match(text.strip()) if text else None
        if not match or match.group(2) not in table:
            raise liberty.LibertyError(f"{path}: {name} {text!r} is not one of {', '.join(table)}")
        return float(match.group(1)) * table[match.group(2)]

    load = library.complex.get("capacitive_load_unit")
    if not load or len(load[0]) != 2:
        raise liberty.LibertyError(f"{path}: no capacitive_load_unit (number, unit)")
    capacitance = scale(" ".join(load[0]), CAPACITANCE_FF, "capacitive_load_unit")
    voltage = scale(library.attributes.get("voltage_unit"), VOLTAGE_V, "voltage_unit")
    leakage = scale(library.attributes.get("leakage_power_unit"), LEAKAGE_PW, "leakage_power_unit")
    return {"capacitance": capacitance, "leakage": leakage, "energy": capacitance * voltage * voltage}


def power(cell, path, scale, slew, load):
    """(input capacitance in fF, leakage in pW, rise and fall energy in fJ, on_grid) of a cell.
    The capacitance is the greatest of its data inputs (select pins are left out, as the kit
    peer has none), and each energy the greatest of its arcs', read from the output pins'
    internal_power tables."""
    selects = CONDITIONS.get(cell.args[0], [])
    inputs = [pin for pin in cell.all("pin")
              if pin.attributes.get("direction") == "input" and pin.args[0] not in selects]
    if not inputs:
        raise liberty.LibertyError(f"{path}:{cell.line}: {cell.args[0]} has no input pin")
    capacitance = max(liberty.number(pin, "capacitance", path) for pin in inputs) * scale["capacitance"]
    leakage = liberty.number(cell, "cell_leakage_power", path) * scale["leakage"]
    arcs = liberty.energy_tables(cell, path)
    if not arcs:
        raise liberty.LibertyError(f"{path}:{cell.line}: {cell.args[0]} has no internal_power table")
    found, on_grid = worst(arcs, slew, load)
    return (capacitance, leakage, found["rise_power"] * scale["energy"], found["fall_power"] * scale["energy"],
            on_grid)


def sources(lib_dir):
    """(corner, our Liberty file, the kit's) for every corner of the locked limits."""
    return [(corner, Path(lib_dir) / Path(corner["lib"][0]).name, kit.stdcell_liberty(corner))
            for corner in kit.corners()]


def rows(lib_dir, slew, load):
    """The delay table's rows, a pair of cells to a row, the power table's, a cell to a row,
    and the rows of the cells without arcs, area and leakage beside the kit's."""
    delay_lines, power_lines, plain_lines = [], [], []
    for corner, ours_path, kit_path in sources(lib_dir):
        ours, theirs = liberty.parse(ours_path), liberty.parse(kit_path)
        scales = units(ours, ours_path), units(theirs, kit_path)
        for name, peer in KIT_PEERS.items():
            cell, kit_cell = ours.one("cell", name), theirs.one("cell", peer)
            if cell is None or kit_cell is None:
                raise liberty.LibertyError(f"no {name} in {ours_path} or no {peer} in {kit_path}")
            area, rise, fall, exact = delays(cell, ours_path, slew, load)
            kit_area, kit_rise, kit_fall, kit_exact = delays(kit_cell, kit_path, slew, load)
            mark, kit_mark = ("" if exact else " *"), ("" if kit_exact else " *")
            delay_lines.append(f"| {name} | {corner['name']} | {area:.4f} | {rise:.1f}{mark} | {fall:.1f}{mark} "
                               f"| {peer} | {kit_area:.4f} | {kit_rise:.1f}{kit_mark} | {kit_fall:.1f}{kit_mark} |")
            for label, group, path, scale in ((name, cell, ours_path, scales[0]), (peer, kit_cell, kit_path, scales[1])):
                capacitance, leakage, energy_rise, energy_fall, exact = power(group, path, scale, slew, load)
                mark = "" if exact else " *"
                power_lines.append(f"| {label} | {corner['name']} | {capacitance:.2f} | {leakage:.1f} "
                                   f"| {energy_rise:.2f}{mark} | {energy_fall:.2f}{mark} "
                                   f"| {energy_rise + energy_fall:.2f}{mark} |")
        for name, peer in AREA_PEERS.items():
            cell, kit_cell = ours.one("cell", name), theirs.one("cell", peer)
            if cell is None or kit_cell is None:
                raise liberty.LibertyError(f"no {name} in {ours_path} or no {peer} in {kit_path}")
            figures = []
            for group, path, scale in ((cell, ours_path, scales[0]), (kit_cell, kit_path, scales[1])):
                figures.append((liberty.number(group, "area", path),
                                liberty.number(group, "cell_leakage_power", path) * scale["leakage"]))
            plain_lines.append(f"| {name} | {corner['name']} | {figures[0][0]:.4f} | {figures[0][1]:.1f} "
                               f"| {peer} | {figures[1][0]:.4f} | {figures[1][1]:.1f} |")
    return delay_lines, power_lines, plain_lines


def render(lib_dir):
    found = sources(lib_dir)
    kit_path = found[0][2]
    index_1, index_2 = liberty.template_indices(liberty.parse(kit_path), characterise.DELAY_TEMPLATE, kit_path)
    slew, load = index_1[characterise.DATASHEET_POINT[0]], index_2[characterise.DATASHEET_POINT[1]]
    ours = ", ".join(shown(path) for _, path, _ in found)
    theirs = ", ".join(path.name for _, _, path in found)
    # The report itself is left out of the tree's state, so writing it again does not mark the
    # next run as made from uncommitted changes.
    project = gitstate.describe([str(OUT.relative_to(ROOT))])
    lines = [
        f"<!-- Written by hilint.comparison from {ours} and the kit's {theirs} at {project}; "
        "`make kit-comparison` writes it again. -->",
        "# Our cells beside the kit's",
        "",
        f"Delays are cell_rise and cell_fall at an input slew of {slew * 1000:g} ps and a load of {load * 1000:g} fF,",
        "the second slew and load index of the kit's delay template, read from each Liberty file.",
        "A cell of four times the drive has a load index four times larger in both libraries, so",
        "its delays (marked *) are interpolated in its table as STA does. Areas are in um2, delays in ps.",
        "",
        "| cell | corner | area | rise | fall | kit cell | kit area | kit rise | kit fall |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    delay_lines, power_lines, plain_lines = rows(lib_dir, slew, load)
    lines += delay_lines + [
        "",
        "## Power",
        "",
        "Input capacitance is the data input pin's capacitance in fF (hidly_prog4's selects are left",
        "out) and leakage the cell_leakage_power in pW.",
        "Energies in fJ are read from the output pin's internal_power tables (rise_power and fall_power)",
        "at the same slew and load, and a cycle is one rise and one fall of the output. Our characteriser",
        "takes each edge's energy from the supply, less leakage and, where the output rises, less the",
        "load's C V2. An edge therefore carries the energy of the inner nodes that it charges, and in",
        "inv_x1 nearly all of it falls on the rising edge. The kit's rise and fall figures are nearly",
        "equal, so the two libraries are compared per cycle.",
        "",
        "| cell | corner | input cap | leakage | energy rise | energy fall | energy per cycle |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ] + power_lines + [
        "",
        "## Tie and fill cells",
        "",
        "These cells have no arc. Areas are in um2 and leakage is the cell_leakage_power in pW. Our",
        "cells are 4.62 um tall against the kit's 3.78 um.",
        "",
        "| cell | corner | area | leakage | kit cell | kit area | kit leakage |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ] + plain_lines
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint-comparison")
    parser.add_argument("--lib", default=str(ROOT / "lib"), help="folder of our Liberty files")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        text = render(args.lib)
        Path(args.out).write_text(text)
    except (liberty.LibertyError, kit.KitError) as error:
        print(f"hilint-comparison: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"hilint-comparison: cannot write {args.out}: {error.strerror or error}", file=sys.stderr)
        return 2
    print(f"hilint-comparison: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

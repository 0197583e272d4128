import argparse
import bisect
import sys
from pathlib import Path

from hilint import characterise, kit, liberty
from hilint.library import KIT_PEERS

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


def delays(cell, path, slew, load):
    """(area, rise, fall, on_grid) of a cell, delays in ps; the slowest arc's where there are several."""
    arcs = liberty.delay_tables(cell, path)
    if not arcs:
        raise liberty.LibertyError(f"{path}:{cell.line}: {cell.args[0]} has no timing arc")
    on_grid = True
    worst = {}
    for _, _, tables in arcs:
        for kind, found in tables.items():
            value, exact = interpolate(*found, slew, load)
            on_grid = on_grid and exact
            worst[kind] = max(worst.get(kind, value), value)
    return float(cell.attributes["area"]), worst["cell_rise"] * 1000, worst["cell_fall"] * 1000, on_grid


def rows(lib_dir, slew, load):
    lines = []
    for corner in kit.corners():
        ours_path = Path(lib_dir) / Path(corner["lib"][0]).name
        ours = liberty.parse(ours_path)
        kit_path = kit.stdcell_liberty(corner)
        theirs = liberty.parse(kit_path)
        for name, peer in KIT_PEERS.items():
            cell, kit_cell = ours.one("cell", name), theirs.one("cell", peer)
            if cell is None or kit_cell is None:
                raise liberty.LibertyError(f"no {name} in {ours_path} or no {peer} in {kit_path}")
            area, rise, fall, exact = delays(cell, ours_path, slew, load)
            kit_area, kit_rise, kit_fall, kit_exact = delays(kit_cell, kit_path, slew, load)
            mark, kit_mark = ("" if exact else " *"), ("" if kit_exact else " *")
            lines.append(f"| {name} | {corner['name']} | {area:.4f} | {rise:.1f}{mark} | {fall:.1f}{mark} "
                         f"| {peer} | {kit_area:.4f} | {kit_rise:.1f}{kit_mark} | {kit_fall:.1f}{kit_mark} |")
    return lines


def render(lib_dir):
    kit_path = kit.stdcell_liberty(kit.corners()[0])
    index_1, index_2 = liberty.template_indices(liberty.parse(kit_path), characterise.DELAY_TEMPLATE, kit_path)
    slew, load = index_1[characterise.DATASHEET_POINT[0]], index_2[characterise.DATASHEET_POINT[1]]
    lines = [
        "<!-- Written by hilint.comparison from lib/*.lib and the kit's sg13g2_stdcell Liberty files. -->",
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
    return "\n".join(lines + rows(lib_dir, slew, load)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint-comparison")
    parser.add_argument("--lib", default=str(ROOT / "lib"), help="folder of our Liberty files")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        text = render(args.lib)
    except (liberty.LibertyError, kit.KitError) as error:
        print(f"hilint-comparison: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"hilint-comparison: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

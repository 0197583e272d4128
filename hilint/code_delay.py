import argparse
import re
import sys
from pathlib import Path

from hilint import kit, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "prog4" / "code_delay.sp"
CELL = "hidly_prog4"
WHEN = "!S1&S0"                       # code 1, which the deck sets
POINT = (1, 1)                        # 96.6 ps and 23.4 fF in the kit's index
SHARE, FLOOR_PS = 0.05, 2.0           # the larger bound holds, as in sign-off's arcs check
FIGURE = re.compile(r"^code1_(rise|fall)_ps\s*=\s*(\S+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def deck(netlist, corner):
    """The bench with the kit's models, the netlist, the supply and the temperature after its title."""
    try:
        title, body = DECK.read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {DECK}: {error}") from None
    lines = [title] + kit.model_lines(corner)
    lines += [f".include {netlist}", f".param vdd={corner['vdd']}", f".temp {corner['temp']}"]
    return "\n".join(lines) + "\n" + body


def figures(text, where):
    """{"rise": ps, "fall": ps} as the bench prints them."""
    found = {}
    for edge, value in FIGURE.findall(text):
        try:
            found[edge] = float(value)
        except ValueError:
            raise BenchError(f"{where}: code1_{edge}_ps is {value!r}, not a number") from None
    missing = [edge for edge in ("rise", "fall") if edge not in found]
    if missing:
        raise BenchError(f"{where}: ngspice gave no code1_{missing[0]}_ps")
    return found


def simulate(folder, netlist, corner):
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist {netlist}")
    where = f"{CELL} code delay at {corner['name']}"
    try:
        text = spice.run(Path(folder), deck(Path(netlist).resolve(), corner), where, spice.init_text())
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return figures(text, Path(folder) / "run.log")


def stated(path, when=WHEN):
    """cell_rise and cell_fall in ps at POINT of the cell's arc with that when."""
    library = liberty.parse(path)
    if library.attributes.get("time_unit") != "1ns":
        raise BenchError(f"{path}: time_unit {library.attributes.get('time_unit')!r}, not 1ns")
    cell = library.one("cell", CELL)
    if cell is None:
        raise BenchError(f"{path}: no cell {CELL}")
    for _, _, group, tables in liberty.arc_groups(cell, path, "timing", ("cell_rise", "cell_fall")):
        if group.attributes.get("when") == when:
            i, j = POINT
            return {edge: tables[f"cell_{edge}"][2][i][j] * 1000 for edge in ("rise", "fall")}
    raise BenchError(f"{path}: {CELL} has no arc when {when}")


def agrees(measured, table):
    return abs(table - measured) <= max(SHARE * abs(measured), FLOOR_PS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint-code-delay")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / f"{CELL}.spice"))
    parser.add_argument("--lib", default=str(ROOT / "lib" / "hilint_tt_1p20V_25C.lib"))
    parser.add_argument("--out", default=str(ROOT / "build" / "code_delay"))
    args = parser.parse_args(argv)
    try:
        table = stated(args.lib)
        measured = simulate(args.out, args.netlist, kit.corner("tt"))
    except (BenchError, kit.KitError, liberty.LibertyError) as error:
        print(f"hilint-code-delay: {error}", file=sys.stderr)
        return 2
    status = 0
    for edge in ("rise", "fall"):
        verdict = "agrees" if agrees(measured[edge], table[edge]) else "differs"
        status = status if verdict == "agrees" else 1
        print(f"hilint-code-delay: {CELL} when {WHEN}, cell_{edge} at tt: ngspice {measured[edge]:.1f} ps, "
              f"Liberty {table[edge]:.1f} ps, {verdict}")
    return status


if __name__ == "__main__":
    sys.exit(main())

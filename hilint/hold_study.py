import argparse
import importlib
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from hilint import characterise, datasheet, kit, liberty, outpath, spec as spec_module
from hilint.characterise import CharacteriseError, Job

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "bench" / "hold" / "candidates.json"
CONFIG = ROOT / "signoff" / "hilint.toml"
RUN = ROOT / "build" / "hold_study"
GENERATOR = "hilint.hold_study"
KIT_CELL = datasheet.KIT_DELAY_CELL
WINDOW = 0.25          # either delay within 25 % of the kit cell's at the datasheet point
PORTS = ["A", "X", "VDD", "VSS"]

# the cell generators live in cells/, beside the package
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def candidates():
    """(cell, candidate name, units, load factor) of every layout tried; each cell's own
    sizes are among them."""
    from cells.hold import Stage, Unit

    fast = Stage(wn=0.80, wp=1.20, length=0.18)
    fast_short = Stage(wn=0.80, wp=1.20, length=0.13)
    double = Stage(wn=0.80, wp=1.20, length=0.18, fingers=2)
    out25 = Stage(wn=0.80, wp=1.20, length=0.25)
    out30 = Stage(wn=0.80, wp=1.20, length=0.30)
    out35 = Stage(wn=0.80, wp=1.20, length=0.35)
    out40 = Stage(wn=0.80, wp=1.20, length=0.40)
    double25 = Stage(wn=0.80, wp=1.20, length=0.25, fingers=2)
    least = Stage(wn=0.30, wp=0.30, length=0.13)

    def narrow(n_length, p_length):
        return Stage(0.15, 0.15, n_length, p_length=p_length)

    found = [
        ("hidly_hold_x1", "x1_l080", [Unit(Stage(0.30, 1.20, 0.80), fast)], 1),
        ("hidly_hold_x1", "x1_l095", [Unit(Stage(0.30, 1.20, 0.95), fast)], 1),
        ("hidly_hold_x1", "x1_l105_p110", [Unit(Stage(0.30, 1.10, 1.05), fast)], 1),
        ("hidly_hold_x1", "x1_l110_short", [Unit(Stage(0.30, 1.20, 1.10), fast_short)], 1),
        ("hidly_hold_x1", "x1_l130", [Unit(Stage(0.30, 1.20, 1.30), fast)], 1),
        ("hidly_hold_x1", "x1_l105_n080", [Unit(Stage(0.80, 1.20, 1.05), fast)], 1),
        ("hidly_hold_x1", "x1_l105_p045", [Unit(Stage(0.30, 0.45, 1.05, p_length=0.45), fast)], 1),
        ("hidly_hold_x1", "x1_l105_p060", [Unit(Stage(0.30, 0.60, 1.05, p_length=0.60), fast)], 1),
        ("hidly_hold_x1", "x1_l150_p045", [Unit(Stage(0.30, 0.45, 1.50, p_length=0.45), fast)], 1),
        ("hidly_hold_x1", "x1_l150_p060", [Unit(Stage(0.30, 0.60, 1.50, p_length=0.60), fast)], 1),
        ("hidly_hold_x1", "x1_four_l040",
         [Unit(Stage(0.30, 1.20, 0.40), fast_short), Unit(Stage(0.30, 1.20, 0.40), fast_short)], 1),
        ("hidly_hold_x1", "x1_four_l060",
         [Unit(Stage(0.30, 1.20, 0.60), fast_short), Unit(Stage(0.30, 1.20, 0.60), fast_short)], 1),
        ("hidly_hold_x2", "x2_l080", [Unit(Stage(0.30, 1.20, 0.80), double)], 2),
        ("hidly_hold_x2", "x2_l095", [Unit(Stage(0.30, 1.20, 0.95), double)], 2),
        ("hidly_hold_x2", "x2_l105", [Unit(Stage(0.30, 1.20, 1.05), double)], 2),
        ("hidly_hold_x2", "x2_l130", [Unit(Stage(0.30, 1.20, 1.30), double)], 2),

        # narrow long input gates, the NMOS and PMOS lengths set apart
        ("hidly_hold_x1", "x1_n045_p015_o25", [Unit(narrow(0.45, 0.15), out25)], 1),
        ("hidly_hold_x1", "x1_n045_p030_o25", [Unit(narrow(0.45, 0.30), out25)], 1),
        ("hidly_hold_x1", "x1_n045_p045_o25", [Unit(narrow(0.45, 0.45), out25)], 1),
        ("hidly_hold_x1", "x1_n040_p040_o30", [Unit(narrow(0.40, 0.40), out30)], 1),
        ("hidly_hold_x1", "x1_n040_p025_o30", [Unit(narrow(0.40, 0.25), out30)], 1),
        ("hidly_hold_x1", "x1_n040_p030_o30", [Unit(narrow(0.40, 0.30), out30)], 1),
        ("hidly_hold_x1", "x1_n035_p025_o35", [Unit(narrow(0.35, 0.25), out35)], 1),
        ("hidly_hold_x1", "x1_n030_p020_o40", [Unit(narrow(0.30, 0.20), out40)], 1),
        ("hidly_hold_x1", "x1_n030_p025_o40", [Unit(narrow(0.30, 0.25), out40)], 1),
        ("hidly_hold_x1", "x1_n045_p020_o35", [Unit(narrow(0.45, 0.20), out35)], 1),
        ("hidly_hold_x1", "x1_n060_p020_o25", [Unit(narrow(0.60, 0.20), out25)], 1),
        ("hidly_hold_x1", "x1_n080_p025_o18", [Unit(narrow(0.80, 0.25), fast)], 1),
        ("hidly_hold_x1", "x1_n080_p025_o25", [Unit(narrow(0.80, 0.25), out25)], 1),
        ("hidly_hold_x1", "x1_n100_p030_o25", [Unit(narrow(1.00, 0.30), out25)], 1),
        ("hidly_hold_x1", "x1_n080_p025_o35", [Unit(narrow(0.80, 0.25), out35)], 1),
        ("hidly_hold_x1", "x1_n120_p035_o18", [Unit(narrow(1.20, 0.35), fast)], 1),
        ("hidly_hold_x2", "x2_n045_p020_o18", [Unit(narrow(0.45, 0.20), double)], 2),
        ("hidly_hold_x2", "x2_n045_p030_o18", [Unit(narrow(0.45, 0.30), double)], 2),
        ("hidly_hold_x2", "x2_n045_p045_o18", [Unit(narrow(0.45, 0.45), double)], 2),
        ("hidly_hold_x2", "x2_n045_p025_o18", [Unit(narrow(0.45, 0.25), double)], 2),
        ("hidly_hold_x2", "x2_n040_p025_o20", [Unit(narrow(0.40, 0.25), Stage(0.80, 1.20, 0.20, fingers=2))], 2),
        ("hidly_hold_x2", "x2_n030_p025_o23", [Unit(narrow(0.30, 0.25), Stage(0.80, 1.20, 0.23, fingers=2))], 2),
        ("hidly_hold_x2", "x2_n020_p020_o28", [Unit(narrow(0.20, 0.20), Stage(0.80, 1.20, 0.28, fingers=2))], 2),
        ("hidly_hold_x2", "x2_n050_p020_o25", [Unit(narrow(0.50, 0.20), double25)], 2),
        ("hidly_hold_x2", "x2_n060_p020_o25", [Unit(narrow(0.60, 0.20), double25)], 2),
        ("hidly_hold_x2", "x2_n080_p025_o18", [Unit(narrow(0.80, 0.25), double)], 2),
        ("hidly_hold_x2", "x2_n080_p025_o25", [Unit(narrow(0.80, 0.25), double25)], 2),

        # a least inverter ahead of a long-channel stage; the NMOS of the long stage is
        # 0.50 um wide, because the source column that it shares holds no contact below 0.5 um
        ("hidly_hold_x1", "x1_inv_l105", [Unit(least, Stage(0.50, 1.10, 1.05)), Unit(least, fast)], 1),
        ("hidly_hold_x1", "x1_inv_l060", [Unit(least, Stage(0.50, 1.20, 0.60)), Unit(least, fast)], 1),
        ("hidly_hold_x2", "x2_inv_l060", [Unit(least, Stage(0.50, 1.20, 0.60)), Unit(least, double)], 2),

        # four stages of narrow long gates
        ("hidly_hold_x1", "x1_four_n040_p015",
         [Unit(narrow(0.40, 0.15), fast_short), Unit(narrow(0.40, 0.15), fast)], 1),
        ("hidly_hold_x1", "x1_four_n030_p013",
         [Unit(narrow(0.30, 0.13), fast_short), Unit(narrow(0.30, 0.13), fast)], 1),
    ]
    return found


def sites(spec, units):
    """Least whole number of sites that holds the chain."""
    from cells.hold import required_width
    return math.ceil(round(required_width(spec, units) / spec.site_width, 6))


def own_candidate(cell, tried, spec):
    """The name of the candidate with the cell's own sizes, which must also be the least width for them."""
    module = importlib.import_module(f"cells.{cell}")
    own = [name for owner, name, units, _ in tried if owner == cell and units == module.UNITS]
    if len(own) != 1:
        raise CharacteriseError(f"{cell}: its own sizes are not exactly one of the candidates")
    if sites(spec, module.UNITS) != module.SITES:
        raise CharacteriseError(f"{cell}: {module.SITES} sites, where the chain needs {sites(spec, module.UNITS)}")
    return own[0]


def schematic(name, units):
    """CDL of a candidate, written from its sizes (not from its layout)."""
    lines = [f".SUBCKT {name} {' '.join(PORTS)}", "*.PININFO A:I X:O VDD:B VSS:B"]
    net = "A"
    count = 0
    for index, unit in enumerate(units):
        middle = f"n{2 * index + 1}"
        out = "X" if index == len(units) - 1 else f"n{2 * index + 2}"
        for stage, gate, drain in ((unit.slow, net, middle), (unit.fast, middle, out)):
            for _ in range(stage.fingers):
                lines.append(f"MN{count} {drain} {gate} VSS VSS sg13_lv_nmos w={stage.wn:.2f}u l={stage.length:.2f}u ng=1 m=1")
                lines.append(f"MP{count} {drain} {gate} VDD VDD sg13_lv_pmos w={stage.wp:.2f}u l={stage.lp:.2f}u ng=1 m=1")
                count += 1
        net = out
    return "\n".join(lines + [".ENDS"]) + "\n"


def input_limits(path=CONFIG):
    """Each hold cell's greatest input capacitance (fF), from its [[spec]] row on the input_cap bench."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from None
    found = {}
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == "input_cap" and figure.endswith("_ff"):
            if not isinstance(row.get("max"), (int, float)):
                raise CharacteriseError(f"{path}: row {row.get('name')} has no max")
            found[figure[:-len("_ff")]] = float(row["max"])
    return found


def best(rows, target_rise, target_fall, input_limit, window=WINDOW):
    """The row of least area whose rise and fall both lie within the window around the
    targets and whose input capacitance is within the limit; of equal areas, the slower
    on the rise. None when no row does."""
    inside = [row for row in rows
              if abs(row["rise_ps"] - target_rise) <= window * target_rise
              and abs(row["fall_ps"] - target_fall) <= window * target_fall
              and row["input_ff"] <= input_limit]
    if not inside:
        return None
    pick = inside[0]
    for row in inside[1:]:
        if (row["area_um2"], -row["rise_ps"]) < (pick["area_um2"], -pick["rise_ps"]):
            pick = row
    return pick


def judge(cell, rows, target_rise, target_fall, input_limit):
    """Fails unless the cell's own row lies in the window, within the input limit and in the least area."""
    chosen = next(row for row in rows if row["chosen"])
    pick = best(rows, target_rise, target_fall, input_limit)
    if pick is None:
        raise CharacteriseError(f"no {cell} candidate lies within {WINDOW:.0%} of {KIT_CELL} "
                                f"with at most {input_limit} fF at its input")
    if best([chosen], target_rise, target_fall, input_limit) is None:
        raise CharacteriseError(f"{cell}: its own sizes ({chosen['name']}) lie outside the window "
                                f"or over {input_limit} fF at the input")
    if pick["area_um2"] < chosen["area_um2"]:
        raise CharacteriseError(f"{cell}: candidate {pick['name']} meets the window in {pick['area_um2']} um2, "
                                f"less than the cell's own {chosen['area_um2']} um2")


def kit_point(corner):
    """Slew (ns), load (pF) and the kit cell's rise and fall delays (ps) at the datasheet point,
    which must be a grid point of the kit cell's tables."""
    kit_library = datasheet.read_library(kit.stdcell_liberty(corner))
    point = datasheet.datasheet_point(kit_library)
    found, on_grid = datasheet.timing(kit_library, datasheet.find_cell(kit_library, KIT_CELL), point)
    if not on_grid:
        raise liberty.LibertyError(f"{kit_library.path}: {KIT_CELL} is not on the {characterise.DELAY_TEMPLATE} grid")
    return point.slew_ps / 1000, point.load_ff / 1000, found["cell_rise"], found["cell_fall"]


def extract(names, run_dir):
    """Has sign-off extract the candidates drawn into run_dir/gds with schematics in run_dir/cdl,
    into build/extracted."""
    config = run_dir / "study.toml"
    config.write_text("\n".join([
        'include = "signoff/hilint.limits.toml"',
        "[library]",
        f"cells = [{', '.join(json.dumps(name) for name in names)}]",
        f'layout = "{(run_dir / "gds").relative_to(ROOT)}/{{cell}}.gds"',
        f'schematic = "{(run_dir / "cdl").relative_to(ROOT)}/{{cell}}.cdl"',
    ]) + "\n")
    result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT))], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacteriseError(f"signoff extract {config} exited {result.returncode}: {result.stdout[-400:]}{result.stderr[-400:]}")


def run(corner_name, workers):
    spec = spec_module.load(ROOT / "template" / "hilint11t.yaml")
    from cells import hold

    corner = kit.corner(corner_name)
    slew, load, kit_rise, kit_fall = kit_point(corner)
    tried = candidates()
    own = {cell: own_candidate(cell, tried, spec) for cell in {entry[0] for entry in tried}}
    limits = input_limits()
    unbounded = sorted(set(own) - set(limits))
    if unbounded:
        raise CharacteriseError(f"{CONFIG}: no input_cap row for {', '.join(unbounded)}")
    for folder in ("gds", "cdl"):
        (RUN / folder).mkdir(parents=True, exist_ok=True)

    # LAYOUTS AND SCHEMATICS
    for _, name, units, _ in tried:
        hold.draw(spec, name, sites(spec, units), units).write(RUN / "gds" / f"{name}.gds")
        (RUN / "cdl" / f"{name}.cdl").write_text(schematic(name, units))
    extract([entry[1] for entry in tried], RUN)

    # ONE RUN PER CANDIDATE AT THE DATASHEET POINT
    jobs = []
    for cell, name, _, factor in tried:
        netlist = ROOT / "build" / "extracted" / f"{name}.spice"
        deck, names = characterise.transition_deck(name, PORTS, corner, netlist, "A", "X", {}, slew * 1e-9,
                                                   factor * load * 1e-12, 0.3e-12 * factor)
        jobs.append(Job(name, corner, RUN / corner_name / name, deck, names, f"{name} at {corner_name}"))
    measured = characterise.run_all(jobs, workers)

    rows = {}
    for index, (cell, name, units, factor) in enumerate(tried):
        rise = characterise.edge_timing(measured[index], "r", corner["vdd"], True, jobs[index].where)
        fall = characterise.edge_timing(measured[index], "f", corner["vdd"], False, jobs[index].where)
        count = sites(spec, units)
        rows.setdefault(cell, []).append({
            "name": name,
            "stages": 2 * len(units),
            "sites": count,
            "area_um2": round(count * spec.site_width * spec.height, 4),
            "devices": "; ".join(f"{unit.slow.devices()}; {unit.fast.devices()}" for unit in units),
            "load_ff": round(factor * load * 1000, 3),
            "rise_ps": round(rise["delay"] * 1e12, 1),
            "fall_ps": round(fall["delay"] * 1e12, 1),
            "input_ff": round((rise["charge"] + fall["charge"]) / 2 / corner["vdd"] * 1e15, 2),
            "chosen": name == own[cell],
        })

    # THE CELLS' OWN SIZES AGAINST THE LEAST AREA IN THE WINDOW
    for cell, found in rows.items():
        judge(cell, found, kit_rise, kit_fall, limits[cell])
    return {
        "generator": GENERATOR,
        "corner": corner_name,
        "slew_ps": round(slew * 1000, 3),
        "load_ff": round(load * 1000, 3),
        "kit_rise_ps": round(kit_rise, 1),
        "kit_fall_ps": round(kit_fall, 1),
        "input_limit_ff": limits,
        "cells": rows,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint-hold-study")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    return write_study("hilint-hold-study", run, args, summary)


def summary(data):
    return [f"{cell} {row['name']}: {row['sites']} sites, {row['rise_ps']} / {row['fall_ps']} ps"
            f"{' (chosen)' if row['chosen'] else ''}" for cell, found in data["cells"].items() for row in found]


def write_study(prog, study, args, lines):
    """Runs a study at args.corner on args.jobs workers, writes its table to args.out as JSON
    and prints a line per candidate; 2 when the study fails."""
    try:
        data = study(args.corner, args.jobs)
        outpath.write_text(args.out, json.dumps(data, indent=1) + "\n", CharacteriseError)
    except (CharacteriseError, kit.KitError, liberty.LibertyError, spec_module.SpecError, ValueError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2
    for line in lines(data):
        print(line)
    print(f"{prog}: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import importlib
import sys
from pathlib import Path

from hilint import characterise, hold_study, jsonfile, kit, spec as spec_module
from hilint.characterise import CharacteriseError, Job
from hilint.library import CONDITIONS

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "bench" / "prog4" / "candidates.json"
RUN = ROOT / "build" / "prog_study"
GENERATOR = "hilint.prog_study"
CELL = "hidly_prog4"
PORTS = ["A", "S0", "S1", "X", "VDD", "VSS"]
STATES = characterise.codes(CONDITIONS[CELL])   # select states in code order
CODES = range(len(STATES))
LEAST_STEP_PS = 20.0     # every step, rising and falling, at tt and the datasheet point
# Other structures, simulated as schematics and not drawn: (name, netlist, transistors)
ALTERNATIVES = [
    ("switched_load", ROOT / "bench" / "prog4" / "switched_load.sp", 8),
    ("tapped_chain", ROOT / "bench" / "prog4" / "tapped_chain.sp", 32),
]

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def sized(length, p_length, varactor_w, varactor_l):
    from cells.hold import Stage
    from cells.prog4 import Sizes
    name = (f"v_n{round(length * 100):03d}_p{round((p_length or length) * 100):03d}"
            f"_w{round(varactor_w * 100):03d}_l{round(varactor_l * 100):03d}")
    return name, Sizes(Stage(0.30, 0.30, length, p_length=p_length), varactor_w, varactor_l)


def candidates():
    """(name, sizes) of every layout tried; the cell's own sizes are among them."""
    found = []
    for length, p_length in ((0.25, None), (0.30, None), (0.40, 0.15), (0.50, 0.15), (0.60, 0.15)):
        for varactor_w, varactor_l in ((0.60, 0.40), (0.60, 0.60), (0.45, 0.60)):
            found.append(sized(length, p_length, varactor_w, varactor_l))
    for length, p_length, varactor_w, varactor_l in ((0.70, 0.15, 0.60, 0.40), (0.80, 0.15, 0.60, 0.40),
                                                     (0.50, 0.15, 0.60, 0.50), (0.60, 0.20, 0.60, 0.45)):
        found.append(sized(length, p_length, varactor_w, varactor_l))
    return found


def schematic(name, sizes):
    """CDL of a candidate, written from its sizes (not from its layout)."""
    lines = [
        f".SUBCKT {name} A S0 S1 X VDD VSS",
        "*.PININFO A:I S0:I S1:I X:O VDD:B VSS:B",
        f"MN0 n1 A VSS VSS sg13_lv_nmos w={sizes.stage.wn:.2f}u l={sizes.stage.length:.2f}u ng=1 m=1",
        f"MP0 n1 A VDD VDD sg13_lv_pmos w={sizes.stage.wp:.2f}u l={sizes.stage.lp:.2f}u ng=1 m=1",
        f"MV0 S0 n1 S0 VDD sg13_lv_pmos w={sizes.varactor_w:.2f}u l={sizes.varactor_l:.2f}u ng=1 m=1",
        f"MV1 S1 n1 S1 VDD sg13_lv_pmos w={2 * sizes.varactor_w:.2f}u l={sizes.varactor_l:.2f}u ng=1 m=1",
        f"MN1 X n1 VSS VSS sg13_lv_nmos w={sizes.output.wn:.2f}u l={sizes.output.length:.2f}u ng=1 m=1",
        f"MP1 X n1 VDD VDD sg13_lv_pmos w={sizes.output.wp:.2f}u l={sizes.output.lp:.2f}u ng=1 m=1",
        ".ENDS",
    ]
    return "\n".join(lines) + "\n"


def steps(delays):
    """Each code's delay less the code below's, per edge; delays maps code to (rise, fall)."""
    missing = [code for code in CODES if code not in delays]
    if missing:
        raise CharacteriseError(f"no delay for code {', '.join(map(str, missing))}")
    return [(round(delays[code][0] - delays[code - 1][0], 1), round(delays[code][1] - delays[code - 1][1], 1))
            for code in CODES if code]


def least_step(rows_steps):
    return min(min(pair) for pair in rows_steps)


def best(rows, least=LEAST_STEP_PS):
    """The row of least area whose every step is at least `least`; of equal areas, the
    larger least step. None when no row has such steps."""
    inside = [row for row in rows if row["drawn"] and row["least_step_ps"] >= least]
    if not inside:
        return None
    pick = inside[0]
    for row in inside[1:]:
        if (row["area_um2"], -row["least_step_ps"]) < (pick["area_um2"], -pick["least_step_ps"]):
            pick = row
    return pick


def judge(rows, least=LEAST_STEP_PS):
    """Fails unless the cell's own row has the steps and no row with them is smaller."""
    chosen = next(row for row in rows if row["chosen"])
    pick = best(rows, least)
    if pick is None:
        raise CharacteriseError(f"no {CELL} candidate steps by {least} ps or more")
    if chosen["least_step_ps"] < least:
        raise CharacteriseError(f"{CELL}: its own sizes ({chosen['name']}) step by {chosen['least_step_ps']} ps, "
                                f"less than {least}")
    if pick["area_um2"] < chosen["area_um2"]:
        raise CharacteriseError(f"{CELL}: candidate {pick['name']} steps by {least} ps in {pick['area_um2']} um2, "
                                f"less than the cell's own {chosen['area_um2']} um2")


def own_name(tried, spec):
    from cells import prog4
    module = importlib.import_module(f"cells.{CELL}")
    own = [name for name, sizes in tried if sizes == module.SIZES]
    if len(own) != 1:
        raise CharacteriseError(f"{CELL}: its own sizes are not exactly one of the candidates")
    if prog4.sites(spec, module.SIZES) != module.SITES:
        raise CharacteriseError(f"{CELL}: {module.SITES} sites, where it needs {prog4.sites(spec, module.SIZES)}")
    return own[0]


def run(corner_name, workers):
    from cells import prog4
    spec = spec_module.load(ROOT / "template" / "hilint11t.yaml")
    corner = kit.corner(corner_name)
    slew, load, kit_rise, kit_fall = hold_study.kit_point(corner)
    tried = candidates()
    own = own_name(tried, spec)
    for folder in ("gds", "cdl"):
        (RUN / folder).mkdir(parents=True, exist_ok=True)

    # LAYOUTS, SCHEMATICS AND EXTRACTION
    for name, sizes in tried:
        prog4.draw(spec, name, prog4.sites(spec, sizes), sizes).write(RUN / "gds" / f"{name}.gds")
        (RUN / "cdl" / f"{name}.cdl").write_text(schematic(name, sizes))
    hold_study.extract([name for name, _ in tried], RUN)

    # EVERY CODE OF EVERY CANDIDATE AT THE DATASHEET POINT
    entries = [(name, ROOT / "build" / "extracted" / f"{name}.spice", sizes) for name, sizes in tried]
    entries += [(name, path, None) for name, path, _ in ALTERNATIVES]
    jobs = []
    for name, netlist, _ in entries:
        for code in CODES:
            deck, names = characterise.transition_deck(name, PORTS, corner, netlist, "A", "X", STATES[code],
                                                       slew * 1e-9, load * 1e-12, 0.3e-12)
            jobs.append(Job(name, corner, RUN / corner_name / f"{name}_{code}", deck, names,
                            f"{name} code {code} at {corner_name}"))
    # the leakage of each final state, which the energy of an edge leaves out
    leakages = {}
    for name, netlist, _ in entries:
        for code in CODES:
            for a in (0, 1):
                deck, names = characterise.leakage_deck(name, PORTS, corner, netlist, {"A": a, **STATES[code]})
                leakages[name, code, a] = len(jobs)
                jobs.append(Job(name, corner, RUN / corner_name / f"{name}_{code}_leakage{a}", deck, names,
                                f"{name} code {code} at {corner_name}, leakage with A at {a}"))
    measured = characterise.run_all(jobs, workers)

    rows = []
    transistors = {name: count for name, _, count in ALTERNATIVES}
    for number, (name, netlist, sizes) in enumerate(entries):
        delays, energies, charges = {}, [], []
        for code in CODES:
            index = number * len(CODES) + code
            high, low = (measured[leakages[name, code, a]]["idd"] for a in (1, 0))
            rise = characterise.edge_figures(measured[index], "r", corner["vdd"], load * 1e-12, True, high,
                                             jobs[index].where)
            fall = characterise.edge_figures(measured[index], "f", corner["vdd"], load * 1e-12, False, low,
                                             jobs[index].where)
            delays[code] = (round(rise["delay"] * 1e12, 1), round(fall["delay"] * 1e12, 1))
            energies.append(round((rise["energy"] + fall["energy"]) * 1e15, 2))
            charges.append((rise["charge"] + fall["charge"]) / 2)
        found = steps(delays)
        count = prog4.sites(spec, sizes) if sizes else None
        rows.append({
            "name": name,
            "drawn": sizes is not None,
            "netlist": str(netlist.relative_to(ROOT)),
            "sites": count,
            "area_um2": round(count * spec.site_width * spec.height, 4) if sizes else None,
            "devices": sizes.devices() if sizes else f"{transistors[name]} transistors, see {netlist.relative_to(ROOT)}",
            "delay_ps": [list(delays[code]) for code in CODES],
            "step_ps": [list(pair) for pair in found],
            "least_step_ps": least_step(found),
            "energy_fj": energies,
            "input_ff": round(max(charges) / corner["vdd"] * 1e15, 2),
            "chosen": name == own,
        })
    judge(rows)
    return {
        "generator": GENERATOR,
        "corner": corner_name,
        "slew_ps": round(slew * 1000, 3),
        "load_ff": round(load * 1000, 3),
        "least_step_ps": LEAST_STEP_PS,
        "kit_rise_ps": round(kit_rise, 1),
        "kit_fall_ps": round(kit_fall, 1),
        "candidates": rows,
    }


# FIELDS THAT THE TABLE READS
def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


KINDS = {
    "text": ("a string", lambda value: isinstance(value, str)),
    "flag": ("true or false", lambda value: isinstance(value, bool)),
    "number": ("a number", _number),
    "numbers": ("a list of numbers", lambda value: isinstance(value, list) and all(map(_number, value))),
    "pairs": ("a list of [rise, fall]", lambda value: isinstance(value, list) and all(
        isinstance(pair, list) and len(pair) == 2 and all(map(_number, pair)) for pair in value)),
}
ROW_FIELDS = {"name": "text", "drawn": "flag", "devices": "text", "delay_ps": "pairs", "least_step_ps": "number",
              "energy_fj": "numbers", "input_ff": "number", "chosen": "flag"}
DRAWN_FIELDS = {"sites": "number", "area_um2": "number"}    # read for drawn candidates only


def read_study(path):
    """The study written at path; a file that is not one, or a row whose field the table
    reads is missing or of the wrong kind, raises CharacteriseError naming the path."""
    data = jsonfile.read(path, CharacteriseError)
    if not isinstance(data, dict):
        raise CharacteriseError(f"{path}: expected a mapping at the top, got {type(data).__name__}")
    if not isinstance(data.get("candidates"), list):
        raise CharacteriseError(f"{path}: candidates: expected a list of rows, got {data.get('candidates')!r}")
    for index, row in enumerate(data["candidates"]):
        where = f"{path}: candidates[{index}]"
        if not isinstance(row, dict):
            raise CharacteriseError(f"{where}: expected a mapping, got {row!r}")
        fields = {**ROW_FIELDS, **(DRAWN_FIELDS if row.get("drawn") is True else {})}
        for key, kind in fields.items():
            if key not in row:
                raise CharacteriseError(f"{where}: no {key}")
            description, fits = KINDS[kind]
            if not fits(row[key]):
                raise CharacteriseError(f"{where}.{key}: expected {description}, got {row[key]!r}")
    return data


def table(data):
    """The candidates as a Markdown table, for doc/cells.md."""
    lines = ["| candidate | sites | area (um2) | devices, W/L (um) | delay per code, rise/fall (ps) | "
             "least step (ps) | energy per code (fJ) | input (fF) | chosen |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in data["candidates"]:
        delays = ", ".join(f"{rise:.1f}/{fall:.1f}" for rise, fall in row["delay_ps"])
        energies = ", ".join(f"{energy:.1f}" for energy in row["energy_fj"])
        sites = row["sites"] if row["drawn"] else "not drawn"
        area = f"{row['area_um2']:.4f}" if row["drawn"] else ""
        lines.append(f"| {row['name']} | {sites} | {area} | {row['devices']} | {delays} | {row['least_step_ps']:.1f} | "
                     f"{energies} | {row['input_ff']:.2f} | {'yes' if row['chosen'] else ''} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint-prog-study")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--table", action="store_true", help="print the table of the written file and run nothing")
    args = parser.parse_args(argv)
    if args.table:
        try:
            print(table(read_study(args.out)), end="")
        except CharacteriseError as error:
            print(f"hilint-prog-study: {error}", file=sys.stderr)
            return 2
        return 0
    return hold_study.write_study("hilint-prog-study", run, args, summary)


def summary(data):
    lines = []
    for row in data["candidates"]:
        delays = " ".join(f"{rise}/{fall}" for rise, fall in row["delay_ps"])
        lines.append(f"{row['name']}: {row['sites'] or 'not drawn,'} sites, {delays} ps, "
                     f"least step {row['least_step_ps']} ps{' (chosen)' if row['chosen'] else ''}")
    return lines


if __name__ == "__main__":
    sys.exit(main())

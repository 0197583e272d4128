import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from hilint import characterise, datasheet, gitstate, kit, liberty, outpath, spice, textfile

ROOT = Path(__file__).resolve().parent.parent
CELL = "hidly_hold_x1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
OUT = ROOT / "build" / "driver_check"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BENCH = "driver_bench"
PORTS = ["A", "X", "VDD", "VSS"]
# The kit's delay and slew thresholds, as our characteriser measures them
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 100 * characterise.SLEW_LOW,
    "slew_lower_threshold_pct_fall": 100 * characterise.SLEW_LOW,
    "slew_upper_threshold_pct_rise": 100 * characterise.SLEW_HIGH,
    "slew_upper_threshold_pct_fall": 100 * characterise.SLEW_HIGH,
    "slew_derate_from_library": 1.0,
}
# The kit's netlist carries no wiring and the Liberty capacitance is the charge of the whole
# edge, so the run may differ from the tables; a factor of two or a swapped edge must not pass.
TOLERANCE = {"cell_rise": 0.20, "cell_fall": 0.20, "rise_transition": 0.30, "fall_transition": 0.30}
EDGES = {"r": ("cell_rise", "rise_transition", True), "f": ("cell_fall", "fall_transition", False)}


class DriverCheckError(RuntimeError):
    pass


def check_thresholds(library):
    for key, wanted in THRESHOLDS.items():
        value = liberty.number(library.top, key, library.path)
        if not math.isclose(value, wanted):
            raise DriverCheckError(f"{library.path}: {key} is {value:g}, and the ramp assumes {wanted:g}")


def subckt_ports(path, name):
    text = textfile.read(path, DriverCheckError)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise DriverCheckError(f"{path}: no subcircuit {name}")
    return match.group(1).split()


def instance(name, ports, nodes, cell, where):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise DriverCheckError(f"{where}: {cell} has the port {', '.join(missing)}, which the bench does not wire")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def bench_netlist(kit_netlist, netlist, load):
    """A subcircuit of the kit driver with its output on our cell's input, our cell's output
    loaded by load (F). Its X is the driver's output, where the characteriser's deck measures."""
    driver = subckt_ports(kit_netlist, datasheet.KIT_DRIVER)
    cell = subckt_ports(netlist, CELL)
    lines = [
        f"* {datasheet.KIT_DRIVER} driving {CELL}",
        f".include {kit_netlist}",
        f".include {netlist}",
        f".subckt {BENCH} {' '.join(PORTS)}",
        instance("xdriver", driver, {"A": "A", "X": "X", "VDD": "VDD", "VSS": "VSS"}, datasheet.KIT_DRIVER, kit_netlist),
        instance("xcell", cell, {"A": "X", "X": "out", "VDD": "VDD", "VSS": "VSS"}, CELL, netlist),
        f"cout out VSS {load:.6g}",
        f".ends {BENCH}",
    ]
    return "\n".join(lines) + "\n"


def figures(text, vdd, where):
    """The driver's delays and output slews in ps, measured by the characteriser's deck."""
    names = [f"{prefix}_{name}" for prefix in EDGES for name in
             ("tin", "tout", "tlow", "thigh", "qdd", "qin", "idd", "vend")] + ["end"]
    try:
        measures = characterise.parse_measures(text, names, where)
    except ValueError as error:
        raise DriverCheckError(f"{where}: a measure is garbled ({error})") from None
    found = {}
    for prefix, (delay, slew, rising) in EDGES.items():
        edge = characterise.edge_timing(measures, prefix, vdd, rising, where)
        for kind, value in ((delay, edge["delay"]), (slew, edge["transition"])):
            if not value > 0:
                raise DriverCheckError(f"{where}: {kind} is {value * 1e12:g} ps")
            found[kind] = value * 1e12
    return found


def compare(simulated, interpolated):
    """(kind, simulated, interpolated, difference in ps, difference in %) for every table kind."""
    rows = []
    for kind in datasheet.KINDS:
        if kind not in simulated or kind not in interpolated:
            raise DriverCheckError(f"no {kind} to compare")
        difference = simulated[kind] - interpolated[kind]
        rows.append((kind, simulated[kind], interpolated[kind], difference, 100 * difference / interpolated[kind]))
    return rows


def judge(rows):
    """Fails on the first figure further from the Liberty's than its tolerance."""
    for kind, simulated, interpolated, _, share in rows:
        if abs(share) > 100 * TOLERANCE[kind]:
            raise DriverCheckError(f"{kind}: ngspice gives {simulated:.1f} ps against {interpolated:.1f} ps from the "
                                   f"kit Liberty, {share:+.1f} %, beyond {100 * TOLERANCE[kind]:.0f} %")


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError:
        return "ngspice of unknown version"
    match = re.search(r"ngspice-\S+", text)
    return match.group(0) if match else "ngspice of unknown version"


def run(extracted, out):
    corner = kit.corner(datasheet.DRIVER_CORNER)
    kit_library = datasheet.read_library(kit.stdcell_liberty(corner))
    ours = datasheet.read_library(ROOT / "lib" / Path(corner["lib"][0]).name)
    check_thresholds(kit_library)
    point = datasheet.datasheet_point(kit_library)
    capacitance = datasheet.input_capacitance(ours, CELL, datasheet.INPUT_PIN)
    interpolated = datasheet.driver_cost(kit_library, datasheet.KIT_DRIVER, capacitance, point)

    extracted = Path(extracted)
    if not extracted.is_file():
        raise DriverCheckError(f"no extracted netlist {extracted}; run signoff extract signoff/hilint.toml first")
    netlist = out / f"{BENCH}.spice"
    bench_text = bench_netlist(kit.pdk_root() / KIT_NETLIST, extracted.resolve(), point.load_ff * 1e-15)
    outpath.write_text(netlist, bench_text, DriverCheckError)

    # The bench's X carries our cell's input and nothing else, so the deck's own load is 0 F,
    # which also gives the shortest window after the edge (2 ns).
    where = f"{datasheet.KIT_DRIVER} into {CELL} at {corner['name']}"
    deck, _ = characterise.transition_deck(BENCH, PORTS, corner, netlist.resolve(), "A", "X", {},
                                           point.slew_ps * 1e-12, 0.0, 1.0)
    text = spice.run(out, deck, where, characterise.spiceinit())
    simulated = figures(text, corner["vdd"], where)
    return corner, point, ours, capacitance, compare(simulated, interpolated)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint-driver-check")
    parser.add_argument("--extracted", default=str(EXTRACTED), help=f"extracted netlist of {CELL}")
    parser.add_argument("--out", default=str(OUT), help="run folder")
    args = parser.parse_args(argv)
    try:
        corner, point, ours, capacitance, rows = run(args.extracted, Path(args.out))
    except (DriverCheckError, spice.SpiceError, liberty.LibertyError, kit.KitError, datasheet.DatasheetError) as error:
        print(f"hilint-driver-check: {error}", file=sys.stderr)
        return 2
    print(f"hilint-driver-check: {datasheet.KIT_DRIVER} at {corner['name']}, input slew {point.slew_ps:g} ps, "
          f"into {CELL} ({capacitance:.2f} fF on {datasheet.INPUT_PIN} in {ours.label}), "
          f"its output loaded by {point.load_ff:g} fF")
    print(f"{'':16} {'ngspice':>8} {'Liberty':>8} {'ps':>7} {'%':>6}")
    for kind, simulated, interpolated, difference, share in rows:
        print(f"{kind:16} {simulated:8.1f} {interpolated:8.1f} {difference:+7.1f} {share:+6.1f}")
    print(f"hilint-driver-check: run in {args.out}, {gitstate.describe()}, {ngspice_version()}")
    try:
        judge(rows)
    except DriverCheckError as error:
        print(f"hilint-driver-check: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

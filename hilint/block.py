import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from hilint import kit, lef, merge, outpath, spec
from hilint.library import CELLS, FILLS, TAP, TIES

GENERATOR = "hilint.block"
TOP = "hilint_block"
ROOT = Path(__file__).resolve().parent.parent
CDL = str(ROOT / "cells" / "cdl" / "{cell}.cdl")
FLOW_TCL = ROOT / "flow" / "block.tcl"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"
SPEC = ROOT / "template" / "hilint11t.yaml"
LIBERTY = "build/lib/hilint_tt_1p20V_25C.lib"
UTILISATION = 68

# NETLIST SHAPE
CHAINS = 8
CHAIN_LENGTH = 24
TREES = 2
FANOUT = 4
LEAF_LENGTH = 3


class BlockError(ValueError):
    pass


class OutputError(BlockError):
    """An output folder or file that cannot be made or written, which exits 2 where a failed
    flow exits 1."""


@dataclass
class Stage:
    cell: str
    input: str
    output: str
    drive: int


@dataclass
class Join:
    cell: str
    inputs: list     # the first is the data input
    output: str


def drive(cell):
    match = re.search(r"_x(\d+)$", cell)
    return int(match.group(1)) if match else 1


def placed_by_netlist(cells):
    return [cell for cell in cells if cell != TAP and cell not in FILLS]


def signals(cell, cdl):
    try:
        ports, directions = lef.read_pininfo(cdl.format(cell=cell), cell)
    except lef.LefError as error:
        raise BlockError(str(error)) from None
    names = [port for port in ports if port not in lef.SUPPLIES]
    return ([port for port in names if directions[port] == "INPUT"],
            [port for port in names if directions[port] == "OUTPUT"], names)


def ties(cells, cdl=CDL):
    """The tie cells with their one output."""
    found = []
    for cell in cells:
        if cell not in TIES:
            continue
        inputs, outputs, names = signals(cell, cdl)
        if inputs or len(outputs) != 1 or len(names) != 1:
            raise BlockError(f"{cell}: a tie cell has one output and nothing else, not {', '.join(names) or 'no pins'}")
        found.append((cell, outputs[0]))
    return found


def signal_cells(cells, cdl):
    """(cell, inputs, outputs, signal pins) of every cell that the netlist places but the ties."""
    return [(cell, *signals(cell, cdl)) for cell in placed_by_netlist(cells) if cell not in TIES]


def stages(cells, cdl=CDL):
    """The netlist's cells with one input and one output, read from each CDL's PININFO."""
    found = []
    for cell, inputs, outputs, names in signal_cells(cells, cdl):
        if len(outputs) != 1 or not inputs:
            raise BlockError(f"{cell}: the block generator places cells with inputs and one output, "
                             f"and {cell} has {', '.join(names) or 'no signal pins'}")
        if len(inputs) == 1:
            found.append(Stage(cell, inputs[0], outputs[0], drive(cell)))
    if not found:
        raise BlockError("no row cell with one input to place")
    return found


def joins(cells, cdl=CDL):
    """The cells with more than one input, where paths can join again."""
    return [Join(cell, inputs, outputs[0]) for cell, inputs, outputs, _ in signal_cells(cells, cdl)
            if len(inputs) > 1 and len(outputs) == 1]


# NETLIST
class Netlist:
    def __init__(self):
        self.inputs = []
        self.outputs = []
        self.wires = []
        self.instances = []

    def wire(self, name):
        self.wires.append(name)
        return name

    def add(self, stage, net_in, net_out):
        self.place(stage.cell, {stage.input: net_in, stage.output: net_out})

    def place(self, cell, pins):
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        self.instances.append(f"  {cell} u{len(self.instances)} ({connections});")

    def chain(self, picks, net_in, net_out, prefix):
        net = net_in
        for index, stage in enumerate(picks):
            last = index == len(picks) - 1
            following = net_out if last else self.wire(f"{prefix}_{index}")
            self.add(stage, net, following)
            net = following

    def render(self):
        ports = self.inputs + self.outputs
        lines = [f"// Written by {GENERATOR} from the library's row cells; rebuilt by make.",
                 f"module {TOP} ({', '.join(ports)});"]
        lines += [f"  input {name};" for name in self.inputs]
        lines += [f"  output {name};" for name in self.outputs]
        lines += [f"  wire {name};" for name in self.wires]
        lines += self.instances
        lines += ["endmodule", ""]
        return "\n".join(lines)


def round_robin(found, start, count):
    return [found[(start + index) % len(found)] for index in range(count)]


def build(found, tied=(), joined=()):
    netlist = Netlist()
    if len(tied) > CHAINS:
        raise BlockError(f"{len(tied)} tie cells for {CHAINS} chains")

    # chains that mix every cell; the first ones start from a tie cell
    tie_nets = []
    for number in range(CHAINS):
        net_out = f"chain_out{number}"
        if number < len(tied):
            cell, pin = tied[number]
            net_in = netlist.wire(f"chain_tie{number}")
            netlist.place(cell, {pin: net_in})
            tie_nets.append(net_in)
        else:
            net_in = f"chain_in{number}"
            netlist.inputs.append(net_in)
        netlist.outputs.append(net_out)
        netlist.chain(round_robin(found, number, CHAIN_LENGTH), net_in, net_out, f"chain{number}")

    # fan-out trees from the strongest cell, each leaf a short chain to an output
    root_stage = max(found, key=lambda stage: (stage.drive, stage.cell))
    leaf = 0
    for number in range(TREES):
        net_in = f"tree_in{number}"
        netlist.inputs.append(net_in)
        trunk = netlist.wire(f"tree{number}")
        netlist.add(root_stage, net_in, trunk)
        for branch in range(FANOUT):
            limb = netlist.wire(f"tree{number}_{branch}")
            netlist.add(root_stage, trunk, limb)
            for _ in range(FANOUT):
                net_out = f"tree_out{leaf}"
                netlist.outputs.append(net_out)
                netlist.chain(round_robin(found, leaf, LEAF_LENGTH), limb, net_out, f"leaf{leaf}")
                leaf += 1

    # each multi-input cell twice: once with its other inputs on the ties, and once where a
    # signal splits and joins again at its data input and its second input
    if joined and not tie_nets:
        raise BlockError(f"{joined[0].cell}: its other inputs need a tie cell in the library")
    for number, join in enumerate(joined):
        net_in = f"join_in{number}"
        netlist.inputs.append(net_in)
        data = netlist.wire(f"join{number}_data")
        netlist.chain(round_robin(found, number, LEAF_LENGTH), net_in, data, f"join{number}_data")
        pins = {join.inputs[0]: data}
        pins.update({pin: tie_nets[index % len(tie_nets)] for index, pin in enumerate(join.inputs[1:])})
        net_out = f"join_out{number}"
        netlist.outputs.append(net_out)
        netlist.place(join.cell, {**pins, join.output: net_out})

        net_in = f"split_in{number}"
        netlist.inputs.append(net_in)
        split = netlist.wire(f"split{number}")
        netlist.add(root_stage, net_in, split)
        branches = [netlist.wire(f"split{number}_{branch}") for branch in range(2)]
        for branch, net in enumerate(branches):
            netlist.chain(round_robin(found, number + branch, LEAF_LENGTH), split, net, f"split{number}_{branch}")
        pins = dict(zip(join.inputs[:2], branches))
        pins.update({pin: tie_nets[index % len(tie_nets)] for index, pin in enumerate(join.inputs[2:])})
        net_out = f"split_out{number}"
        netlist.outputs.append(net_out)
        netlist.place(join.cell, {**pins, join.output: net_out})
    return netlist.render()


INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(", re.MULTILINE)


def used_cells(text):
    return {cell for cell, _ in INSTANCE.findall(text)} - {"module"}


def check_uses(text, cells):
    missing = [cell for cell in placed_by_netlist(cells) if cell not in used_cells(text)]
    if missing:
        raise BlockError(f"the block netlist does not use the row cell(s) {', '.join(missing)}")


def write_netlist(out_path, cells=CELLS, cdl=CDL):
    text = build(stages(cells, cdl), ties(cells, cdl), joins(cells, cdl))
    check_uses(text, cells)
    outpath.write_text(out_path, text, OutputError)
    return text


# ROUTING
@dataclass
class Flow:
    netlist: Path
    lefs: list
    gds: list
    liberty: Path
    out: Path
    utilisation: float = UTILISATION
    threads: int = 1
    tech_lef: Path = None
    layer_map: Path = None
    top: str = TOP
    spec_path: Path = SPEC

    def __post_init__(self):
        try:
            self.spec = spec.load(self.spec_path)
            self.tech_lef = self.tech_lef or kit.pdk_root() / TECH_LEF
            self.layer_map = self.layer_map or kit.pdk_root() / LAYER_MAP
        except (spec.SpecError, kit.KitError) as error:
            raise BlockError(str(error)) from None


def environment(flow):
    names = {
        "HILINT_TECH_LEF": flow.tech_lef,
        "HILINT_LEFS": " ".join(str(path) for path in flow.lefs),
        "HILINT_NETLIST": flow.netlist,
        "HILINT_LIBERTY": flow.liberty,
        "HILINT_TOP": flow.top,
        "HILINT_OUT": flow.out,
        "HILINT_UTILISATION": f"{flow.utilisation:g}",
        "HILINT_TAP": TAP,
        "HILINT_FILLS": " ".join(FILLS),
        "HILINT_THREADS": flow.threads,
        "HILINT_SITE": flow.spec["site"]["name"],
        "HILINT_SITE_WIDTH": flow.spec.site_width,
        "HILINT_ROW_HEIGHT": flow.spec.height,
        "HILINT_TRACK_PITCH": flow.spec["track_pitch"],
        "HILINT_TRACK_OFFSET": flow.spec["vertical_tracks"]["offset"],
        "HILINT_RAIL_WIDTH": flow.spec["rails"]["width"],
    }
    return {**os.environ, **{key: str(value) for key, value in names.items()}}


def route(flow):
    """Runs flow/block.tcl and the GDS merge, judges the log, and returns the run's figures."""
    if shutil.which("openroad") is None:
        raise BlockError("openroad is not on PATH")
    outpath.make_folder(flow.out, OutputError)
    log_path = flow.out / "flow.log"
    start = time.monotonic()
    with outpath.open_for_writing(log_path, OutputError) as log:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_TCL)],
                                stdout=log, stderr=subprocess.STDOUT, env=environment(flow))
    seconds = time.monotonic() - start
    figures = judge(log_path.read_text(), result.returncode, flow.out / "drt_violations.rpt", log_path)
    figures["off_grid"] = off_grid(figures, flow.spec)
    figures["target"] = flow.utilisation

    try:
        merge.merge(flow.out / f"{flow.top}.def", [flow.tech_lef, *flow.lefs], flow.gds, flow.layer_map,
                    flow.out / f"{flow.top}.gds")
    except merge.MergeError as error:
        raise BlockError(f"GDS merge failed: {error}") from None
    figures["seconds"] = round(time.monotonic() - start, 1)
    figures["openroad_seconds"] = round(seconds, 1)
    outpath.write_text(flow.out / "figures.json", json.dumps(figures, indent=1) + "\n", OutputError)
    return figures


# LOG
FLOW_LINE = re.compile(r"hilint flow: (.*)")
ITERATION = re.compile(r"\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) optimization iteration")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
WIRE = re.compile(r"Total wire length = (\d+(?:\.\d+)?) um\.")
NO_ACCESS = re.compile(r"#stdCellPinNoAp\s+= (\d+)")
MESSAGE = re.compile(r"\[(WARNING|ERROR) ([A-Z]+-\d+)\] (.*)")
# The kit's technology LEF has LEF58 enclosures that the router skips; they are
# the kit's, not our cells', so the report leaves them out.
KIT_WARNINGS = {"DRT-0349"}


def on_grid(value, offset, pitch):
    steps = (value - offset) / pitch
    return abs(steps - round(steps)) * pitch < 0.0005


def parse_flow_line(text, figures, where):
    words = text.split()
    try:
        if words[0] == "core":
            figures["core_um"] = [float(word) for word in words[1:5]]
        elif words[0] == "instances":
            figures["instances"][words[1]] = int(words[2])
        elif words[0] == "utilisation":
            figures["utilisation"] = float(words[1])
        elif words[:2] == ["unrouted", "nets"]:
            figures["unrouted"] = int(words[2])
        elif words[:2] == ["unrouted", "net"]:
            figures["unrouted_nets"].append(words[2])
        elif words[0] == "reached":
            figures["reached"].append({"cell": words[1], "pin": words[2], "layer": words[3],
                                       "count": int(words[4])})
        elif words[:2] == ["no", "access"]:
            figures["no_access"].append(f"{words[3]}/{words[4]} ({words[2]})")
        elif words[0] == "access":
            cell, pin, layer, x, y = words[1], words[2], words[3], float(words[4]), float(words[5])
            key = f"{cell} {pin} {layer} {x:g} {y:g}"
            figures["access"][key] = figures["access"].get(key, 0) + 1
        elif words[0] == "failed:":
            figures["failed"].append(text.split(" ", 1)[1])
        elif words[0] == "done":
            figures["done"] = True
        else:
            raise ValueError(text)
    except (ValueError, IndexError):
        raise BlockError(f"{where}: unparsed flow line: hilint flow: {text}") from None


def judge(text, returncode, report_path, where="flow log"):
    """Figures from the flow's log; raises when the run failed or left anything to fix."""
    figures = {"instances": {}, "reached": [], "access": {}, "no_access": [], "unrouted_nets": [],
               "iterations": [], "warnings": {}, "failed": [], "done": False}
    iteration = None
    errors = []
    tcl_errors = []
    for number, line in enumerate(text.splitlines(), 1):
        match = FLOW_LINE.match(line)
        if match:
            parse_flow_line(match.group(1), figures, f"{where}:{number}")
            continue
        if match := ITERATION.search(line):
            iteration = int(match.group(1))
        elif match := VIOLATIONS.search(line):
            if iteration is None:
                raise BlockError(f"{where}:{number}: violation count before any routing iteration")
            figures["iterations"].append([iteration, int(match.group(1))])
            iteration = None
        elif match := WIRE.search(line):
            figures["wire_um"] = float(match.group(1))
        elif match := NO_ACCESS.search(line):
            figures["pins_without_access"] = int(match.group(1))
        elif match := MESSAGE.search(line):
            kind, code, message = match.groups()
            if kind == "ERROR":
                errors.append(f"{code} {message}")
            elif code not in KIT_WARNINGS:
                figures["warnings"].setdefault(code, []).append(message)
        elif line.startswith("Error:"):
            tcl_errors.append(line)

    failures = figures["failed"] + [f"openroad: {message}" for message in errors or tcl_errors]
    if returncode != 0 and not failures:
        failures.append(f"openroad exited with {returncode}")
    if returncode == 0 and not figures["done"]:
        failures.append("the flow did not reach its end")
    if not failures:
        if not figures["iterations"]:
            failures.append("detailed routing ran no iteration")
        elif figures["iterations"][-1][1] != 0:
            failures.append(f"detailed routing left {figures['iterations'][-1][1]} violation(s)")
        if figures.get("pins_without_access", 0) or figures["no_access"]:
            names = ", ".join(figures["no_access"]) or f"{figures['pins_without_access']} pin(s)"
            failures.append(f"pin access found no access point for {names}")
        if "pins_without_access" not in figures:
            failures.append("the log has no pin access summary")
        if "unrouted" not in figures:
            failures.append("the log has no count of unrouted nets")
        elif figures["unrouted"]:
            failures.append(f"{figures['unrouted']} net(s) left unrouted: {', '.join(figures['unrouted_nets'])}")
        if "wire_um" not in figures:
            failures.append("the log has no wire length")
        for key, name in (("core_um", "core size"), ("utilisation", "utilisation"), ("instances", "instance count")):
            if not figures.get(key):
                failures.append(f"the log has no {name}")
        if not Path(report_path).is_file():
            failures.append(f"missing router report {report_path}")
        elif "violation" in Path(report_path).read_text().lower():
            failures.append(f"{report_path} lists violations")
    if failures:
        raise BlockError("; ".join(failures))

    return figures


def off_grid(figures, template):
    """Access points off the template's track crossings, in the cell's own um."""
    found = []
    for key in figures["access"]:
        x, y = (float(word) for word in key.split()[3:5])
        if not (on_grid(x, template["vertical_tracks"]["offset"], template["vertical_tracks"]["pitch"])
                and on_grid(y, 0.0, template["track_pitch"])):
            found.append(key)
    return sorted(found)


# COMMAND LINE
def summary(figures):
    instances = ", ".join(f"{cell} {count}" for cell, count in sorted(figures["instances"].items()))
    iterations = ", ".join(str(count) for _, count in figures["iterations"])
    return (f"{instances}; utilisation {figures['utilisation']:.1%}; "
            f"violations per iteration {iterations}; wire {figures['wire_um']:g} um; "
            f"{len(figures['off_grid'])} off-grid access point(s); {figures['seconds']} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hilint.block")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the block's structural Verilog")
    netlist.add_argument("--out", default=f"build/block/{TOP}.v")
    routing = commands.add_parser("route", help="place and route the block with OpenROAD, then merge the GDS")
    routing.add_argument("--netlist", default=f"build/block/{TOP}.v")
    routing.add_argument("--lef", nargs="+", default=["build/lef/hilintsite.lef"] +
                         [f"build/lef/{cell}.lef" for cell in CELLS])
    routing.add_argument("--gds", nargs="+", default=[f"build/gds/{cell}.gds" for cell in CELLS])
    routing.add_argument("--liberty", default=LIBERTY)
    routing.add_argument("--top", default=TOP)
    routing.add_argument("--out", default="build/block")
    routing.add_argument("--utilisation", type=float, default=UTILISATION)
    routing.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            text = write_netlist(args.out)
            print(f"{args.out}: {len(re.findall(INSTANCE, text)) - 1} instances")
        elif args.command == "route":
            flow = Flow(Path(args.netlist), [Path(path) for path in args.lef], [Path(path) for path in args.gds],
                        Path(args.liberty), Path(args.out), args.utilisation, args.jobs, top=args.top)
            print(f"hilint block: {summary(route(flow))}")
    except BlockError as error:
        print(f"hilint block: {error}", file=sys.stderr)
        return 2 if isinstance(error, OutputError) else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

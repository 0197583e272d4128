import argparse
import hashlib
import json
import subprocess
import sys
from datetime import date
from pathlib import Path

import klayout.lay as lay

from hilint import gitstate, jsonfile, kit, outpath
from hilint.block import TOP, BlockError
from hilint.library import FILLS, TIES

GENERATOR = "hilint.block_report"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
PICTURE_PIXELS = 640


def read_figures(path):
    figures = jsonfile.read(path, BlockError)
    needed = ["instances", "core_um", "utilisation", "iterations", "wire_um", "reached", "access", "off_grid",
              "warnings", "seconds"]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise BlockError(f"{path}: no {', '.join(missing)}")
    return figures


def render(gds_path, png_path, pixels=(PICTURE_PIXELS, PICTURE_PIXELS), error=BlockError):
    """A PNG of the layout with the kit's layer properties and texts hidden."""
    if not Path(gds_path).is_file():
        raise error(f"missing layout {gds_path}")
    try:
        properties = kit.pdk_root() / LAYER_PROPERTIES
    except kit.KitError as failure:
        raise error(str(failure)) from None
    view = lay.LayoutView()
    try:
        view.load_layout(str(gds_path), False)
        view.load_layer_props(str(properties))
        view.max_hier()
        view.set_config("text-visible", "false")
        view.zoom_fit()
        view.save_image(str(png_path), *pixels)
    except RuntimeError as failure:
        raise error(f"cannot draw {gds_path} into {png_path}: {failure}") from None


def sign_off(report_path, gds_path):
    """The routed check of sign-off's report, when that report judged this very GDS."""
    try:
        report = json.loads(Path(report_path).read_text())
    except (OSError, json.JSONDecodeError):
        return None
    digest = hashlib.sha256(Path(gds_path).read_bytes()).hexdigest()
    judged = {Path(path).name: value for path, value in report.get("inputs", {}).items()}
    if judged.get(Path(gds_path).name) != digest or "routed" not in report.get("checks", {}):
        return None
    return {**report["checks"]["routed"], "verdict": report.get("verdict"), "not_run": report.get("not_run", [])}


def pins_by_layer(figures):
    totals = {}
    for entry in figures["reached"]:
        totals[entry["layer"]] = totals.get(entry["layer"], 0) + entry["count"]
    return totals


def access_points(figures):
    """Distinct access points and their uses for each cell pin."""
    table = {}
    for key, uses in figures["access"].items():
        cell, pin, layer, x, y = key.split()
        entry = table.setdefault((cell, pin, layer), {"points": [], "uses": 0})
        entry["points"].append(f"({x}, {y})")
        entry["uses"] += uses
    return table


def write(figures, run, routed, out_path):
    core = figures["core_um"]
    width, height = core[2] - core[0], core[3] - core[1]
    placed = sum(count for cell, count in figures["instances"].items())
    lines = [
        "# Routed block",
        "",
        f"<!-- Written by {GENERATOR} from build/block of the run named below; `make block-report` writes it again. -->",
        "",
        f"{TOP} is the block that OpenROAD places and routes from the library's row cells. hilint.block writes its",
        f"netlist (chains that mix every logic cell, the first {len(TIES)} fed by the tie cells, fan-out trees from",
        "the strongest buffer, and each cell of more than one input twice, once with its other inputs on the",
        "tie cells and once where a signal splits into two chains that join again at its first two inputs)",
        "and runs flow/block.tcl on HilintSite rows, with tracks at the template's pitches and",
        f"vertical offset. tapcell puts a tap at each row end and between, filler_placement fills the gaps with "
        f"{' and '.join(FILLS)}, the widest that fits, and hilint.merge (KLayout) puts",
        "our cell GDS in place of the LEF abstracts. The power grid is Metal1 follow-pins on the rails, joined to",
        "Metal4 and Metal5 stripes. Metal2 and Metal3 are left to signals, because a Metal2 stripe would run over",
        "buf_x4's Metal2 pin. Placement and routing are not timing-driven.",
        "",
        "## Size",
        "",
        "| cell | instances |",
        "| --- | --- |",
    ]
    lines += [f"| {cell} | {count} |" for cell, count in sorted(figures["instances"].items())]
    lines += [
        f"| all | {placed} |",
        "",
        f"The core is {width:.2f} x {height:.2f} um ({width * height:.1f} um2) and starts at "
        f"({core[0]:g}, {core[1]:g}) um. Every cell but the fillers covers {figures['utilisation']:.1%} of it. "
        f"The flow sized the core for {figures['target']:g} % from the netlist's cells alone, and the taps add the rest.",
        "",
        "## Routing",
        "",
        "| detailed-routing iteration | violations after it |",
        "| --- | --- |",
    ]
    lines += [f"| {number} | {count} |" for number, count in figures["iterations"]]
    reached = pins_by_layer(figures)
    lines += [
        "",
        f"The router's wire length is {figures['wire_um']:g} um, and no net is left unrouted.",
        "",
        "## Pin access",
        "",
        "Pins reached on routed nets, by the layer of the cell's pin: "
        + ", ".join(f"{count} on {layer}" for layer, count in sorted(reached.items())) + ".",
        "",
        "| cell | pin | layer | pins reached | access points used (cell um) | uses |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    counts = {(entry["cell"], entry["pin"], entry["layer"]): entry["count"] for entry in figures["reached"]}
    for (cell, pin, layer), entry in sorted(access_points(figures).items()):
        lines.append(f"| {cell} | {pin} | {layer} | {counts.get((cell, pin, layer), 0)} | "
                     f"{' '.join(sorted(entry['points']))} | {entry['uses']} |")
    lines.append("")
    if figures["off_grid"]:
        lines.append("Access points off the template's track crossings: " + ", ".join(figures["off_grid"]) + ".")
    else:
        lines.append("Every access point lies on a crossing of the template's tracks.")
    warnings = figures["warnings"]
    if warnings:
        lines.append("The router warned:")
        lines.append("")
        lines += [f"- {code}, {len(found)} time(s), first: {found[0]}" for code, found in sorted(warnings.items())]
        lines.append("")
    else:
        lines.append("The router gave no warning about our cells. The kit's technology LEF gives DRT-0349, on LEF58 "
                     "enclosures that the router skips, and the report leaves those out.")
    if not figures["off_grid"] and not warnings:
        lines.append("No cell's pins were hard to reach, so no cell is named here.")

    lines += ["", "## Sign-off", ""]
    if routed is None:
        lines.append("Sign-off's routed check has not been run on this GDS.")
    else:
        scope = " in a run that left out the other checks" if routed["not_run"] else ""
        lines.append(f"Sign-off's routed check judged this GDS{scope}, with the result {routed['status']} "
                     f"(build/signoff/hilint/report.json, verdict {routed['verdict']}).")
        lines.append("")
        lines += [f"- {item['name']}: {item['status']}, {item['text']}" for item in routed["items"]
                  if not item["name"].startswith("pending")]
    lines += [
        "",
        "## Picture",
        "",
        f"![{TOP} as routed](routed_block.png)",
        "",
        "KLayout renders the picture from the run's GDS with the kit's layer properties and texts hidden "
        f"(`make block-report`, {GENERATOR}).",
        "",
        "## Run",
        "",
        f"Every figure above comes from one run of `make` ({run}). The flow took {figures['seconds']:g} s, "
        f"of which OpenROAD took {figures['openroad_seconds']:g} s.",
        "",
    ]
    outpath.write_text(out_path, "\n".join(lines), BlockError)


def describe_run():
    version = subprocess.run(["openroad", "-version"], capture_output=True, text=True).stdout.strip()
    return f"{gitstate.describe(['doc/reports/routed_block.*'])}, OpenROAD {version or 'unknown'}, {date.today().isoformat()}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--block", default="build/block")
    parser.add_argument("--signoff", default="build/signoff/hilint/report.json")
    parser.add_argument("--out", default="doc/reports")
    args = parser.parse_args(argv)
    block, out = Path(args.block), Path(args.out)
    try:
        figures = read_figures(block / "figures.json")
        gds = block / f"{TOP}.gds"
        run = describe_run()
        outpath.make_folder(out, BlockError)
        render(gds, out / "routed_block.png")
        write(figures, run, sign_off(args.signoff, gds), out / "routed_block.md")
    except BlockError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 2
    print(f"{GENERATOR}: wrote {out / 'routed_block.md'} and {out / 'routed_block.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

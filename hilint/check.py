import argparse
import hashlib
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from hilint import gds, gitstate, sidecar as sidecar_module, spec as spec_module

ROOT = Path(__file__).resolve().parent.parent
DECK_DIR = ROOT / "decks"

SCRIPTS = {
    "template": {"template.drc": [
        "template.boundary", "template.site", "template.height",
        "template.rail.width", "template.rail.position",
        "template.nwell.edge", "template.psd.edge",
        "template.pin.m1_track", "template.pin.m2_track", "template.pin.label",
    ]},
    "guardring": {"guardring.drc": [
        "ring.ptap.closed", "ring.ntap.closed", "ring.ptap.width", "ring.ntap.width",
        "ring.ptap.space", "ring.ntap.space", "ring.ptap.tap", "ring.ntap.tap",
        "ring.ptap.contact", "ring.ntap.contact", "ring.device.enclosed",
    ]},
    "symmetry": {
        "symmetry.drc": [f"sym.xor.{layer}" for layer in sidecar_module.MIRRORED],
        "symmetry.lvs": [f"sym.{group}.{parameter}" for group in ("device", "follower")
                         for parameter in ("W", "L", "Nx", "stripes")] + ["sym.net.length"],
    },
}
RULES = {deck: [rule for rules in scripts.values() for rule in rules] for deck, scripts in SCRIPTS.items()}
KIT_RULE_DECKS = "ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks"
SIDECARS = ROOT / "cells"
NO_SIDECAR = "no checked cell has a symmetry sidecar"

CLEAN, VIOLATIONS, BROKEN = 0, 1, 2


class CheckError(RuntimeError):
    pass


# INPUTS

def top_cells(path):
    layout = gds.read(path, CheckError)
    names = sorted(layout.cell(index).name for index in layout.each_top_cell())
    every = {cell.name for cell in layout.each_cell()}
    return names, every


@dataclass
class Run:
    deck: str
    script: str
    layout: Path
    cells: list
    inputs: dict
    sidecar: object = None

    @property
    def label(self):
        return self.script if len(SCRIPTS[self.deck]) > 1 else self.deck


def plan(spec_path, gds_files, cells, decks, jobs, sidecars):
    """The deck runs: template and ring decks over chunks of cells, the symmetry deck once per
    cell that has a sidecar. Every sidecar is checked here, before any deck runs."""
    runs = []
    for layout_path in gds_files:
        tops, every = top_cells(layout_path)
        wanted = list(cells) if cells else tops
        commas = [name for name in wanted if "," in name]
        if commas:
            raise CheckError(f"{layout_path}: top cell name with a comma: {', '.join(commas)} (name the other cells "
                             f"with --cell)")
        missing = [name for name in wanted if name not in every]
        if missing:
            raise CheckError(f"{layout_path}: cell not found: {', '.join(missing)}")
        if not wanted:
            raise CheckError(f"{layout_path}: no cell to check")
        size = -(-len(wanted) // max(1, jobs))
        for deck in decks:
            if deck == "symmetry":
                for cell in wanted:
                    path = sidecar_module.path_for(sidecars, cell)
                    if not path.is_file():
                        continue
                    sidecar = sidecar_module.load(path, cell)
                    inputs = {"sidecar": sidecar.path, "schematic": sidecar.schematic}
                    runs += [Run(deck, script, Path(layout_path), [cell], inputs, sidecar) for script in SCRIPTS[deck]]
                continue
            (script,) = SCRIPTS[deck]
            for start in range(0, len(wanted), size):
                runs.append(Run(deck, script, Path(layout_path), wanted[start:start + size], {"spec": spec_path}))
    return runs


def inputs(gds_files, cells, decks, sidecars):
    """The layouts and cells asked for, each once, in the order given. A cell name with a
    comma cannot be passed to a deck, and a sidecar folder that is missing is an error."""
    commas = [name for name in cells if "," in name]
    if commas:
        raise CheckError(f"cell name with a comma: {', '.join(commas)}")
    unique = {}
    for path in gds_files:
        unique.setdefault(Path(path).resolve(), Path(path))
    if "symmetry" in decks and not Path(sidecars).is_dir():
        raise CheckError(f"sidecar folder {sidecars} does not exist")
    return list(unique.values()), list(dict.fromkeys(cells))


def needs(decks):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise CheckError("missing tool: klayout")
    for deck in decks:
        if deck not in RULES:
            raise CheckError(f"unknown deck {deck} (decks: {', '.join(RULES)})")
        for script in SCRIPTS[deck]:
            if not (DECK_DIR / script).is_file():
                raise CheckError(f"missing deck {DECK_DIR / script}")
    if {"guardring", "symmetry"} & set(decks):
        pdk = os.environ.get("PDK_ROOT")
        named = " and ".join(deck for deck in ("guardring", "symmetry") if deck in decks)
        if not pdk:
            raise CheckError(f"the {named} deck needs the kit's LVS rule decks, and PDK_ROOT is not set")
        if not (Path(pdk) / KIT_RULE_DECKS / "tap_derivations.lvs").is_file():
            raise CheckError(f"the {named} deck needs the kit's LVS rule decks, and PDK_ROOT={pdk} has none at "
                             f"{KIT_RULE_DECKS}")
    return klayout


# RUNS

def run_deck(klayout, run, folder):
    summary = folder / "summary.json"
    report = folder / f"{Path(run.script).stem}.lyrdb"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for stale in (summary, report):
            stale.unlink(missing_ok=True)
        log = open(folder / "deck.log", "w")
    except OSError as error:
        raise CheckError(f"cannot use output folder {folder.parent}: run folder {folder.name}: "
                         f"{error.strerror or error}") from None
    command = [klayout, "-b", "-r", str(DECK_DIR / run.script)]
    for key, value in run.inputs.items():
        command += ["-rd", f"{key}={value}"]
    command += [
        "-rd", f"gds={run.layout}", "-rd", f"cells={','.join(run.cells)}",
        "-rd", f"report={report}", "-rd", f"summary={summary}",
    ]
    with log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, text=True)
    return result.returncode, summary, report, folder / "deck.log"


def read_summary(deck, cells, returncode, summary, log, script=None):
    """The deck's findings and measured figures for its cells; a crash, a missing file or a
    missing rule is a CheckError."""
    scripts = SCRIPTS[deck]
    script = script or next(iter(scripts))
    name = script if len(scripts) > 1 else deck
    if returncode != 0:
        errors = [line for line in log.read_text(errors="replace").splitlines() if "ERROR" in line]
        raise CheckError(f"{name} deck failed (exit {returncode}): {errors[0] if errors else 'no message'} (log {log})")
    try:
        data = json.loads(summary.read_text())
    except OSError:
        raise CheckError(f"{name} deck wrote no summary {summary} (log {log})") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{summary}: garbled summary: {error}") from None
    if data.get("deck") != deck:
        raise CheckError(f"{summary}: written by deck {data.get('deck')!r}, not {deck}")
    expected = scripts[script]
    if list(data.get("rules", [])) != expected:
        raise CheckError(f"{summary}: the {name} deck's rules are {data.get('rules')}, expected {expected}")
    found = data.get("cells", {})
    for cell in cells:
        if cell not in found:
            raise CheckError(f"{summary}: no findings for cell {cell}")
        for rule in expected:
            entry = found[cell].get(rule)
            if entry is None:
                raise CheckError(f"{summary}: rule {rule} did not run on {cell}")
            if entry.get("count") != len(entry.get("at", [])):
                raise CheckError(f"{summary}: {cell} {rule}: count {entry.get('count')} does not match its markers")
            if "not_applicable" in entry and (entry["count"] or not entry["not_applicable"]):
                raise CheckError(f"{summary}: {cell} {rule}: not applicable needs a reason and no marker")
    measured = data.get("measured", {})
    notes = data.get("notes", {})
    point = data.get("point_symmetric", {})
    if not isinstance(point, dict) or not all(
            isinstance(centre, list) and len(centre) == 2 and all(isinstance(value, (int, float)) for value in centre)
            for centre in point.values()):
        raise CheckError(f"{summary}: point_symmetric: expected a centre [x, y] for each cell")
    return ({cell: found[cell] for cell in cells}, {cell: measured.get(cell, []) for cell in cells},
            {cell: notes.get(cell, []) for cell in cells}, {cell: point[cell] for cell in cells if cell in point})


# REPORT

def summarise(decks, results):
    """Counts by rule over all cells: violations, cells judged, cells with violations, and the
    reasons where a rule was not applicable."""
    counts = {}
    for deck in decks:
        for rule in RULES[deck]:
            counts[rule] = {"count": 0, "cells": 0, "with": 0, "not_applicable": set()}
    for result in results:
        for entries in result.findings.values():
            for rule, entry in entries.items():
                counts[rule]["count"] += entry["count"]
                counts[rule]["with"] += 1 if entry["count"] else 0
                if "not_applicable" in entry:
                    counts[rule]["not_applicable"].add(entry["not_applicable"])
                else:
                    counts[rule]["cells"] += 1
    if "symmetry" in decks and not any(result.run.deck == "symmetry" for result in results):
        for rule in RULES["symmetry"]:
            counts[rule]["not_applicable"].add(NO_SIDECAR)
    return counts


def violations(results):
    for result in results:
        for cell, entries in result.findings.items():
            for rule, entry in entries.items():
                for box in entry["at"]:
                    yield rule, cell, box


def clear(out):
    """Takes away the reports and run folders of an earlier run, so none is read as this one's."""
    try:
        out.mkdir(parents=True, exist_ok=True)
        for name in ("report.md", "report.json"):
            (out / name).unlink(missing_ok=True)
        for folder in out.glob("run[0-9][0-9][0-9]_*"):
            if folder.is_dir():
                shutil.rmtree(folder)
    except OSError as error:
        raise CheckError(f"cannot use output folder {out}: {error.strerror or error}") from None


def checksum(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()[:16]


def write_atomic(path, text):
    """Writes the file whole or not at all: a report is never left half written."""
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def write_report(out, spec_path, results, counts, failed=(), layouts=()):
    lines = [
        "# hilint check",
        "",
        f"Spec: {spec_path} (sha256 {checksum(spec_path)}). Project at {gitstate.describe()}.",
        "",
    ]
    lines += [f"- {path} (sha256 {checksum(path)})" for path in layouts]
    lines += [""] if layouts else []
    if failed:
        lines += ["## Runs that did not finish", "",
                  "The check is incomplete: the counts below leave these runs out.", ""]
        lines += [f"- {text}" for text in failed] + [""]
    lines += [
        "| rule | violations | cells judged | cells with violations | note |",
        "| --- | --- | --- | --- | --- |",
    ]
    for rule, entry in counts.items():
        note = "; ".join(sorted(entry["not_applicable"]))
        lines.append(f"| {rule} | {entry['count']} | {entry['cells']} | {entry['with']} | {note} |")
    lines += ["", "| deck | layout | cells | markers |", "| --- | --- | --- | --- |"]
    for result in results:
        lines.append(f"| {result.run.label} | {result.run.layout} | {len(result.findings)} | {result.report} |")
    measured = [f"- {cell}: {text}" for result in results for cell, texts in result.measured.items() for text in texts]
    if measured:
        lines += ["", "## Measured pairs", ""] + measured
    points = [f"- {cell}: point-symmetric about ({centre[0]}, {centre[1]}) um. The residue of every judged layer "
              f"vanishes under a half turn, so the mirror rules do not apply to it."
              for cell, centre, _ in point_symmetric(results)]
    if points:
        lines += ["", "## Point symmetry", ""] + points
    notes = [f"- {cell}: {text}" for result in results for cell, texts in result.notes.items() for text in texts]
    if notes:
        lines += ["", "## Notes", ""] + notes
    lines += ["", "## Violations", ""]
    found = [f"- {rule} {cell} at {location(box)}" for rule, cell, box in violations(results)]
    lines += found or ["None."]
    data = {rule: {"count": entry["count"], "cells": entry["cells"], "with": entry["with"],
                   "not_applicable": sorted(entry["not_applicable"])} for rule, entry in counts.items()}
    inputs = {str(path): checksum(path) for path in layouts}
    whole = {"spec": str(spec_path), "spec_sha256": checksum(spec_path), "project": gitstate.describe(),
             "layouts": inputs, "complete": not failed, "failed": list(failed), "rules": data,
             "point_symmetric": {cell: centre for cell, centre, _ in point_symmetric(results)}}
    write_atomic(out / "report.md", "\n".join(lines) + "\n")
    write_atomic(out / "report.json", json.dumps(whole, indent=2) + "\n")


def location(box):
    x = (box[0] + box[2]) / 2
    y = (box[1] + box[3]) / 2
    return f"({x:.3f}, {y:.3f}) um, box {box[0]:.3f} {box[1]:.3f} {box[2]:.3f} {box[3]:.3f}"


@dataclass
class Result:
    run: Run
    findings: dict
    measured: dict
    report: Path
    notes: dict = field(default_factory=dict)
    point: dict = field(default_factory=dict)


def point_symmetric(results):
    """(cell, centre, sidecar) for every cell that the mirror XOR found point-symmetric."""
    for result in results:
        for cell, centre in result.point.items():
            yield cell, centre, result.run.sidecar


def unjudged(results):
    """A point-symmetric cell whose sidecar asks for mirror pairs is never taken as judged."""
    found = []
    for cell, centre, sidecar in point_symmetric(results):
        if sidecar is not None and (sidecar.devices or sidecar.followers or sidecar.nets):
            found.append(f"{cell} is point-symmetric about ({centre[0]}, {centre[1]}) um, not a mirror image, and "
                         f"{sidecar.path} asks for mirror pairs, so its pairs are not judged")
    return found


def check(spec_path, gds_files, cells, decks, out, jobs, sidecars=SIDECARS, asked=()):
    """Runs the decks; a deck named in asked that finds nothing to run on is an error."""
    clear(out)
    spec_module.load(spec_path)
    gds_files, cells = inputs(gds_files, cells, decks, sidecars)
    klayout = needs(decks)
    runs = plan(spec_path, gds_files, cells, decks, jobs, Path(sidecars))
    if "symmetry" in asked and not any(run.deck == "symmetry" for run in runs):
        raise CheckError(f"{NO_SIDECAR} in {sidecars}")

    def one(numbered):
        number, run = numbered
        folder = out / f"run{number:03d}_{run.label.replace('.', '_')}_{run.layout.stem}"
        return run, run_deck(klayout, run, folder)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        finished = list(pool.map(one, enumerate(runs)))

    # A run that could not finish stops the check, but the report still gives
    # what the other runs found and names the run that failed.
    results, failed = [], []
    for run, (returncode, summary, report, log) in finished:
        try:
            findings, measured, notes, point = read_summary(run.deck, run.cells, returncode, summary, log, run.script)
        except CheckError as error:
            failed.append(str(error))
            continue
        results.append(Result(run, findings, measured, report, notes, point))
    failed += unjudged(results)
    counts = summarise(decks, results)
    try:
        write_report(out, spec_path, results, counts, failed, gds_files)
    except OSError as error:
        raise CheckError(f"cannot write the report in {out}: {error.strerror or error}") from None
    if failed:
        raise CheckError(failed[0] + (f" (and {len(failed) - 1} more; see {out / 'report.md'})" if len(failed) > 1 else ""))
    return results, counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint check",
                                     description="Template, guard-ring and symmetry decks on cell layouts.")
    parser.add_argument("gds", nargs="+", help="layouts to check")
    parser.add_argument("--spec", default=str(ROOT / "template" / "hilint11t.yaml"),
                        help="template spec (default: template/hilint11t.yaml)")
    parser.add_argument("--cell", action="append", default=[], help="cell to check (default: every top cell)")
    parser.add_argument("--deck", action="append", default=[], choices=sorted(RULES),
                        help="deck to run (default: all)")
    parser.add_argument("--sidecars", default=str(SIDECARS),
                        help="folder of CELL.symmetry.json sidecars (default: cells/)")
    parser.add_argument("--out", default="build/check", help="folder for the reports (default: build/check)")
    parser.add_argument("--jobs", type=int, default=1, help="deck runs in parallel (default: 1)")
    args = parser.parse_args(argv)

    try:
        results, counts = check(Path(args.spec), args.gds, args.cell, args.deck or list(RULES),
                                Path(args.out), args.jobs, args.sidecars, args.deck)
    except (spec_module.SpecError, sidecar_module.SidecarError, CheckError) as error:
        print(f"hilint check: {error}", file=sys.stderr)
        return BROKEN

    total = 0
    for rule, cell, box in violations(results):
        print(f"{rule} {cell} at {location(box)}")
        total += 1
    for rule, entry in counts.items():
        reason = "; ".join(sorted(entry["not_applicable"]))
        print(f"rule {rule}: {entry['count']}" + (f" (not applicable: {reason})" if reason and not entry["cells"] else ""))
    print(f"hilint check: {total} violations against spec {args.spec}; report {Path(args.out) / 'report.md'}")
    return VIOLATIONS if total else CLEAN

import argparse
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hilint import gds, spec as spec_module

ROOT = Path(__file__).resolve().parent.parent
DECK_DIR = ROOT / "decks"

RULES = {
    "template": [
        "template.boundary", "template.site", "template.height",
        "template.rail.width", "template.rail.position",
        "template.nwell.edge", "template.psd.edge",
        "template.pin.m1_track", "template.pin.m2_track", "template.pin.label",
    ],
    "guardring": [
        "ring.ptap.closed", "ring.ntap.closed", "ring.ptap.width", "ring.ntap.width",
        "ring.ptap.space", "ring.ntap.space", "ring.ptap.tap", "ring.ntap.tap",
        "ring.ptap.contact", "ring.ntap.contact", "ring.device.enclosed",
    ],
}
KIT_RULE_DECKS = "ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks"

CLEAN, VIOLATIONS, BROKEN = 0, 1, 2


class CheckError(RuntimeError):
    pass


# INPUTS

def top_cells(path):
    layout = gds.read(path, CheckError)
    names = sorted(layout.cell(index).name for index in layout.each_top_cell())
    every = {cell.name for cell in layout.each_cell()}
    return names, every


def plan(gds_files, cells, decks, jobs):
    """One deck run per deck and chunk of cells; a GDS with many cells is split over the jobs."""
    runs = []
    for layout_path in gds_files:
        tops, every = top_cells(layout_path)
        wanted = list(cells) if cells else tops
        missing = [name for name in wanted if name not in every]
        if missing:
            raise CheckError(f"{layout_path}: cell not found: {', '.join(missing)}")
        if not wanted:
            raise CheckError(f"{layout_path}: no cell to check")
        size = -(-len(wanted) // max(1, jobs))
        for deck in decks:
            for start in range(0, len(wanted), size):
                runs.append((deck, Path(layout_path), wanted[start:start + size]))
    return runs


def needs(decks):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise CheckError("missing tool: klayout")
    for deck in decks:
        if deck not in RULES:
            raise CheckError(f"unknown deck {deck} (decks: {', '.join(RULES)})")
        if not (DECK_DIR / f"{deck}.drc").is_file():
            raise CheckError(f"missing deck {DECK_DIR / deck}.drc")
    if "guardring" in decks:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk or not (Path(pdk) / KIT_RULE_DECKS / "tap_derivations.lvs").is_file():
            raise CheckError(f"the guardring deck needs the kit's LVS rule decks under $PDK_ROOT/{KIT_RULE_DECKS}")
    return klayout


# RUNS

def run_deck(klayout, spec_path, deck, layout_path, cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    summary = folder / "summary.json"
    report = folder / f"{deck}.lyrdb"
    for stale in (summary, report):
        stale.unlink(missing_ok=True)
    command = [
        klayout, "-b", "-r", str(DECK_DIR / f"{deck}.drc"),
        "-rd", f"spec={spec_path}", "-rd", f"gds={layout_path}", "-rd", f"cells={','.join(cells)}",
        "-rd", f"report={report}", "-rd", f"summary={summary}",
    ]
    with open(folder / "deck.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, text=True)
    return result.returncode, summary, report, folder / "deck.log"


def read_summary(deck, cells, returncode, summary, log):
    """The deck's findings for its cells; a crash, a missing file or a missing rule is a CheckError."""
    if returncode != 0:
        errors = [line for line in log.read_text(errors="replace").splitlines() if "ERROR" in line]
        raise CheckError(f"{deck} deck failed (exit {returncode}): {errors[0] if errors else 'no message'} (log {log})")
    try:
        data = json.loads(summary.read_text())
    except OSError:
        raise CheckError(f"{deck} deck wrote no summary {summary} (log {log})") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{summary}: garbled summary: {error}") from None
    if data.get("deck") != deck:
        raise CheckError(f"{summary}: written by deck {data.get('deck')!r}, not {deck}")
    expected = RULES[deck]
    if list(data.get("rules", [])) != expected:
        raise CheckError(f"{summary}: the {deck} deck's rules are {data.get('rules')}, expected {expected}")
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
    return {cell: found[cell] for cell in cells}


# REPORT

def summarise(results):
    """Counts by rule over all cells: violations, cells judged, cells with violations, and the
    reasons where a rule was not applicable."""
    counts = {}
    for deck, _layout_path, findings, _report in results:
        for rule in RULES[deck]:
            counts.setdefault(rule, {"count": 0, "cells": 0, "with": 0, "not_applicable": set()})
        for entries in findings.values():
            for rule, entry in entries.items():
                counts[rule]["count"] += entry["count"]
                counts[rule]["with"] += 1 if entry["count"] else 0
                if "not_applicable" in entry:
                    counts[rule]["not_applicable"].add(entry["not_applicable"])
                else:
                    counts[rule]["cells"] += 1
    return counts


def violations(results):
    for _deck, _layout_path, findings, _report in results:
        for cell, entries in findings.items():
            for rule, entry in entries.items():
                for box in entry["at"]:
                    yield rule, cell, box


def write_report(out, spec_path, results, counts):
    lines = [
        "# hilint check",
        "",
        f"Spec: {spec_path}",
        "",
        "| rule | violations | cells judged | cells with violations | note |",
        "| --- | --- | --- | --- | --- |",
    ]
    for rule, entry in counts.items():
        note = "; ".join(sorted(entry["not_applicable"]))
        lines.append(f"| {rule} | {entry['count']} | {entry['cells']} | {entry['with']} | {note} |")
    lines += ["", "| deck | layout | cells | markers |", "| --- | --- | --- | --- |"]
    for deck, layout_path, findings, report in results:
        lines.append(f"| {deck} | {layout_path} | {len(findings)} | {report} |")
    lines += ["", "## Violations", ""]
    found = [f"- {rule} {cell} at {location(box)}" for rule, cell, box in violations(results)]
    lines += found or ["None."]
    (out / "report.md").write_text("\n".join(lines) + "\n")
    data = {rule: {"count": entry["count"], "cells": entry["cells"], "with": entry["with"],
                   "not_applicable": sorted(entry["not_applicable"])} for rule, entry in counts.items()}
    (out / "report.json").write_text(json.dumps({"spec": str(spec_path), "rules": data}, indent=2) + "\n")


def location(box):
    x = (box[0] + box[2]) / 2
    y = (box[1] + box[3]) / 2
    return f"({x:.3f}, {y:.3f}) um, box {box[0]:.3f} {box[1]:.3f} {box[2]:.3f} {box[3]:.3f}"


def check(spec_path, gds_files, cells, decks, out, jobs):
    spec_module.load(spec_path)
    klayout = needs(decks)
    runs = plan(gds_files, cells, decks, jobs)
    out.mkdir(parents=True, exist_ok=True)

    def one(numbered):
        number, (deck, layout_path, chunk) = numbered
        folder = out / f"run{number:03d}_{deck}_{layout_path.stem}"
        return deck, layout_path, chunk, run_deck(klayout, spec_path, deck, layout_path, chunk, folder)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        finished = list(pool.map(one, enumerate(runs)))

    results = []
    for deck, layout_path, chunk, (returncode, summary, report, log) in finished:
        findings = read_summary(deck, chunk, returncode, summary, log)
        results.append((deck, layout_path, findings, report))
    counts = summarise(results)
    write_report(out, spec_path, results, counts)
    return results, counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint check", description="Template and guard-ring decks on cell layouts.")
    parser.add_argument("gds", nargs="+", help="layouts to check")
    parser.add_argument("--spec", default=str(ROOT / "template" / "hilint11t.yaml"))
    parser.add_argument("--cell", action="append", default=[], help="cell to check (default: every top cell)")
    parser.add_argument("--deck", action="append", default=[], choices=sorted(RULES),
                        help="deck to run (default: both)")
    parser.add_argument("--out", default="build/check")
    parser.add_argument("--jobs", type=int, default=1, help="deck runs in parallel")
    args = parser.parse_args(argv)

    try:
        results, counts = check(Path(args.spec), args.gds, args.cell, args.deck or list(RULES),
                                Path(args.out), args.jobs)
    except (spec_module.SpecError, CheckError) as error:
        print(f"hilint check: {error}", file=sys.stderr)
        return BROKEN

    total = 0
    for rule, cell, box in violations(results):
        print(f"{rule} {cell} at {location(box)}")
        total += 1
    for rule, entry in counts.items():
        reason = "; ".join(sorted(entry["not_applicable"]))
        print(f"rule {rule}: {entry['count']}" + (f" (not applicable: {reason})" if reason and not entry["cells"] else ""))
    print(f"hilint check: {total} violations; report {Path(args.out) / 'report.md'}")
    return VIOLATIONS if total else CLEAN
